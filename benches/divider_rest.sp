* Divider output at rest
.include ../blocks/oneqt.spice
.include tank.spice

Vsupply VDD 0 {vdd}
Iref VDD IREF 10u
Xtank TANKP TANKN VDD tank
Cload RFOUT 0 100f

* Four bursts, each stopped a quarter carrier cycle later than the last
* Every burst runs 150 ns with EN_DIV low at the start current, as in LISTEN, then 100 ns with the
* divider on at the sustain current, as in SAMPLE, and stops with EN_BIAS, sBB and EN_DIV low
* together, as in QUENCH and ERROR. The rests are 2.45 us long, and the first one follows power-up.
Vbias bias_in 0 PWL(0 0 500.0000n 0 500.1000n {vdd} 750.0000n {vdd} 750.1000n 0 3200.0000n 0 3200.1000n {vdd} 3450.6196n {vdd} 3450.7196n 0 5900.0000n 0 5900.1000n {vdd} 6151.2392n {vdd} 6151.3392n 0 8600.0000n 0 8600.1000n {vdd} 8851.8587n {vdd} 8851.9587n 0)
Vdiv div_in 0 PWL(0 0 650.0000n 0 650.1000n {vdd} 750.0000n {vdd} 750.1000n 0 3350.0000n 0 3350.1000n {vdd} 3450.6196n {vdd} 3450.7196n 0 6050.0000n 0 6050.1000n {vdd} 6151.2392n {vdd} 6151.3392n 0 8750.0000n 0 8750.1000n {vdd} 8851.8587n {vdd} 8851.9587n 0)
Ikick TANKP TANKN PWL(0 0 505.0n 0 505.1n 1m 505.5n 1m 505.6n 0 3205.0n 0 3205.1n 1m 3205.5n 1m 3205.6n 0 5905.0n 0 5905.1n 1m 5905.5n 1m 5905.6n 0 8605.0n 0 8605.1n 1m 8605.5n 1m 8605.6n 0)

* Controls through 500 Ohm, code 340
Von on 0 {vdd}
Voff off 0 0
Ren_bias bias_in EN_BIAS 500
Rsbb bias_in SBB 500
Rsustain div_in SUSTAIN 500
Ren_div div_in EN_DIV 500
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
Rr0 on RTRIM0 500
Rr1 on RTRIM1 500
Rr2 on RTRIM2 500
Rr3 on RTRIM3 500
Rr4 on RTRIM4 500

Xdut IREF EN_BIAS SBB SUSTAIN EN_DIV CLR GUARD FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 FTRIM6 FTRIM7 FTRIM8 FTRIM9
+ RTRIM0 RTRIM1 RTRIM2 RTRIM3 RTRIM4 TANKP TANKN RFOUT DET TQ VDD 0 oneqt

.control
save v(rfout) v(en_div)
tran 0.5n 11.3u 0 0.5n
wrdata rest.txt v(rfout) v(en_div)
.endc
.end
