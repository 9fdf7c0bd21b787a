* Common-gate Colpitts core
.subckt osc TANKP TANKN TAILP TAILN VG VDD VSS

* Common-gate pair
* W=160 gives gm about 12 mS at 740 uA. Drains are shared between finger pairs to keep
* the junction on the tank small, because it moves the frequency with the supply.
XM1 TANKP VG TAILP VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=23.2 pd=169.3 ps=169.3
XM2 TANKN VG TAILN VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=23.2 pd=169.3 ps=169.3

* C1, drain to source, 4.1 pF per side
* C1 and C2 are sized down because extraction adds about 0.6 pF per side of fixed tank capacitance.
XC1P1 TANKP TAILP sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XC1P2 TANKP TAILP sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XC1P3 TANKP TAILP sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XC1N1 TANKN TAILN sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XC1N2 TANKN TAILN sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XC1N3 TANKN TAILN sky130_fd_pr__cap_mim_m3_1 W=26 L=26

* C2, source to source, 1.97 pF (3.9 pF per side)
* The two halves face opposite ways so that the bottom plates load both sources alike.
XC2A TAILP TAILN sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC2B TAILN TAILP sky130_fd_pr__cap_mim_m3_1 W=22 L=22

.ends
