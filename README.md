# ONEQT

ONEQT is a quenched on-off-keying transmitter macro on SKY130 for medical-implant radios. It sends 1 Mbps data on a carrier trimmed to 403.5 MHz, inside the 402 to 405 MHz MICS band, from a 1.7 to 1.9 V supply at 20 to 50 C. A differential common-gate Colpitts oscillator runs at 807 MHz and a TSPC divider halves it. The oscillator's tail current flows only while the data bit sBB is high and the controller allows it. It starts at a start current, which the controller lowers to a sustain current (0.82 of it) once it has seen the detection. An envelope detector and a current comparator sense that the oscillation has started, and a quench timer then runs one cycle. The timer's quench output TQ cuts the tails and stops the divider's clock inside the macro once the divider has finished the RFOUT pulse it is sending, and the controller then removes the bias, so every burst ends before the next bit edge.

```
 IREF ──► bias ──tail──► osc ◄──► TANKP/TANKN ◄── 2 x 11 nH, 500 Ohm each (off-chip)
  SBB ──►(AND)  ▲ SUSTAIN │   ◄── trimbank ◄── FTRIM[9:0]
 EN_BIAS ┘      ▲ TQ      ├──► nandbuf ◄─CKB, ENC, RUNB─► divider ──► RFOUT (100 fF PA input)
                          │       ▲ EN_DIV, TQ
                          └──► envdet ──► comparator ──DET──► timer ──TQ──┐
                                     RTRIM[4:0], GUARD ▲       ▲ CLR      │
   CLK 32 MHz, SBB, RSTN, TRIM ──► controller (SystemVerilog) ◄─DET,TQ────┘
                                    └─► EN_BIAS, EN_DIV, CLR, SUSTAIN, STATE[1:0]
```

The core (bias, osc, trimbank, nandbuf, divider and envdet) is drawn in Magic and extracted, and every bench that holds it simulates its extraction. The comparator and the timer stay schematic. A real-number SystemVerilog model (model/oneqt_model.sv) of the start-up, the envelope detector, the comparator and the timer takes its parameters from block runs of the extracted core at each corner and carries 10,000-bit pseudo-random records through the controller's RTL. The controller goes through the kit's stock OpenROAD flow (flow/). doc/datasheet.md is the user guide, with the specification table at every corner and the main curves.

## Results

Each figure names its run, and doc/datasheet.md gives every row at every corner. The extracted column comes from `signoff run signoff/oneqt.toml` of commit 8e06fd9: the core as drawn and extracted (capacitance only, parallel fingers merged), with the comparator, the timer and the kit cells of the testbenches from their SPICE netlists. signoff's own table labels these rows "on the schematic" for that reason. The schematic column comes from `signoff sim signoff/oneqt.toml` of every bench but model, controller and flow with `--schematic`, started at commit 8e06fd9, with every block from its SPICE netlist and no wiring. The model rows are the model's, fitted to block runs of the extracted core. Supply and temperature are those of each corner: tt is 1.8 V and 35 C, ss_cold is the ss process at 1.7 V and 20 C with high resistors and capacitors, and ff_hot is the ff process at 1.9 V and 50 C with low ones.

