* The cells of bench carrier
* oneqt_core, extracted by Magic
.subckt oneqt_core IREF VDD VSS
.ends
