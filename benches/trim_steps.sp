* Frequency trim steps from the small-signal tank resonance
.include ../blocks/core.spice
.include tank.spice

* Supply and reference
VDD VDD 0 {vdd}
IREF VDD IREF dc 10u

* Controls through kit buffers, tails at the sustain current and the divider running as in SAMPLE
VENI ENI 0 {vdd}
XBEN ENI 0 0 VDD VDD EN_BIAS sky130_fd_sc_hd__buf_2
XBSBB ENI 0 0 VDD VDD SBB sky130_fd_sc_hd__buf_2
XBDIV ENI 0 0 VDD VDD EN_DIV sky130_fd_sc_hd__buf_2
XBSUS ENI 0 0 VDD VDD SUSTAIN sky130_fd_sc_hd__buf_2

* Code inputs, inverted by the kit drivers
VF0 FI0 0 {vdd}
VF1 FI1 0 {vdd}
VF2 FI2 0 {vdd}
VF3 FI3 0 {vdd}
VF4 FI4 0 {vdd}
VF5 FI5 0 {vdd}
VF6 FI6 0 {vdd}
VF7 FI7 0 {vdd}
VF8 FI8 0 {vdd}
VF9 FI9 0 {vdd}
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
VCMP VDD IB_CMP 0
VTMR VDD IB_TMR 0

* Test current across the tank
IAC TANKN TANKP dc 0 ac 1

.control
let last = 1023

* Read the supply from the operating point
setplot const
let vsup = 0
op
let const.vsup = v(VDD)
destroy
setplot const
let fosc = vector(last + 1)
let fcen = 0
let f0 = 0

* Find the resonance at code 0 over the whole band
ac lin 601 500meg 1100meg
let yi = imag(1/(v(TANKP)-v(TANKN)))
meas ac fstart when yi=0
let const.fcen = fstart
destroy
setplot const

* Walk the codes, each from points around the last resonance
* The zero of the tank susceptance is interpolated between the outer points, 1.5 MHz apart, and the
* pair is moved and the code run again when the zero falls outside it.
let half = 0.75e6
let code = 0
while code <= last
  let b = 0
  while b < 10
    let bit = floor(code / 2^b) - 2*floor(code / 2^(b+1))
    let lvl = (1 - bit) * vsup
    set bn = "$&b"
    set lv = "$&lvl"
    alter VF$bn dc = $lv
    let b = b + 1
  end
  let tries = 0
  let found = 0
  while found = 0
    let flo = fcen - half
    let fhi = fcen + half
    set flo = "$&flo"
    set fhi = "$&fhi"
    ac lin 3 $flo $fhi
    let yi = imag(1/(v(TANKP)-v(TANKN)))
    let fr = real(frequency)
    let const.f0 = fr[0] - yi[0] * (fr[2] - fr[0]) / (yi[2] - yi[0])
    destroy
    setplot const
    let tries = tries + 1
    if abs(f0 - fcen) < half
      let found = 1
    end
    if tries >= 4
      let found = 1
    end
    let fcen = f0
  end
  let fosc[code] = f0
  let code = code + 1
end

* Carrier steps, positive while the frequency falls with the code
* Carries are the steps into a multiple of 8, where the fine bits hand over to the unit cells.
setplot const
let steps = vector(last)
let k = 0
let cmax = -1e12
let cmin = 1e12
while k < last
  let steps[k] = (fosc[k] - fosc[k + 1]) / 2e3
  if (k + 1) % 8 = 0
    if steps[k] > cmax
      let cmax = steps[k]
    end
    if steps[k] < cmin
      let cmin = steps[k]
    end
  end
  let k = k + 1
end

* Last code at or above a 403.5 MHz carrier
let target = -1
let k = last
while k >= 0
  if fosc[k] >= 807e6
    if target < 0
      let target = k
    end
  end
  let k = k - 1
end

* Figures
let smax = vecmax(steps)
let smin = vecmin(steps)
let c0 = fosc[0] / 2e6
let c512 = fosc[512] / 2e6
let c1023 = fosc[last] / 2e6
echo "step_max_khz = $&smax"
echo "step_min_khz = $&smin"
echo "carry_step_max_khz = $&cmax"
echo "carry_step_min_khz = $&cmin"
echo "carrier_code0_mhz = $&c0"
echo "carrier_code512_mhz = $&c512"
echo "carrier_code1023_mhz = $&c1023"
echo "code_403p5 = $&target"

* Write the resonance of each code, one row a code
* The resonances are made the scale first, because wrdata would take the one-point scale of the constants plot.
setscale fosc
wrdata trim_codes.txt fosc
.endc
.end
