* NAND clock buffer
.subckt nandbuf TANKP TANKN EN_DIV TQ RUNB CKB ENC VDD VSS

* Stop request, ENC = EN_DIV AND NOT TQ
* TQ asks for the stop on the same edge that cuts the tails in the bias block, while the tank still
* swings fully. The divider finishes its RFOUT pulse on that swing and answers with RUNB, so the
* gate never runs on a dying swing and the last pulse is whole.
XMTP TQB TQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTN TQB TQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGP1 ECB EN_DIV VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP2 ECB TQB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN1 ECB EN_DIV GX VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN2 GX TQB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ENC drives only the divider's stop inverter and its wire.
XMCP ENC ECB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMCN ENC ECB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Enable driver, RUN = NOT RUNB, for about 30 fF of gates and wiring
XMEP RUN RUNB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMEN RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Coupling MIMs
* 32 fF against the gate and its wiring passes about 70% of the tank swing,
* and its smaller RC with the bias resistors lets the inputs settle about
* 1.5 ns sooner after EN_DIV than 50 fF did at ss_cold.
XCCP TANKP INP sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCCN TANKN INN sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* Trip-point replica
* The replica copies the input gate with its input tied to its output, and
* RUN gates it too, so at rest the bias rests at VDD and no
* current flows.
* Each device is the same 2 um as its twin in the input gate.
XMRP1 VBIAS VBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP2 VBIAS RUN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN1 VBIAS VBIAS RX VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN2 RX RUN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB VBIAS VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* Bias resistors
* About 20 kOhm lets RFOUT start within 6.5 ns of EN_DIV rising at ss_cold
* and adds under 2% to the tank loss.
XRBP VBIAS INP VSS sky130_fd_pr__res_high_po W=0.35 L=21
XRBN VBIAS INN VSS sky130_fd_pr__res_high_po W=0.35 L=21

* Input gate
* At ss with low passives a 1 um gate left NOUT below 1.1 V on the extracted
* core, so its first inverter never switched. At 2 um NOUT reaches 1.36 V
* there, and the clock path draws about 50 uA more at tt while EN_DIV is high.
XMP1 NOUT INP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 NOUT RUN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 NOUT INP NX VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 NX RUN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dummy gate and its load on TANKN
* Every device matches its twin on the TANKP side, so both tank nodes see the
* same load.
XMDP1 DOUT INN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP2 DOUT RUN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN1 DOUT INN DX VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN2 DX RUN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDLP DLOAD DOUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDLN DLOAD DOUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gain stages
* The first inverter runs DC-coupled at the gate's bias. Its NMOS at the PMOS
* width puts its trip point below the gate's, where the middle of NOUT's swing
* lies on the extracted core, so it switches while the inputs are still
* settling and the clock starts about 1.5 ns sooner after EN_DIV at ss_cold.
XMAP A NOUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN A NOUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Clock driver, twice the first inverter for the divider's four clock gates
XMBP CKB A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN CKB A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
