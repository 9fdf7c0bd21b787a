* Detection comparator
.subckt comparator VENV IB_CMP RTRIM0 RTRIM1 RTRIM2 RTRIM3 RTRIM4 GUARD DET VDD VSS

* Replica of the detector on a quiet tank
* Same followers, filter, link and 10 uA tail as the detector, with the gates at VDD, so that
* VREP tracks the quiet envelope over process, supply and temperature
XMR1 VDD VDD VREP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XMR2 VDD VDD VREP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XCR VREP VDD sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XRT VREP IB_CMP VSS sky130_fd_pr__res_high_po_0p35 L=2

* Envelope and replica to currents against VDD
* Every reference current below is a ratio of the replica current, so the trip point is a
* fixed fractional drop of the sense current at every corner (e for about 60 mV of envelope)
* W=144 gives about 14 uA at tt. X lags a falling envelope by its time constant, its 13.5 fF times
* its gain over the sense gm, and at a third of this current that lag (34 ns at ss_cold) held the
* release level within 2 mV of the quiet envelope.
XMPR RSUM VREP VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=0.35 nf=48 ad=20.88 as=21.75 pd=157.9 ps=164.5
XMPS SUM VENV VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=0.35 nf=48 ad=20.88 as=21.75 pd=157.9 ps=164.5
XMNR NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74

* Reference DAC, LSB 1/16 of the replica current, added to the sense current
* Unit PMOS share the 3 um finger of the replica, so the ratio holds across the narrow-width effect
* The LSB unit is three such fingers (W=9) against the replica's 48
XU0 D0 VREP VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.35 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
XU1 D1 VREP VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=0.35 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
XU2 D2 VREP VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.35 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06
XU3 D3 VREP VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=0.35 nf=24 ad=10.44 as=11.31 pd=78.96 ps=85.54
XU4 D4 VREP VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=0.35 nf=48 ad=20.88 as=21.75 pd=157.9 ps=164.5
XS0 SUM TB0 D0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1 SUM TB1 D1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2 SUM TB2 D2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3 SUM TB3 D3 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS4 SUM TB4 D4 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Code inverters for the PMOS switches
XT0P TB0 RTRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT0N TB0 RTRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1P TB1 RTRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT1N TB1 RTRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2P TB2 RTRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT2N TB2 RTRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3P TB3 RTRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT3N TB3 RTRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT4P TB4 RTRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT4N TB4 RTRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cascodes keep the wide sense and DAC drains off the decision node
* The replica gets the same cascode, so both wide PMOS see the same drain voltage
* Their gate sits one weak-inversion VGS above ground, which leaves the wide PMOS
* 0.5 V of drain headroom at 1.7 V with the full DAC and guard current flowing
XUB VB VREP VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMNB VB VB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XMPC X VB SUM VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=6.32 ps=9.48
XMPCR NREF VB RSUM VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16

* Threshold sink of 24 LSB, which puts the quiet level near code 9 and the trimmed code near 15
XMO X NREF VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=2 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32

* Guard sink of 6 LSB, on only during the reference trim
* At 5 LSB a fixed-seed mismatch sample released DET only 7.94 mV above the quiet envelope, so the
* trimmed code sits one LSB higher.
XSG X GUARD G VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUG G NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2.25 L=2 nf=1 ad=0.653 as=0.653 pd=4.83 ps=4.83

* Hysteresis sink of 1 LSB while fired
* L=4 keeps it to 1 LSB, because the lag of X on a falling envelope already adds to the hysteresis
XSH X N1 H VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUH H NREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=4 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08

* Output inverters, the last one sized to drive a pin
* First inverter skewed to trip near 1.1 V, which shortens the swing of X before a decision
XI1P N1 X VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N N1 X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XI2N N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3P DET N2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32
XI3N DET N2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw1 VENV VSS 3f
Cw2 X VSS 2f
Cw3 NREF VSS 3f
Cw4 SUM VSS 3f
Cw5 VB VSS 2f
Cw6 DET VSS 5f
.ends
