* Oscillator feedthrough at the divider output
.include ../blocks/oneqt.spice
.include tank.spice

Vsupply VDD 0 {vdd}
Iref VDD IREF 10u
Xtank TANKP TANKN VDD tank
Cload RFOUT 0 100f

* Tank noise of 4.2 pA/rtHz (the carrier bench's .noise at tt) as 100 ps samples, and a kick to start
Inoise TANKP TANKN dc 0 trrandom(2 100p 0 0.30u 0)
Ikick TANKP TANKN PWL(0 0 5n 0 5.1n 1m 5.5n 1m 5.6n 0)

* Controls through 500 Ohm, running core at code 340
Von on 0 {vdd}
Voff off 0 0
Ren_bias on EN_BIAS 500
Rsbb on SBB 500
Ren_div on EN_DIV 500
Rclr on CLR 500
Rguard off GUARD 500
Rf0 off FTRIM0 500
Rf1 off FTRIM1 500
Rf2 on FTRIM2 500
Rf3 off FTRIM3 500
Rf4 on FTRIM4 500
Rf5 off FTRIM5 500
Rf6 on FTRIM6 500
Rf7 off FTRIM7 500
Rf8 on FTRIM8 500
Rf9 off FTRIM9 500
Rr0 off RTRIM0 500
Rr1 off RTRIM1 500
Rr2 off RTRIM2 500
Rr3 off RTRIM3 500
Rr4 on RTRIM4 500

Xdut IREF EN_BIAS SBB EN_DIV CLR GUARD FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 FTRIM6 FTRIM7 FTRIM8 FTRIM9
+ RTRIM0 RTRIM1 RTRIM2 RTRIM3 RTRIM4 TANKP TANKN RFOUT DET TQ VDD 0 oneqt

.control
save v(rfout)
tran 10p 200n 0 10p
wrdata rfout.txt v(rfout)
.endc
.end
