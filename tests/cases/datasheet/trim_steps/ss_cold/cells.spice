* The cells of bench trim_steps
* oneqt_core, extracted by Magic
.subckt oneqt_core IREF VDD VSS
.ends
