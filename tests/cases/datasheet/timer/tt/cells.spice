* The cells of bench timer
* oneqt_core, extracted by Magic
.subckt oneqt_core IREF VDD VSS
.ends