| Row (the specification's limit) | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted | Status |
|---|---|---|---|---|---|---|---|
| Lowest and highest carrier over 1.7 to 1.9 V and 20 to 50 C after trim, at the sustain current, MHz (402 to 405) | 403.35 to 403.61 | 403.48 to 403.68 | 403.33 to 403.57 | 403.43 to 403.63 | 403.39 to 403.77 | 403.35 to 403.66 | met |
| Largest carrier step between codes, kHz (300 or less) | 256.6 | 196.8 | 294.2 | 224.2 | 276.8 | 174.5 | met |
| Smallest carrier step between codes, kHz (above 0, monotonic) | 84.7 | 46.9 | 73.5 | 52.8 | 76.4 | 30.0 | met |
| Common-mode growth at the start current, per us (0 or less) | -3048 | -1294 | -2904 | -1221 | -3075 | -1387 | met |
| Start-up margin at the trimmed code in LISTEN (own row, 1.4 or more at every corner) | 1.476 | 1.552 | 1.596 | 1.697 | 1.413 | 1.477 | met |
| Sustain current over start current (own row, 0.76 to 0.88) | 0.820 | 0.820 | 0.820 | 0.820 | 0.819 | 0.819 | met |
| sBB edge to DET, ns (300 or less) | 77.7 | 77.2 | 74.2 | 66.1 | 81.6 | 76.2 | met |
| Missed and false detections after reference trim, 30 mismatch samples at tt (0 and 0) | 0 and 0 (untrimmed: 0 and 0) | 0 and 0 (untrimmed: 0 and 0) | | | | | met |
| Oscillator component at RFOUT, dBc (-20 or lower) | -27.3 | -32.9 | -24.9 | -29.3 | -27.9 | -32.9 | met |
| The same at the small-signal trimmed code (own row, -26 or lower on the extracted core) | -27.3 | -32.9 | -24.9 | -29.3 | -27.9 | -32.9 | met on the extracted core |
| Timer cycle, us (0.45 to 0.65, own row 0.47 to 0.63) | 0.548 | 0.548 | 0.614 | 0.614 | 0.481 | 0.481 | met |
| Quench fraction (0.25 to 0.42) | 0.310 | 0.310 | 0.309 | 0.309 | 0.312 | 0.312 | met |
| Bits of 1101 0010 sent wrongly by the whole chain (0) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Average supply power over the pattern, mW (1.0 or less at tt, stretch 0.6) | 0.798 | 0.815 | | | | | met at tt, stretch missed |
| DET falls between detection and TQ in the chain (own row, 0) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Rests with the clock stopped in which RFOUT is not low or has an edge, divider_rest and chain (own rows, 0) | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | met |
| RFOUT pulses cut short at a stop, divider_rest and chain (own rows, 0) | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | met |
| Fewest full-swing RFOUT cycles in a 100 ns burst (own row, 33 or more) | 40 | 36 | 37 | 33 | 44 | 38 | met |
| DET release above the quiet envelope after reference trim, mV (own row, 8 or more) | 19.6 | 19.6 | 15.5 | 15.5 | 28.1 | 28.1 | met |
| The same for each of 30 mismatch samples at tt, 1.7 V and 20 C, mV (own row, 8 or more) | 10.8 to 25.1 | 15.3 to 25.4 | | | | | met |
| Model against transistors on latency, % (15 or less) | | 7.57 | | 5.39 | | 5.91 | met (model) |
| ERROR entries in 10,000 PRBS-15 bits (stretch, 0) | | 0 | | 0 | | 0 | met (model) |
| Bits of the record sent wrongly, and clocks at which the controller leaves the state equations (own row for the clocks, 0) | | 0 and 0 | | 0 and 0 | | 0 and 0 | met (model) |
| Controller bench failures and unknown outputs after reset (0 and 0) | | 0 and 0 | | | | | met (RTL) |
| Controller's worst setup and hold slack at the slow and fast views, ns, and routing violations (0 or more, 0) | | 2.921, 0.124 and 0 | | | | | met (routed) |
| Largest carrier step on the core alone, kHz (300 or less), signoff/oneqt_core.toml, Magic's netlist | | 196.3 | | 223.0 | | 174.5 | met |

The divider's output inverters are skewed for the wiring of the extracted core, so the schematic, which has no wiring, shows a larger duty error and more feedthrough (-24.85 dBc at ss_cold) than the part. The own feedthrough row is judged on the extracted core. The timer and comparator rows agree to the last digit because they depend only on DC currents from the core, which the capacitance-only extraction leaves unchanged. On the extracted core the carrier bench trims to codes 189 (tt), 53 (ss_cold) and 376 (ff_hot), inside the bank's 0 to 1023, and the small-signal codes that latency, chain and model use are 217, 79 and 413. At the start current the carrier lies 0.11, 0.02 and 0.24 MHz above the trimmed one. The reference codes trim to 13 to 18 over the 30 mismatch samples. At detection the tank swings 254, 301 and 215 mV per side, and at the sustain current it settles at 210, 239 and 188 mV (the model's fit). In the chain, TQ is seen low by the controller (three clocks after it falls) at least 271, 212 and 339 ns before the next bit boundary, no ERROR state is entered, RFOUT rests low in all five rests, and every burst ends with a whole RFOUT pulse.

The chain's average power is 0.815 mW at tt, against 0.975 mW with a single tail current (CI run of c7ab8f8). Of it, 0.152 mW is the rest power, and each burst takes 1.33 nJ above it. The tails draw 1.629 mA at the start current and 1.335 mA at the sustain current, and TQ cuts them inside the macro, so the tails run 445 ns a one at tt in the model's record against 539 ns before. At ss_cold and ff_hot, where the specification sets no power limit, the average is 0.790 and 0.878 mW. The start-up margin is lowest at ff_hot, and 1.450 at the worst crossing. The model detects 60.1, 59.1 and 65.6 ns after the sBB edge against 65.0, 62.5 and 69.7 ns for a transistor start whose noise begins 30 ns before the edge. The routed controller has 134 cells on 2,758 um2 and takes 87.4 uW at 32 MHz at the fast view. The datasheet shows the main curves and the power by state.

## Layout

The core is 155 x 454 um (70,512 um2, signoff's figure) and is drawn by one short Magic Tcl script a cell in layout/, with the kit's device generators and explicit wires. layout/core.tcl stacks nandbuf (with the divider at its right, whose stop logic is a second row of devices above its flip-flop), trimbank, envdet, osc and bias on one vertical axis, mirror-symmetric about it, with TANKP on the left. Two metal5 straps carry TANKP and TANKN from the oscillator to the NAND buffer. The pair is interdigitated with dummies (A B B A, eight devices of four fingers a side), C1 is mirrored about the axis and C2 sits on it. The bank is an array of identical unit cells, each with its own switch finger beside its MIMs, framed by dummy MIMs. Each tail is one row of 22 sink fingers, whose 4 start fingers share two drain strips among the 18 sustain fingers with a common centre, mirrored about the axis. TQ runs on metal4 from its pin at the bottom edge up the left side to the NAND buffer. `make layout` builds build/gds/oneqt_core.gds, which is never committed. doc/layout.png shows the metals and MIMs of that GDS (drawn by scripts/layout_png.py with KLayout).

The core passes the kit's KLayout DRC deck and Magic's full rules with no error, and Netgen matches its extraction to blocks/core.spice (460 devices, 24 ports), in `signoff run signoff/oneqt_core.toml` of the CI run, which also holds the extracted core to the largest trim step, with SIGNOFF PASS.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V analog supply and ground |
| IREF | input | 10 uA reference current, sunk by the macro |
| SBB | input | Data bit, high for a one |
| EN_BIAS | input | Bias enable from the controller. The tails run only while EN_BIAS and SBB are high and TQ is low |
| SUSTAIN | input | Tail current select from the controller, low for the start current and high for the sustain current (0.82 of it) |
| EN_DIV | input | Enables the NAND buffer and so the divider, while TQ is low |
| CLR | input | Clears the quench timer, active high |
| GUARD | input | Adds 6 LSB toward firing during the reference trim |
| FTRIM[9:0] | input | Frequency code; the carrier falls by 29 to 225 kHz a step as the code rises (extracted core) |
| RTRIM[4:0] | input | Comparator reference code, higher is harder to fire |
| TANKP, TANKN | analog | Tank nodes for the off-chip 2 x 11 nH inductor to VDD |
| RFOUT | output | Carrier at 403.5 MHz for the power amplifier's input (100 fF). It rests low, with no edge, whenever EN_DIV is low or TQ is high. A stop lets the pulse that is being sent end whole, and RFOUT is low within 4 ns |
| DET | output | Oscillation detected |
| TQ | output | Quench, high from the end of the timer's charge to the end of its cycle. It also cuts the tails and stops the clock inside the macro |

The controller (rtl/controller.sv) runs on the digital supply at 32 MHz and drives EN_BIAS, EN_DIV, CLR and SUSTAIN. Its states are LISTEN (0), SAMPLE (1), QUENCH (2) and ERROR (3), and they appear on STATE[1:0]. SUSTAIN is loaded from the next state like every output, so it changes on the same clock edge as STATE.

| Condition | SUSTAIN |
|---|---|
| Reset (RSTN low) | Low |
| LISTEN, QUENCH, ERROR | Low |
| SAMPLE | High, from the edge that enters SAMPLE to the edge that leaves it |
| TRIM high | Low until 16 clocks after the edge that registers SBB high, then high until the edge that registers SBB low. A one of 16 clocks or fewer never raises it |
| TRIM released | Follows the state from the next edge |

## Trim

Trim runs at 35 C and 1.8 V. You first force EN_BIAS, EN_DIV and CLR high (TRIM high on the controller) with SBB high, and search FTRIM for 403.5 MHz at RFOUT. Under TRIM the controller raises SUSTAIN 16 clocks after SBB rises, so the oscillator starts at the start current and the carrier is trimmed at the sustain current, where RFOUT is sent. Then you set SBB low and GUARD high, and take the lowest RTRIM code at which DET stays low on the quiet tank. Because the comparator can come up fired, every candidate code must be reached from code 31, which always releases DET. Finally you set GUARD low and confirm that a start raises DET. The benches do the same through `oneqt.trim` and `oneqt.benches.common`.

## Set-up and use

The project needs these tools on the path, as on the `chip` machine: ngspice 45 with XSPICE, its Icarus bridge (ivlng) and its shared library (libngspice.so.0), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3.11 or later, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure listed in signoff/pending.

Two commands do all the set-up on a fresh machine. The first sends the bit pattern through the whole chain at typical, and the second passes the tests, as CI does:

```
make chain
make test
```

`make` draws the core (build/gds/oneqt_core.gds), extracts it with `signoff extract` and merges its parallel transistor fingers into build/extracted/oneqt_core.merged.spice (scripts/merge_parallel.py), which every bench of signoff/oneqt.toml simulates, builds the controller for co-simulation (build/rtl/controller.vvp) and installs the Python package with numpy, scipy, matplotlib and pytest into build/venv. `make signoff` runs every check of signoff/oneqt.toml. `make controller-bench` runs the controller's testbench with the model, `make flow` runs the controller through the OpenROAD flow into build/flow, and `make datasheet-plots` draws the datasheet's curves (doc/*.png and doc/figures.md) from the runs that the last `make signoff` left in build/. CI (.ci/run) installs what it needs, builds, runs `make test`, prints signoff/pending and runs `signoff run` on every configuration in signoff/ (oneqt.toml for the macro and oneqt_core.toml for the drawn core alone), with the run minutes of each bench.

Two longer sweeps run outside CI and write their records, failures too:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | Each block's shortest bench (osc_modes, startup, trim_steps, divider_rest, feedthrough, timer, latency, comparator) at ss, ff, sf and fs, each with low and with high passives, at 20 and 50 C and at 1.7 and 1.9 V (30 corners, sweeps/crossings.toml) | doc/crossings.md |
| `make mismatch` | 200 fixed-seed mismatch samples at tt of detect, timer and trim_steps | doc/mismatch.md |
| `make mismatch-timer` | The same 200 samples of the timer alone | doc/mismatch_timer.md |

Both records are written by scripts/sweep_record.py from the run, which also lists every figure that missed its row.

doc/crossings.md is the record of `make crossings` at commit e22a6b6 on the extracted core. Every locked and own row holds at all 14 crossings, with no RFOUT pulse cut short at a stop. There the start-up margin is 1.450 or more, the sustain current 0.819 to 0.820 of the start current, the timer cycle 0.481 to 0.616 us, the feedthrough -29.26 dBc or lower, the fewest cycles in a burst 33 and the DET release 15.54 mV or more above the quiet envelope. The crossings leave out the skewed process corners sf and fs.

doc/mismatch.md (`make mismatch` at commit 494504c) and doc/mismatch_timer.md (commit 94ac849) record the design before the tails were split and the guard was raised to 6 LSB, and were not run again. The 30 fixed-seed samples of the detect bench in every CI run cover the present design.

## Benches

| Bench | Kind | What it does |
|---|---|---|
| osc_modes | deck | Common- and differential-mode growth of the oscillator at the start current |
| startup | command | Negative conductance of the pair over the whole tank loss at 807 MHz in LISTEN, with the tails on and off, at the trimmed code and at code 1023, and the tail currents at the start and the sustain current with their ratio |
| trim_steps | deck | .ac of the tank for all 1024 codes at the sustain current, carrier steps and carry steps |
| carrier | command | Frequency trim (bisection on .ac, then up to three transients at a 10 ps step, each started at the start current and measured at the sustain current) at 1.8 V and 35 C, then the carrier at 1.7 and 1.9 V, 20 and 50 C, and at 1.8 V and 35 C with the tails held at the start current |
| latency | command | Reference trim, quiet check with a 40 ns sBB pulse, one start from noise, then the same start with the tails stepped to the sustain current 62.5 ns after DET and DET watched until TQ |
| detect | command | For each of 30 mismatch samples, in one ngspice process: reference trim, then at each of the four supply and temperature points a quiet hold with a 40 ns sBB probe followed by a start that is quenched 200 ns after the edge (trimmed code), and the same with the untrimmed code (starts at the two diagonal points), then at 1.7 V and 20 C, where it is lowest, the DET release level above the quiet envelope on a VENV ramp at the trimmed code |
| feedthrough | command | Small-signal frequency trim, then the running core at that code and at the sustain current, coherent DFT of RFOUT over whole carrier cycles and RFOUT's duty cycle |
| comparator | command | Frequency and reference trim at 1.8 V and 35 C, the idle core's quiet envelope at the corner, then a slow VENV ramp up and down, with the fire and release levels above the quiet envelope |
| divider_rest | deck with post | Four bursts stopped a quarter carrier cycle apart, each followed by 2.45 us of rest, and the rest after power-up, with any RFOUT pulse cut short at a stop counted |
| timer | deck | Timer fed from the core's IB_TMR sink, DET through a kit buffer, two armings |
| chain | command | Reference trim, then the whole circuit with the controller in d_cosim, 1 us quiet and the pattern 1101 0010 once, with the power by state, the energy of a burst, RFOUT's runts and any DET fall before TQ |
| model | command | Trims, block runs of the oscillator start with its step to the sustain current, the envelope detector, and the comparator with the timer, a fit of the model's parameters, one transistor start with its noise from 30 ns before the edge, then the model's start and a 10,000-bit PRBS-15 record with the controller's RTL and a checker of the state equations in Icarus |
| controller | command | Icarus, the model in the loop: directed cases (reset with sBB low and in mid-bit, detected ones, missed detection, a one cut short in SAMPLE, TRIM and its release in a one, SUSTAIN in SAMPLE and under TRIM with ones of 10 to 17 clocks and a one-clock gap) and 2,000-bit records with two parameter sets at the architecture's typical and worst budgets, every clock checked against the state equations, and the reset test |
| flow | command | The controller through the stock OpenROAD flow on sky130hd, slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) corners with a 5% derate at 32 MHz, then the flow's reports |

The CI run of commit e3da50e, on a clean clone with an empty HOME and nothing else running on this 8-core `chip` machine, took 24.9 minutes of wall time and 119.0 CPU minutes (user and system time of every process, from `/usr/bin/time` around .ci/run), within the aim of 30 minutes. signoff/oneqt.toml took 17.1 minutes and ended SIGNOFF PASS, and signoff/oneqt_core.toml took 6.9 minutes and ended SIGNOFF PASS. The CI of commit 6887803, before the divider's stop latch, took 15.3 minutes and 97.1 CPU minutes on the machine of an earlier session; every bench of the present run took about a fifth longer, and the core's own trim_steps twice as long, which the few added devices do not explain, so most of the difference is the machine's. Earlier runs of an older design on this kind of machine took 13.1 to 13.2 minutes (commit f165e16) and, on a fresh machine, 36.4 minutes (commit dfdb3db), so the same run can take two to three times longer on some machines than on others. The aim of 100 minutes on 2 cores was not measured, and the CPU minutes put it at about 60 minutes at the least. The run minutes of each bench that CI printed are the wall time of each run, summed over its corners and samples. signoff does not start the benches in the configuration's order, which lists the longest first: in the CI run of e3da50e the three chain runs started 8 minutes into signoff/oneqt.toml, after carrier, trim_steps, osc_modes, latency, detect, feedthrough and timer, and a run with one core started osc_modes, timer and startup in that order whatever the order given.

| Bench | Runs | Run minutes in the CI run of e3da50e |
|---|---|---|
| chain | 3 | 41.4 |
| detect | 30 | 30.6 |
| carrier | 3 | 22.3 |
| model | 3 | 9.0 |
| latency | 3 | 5.0 |
| feedthrough | 3 | 4.3 |
| comparator | 3 | 4.1 |
| divider_rest | 3 | 3.7 |
| trim_steps | 3 | 2.5 |
| flow | 1 | 1.2 |
| startup | 3 | 1.1 |
| timer | 3 | 0.9 |
| osc_modes | 3 | 0.4 |
| controller | 1 | 0.2 |
| trim_steps on the core alone, from Magic's netlist | 3 | 10.1 |

The flow took 1.6 CPU minutes (85 s user and 12 s system) and 1.8 minutes of wall time in `make flow` with `/usr/bin/time` on this machine, a design-time run at commit ef75601 with other runs beside it. The model bench runs one single-threaded process at a time a corner, so its run minutes (3.0 a corner in the CI run of e3da50e) bound its CPU minutes.

The benches that start the oscillator drive the tank with a seeded white current whose density comes from a .noise of the quiet tank (about 4.2 pA/rtHz). It runs only for a short window after each sBB edge (150 ns, 80 ns in detect), so that the simulator can take long steps elsewhere. Frequency transients use a fixed 10 ps maximum step. ngspice has no periodic noise analysis, so this noise is an estimate from .noise.

## Open items

signoff/pending lists every figure that is not met yet, with its best figure. Every row of the specification is built on the drawn core, and every locked row is met at the CI corners on the extracted core. The drawn macro (the comparator and the timer laid out, the top cell and its LEF, with the locked row macro_detect_latency) is not built yet. The stretch target of 0.6 mW is missed at 0.815 mW at tt after three recorded attempts (doc/failures.md). Every own row is met at the CI corners. `make crossings` now also runs the skewed process corners sf and fs, but its record (doc/crossings.md) is still the run of the 14 ss and ff crossings. A design-time run of startup, timer and comparator at the 16 sf and fs crossings (commit 71fcf28) misses three own rows there: the start-up margin (1.382 at worst), the timer cycle (0.462 to 0.638 us against 0.47 to 0.63 us) and the DET release (3.82 mV at worst against 8 mV). They stand in signoff/pending with their causes, as does the 200-sample mismatch run of the present design and DET held at the sustain current at the crossings. Own rows that hold the margins the crossings need are met at the CI corners and at the 14 ss and ff crossings: the start-up margin of 1.4 at every corner, the sustain current at 0.76 to 0.88 of the start current, the timer cycle within 0.47 to 0.63 us, the feedthrough at -26 dBc or lower at the trimmed code, 33 or more divider cycles in a burst and a DET release 8 mV or more above the quiet envelope, which detect also checks on each mismatch sample. Six faults are planted and caught: sbb_reset_low in the controller, timer_sink_wide and timer_ratios_exchanged in the timer (the second moves the model's timer slopes through its block run), start_gate_on_ens in the bias block's start leg, driver_on_request in the NAND buffer's enable driver, and c1_tankn_small in the oscillator's layout. doc/design_review.rst keeps the reviews and doc/failures.md the design failures met so far.
