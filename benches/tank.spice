* Off-chip tank
.subckt tank TANKP TANKN VDD
L1 VDD TANKP 11n
R1 VDD TANKP 500
L2 VDD TANKN 11n
R2 VDD TANKN 500
.ends
