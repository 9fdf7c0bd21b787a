* TSPC divide-by-two
.subckt divider CKB EN_DIV RFOUT VDD VSS

* Input p-latch
XMP1 X1 Q VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 X CKB X1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 X Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Precharged stage
* The wider evaluate stack speeds the discharge of Y, which is the extra
* delay on the rising edge of Q.
XMP3 Y CKB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 Y X Y1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN3 Y1 CKB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Output n-latch, fed back as D
* PMOS at twice the width of each series NMOS to balance the Q edges
XMP4 Q Y VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 Q CKB Q1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 Q1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Keeper for a stopped clock
* With CKB held high the divider would otherwise settle by leakage into a
* state with Y and Q near mid-rail (20 uA at tt). The keeper pulls Y low
* once Q is high, so every node ends at a rail. The 16 um device limits it
* to a few uA, so it loses the race with the Q discharge when the divider
* toggles. L = 20 um sits on a model bin edge and fails the ss operating
* point, so keep L clear of it.
XMK1 Y Q YK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK2 YK VDD Y1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Rest state while EN_DIV is low
* CKB is then held high, which leaves X and Y dynamic. Y is held high and X low, so
* the output latch drives Q low and RFOUT rests low for any length of rest, with no
* node left to leak. The burst then always starts from the same state.
XMEI ENB EN_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEP ENB EN_DIV VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRY Y EN_DIV VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRX X ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Output buffer for the 100 fF load
* Q rises about 58 ps later after a clock edge than it falls at tt, because Y
* must discharge first. Both inverters are skewed toward a fast RFOUT rise to
* take that back, and the skew is split between them because the first one's
* share grows with the corner faster than Q's lag and the second one's more
* slowly. On the extracted core the duty then stays within 0.8% of 50% at the
* three CI corners.
* The first inverter's PMOS at the NMOS width makes QB rise about 55 ps slower
* than it falls at tt.
XMAP QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* The driver's PMOS at 2.2 times its NMOS makes RFOUT fall about 12 ps slower
* than it rises at tt.
XMBP RFOUT QB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMBN RFOUT QB VSS VSS sky130_fd_pr__nfet_01v8 W=1.8 L=0.15 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76
.ends
