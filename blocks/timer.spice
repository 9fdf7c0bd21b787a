* Quench timer
.subckt timer DET CLR IB_TMR TQ VDD VSS

* Mirror the bias block's 10 uA sink
* Every mirror device has nine times the area of its first sizing, which holds the charge-to-discharge
* ratio, and so the quench share, under mismatch. The cycle's own spread follows the bias block's sink.
* The latches below power up in any state, so CLR must be asserted once before the first arming
XMP0 IB_TMR IB_TMR VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMP1 NB IB_TMR VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Charge source of about 2.8 uA and its switch
XMCH CS IB_TMR VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=3 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSCH CAP CHGB CS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Add a charge share that tracks the thresholds
* The Schmitt trigger's thresholds rise with VDD and toward ff. A PMOS string 24 um long with its gate
* on VSS adds about 0.76 uA at tt, and its overdrive of VDD less |Vtp| makes that rise with them.
* Three W=0.7 L=8 devices in series, because the kit's models stop at L=8.
XMCV1 CS VSS CV1 VDD sky130_fd_pr__pfet_01v8 W=0.7 L=8 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMCV2 CV1 VSS CV2 VDD sky130_fd_pr__pfet_01v8 W=0.7 L=8 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMCV3 CV2 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.7 L=8 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* Discharge sink of about 4.6 uA and its switch
* The Schmitt trigger falls near 0.14 V, so 1.8 times the whole charge current gives a quench share near 0.31
XSDI CAP DIS DS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDI DS NB VSS VSS sky130_fd_pr__nfet_01v8 W=11.1 L=6 nf=1 ad=3.219 as=3.219 pd=22.78 ps=22.78

* Add a discharge share that tracks the thresholds
* An NMOS string 24 um long with its gate on VDD adds about 2 uA at tt, so the quench follows the thresholds
* like the charge does and the quench share stays put. Three W=0.42 L=8 devices in series.
XMDV1 DS VDD DV1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDV2 DV1 VDD DV2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDV3 DV2 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Timing capacitor and its reset
* About 1.06 pF, which centres the cycle on 0.545 us between the MIM's low and high corners
XCT CAP VSS sky130_fd_pr__cap_mim_m3_1 W=22.85 L=22.85
XRST CAP RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Schmitt trigger on the capacitor
* Long input devices limit the crowbar current while the slow ramp crosses a threshold
XT1P TP CAP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT2P SB CAP TP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT3P TP SB VSS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT1N TN CAP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2N SB CAP TN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT3N VDD SB TN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP S SB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSN S SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Arm only on a DET edge seen after CLR
XDIP DETB DET VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDIN DETB DET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRSPA RSM DET VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XRSPB SETRDY CLR RSM VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XRSNA SETRDY DET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRSNB SETRDY CLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRAPA RAM CLR VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XRAPB RDY RDYB RAM VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XRANA RDY CLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRANB RDY RDYB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRBPA RBM SETRDY VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XRBPB RDYB RDY RBM VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XRBNA RDYB SETRDY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRBNB RDYB RDY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Run latch
XUSPA USM1 DETB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XUSPB USM2 RDYB USM1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XUSPC SETRUN CLR USM2 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XUSNA SETRUN DETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUSNB SETRUN RDYB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUSNC SETRUN CLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUAPA UAM CLR VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XUAPB RUN RUNB UAM VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XUANA RUN CLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUANB RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUBPA UBM SETRUN VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XUBPB RUNB RUN UBM VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XUBNA RUNB SETRUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUBNB RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Half latch, set once the Schmitt trigger has risen
XHSPA HSM SB VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XHSPB SETHALF CLR HSM VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XHSNA SETHALF SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHSNB SETHALF CLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHAPA HAM CLR VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XHAPB HALF HALFB HAM VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XHANA HALF CLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHANB HALF HALFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHBPA HBM SETHALF VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XHBPB HALFB HALF HBM VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XHBNA HALFB SETHALF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHBNB HALFB HALF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Phase decode
XCGPA CGM RUNB VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XCGPB CHG HALF CGM VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XCGNA CHG RUNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCGNB CHG HALF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCIP CHGB CHG VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCIN CHGB CHG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDGPA DGM HALFB VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XDGPB DIS SB DGM VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XDGNA DIS HALFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDGNB DIS SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRGPA RGM CHG VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XRGPB RST DIS RGM VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XRGNA RST CHG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRGNB RST DIS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Output buffer
XQ1P TQB DIS VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQ1N TQB DIS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ2P TQ TQB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ2N TQ TQB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cw1 CAP VSS 3f
Cw2 TQ VSS 5f
.ends
