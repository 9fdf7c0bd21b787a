* Envelope detector
.subckt envdet TANKP TANKN IB_ED VENV VDD VSS

* Full-wave source followers from both tank nodes
* W/L 4/0.5 in two fingers holds the load to about 11 fF on each tank node
* Each side runs in moderate inversion at 5 uA, so the envelope rises by about 29 mV at
* 100 mV per side and by 165 mV at 300 mV
XMP VDD TANKP VENV VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XMN VDD TANKN VENV VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16

* Filter to VDD, so that the envelope follows supply steps as the tank nodes do
XCF VENV VDD sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* Tail is the bias block's 10 uA sink, reached through a short poly link that keeps
* the long bias line off the filter node
XRT VENV IB_ED VSS sky130_fd_pr__res_high_po_0p35 L=2

.ends
