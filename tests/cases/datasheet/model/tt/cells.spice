* The cells of bench model
* oneqt_core, extracted by Magic
.subckt oneqt_core IREF VDD VSS
.ends
