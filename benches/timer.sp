* Quench timer cycle
Vdd VDD 0 {vdd}

* Core with its tails off, as between bursts
* The timer's charge current is a mirror of the core's IB_TMR sink, so its spread is the bias block's too.
.include ../blocks/core.spice
.include tank.spice
Iref VDD IREF 10u
Vcmp VDD IB_CMP 0
Xtank TANKP TANKN VDD tank
Cpa RFOUT 0 100f
XBEN 0 0 0 VDD VDD EN_BIAS sky130_fd_sc_hd__buf_2
XBSBB 0 0 0 VDD VDD SBB sky130_fd_sc_hd__buf_2
XBDIV 0 0 0 VDD VDD EN_DIV sky130_fd_sc_hd__buf_2
XBSUS 0 0 0 VDD VDD SUSTAIN sky130_fd_sc_hd__buf_2
Xcore IREF EN_BIAS SBB SUSTAIN EN_DIV TQ 0 0 0 0 0 0 0 0 0 0 TANKP TANKN RFOUT VENV IB_CMP IB_TMR VDD 0 oneqt_core

* DET rises at 0.1 us and stays high through the rest, then a second arming after CLR
VDS DSRC 0 PWL(0 0 100n 0 100.1n {vdd} 1100n {vdd} 1100.1n 0 1200n 0 1200.1n {vdd})
Xbd DSRC 0 0 VDD VDD DET sky130_fd_sc_hd__buf_2

* CLR high out of reset, then a pulse after the first cycle while DET is still high
VCS CSRC 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 900n 0 900.1n {vdd} 1000n {vdd} 1000.1n 0)
Xbc CSRC 0 0 VDD VDD CLR sky130_fd_sc_hd__buf_2

Vsup VDD VDDT 0
Xdut DET CLR IB_TMR TQ VDDT 0 timer

* Synchronizer input of the controller as the load
Xbq TQ 0 0 VDD VDD TQL sky130_fd_sc_hd__buf_2
Cq TQ 0 10f

* Cycle and quench share of the first arming, and a second arming after CLR
* The rest window opens at 0.76 us, after the longest cycle that the specification allows has ended.
.save v(det) v(tq) v(clr) i(vsup) v(xdut.cap)
.tran 0.2n 2u
.meas tran tdet when v(det)='vdd/2' rise=1
.meas tran tqr when v(tq)='vdd/2' rise=1
.meas tran tqf when v(tq)='vdd/2' fall=1
.meas tran rest_tq_max max v(tq) from=760n to=1190n
.meas tran tdet2 when v(det)='vdd/2' rise=2
.meas tran tqr2 when v(tq)='vdd/2' rise=2
.meas tran tqf2 when v(tq)='vdd/2' fall=2
.meas tran cycle_us param='(tqf-tdet)*1e6'
.meas tran quench_fraction param='(tqf-tqr)/(tqf-tdet)'
.meas tran second_cycle_us param='(tqf2-tdet2)*1e6'
.meas tran rest_tq_share param='rest_tq_max/vdd'
.meas tran rest_i avg i(vsup) from=760n to=890n
.meas tran rest_current_ua param='rest_i*1e6'

* Write the cycle waveforms
* The run is started here and ngspice quits after the table, because batch mode would run .tran a second time.
.control
run
wrdata timer.txt v(det) v(xdut.cap) v(tq)
quit
.endc
.end
