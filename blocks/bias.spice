* Switched bias mirror
.subckt bias IREF EN_BIAS SBB SUSTAIN TQ TAILP TAILN VG IB_ED IB_CMP IB_TMR VDD VSS

* Reference diode and gate bias
* IREF sits one diode plus 10 uA x 50 kOhm above ground. That leaves the pair's sources
* near 0.47 V at every corner, room for the tail and its switch at 1.7 V.
XRH IREF NREF VSS sky130_fd_pr__res_high_po_0p35 L=45
XRG IREF VG VSS sky130_fd_pr__res_high_po_0p35 L=4

* Build the reference diode from three strings of three W=2 L=0.5 units
* Nine units cut the current mismatch of the IB_TMR sink beside it to about a third, and the strings keep the
* single unit's W/L, so NREF rises only about 12 mV.
XM0A1 NREF NREF R0A1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0A2 R0A1 NREF R0A2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0A3 R0A2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0B1 NREF NREF R0B1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0B2 R0B1 NREF R0B2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0B3 R0B2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0C1 NREF NREF R0C1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0C2 R0C1 NREF R0C2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0C3 R0C2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reference decoupling
* The pair's gate charge at an sBB edge would otherwise pull VG down by about 160 mV for
* tens of ns. VG itself stays undecoupled behind the 5 kOhm of XRG, so the gates still
* follow the common-mode ring.
* Each 32 x 32 MIM is drawn as two 25.6 x 20 halves, because the generator stops at 30 um.
XCR1 IREF VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=20
XCR2 IREF VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=20
XCR3 IREF VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=20
XCR4 IREF VSS sky130_fd_pr__cap_mim_m3_1 W=25.6 L=20

* Sustain sinks, 18 fingers of 5.75 um a side
* About 670 uA a side at tt, the least that holds RFOUT at full swing and DET high until TQ at the
* fast and hot corners with a fifth to spare (0.82 of the former single tail let the amplitude sag
* to 148 mV a side at ff_hot, 0.75 of it released DET).
XM1 TDP NREF VSS VSS sky130_fd_pr__nfet_01v8 W=103.5 L=0.5 nf=18 ad=15.01 as=15.01 pd=108.7 ps=108.7
XM2 TDN NREF VSS VSS sky130_fd_pr__nfet_01v8 W=103.5 L=0.5 nf=18 ad=15.01 as=15.01 pd=108.7 ps=108.7

* Start sinks, four more fingers a side
* With them the tails run 22 fingers, about 810 uA a side, for a start-up margin near 1.5 at ff_hot.
XM1B TBP NREF VSS VSS sky130_fd_pr__nfet_01v8 W=23 L=0.5 nf=4 ad=3.34 as=3.34 pd=24.2 ps=24.2
XM2B TBN NREF VSS VSS sky130_fd_pr__nfet_01v8 W=23 L=0.5 nf=4 ad=3.34 as=3.34 pd=24.2 ps=24.2

* Tail switches in the drains
* About 70 mV at full current. The start leg's two switches in series drop the same,
* so both legs' sinks see one drain voltage.
XM3 TAILP ENS TDP VSS sky130_fd_pr__nfet_01v8 W=14.4 L=0.15 nf=2 ad=2.09 as=2.09 pd=14.98 ps=14.98
XM4 TAILN ENS TDN VSS sky130_fd_pr__nfet_01v8 W=14.4 L=0.15 nf=2 ad=2.09 as=2.09 pd=14.98 ps=14.98
XM3B TAILP ENS TSP VSS sky130_fd_pr__nfet_01v8 W=6.4 L=0.15 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
XM4B TAILN ENS TSN VSS sky130_fd_pr__nfet_01v8 W=6.4 L=0.15 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
XM3C TSP STS TBP VSS sky130_fd_pr__nfet_01v8 W=6.4 L=0.15 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
XM4C TSN STS TBN VSS sky130_fd_pr__nfet_01v8 W=6.4 L=0.15 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38

* EN_BIAS AND SBB AND NOT TQ
* TQ cuts the tails here, at the end of the timer's charge, rather than two to three clocks later
* through the controller, which saves about 80 ns of tail current a one.
XM5 ENB EN_BIAS X1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 X1 SBB X2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B X2 TQB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 ENB EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 ENB SBB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8B ENB TQB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 EN ENB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15 TQB TQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM16 TQB TQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Switch gate ramp
* About 100 kOhm against the switch gates gives a 6 ns time constant. The tail current then
* rises over a few ns rather than in 0.1 ns, which keeps the tank's common-mode dip at the
* sBB edge to millivolts.
XRS EN ENS VSS sky130_fd_pr__res_high_po_0p35 L=90

* Start leg gate, NOT SUSTAIN
* 100 kOhm against the start switches and a 6 um MIM ramp the step from start to sustain
* current over about 10 ns, so the tank's common mode and the envelope follow it smoothly.
XM17 ST SUSTAIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM18 ST SUSTAIN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRT ST STS VSS sky130_fd_pr__res_high_po_0p35 L=90
XCT STS VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6

* Always-on sinks
* W=1.76 holds IB_ED and IB_CMP near their earlier 10.9 uA under the string reference's higher NREF
XM11 IB_ED NREF VSS VSS sky130_fd_pr__nfet_01v8 W=1.76 L=0.5 nf=1 ad=0.51 as=0.51 pd=4.1 ps=4.1
XM12 IB_CMP NREF VSS VSS sky130_fd_pr__nfet_01v8 W=1.76 L=0.5 nf=1 ad=0.51 as=0.51 pd=4.1 ps=4.1

* Timer sink as a copy of the reference strings, interleaved with them in the layout
XM13A1 IB_TMR NREF T13A1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13A2 T13A1 NREF T13A2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13A3 T13A2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13B1 IB_TMR NREF T13B1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13B2 T13B1 NREF T13B2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13B3 T13B2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13C1 IB_TMR NREF T13C1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13C2 T13C1 NREF T13C2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13C3 T13C2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
