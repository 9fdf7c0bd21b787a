* ONEQT macro
.include core.spice
.subckt oneqt IREF EN_BIAS SBB SUSTAIN EN_DIV CLR GUARD FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 FTRIM6 FTRIM7 FTRIM8 FTRIM9
+ RTRIM0 RTRIM1 RTRIM2 RTRIM3 RTRIM4 TANKP TANKN RFOUT DET TQ VDD VSS
Xcore IREF EN_BIAS SBB SUSTAIN EN_DIV TQ FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 FTRIM6 FTRIM7 FTRIM8 FTRIM9
+ TANKP TANKN RFOUT VENV IB_CMP IB_TMR VDD VSS oneqt_core
Xcomparator VENV IB_CMP RTRIM0 RTRIM1 RTRIM2 RTRIM3 RTRIM4 GUARD DET VDD VSS comparator
Xtimer DET CLR IB_TMR TQ VDD VSS timer
.ends
