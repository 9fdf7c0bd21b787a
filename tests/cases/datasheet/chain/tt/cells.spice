* The cells of bench chain
* oneqt_core, extracted by Magic
.subckt oneqt_core IREF VDD VSS
.ends
