* TSPC divide-by-two
.subckt divider CKB ENC RUNB RFOUT VDD VSS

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

* Stop that waits for a whole RFOUT pulse
* ENC, the request EN_DIV AND NOT TQ, falls at any phase of the carrier. L is set only while RFOUT
* is high, when Q is high or has just fallen and X is therefore held low, so pulling X low from then
* on changes nothing at once: the next CKB rise ends the pulse as it would have, and Q then stays low.
* DONE, L with RFOUT low again, ends the run: RUNB rises, the NAND buffer holds CKB high and the
* rest devices hold Y high and X low. A stop therefore takes 1 to 2 clock periods, and never cuts
* a pulse short. Every gate here switches only at a stop or a start.
XMEP STOP ENC VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEI STOP ENC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Stop latch, LB = NOT(STOP AND (RFOUT OR L OR STOPD))
* STOP low clears it at once; the L device holds it once set, and STOPD sets it at a rest that the
* timeout ended, so that X is held low then too.
XMLN1 LB STOP LX VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLN2 LX RFOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLN3 LX L VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLN4 LX STOPD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLP1 LB STOP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* The series stack only holds LB high while the latch waits, so it is kept small.
XMLP2 LP1 RFOUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLP3 LP2 L LP1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLP4 LB STOPD LP2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP L LB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIN L LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DONE = L AND NOT RFOUT, as NOR(LB, RFOUT)
XMDP1 DP LB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDP2 DONE RFOUT DP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN1 DONE LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDN2 DONE RFOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Timeout
* A stop ends within 4 ns of ENC's fall at the slowest carrier that a bench runs (3.7 ns at
* ss_cold at code 340 on the extracted core). Where the clock has no swing to finish on, as after
* power-up, the L=8 sink discharges the 6 um MIM and STOPD ends the run 9 to 17 ns after STOP
* rises (ff_hot to ss_cold, block deck on the schematic), well clear of a normal stop. STOP's fall
* recharges DLYB at once, so the next burst starts with the timeout reset.
XMTP DLYB STOP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTN DLYB STOP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCT DLYB VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XMSP STOPD DLYB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSN STOPD DLYB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Run, RUNI = NOT(STOP AND (DONE OR STOPD)), and its buffered complement RUNB for the NAND buffer
XMRN1 RUNI STOP RNX VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRN2 RNX DONE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRN3 RNX STOPD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRP1 RUNI STOP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRP2 RPX DONE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRP3 RUNI STOPD RPX VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* RUNB drives the NAND buffer's enable driver, about 6 um of gate and 30 um of wire.
XMBRP RUNB RUNI VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.84 ps=3.84
XMBRN RUNB RUNI VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Rest devices
* At rest CKB is held high, which leaves X and Y dynamic. Y is held high and X low, so the output
* latch drives Q low and RFOUT rests low for any length of rest, with no node left to leak. The
* burst then always starts from the same state. X is held from the moment the latch is set.
XMRY Y RUNI VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRX X L VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
