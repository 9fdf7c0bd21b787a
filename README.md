# ONEQT

ONEQT is a quenched on-off-keying transmitter macro on SKY130 for medical-implant radios. It sends 1 Mbps data on a carrier trimmed to 403.5 MHz, inside the 402 to 405 MHz MICS band, from a 1.7 to 1.9 V supply at 20 to 50 C. A differential common-gate Colpitts oscillator runs at 807 MHz and a TSPC divider halves it. The oscillator's tail current flows only while the data bit sBB is high and the controller allows it. An envelope detector and a current comparator sense that the oscillation has started, a quench timer then runs one cycle, and the controller removes the bias so that every burst ends before the next bit edge.

```
 IREF ──► bias ──tail──► osc ◄──► TANKP/TANKN ◄── 2 x 11 nH, 500 Ohm each (off-chip)
  SBB ──►(AND)            │   ◄── trimbank ◄── FTRIM[9:0]
 EN_BIAS ┘                ├──► nandbuf ──► divider ──► RFOUT (100 fF PA input)
                          │       ▲ EN_DIV
                          └──► envdet ──► comparator ──DET──► timer ──TQ──┐
                                     RTRIM[4:0], GUARD ▲       ▲ CLR      │
   CLK 32 MHz, SBB, RSTN, TRIM ──► controller (SystemVerilog) ◄─DET,TQ────┘
                                    └─► EN_BIAS, EN_DIV, CLR, STATE[1:0]
```

Every figure in this README is a schematic simulation in ngspice 45 with the kit's models. No block is drawn or extracted yet, and the model of the specification is not built yet, so no figure here comes from a layout or the model.

## Results

Figures come from the `signoff run signoff/oneqt.toml` of the CI run on a clean clone, simulated from the schematic (no block is extracted yet). Supply and temperature are those of each corner: tt is 1.8 V and 35 C, ss_cold is the ss process at 1.7 V and 20 C with high resistors and capacitors, and ff_hot is the ff process at 1.9 V and 50 C with low ones.

