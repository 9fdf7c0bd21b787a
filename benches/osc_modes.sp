* Oscillator common- and differential-mode growth
.include ../blocks/core.spice
.include tank.spice

* Supply and reference
VDD VDD 0 {vdd}
IREF VDD IREF dc 10u

* Controls through kit buffers, tails at the start current as in LISTEN
* sBB rises at 2 ns, so the tail's own step kicks the common mode before the test kicks.
VENI ENI 0 {vdd}
VSBBI SBBI 0 pwl(0 0 2n 0 2.1n {vdd})
VDIVI DIVI 0 0
XBEN ENI 0 0 VDD VDD EN_BIAS sky130_fd_sc_hd__buf_2
XBSBB SBBI 0 0 VDD VDD SBB sky130_fd_sc_hd__buf_2
XBDIV DIVI 0 0 VDD VDD EN_DIV sky130_fd_sc_hd__buf_2
XBSUS DIVI 0 0 VDD VDD SUSTAIN sky130_fd_sc_hd__buf_2

* Mid code 512
VF0 FI0 0 {vdd}
VF1 FI1 0 {vdd}
VF2 FI2 0 {vdd}
VF3 FI3 0 {vdd}
VF4 FI4 0 {vdd}
VF5 FI5 0 {vdd}
VF6 FI6 0 {vdd}
VF7 FI7 0 {vdd}
VF8 FI8 0 {vdd}
VF9 FI9 0 0
XI0 FI0 0 0 VDD VDD FTRIM0 sky130_fd_sc_hd__inv_1
XI1 FI1 0 0 VDD VDD FTRIM1 sky130_fd_sc_hd__inv_1
XI2 FI2 0 0 VDD VDD FTRIM2 sky130_fd_sc_hd__inv_1
XI3 FI3 0 0 VDD VDD FTRIM3 sky130_fd_sc_hd__inv_1
XI4 FI4 0 0 VDD VDD FTRIM4 sky130_fd_sc_hd__inv_1
XI5 FI5 0 0 VDD VDD FTRIM5 sky130_fd_sc_hd__inv_1
XI6 FI6 0 0 VDD VDD FTRIM6 sky130_fd_sc_hd__inv_1
XI7 FI7 0 0 VDD VDD FTRIM7 sky130_fd_sc_hd__inv_1
XI8 FI8 0 0 VDD VDD FTRIM8 sky130_fd_sc_hd__inv_1
XI9 FI9 0 0 VDD VDD FTRIM9 sky130_fd_sc_hd__inv_1

* Core with its real loads
Xcore IREF EN_BIAS SBB SUSTAIN EN_DIV 0 FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 FTRIM6 FTRIM7 FTRIM8 FTRIM9
+ TANKP TANKN RFOUT VENV IB_CMP IB_TMR VDD 0 oneqt_core
Xtank TANKP TANKN VDD tank
CPA RFOUT 0 100f

* Comparator and timer bias sinks
VCMP VDD IB_CMP 0
VTMR VDD IB_TMR 0

* Test kicks at 20 ns
* Each kick puts 0.2 fC on a tank node, far too little to reach a nonlinear swing.
IKCM VDD TANKP pulse(0 2u 20n 10p 10p 80p 1)
IKCN VDD TANKN pulse(0 2u 20n 10p 10p 80p 1)
IKDM TANKN TANKP pulse(0 2u 20n 10p 10p 80p 1)

.options method=trap
.save v(TANKP) v(TANKN)
.tran 10p 48n 0 10p

* Tail step at the sBB edge
.meas tran cm_step_mv max par('1e3*abs(v(TANKP)+v(TANKN)-2*vdd)/2') from=2n to=19n

* Common-mode ring after the kick
* Peak-to-peak in windows about one ring period long, so the slow L/R settling of the tank
* nodes does not mask the ring.
.meas tran cm1 pp par('v(TANKP)+v(TANKN)') from=20.3n to=20.9n
.meas tran cm2 pp par('v(TANKP)+v(TANKN)') from=21.3n to=21.9n
.meas tran cm_growth_per_us param='ln(cm2/cm1)/1e-3'

* Differential growth
.meas tran dm1 max par('abs(v(TANKP)-v(TANKN))') from=25n to=27n
.meas tran dm2 max par('abs(v(TANKP)-v(TANKN))') from=45n to=47n
.meas tran dm_growth_per_us param='ln(dm2/dm1)/20e-3'
.end
