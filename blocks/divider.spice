* TSPC divide-by-two
.subckt divider CKB EN_DIV TQ RFOUT ENG VDD VSS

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

* Clock enable, EN_DIV AND NOT TQ
* TQ stops the clock on the same edge that cuts the tails in the bias block, while the tank still
* swings fully, so the NAND buffer sends no runt as the tank decays.
XMTP TQB TQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTN TQB TQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCP1 ECB EN_DIV VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMCP2 ECB TQB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMCN1 ECB EN_DIV CX VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMCN2 CX TQB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Stop after the last whole RFOUT pulse
* The enable falls at an arbitrary phase of the carrier, and the rest devices would then cut an
* RFOUT pulse short or catch Q rising. ENG therefore stays high after the enable falls until
* Q and X are both low, which happens only in the clock phase just after Q has fallen, or
* until the enable delayed by about 3 ns has fallen too. The tank still swings for that long,
* so the clock always reaches that phase first. At power-up the delayed enable is low, so the
* divider rests at once.
XRD ECB ED VSS sky130_fd_pr__res_high_po_0p35 L=36
XCD ED VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XMDP END ED VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN END ED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Q and X get minimum devices to keep their load small. RFOUT would lag Q by the output
* buffer's delay, which at ss_cold left too little of the phase to stop in.
XMHP1 HP Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHP2 HB X HP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHP3 HB END VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMHN1 HB Q HX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHN2 HB X HX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHN3 HX END VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ENG driver for the NAND buffer's enable gates, about 30 fF with its wiring
XMGP1 ENG ECB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP2 ENG HB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN1 ENG ECB GX VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN2 GX HB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Rest state while ENG is low
* CKB is then held high, which leaves X and Y dynamic. Y is held high and X low, so
* the output latch drives Q low and RFOUT rests low for any length of rest, with no
* node left to leak. The burst then always starts from the same state.
XMEI ENB ENG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEP ENB ENG VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRY Y ENG VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
