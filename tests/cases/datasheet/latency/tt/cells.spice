* The cells of bench latency
* oneqt_core, extracted by Magic
.subckt oneqt_core IREF VDD VSS
.ends
