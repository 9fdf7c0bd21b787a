* Frequency trim bank
.subckt trimbank TANKP TANKN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 FTRIM6 FTRIM7 FTRIM8 FTRIM9 VDD VSS

* Bit drivers
* Each FBk is the complement of FTRIMk. It pulls both plates of an on cell to ground and
* lets the off cell's plates rise to a threshold below VDD through the pull devices, so
* the off switch never sees a forward junction.
XN0 FB0 FTRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0 FB0 FTRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 FB1 FTRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 FB1 FTRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 FB2 FTRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 FB2 FTRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 FB3 FTRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 FB3 FTRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 FB4 FTRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 FB4 FTRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN5 FB5 FTRIM5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 FB5 FTRIM5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN6 FB6 FTRIM6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 FB6 FTRIM6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN7 FB7 FTRIM7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7 FB7 FTRIM7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN8 FB8 FTRIM8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8 FB8 FTRIM8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN9 FB9 FTRIM9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP9 FB9 FTRIM9 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Fine bits 0 to 2
* Each is one unit cell with a MIM across its switch, which cuts its step to 1/8, 1/4 and
* 1/2 of a unit's. The shunts start from (2^n - 1)/2 times the unit plus its off-state
* plate load and were then set from the schematic's .ac, 7%, 3% and 1% smaller.
XC0P TANKP A0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC0N TANKN B0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XS0 A0 FTRIM0 B0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0SA A0 B0 sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2
XC0SB B0 A0 sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2
XL0A A0 VDD FB0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL0B B0 VDD FB0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XC1P TANKP A1 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC1N TANKN B1 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XS1 A1 FTRIM1 B1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1SA A1 B1 sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
XC1SB B1 A1 sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
XL1A A1 VDD FB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1B B1 VDD FB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XC2P TANKP A2 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC2N TANKN B2 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XS2 A2 FTRIM2 B2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2SA A2 B2 sky130_fd_pr__cap_mim_m3_1 W=1.535 L=1.535
XC2SB B2 A2 sky130_fd_pr__cap_mim_m3_1 W=1.535 L=1.535
XL2A A2 VDD FB2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2B B2 VDD FB2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Coarse bits 3 to 9
* Bit k holds 2^(k-3) unit MIM pairs on shared plate nodes, with one switch and one pair of
* pulls of 2^(k-3) unit fingers, laid out one finger under each unit. Sharing the plates keeps
* the bank at 40 transistors in simulation, and the unit pairs keep the MIM edge term binary.

* Bit 3, 1 unit
XC3P_0 TANKP A3 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC3N_0 TANKN B3 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XS3 A3 FTRIM3 B3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3A A3 VDD FB3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3B B3 VDD FB3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 4, 2 units
XC4P_0 TANKP A4 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC4N_0 TANKN B4 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC4P_1 TANKP A4 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC4N_1 TANKN B4 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XS4 A4 FTRIM4 B4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XL4A A4 VDD FB4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XL4B B4 VDD FB4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84

* Bit 5, 4 units
XC5P_0 TANKP A5 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC5N_0 TANKN B5 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC5P_1 TANKP A5 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC5N_1 TANKN B5 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC5P_2 TANKP A5 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC5N_2 TANKN B5 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC5P_3 TANKP A5 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC5N_3 TANKN B5 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XS5 A5 FTRIM5 B5 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XL5A A5 VDD FB5 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XL5B B5 VDD FB5 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68

* Bit 6, 8 units
XC6P_0 TANKP A6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6N_0 TANKN B6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6P_1 TANKP A6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6N_1 TANKN B6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6P_2 TANKP A6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6N_2 TANKN B6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6P_3 TANKP A6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6N_3 TANKN B6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6P_4 TANKP A6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6N_4 TANKN B6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6P_5 TANKP A6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6N_5 TANKN B6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6P_6 TANKP A6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6N_6 TANKN B6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6P_7 TANKP A6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC6N_7 TANKN B6 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XS6 A6 FTRIM6 B6 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
XL6A A6 VDD FB6 VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
XL6B B6 VDD FB6 VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36

* Bit 7, 16 units
XC7P_0 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_0 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_1 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_1 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_2 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_2 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_3 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_3 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_4 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_4 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_5 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_5 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_6 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_6 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_7 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_7 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_8 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_8 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_9 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_9 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_10 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_10 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_11 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_11 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_12 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_12 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_13 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_13 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_14 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_14 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7P_15 TANKP A7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC7N_15 TANKN B7 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XS7 A7 FTRIM7 B7 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
XL7A A7 VDD FB7 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=1.949 as=1.949 pd=22.72 ps=22.72
XL7B B7 VDD FB7 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=1.949 as=1.949 pd=22.72 ps=22.72

* Bit 8, 32 units
XC8P_0 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_0 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_1 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_1 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_2 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_2 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_3 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_3 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_4 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_4 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_5 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_5 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_6 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_6 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_7 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_7 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_8 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_8 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_9 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_9 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_10 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_10 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_11 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_11 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_12 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_12 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_13 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_13 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_14 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_14 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_15 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_15 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_16 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_16 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_17 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_17 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_18 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_18 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_19 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_19 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_20 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_20 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_21 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_21 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_22 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_22 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_23 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_23 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_24 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_24 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_25 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_25 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_26 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_26 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_27 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_27 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_28 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_28 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_29 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_29 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_30 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_30 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8P_31 TANKP A8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC8N_31 TANKN B8 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XS8 A8 FTRIM8 B8 VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
XL8A A8 VDD FB8 VSS sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
XL8B B8 VDD FB8 VSS sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44

* Bit 9, 64 units
XC9P_0 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_0 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_1 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_1 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_2 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_2 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_3 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_3 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_4 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_4 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_5 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_5 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_6 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_6 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_7 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_7 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_8 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_8 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_9 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_9 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_10 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_10 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_11 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_11 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_12 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_12 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_13 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_13 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_14 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_14 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_15 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_15 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_16 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_16 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_17 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_17 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_18 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_18 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_19 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_19 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_20 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_20 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_21 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_21 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_22 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_22 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_23 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_23 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_24 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_24 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_25 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_25 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_26 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_26 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_27 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_27 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_28 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_28 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_29 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_29 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_30 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_30 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_31 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_31 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_32 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_32 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_33 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_33 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_34 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_34 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_35 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_35 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_36 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_36 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_37 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_37 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_38 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_38 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_39 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_39 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_40 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_40 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_41 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_41 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_42 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_42 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_43 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_43 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_44 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_44 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_45 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_45 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_46 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_46 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_47 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_47 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_48 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_48 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_49 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_49 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_50 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_50 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_51 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_51 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_52 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_52 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_53 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_53 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_54 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_54 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_55 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_55 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_56 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_56 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_57 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_57 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_58 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_58 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_59 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_59 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_60 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_60 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_61 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_61 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_62 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_62 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9P_63 TANKP A9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XC9N_63 TANKN B9 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1
XS9 A9 FTRIM9 B9 VSS sky130_fd_pr__nfet_01v8 W=128 L=0.15 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
XL9A A9 VDD FB9 VSS sky130_fd_pr__nfet_01v8 W=26.88 L=0.15 nf=64 ad=7.795 as=7.795 pd=90.88 ps=90.88
XL9B B9 VDD FB9 VSS sky130_fd_pr__nfet_01v8 W=26.88 L=0.15 nf=64 ad=7.795 as=7.795 pd=90.88 ps=90.88

.ends