| Row (the specification's limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| Lowest and highest carrier over 1.7 to 1.9 V and 20 to 50 C after trim, MHz (402 to 405) | 403.37 to 403.73 | 403.27 to 403.63 | 403.30 to 403.76 | met |
| Largest carrier step between codes, kHz (300 or less) | 194.2 | 218.5 | 206.7 | met |
| Smallest carrier step between codes, kHz (above 0, monotonic) | 72.9 | 63.4 | 65.3 | met |
| Common-mode growth at full tail current, per us (0 or less) | -3129 | -2945 | -3217 | met |
| sBB edge to DET, ns (300 or less) | 87.7 | 85.4 | 89.4 | met |
| Missed and false detections after reference trim, 30 mismatch samples at tt (0 and 0) | 0 and 0 (untrimmed: 0 and 0) | | | met |
| Oscillator component at RFOUT, dBc (-20 or lower) | -37.4 | -34.7 | -38.7 | met |
| Timer cycle, us (0.45 to 0.65) | 0.530 | 0.576 | 0.482 | met |
| Quench fraction (0.25 to 0.42) | 0.342 | 0.337 | 0.346 | met |
| Bits of 1101 0010 sent wrongly by the whole chain (0) | 0 | 0 | 0 | met |
| Average supply power over the pattern, mW (1.0 or less at tt, stretch 0.6) | 0.844 | 0.850 | 0.860 | met at tt, stretch missed |
| Controller bench failures and unknown outputs after reset (0 and 0) | 0 and 0 | | | met |
| Model against transistors on latency, % (15 or less) | | | | not built |
| Controller slack and routing violations after the OpenROAD flow | | | | not built |

The trimmed frequency codes are 292 (tt), 126 (ss_cold) and 517 (ff_hot). The reference codes trim to 12 to 17 over the mismatch samples. At detection the tank swings 224, 261 and 186 mV per side. In the chain, TQ is seen low by the controller (three clocks after it falls) at least 273, 225 and 322 ns before the next bit boundary, and no ERROR state is entered. doc/chain_tt.png shows sBB, the tank, DET, TQ and RFOUT of the chain run at tt (drawn by scripts/plot_chain.py).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V analog supply and ground |
| IREF | input | 10 uA reference current, sunk by the macro |
| SBB | input | Data bit, high for a one |
| EN_BIAS | input | Bias enable from the controller; the tails run only while EN_BIAS and SBB are high |
| EN_DIV | input | Enables the NAND buffer and so the divider |
| CLR | input | Clears the quench timer, active high |
| GUARD | input | Adds 5 LSB toward firing during the reference trim |
| FTRIM[9:0] | input | Frequency code; the carrier falls by 63 to 218 kHz a step as the code rises |
| RTRIM[4:0] | input | Comparator reference code, higher is harder to fire |
| TANKP, TANKN | analog | Tank nodes for the off-chip 2 x 11 nH inductor to VDD |
| RFOUT | output | Carrier at 403.5 MHz for the power amplifier's input (100 fF) |
| DET | output | Oscillation detected |
| TQ | output | Quench, high from the end of the timer's charge to the end of its cycle |

The controller (rtl/controller.sv) runs on the digital supply at 32 MHz and drives EN_BIAS, EN_DIV and CLR. Its states are LISTEN (0), SAMPLE (1), QUENCH (2) and ERROR (3), and they appear on STATE[1:0].

## Trim

Trim runs at 35 C and 1.8 V. You first force EN_BIAS, EN_DIV and CLR high (TRIM high on the controller) with SBB high, and search FTRIM for 403.5 MHz at RFOUT. Then you set SBB low and GUARD high, and take the lowest RTRIM code at which DET stays low on the quiet tank. Because the comparator can come up fired, every candidate code must be reached from code 31, which always releases DET. Finally you set GUARD low and confirm that a start raises DET. The benches do the same through `oneqt.trim` and `oneqt.benches.common`.

## Set-up and use

The project needs these tools on the path, as on the `chip` machine: ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog, Python 3.10 or later, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure listed in signoff/pending.

Two commands do all the set-up on a fresh machine. The first sends the bit pattern through the whole chain at typical, and the second passes the tests, as CI does:

```
make chain
make test
```

`make` builds the controller for co-simulation (build/rtl/controller.vvp) and installs the Python package with numpy, scipy and pytest into build/venv. `make signoff` runs every check, and `make plot` draws doc/chain_tt.png from the chain run at tt that the last `make signoff` left in build/. CI (.ci/run) installs what it needs, builds, runs `make test`, prints signoff/pending and runs `signoff run` on every configuration in signoff/.

## Benches

| Bench | Kind | What it does | CPU at tt |
|---|---|---|---|
| osc_modes | deck | Common- and differential-mode growth of the oscillator at full tail current | 0.1 min |
| trim_steps | deck | .ac of the tank for all 1024 codes, carrier steps and carry steps | 0.7 min |
| carrier | command | Frequency trim (bisection on .ac, then up to three transients at a 10 ps step) at 1.8 V and 35 C, then the carrier at 1.7 and 1.9 V, 20 and 50 C | 7.5 min |
| latency | command | Reference trim, quiet check with a 40 ns sBB pulse, one start from noise | 2.0 min |
| detect | command | For each of 30 mismatch samples: reference trim, quiet runs at the four supply and temperature points for the trimmed and the untrimmed code, starts with a quench at the four points (trimmed) and two diagonal points (untrimmed) | 8.5 min a sample |
| feedthrough | deck with post | Running core at code 340, coherent DFT of RFOUT over whole carrier cycles | 1.6 min |
| timer | deck | Timer alone, DET through a kit buffer, two armings | 0.1 min |
| chain | command | Reference trim, then the whole circuit with the controller in d_cosim, 1 us quiet and the pattern 1101 0010 once | 17 min |
| controller | command | Icarus, self-checking testbench and reset test | under 0.1 min |

The times are wall-clock minutes of one run in the CI run on an 8-core machine, which ran eight single-threaded runs at once, so they stand close to CPU time. The whole run took 53 minutes there. The run needs about 340 CPU minutes, of which the 30 detect samples take about 255, so on a 2-core machine it exceeds the plan's goal of 100 minutes, as signoff/pending records.

The benches that start the oscillator drive the tank with a seeded white current whose density comes from a .noise of the quiet tank (about 4.2 pA/rtHz). It runs for 150 ns after each sBB edge only, so that the simulator can take long steps elsewhere. Frequency transients use a fixed 10 ps maximum step. ngspice has no periodic noise analysis, so this noise is an estimate from .noise.

## Open items

signoff/pending lists every row that is not met yet, with its best figure, and every part of the specification that is not built yet (layout of the core, the model, the controller's OpenROAD flow, the datasheet and three of the four planted faults). doc/design_review.rst keeps the review of the plan and doc/failures.md the design failures met so far.
