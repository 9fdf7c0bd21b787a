# ONEQT datasheet

ONEQT is a quenched on-off-keying transmitter macro on SKY130 for an implant's radio. You give it a data bit (SBB) at 1 Mbps, a 10 uA reference current and a 32 MHz clock for its controller, and it gives you a carrier trimmed to 403.5 MHz at RFOUT, inside the 402 to 405 MHz MICS band, for each one and nothing for each zero. It runs from 1.7 to 1.9 V at 20 to 50 C.

A differential common-gate Colpitts oscillator runs at twice the carrier on an off-chip tank of 2 x 11 nH, and a TSPC divider halves it. The oscillator's tail current flows only while SBB is high and the controller allows it. It starts at a start current, and from the controller's entry into SAMPLE it runs at a sustain current of 0.82 of it, because only the start from noise needs the full current. An envelope detector and a current comparator raise DET once the oscillation has started. DET starts a quench timer, and when the timer's quench phase begins (TQ) the macro itself cuts the tails and stops the divider's clock, so every burst dies out before the next bit edge. The controller then removes the bias. The oscillator therefore starts from the tank's noise at every one, and the average power follows the data.

## Operation

The controller (rtl/controller.sv) registers SBB on each rising clock edge, passes DET and TQ through two-flop synchronizers and counts 32 clocks a bit from each rising edge of the registered SBB. It has four states, shown on STATE[1:0].

| State | STATE | EN_BIAS | EN_DIV | CLR | SUSTAIN | Leaves for |
|---|---|---|---|---|---|---|
| LISTEN | 0 | 1 | 0 | 1 while SBB is low | 0 | SAMPLE on a DET rise with SBB high, ERROR if SBB stays high for 16 clocks with no DET |
| SAMPLE | 1 | 1 | 1 | 0 | 1 | QUENCH on TQ, ERROR if SBB falls or the bit ends first |
| QUENCH | 2 | 0 | 0 | 1 once TQ is low | 0 | LISTEN once TQ is low and the bit has ended or SBB is low, ERROR if the bit ends with TQ and SBB high |
| ERROR | 3 | 0 | 0 | 1 | 0 | LISTEN when SBB is low, or at a bit boundary once a rising SBB has been seen since reset |

Reset puts the controller in ERROR without counting an entry, so it arms only once SBB has been low or a valid bit boundary has come. With TRIM high the controller holds LISTEN with EN_BIAS, EN_DIV and CLR high, as the trim procedure needs, and raises SUSTAIN 16 clocks after the edge that registers SBB high, until the edge that registers it low. A one of 16 clocks or fewer under TRIM therefore runs at the start current throughout. Every output, SUSTAIN included, is low or at its reset level after reset. You must launch SBB on the falling edge of CLK, so that the controller sees it half a period later. RFOUT carries the carrier only in SAMPLE, until TQ rises. It rests low, with no edge, whenever EN_DIV is low or TQ is high, for any length of rest, so that the power amplifier after it never sees a lone edge. TQ or EN_DIV may arrive at any phase of the carrier: the divider then lets the pulse that it is sending, or the next one, end whole before it stops its clock, so the last pulse of a burst is as wide as the others and RFOUT is low within 4 ns (3.7 ns at most over twelve stopping phases at ss_cold at code 340, design-time run on the extracted core). If the clock cannot finish that pulse, as after power-up, a timeout of 9 to 17 ns ends the wait.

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
| FTRIM[9:0] | input | Frequency code; the carrier falls as the code rises |
| RTRIM[4:0] | input | Comparator reference code, higher is harder to fire |
| TANKP, TANKN | analog | Tank nodes for the off-chip 2 x 11 nH inductor to VDD |
| RFOUT | output | Carrier for the power amplifier's input (100 fF), low whenever EN_DIV is low or TQ is high, with a whole last pulse at each stop |
| DET | output | Oscillation detected |
| TQ | output | Quench, high from the end of the timer's charge to the end of its cycle. Inside the macro it also cuts the tails and stops the clock |

The controller has the ports CLK, RSTN (active low), SBB, DET, TQ and TRIM in, and EN_BIAS, EN_DIV, CLR, SUSTAIN and STATE[1:0] out. It runs on the digital supply.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | 20 to 50 C |
| Reference current | 10 uA into IREF |
| Tank | 11 nH from each of TANKP and TANKN to VDD, each with 500 Ohm across it (Q of 9 at 807 MHz) |
| RFOUT load | 100 fF |
| Controller clock | 32 MHz, SBB launched on its falling edge, one bit every 32 clocks |
| Controller supply | sky130_fd_sc_hd cells, timed from the ss, 1.60 V, -40 C view to the ff, 1.95 V, -40 C view |

## Trim

You trim each part once, at 35 C and 1.8 V.

1. Set TRIM high on the controller (EN_BIAS, EN_DIV and CLR high) with SBB high, and search FTRIM for 403.5 MHz at RFOUT once SUSTAIN has risen, 16 clocks later, because the carrier is sent at the sustain current and moves with the tail current. The benches bisect the tank's small-signal resonance and then correct the code by up to three transients of the running carrier.
2. Set SBB low and GUARD high, and take the lowest RTRIM code at which DET stays low on the quiet tank. Because the comparator can come up fired, reach every candidate code from code 31, which always releases DET.
3. Set GUARD low and confirm that a start raises DET.

`oneqt.trim` and `oneqt.benches.common` hold the procedure that the benches run.

## Specification

Each row is held at the three corners of the sign-off: tt (1.8 V, 35 C), ss_cold (ss, 1.7 V, 20 C, high resistors and capacitors) and ff_hot (ff, 1.9 V, 50 C, low resistors and capacitors). The extracted columns come from `signoff run signoff/oneqt.toml` of commit 8e06fd9, with the core simulated from its layout's extraction (capacitance only, parallel fingers merged) and the comparator, the timer and the kit cells of the testbenches from their SPICE netlists. signoff labels such rows "on the schematic" because of those cells. The schematic columns come from `signoff sim signoff/oneqt.toml` of every bench but model, controller and flow with `--schematic`, started at commit 8e06fd9, every block from its SPICE netlist. Each row was run at its own corners only, so the schematic columns are empty where a row is not judged. The divider's output inverters are skewed for the extracted core's wiring, so the schematic, which has no wiring, shows more feedthrough than the part. The model rows are the model's, with its parameters fitted to block runs of the extracted core. The controller's rows have no corner and stand in the tt column: the controller bench is RTL in Icarus, and the flow's slack is the routed controller's at its slow and fast views. A range gives the least and greatest value over the mismatch samples at that corner. The table is written by scripts/datasheet_table.py from the two runs' values.csv files.

<!-- Specification table: written by scripts/datasheet_table.py, do not edit by hand -->
| Row | Limit | Unit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|---|---|
| Lowest carrier over 1.7 to 1.9 V and 20 to 50 C, after trim at 35 C and 1.8 V | 402 or more | MHz | 403.347 | 403.478 | 403.334 | 403.433 | 403.394 | 403.346 |
| Highest carrier over 1.7 to 1.9 V and 20 to 50 C, after trim at 35 C and 1.8 V | 405 or less | MHz | 403.605 | 403.683 | 403.57 | 403.625 | 403.772 | 403.659 |
| Largest carrier step between adjacent frequency codes, from the small-signal tank resonance | 300 or less | kHz | 256.636 | 196.827 | 294.247 | 224.211 | 276.78 | 174.532 |
| Smallest carrier step between adjacent frequency codes (a negative step is a reversal) | 0 or more | kHz | 84.7126 | 46.8876 | 73.4604 | 52.7931 | 76.3788 | 29.9786 |
| Growth rate of the oscillator's common mode at full tail current (negative is stable) | 0 or less | 1/us | -3048.22 | -1293.55 | -2903.95 | -1221.47 | -3074.55 | -1387.45 |
| sBB rising edge to oscillation detect | 300 or less | ns | 77.67 | 77.18 | 74.15 | 66.1 | 81.63 | 76.22 |
| Missed starts after reference trim, fixed-seed mismatch run | 0 or less | count | 0 | 0 |  |  |  |  |
| False detections on a quiet tank after reference trim, fixed-seed mismatch run | 0 or less | count | 0 | 0 |  |  |  |  |
| Share of mismatch samples that miss a start with the untrimmed reference code (stretch) | no limit |  | 0 | 0 |  |  |  |  |
| Share of mismatch samples that fire on a quiet tank with the untrimmed reference code (stretch) | no limit |  | 0 | 0 |  |  |  |  |
| Oscillator-frequency component at the divider output, relative to the carrier | -20 or less | dBc | -27.32 | -32.89 | -24.85 | -29.27 | -27.92 | -32.94 |
| Detection to the end of quench | 0.45 or more and 0.65 or less | us | 0.547761 | 0.54789 | 0.613583 | 0.613704 | 0.481349 | 0.481476 |
| Quench time as a share of the timer cycle | 0.25 or more and 0.42 or less |  | 0.310129 | 0.309978 | 0.309325 | 0.309148 | 0.311945 | 0.311811 |
| Bits of the repeated pattern sent wrongly by the whole chain, typical corner | 0 or less | count | 0 | 0 |  |  |  |  |
| Bits of the repeated pattern sent wrongly by the whole chain | 0 or less | count | 0 | 0 | 0 | 0 | 0 | 0 |
| Average supply power, repeated 8-bit pattern with four ones | 1 or less | mW | 0.7978 | 0.8149 |  |  |  |  |
| Average supply power, stretch target (stretch) | 0.6 or less | mW | 0.7978 | 0.8149 |  |  |  |  |
| Model against transistors on detection latency | 15 or less | % |  | 7.57 |  | 5.39 |  | 5.91 |
| Error-state entries in 10,000 pseudo-random bits, model (stretch) | 0 or less | count |  | 0 |  | 0 |  | 0 |
| State-sequence mismatches against the state equations | 0 or less | count |  | 0 |  |  |  |  |
| Outputs unknown after reset, Icarus | 0 or less | count |  | 0 |  |  |  |  |
| Worst setup slack of the routed controller, slow and fast corners | 0 or more | ns |  | 2.921 |  |  |  |  |
| Worst hold slack of the routed controller, slow and fast corners | 0 or more | ns |  | 0.124 |  |  |  |  |
| Routing and design-rule violations of the routed controller | 0 or less | count |  | 0 |  |  |  |  |
| Negative conductance of the pair over the whole tank loss at 807 MHz, trimmed code, in LISTEN | 1.4 or more |  |  |  | 1.596 | 1.6972 |  |  |
| Start-up margin as above at every corner; the fast and hot corner is the lowest | 1.4 or more |  | 1.4755 | 1.5515 | 1.596 | 1.6972 | 1.413 | 1.4768 |
| Tail current at the sustain current (SAMPLE) over the start current (LISTEN); 0.70 of the start current let DET fall at the fast and hot corner | 0.76 or more and 0.88 or less |  | 0.8196 | 0.8195 | 0.8197 | 0.8197 | 0.8193 | 0.8193 |
| Rests with EN_DIV low (after power-up, after a quench, at four stopping phases) in which RFOUT is not low or has an edge | 0 or less | count | 0 | 0 | 0 | 0 | 0 | 0 |
| RFOUT pulses narrower than a quarter carrier period or short of full swing, from each EN_DIV rise to 10 ns after its fall | 0 or less | count | 0 | 0 | 0 | 0 | 0 | 0 |
| Fewest full-swing RFOUT cycles in a 100 ns burst with EN_DIV high | 33 or more | cycles | 40 | 36 | 37 | 33 | 44 | 38 |
| Oscillator component at RFOUT relative to the carrier, running core at the small-signal trimmed code, with 6 dB spare to the specification's limit | -26 or less | dBc | -27.32 | -32.89 | -24.85 | -29.27 | -27.92 | -32.94 |
| Detection to the end of quench, with a fifth of the specification's window to spare | 0.47 or more and 0.63 or less | us | 0.547761 | 0.54789 | 0.613583 | 0.613704 | 0.481349 | 0.481476 |
| DET release level above the idle core's quiet envelope after reference trim, slow VENV ramp at the corner's supply and temperature | 8 or more | mV | 19.58 | 19.58 | 15.54 | 15.54 | 28.06 | 28.06 |
| DET release level above the quiet envelope at the trimmed reference code, falling VENV at 1.7 V and 20 C, fixed-seed mismatch run | 8 or more | mV | 10.81 to 25.14 | 15.28 to 25.44 |  |  |  |  |
| Intervals of the chain run with the clock stopped (EN_DIV low or TQ high) in which RFOUT is not low or has an edge | 0 or less | count | 0 | 0 | 0 | 0 | 0 | 0 |
| RFOUT pulses narrower than a quarter carrier period or short of full swing in the chain run, TQ's stop of the clock included | 0 or less | count | 0 | 0 | 0 | 0 | 0 | 0 |
| DET falls between a burst's detection and its TQ, with the tails at the sustain current | 0 or less | count | 0 | 0 | 0 | 0 | 0 | 0 |
| Clocks of the model's 10,000-bit record at which the controller's state or outputs differ from the state equations | 0 or less | count |  | 0 |  | 0 |  | 0 |
| Unknown controller outputs in the model's 10,000-bit record | 0 or less | count |  | 0 |  | 0 |  | 0 |
<!-- End of the specification table -->

## Model

model/oneqt_model.sv is a real-number SystemVerilog model of the analog part that the controller sees. It runs in Icarus with `real` variables, on a 0.5 ns step while the amplitude moves and from event to event once it has settled. Its parameters are read from a file, one name and value a line, and it has no defaults. The model bench (oneqt/benches/model.py) writes that file at each corner from block runs of the extracted core and then runs the model. You can run the model yourself with `make model-sv` and `vvp -n build/model/controller_tb.vvp +mode=start +params=FILE`, with `+mode=record` for a 10,000-bit PRBS-15 record through the controller or `+mode=directed` for the controller's directed cases.

| Mechanism | Law | Parameters, from the block run |
|---|---|---|
| Tail | On `tail_on_delay_ns` after SBB and EN_BIAS are both high with TQ low, off `tail_off_delay_ns` after SBB or EN_BIAS falls or TQ rises | Start of the fitted growth, start of the fitted decay |
| Oscillator | da/dt = `growth_per_us` a (1 - a/L) with the tail on, da/dt = -`decay_per_us` a with it off, never below `noise_amplitude_v`. L is `amplitude_steady_v` at the start current and `amplitude_sustain_v` from `sustain_delay_ns` after SUSTAIN rises until the same delay after it falls | A start from a seed sine at the thermal amplitude, held, stepped to the sustain current, held and then quenched |
| Thermal floor | `noise_amplitude_v` = sqrt(kT/C), C of one tank side from the resonance and its 11 nH | .ac of the tank |
| Envelope detector | Static level `envelope_quiet_v` + `envelope_gain_per_v` a^2 / (1 + a/`envelope_knee_v`), followed with `envelope_rise_ns` upward and `envelope_fall_ns` downward | The quiet tank driven by a sine of five stepped amplitudes |
| Comparator | DET rises `comparator_delay_ns` after the envelope passes `comparator_rise_v` and falls after it drops below `comparator_fall_v` | Ramps and steps of VENV into the comparator at the trimmed reference code |
| Timer | Charges at `timer_charge_v_per_us` from DET to `timer_high_v`, where TQ rises, then discharges at `timer_discharge_v_per_us` to `timer_low_v`, where TQ falls, and rests until CLR | The same run, the timer fed from the idle core's IB_TMR sink |

The step to the sustain current is fitted only by its settled amplitude and its delay, which puts the law's midpoint between the two amplitudes on the block run's own. The law then falls at the growth rate, while the tank falls over the bias block's 10 ns ramp and undershoots the sustain amplitude by a few percent before it settles.

The transistor start that the model is compared with is made apart from the block runs, at the trimmed codes, with the tank's seeded noise starting 30 ns before the sBB edge so that the tank holds its thermal noise when the tail turns on.

### Model figures

The model bench of `signoff run signoff/oneqt.toml` of commit 8e06fd9 fitted these parameters to block runs of the extracted core at each corner, at the small-signal frequency code and the trimmed reference code (217 and 15 at tt, 79 and 15 at ss_cold, 413 and 16 at ff_hot).

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| tail_on_delay_ns | 1.24 | 4.97 | 0.00 |
| tail_off_delay_ns | 5.22 | 4.90 | 5.30 |
| growth_per_us | 182.1 | 233.5 | 154.7 |
| amplitude_steady_v | 0.282 | 0.310 | 0.261 |
| amplitude_sustain_v | 0.210 | 0.239 | 0.188 |
| sustain_delay_ns | 6.90 | 7.49 | 6.39 |
| decay_per_us | 276.9 | 274.1 | 278.7 |
| noise_amplitude_v | 34.7e-6 | 33.9e-6 | 35.5e-6 |
| envelope_quiet_v | 0.9594 | 0.8503 | 1.0686 |
| envelope_gain_per_v | 4.605 | 4.658 | 4.553 |
| envelope_knee_v | 0.198 | 0.195 | 0.201 |
| envelope_rise_ns | 5.12 | 5.17 | 5.21 |
| envelope_fall_ns | 6.70 | 7.50 | 5.86 |
| comparator_rise_v | 0.9934 | 0.8855 | 1.1081 |
| comparator_fall_v | 0.9794 | 0.8662 | 1.0972 |
| comparator_delay_ns | 7.79 | 13.61 | 4.80 |
| timer_charge_v_per_us | 3.45 | 2.88 | 4.17 |
| timer_high_v | 1.327 | 1.241 | 1.409 |
| timer_discharge_v_per_us | 6.63 | 5.54 | 7.99 |
| timer_low_v | 0.140 | 0.137 | 0.143 |
| carrier_mhz | 398.1 | 397.7 | 397.6 |

A fitted start ahead of the sBB edge is taken as the edge itself (tail_on_delay_ns of 0 at ff_hot), because the tank grows faster in the first 20 ns or so after the edge than later. carrier_mhz is the running carrier at the small-signal code, which is below 403.5 MHz because the carrier trim corrects the code by transients and this bench does not. The model uses it only to count the 50 carrier cycles that a one needs.

| Figure (model bench, signoff run of 8e06fd9) | tt | ss_cold | ff_hot |
|---|---|---|---|
| sBB edge to DET, transistor start on the extracted core, ns | 65.03 | 62.47 | 69.72 |
| sBB edge to DET, model, ns | 60.10 | 59.10 | 65.60 |
| Model against transistors, % (the specification's limit is 15) | 7.57 | 5.39 | 5.91 |
| ERROR entries in 10,000 PRBS-15 bits (stretch limit 0) | 0 | 0 | 0 |
| Bits sent wrongly in the record | 0 | 0 | 0 |
| Average tail on-time a one, to TQ, ns | 444.5 | 489.5 | 403.0 |
| Average share of the timer cycle with TQ high | 0.318 | 0.317 | 0.320 |
| Clocks at which the controller differs from the state equations | 0 | 0 | 0 |

The transistor start is one draw of the tank's noise (seed 1), while the model starts from the noise's rms envelope. No other draw was run. The model came out early at all three corners.

## Controller

The controller has 134 cells of sky130_fd_sc_hd on a core of 2,758 um2 after the kit's stock OpenROAD flow (`make flow`, flow/run.sh). The flow times the slow view (ss, 1.60 V, -40 C) and the fast view (ff, 1.95 V, -40 C) at 32 MHz with a 5% derate on every cell and net. Both lie outside 1.7 to 1.9 V and 20 to 50 C, and at 1.60 V the cold slow view is slower than the hot one. sBB is timed from the falling clock edge with 5 ns for the digital core's register and route, RSTN's release and TRIM are timed, and DET and TQ are false paths into their synchronizers only. EN_BIAS, EN_DIV, CLR and SUSTAIN must settle within 5 ns of the rising edge, so that the four change together at the macro.

| Figure | Value |
|---|---|
| Worst setup slack, both views, ns | 2.921 |
| Worst hold slack, both views, ns | 0.124 |
| Routing, antenna and DRC violations | 0 |
| Power at 32 MHz, fast view, flow's default activity, uW | 87.4 |
| Cells, without fill and tap cells | 134 |
| Core area, um2 | 2,758 |

These are the flow bench's figures in `signoff run signoff/oneqt.toml` of commit 1cddf5c, whose RTL is that of every later commit. The flow's own LVS step fails as installed on sky130hd and is not run, so the routed controller is checked for routing, antenna and DRC violations and for slack only.

## Power by state and by block

The chain bench splits the supply power over its pattern (1101 0010, four ones in eight bits) by state. The rest is every stretch with the tails off and the clock stopped. LISTEN runs the tails at the start current while SBB is high, and SAMPLE runs them at the sustain current with the NAND buffer, the divider and the 100 fF load until TQ. Each state's part is its excess over the rest power for its share of the pattern, so the rest power and the two parts add up to the average. The figures come from `signoff run signoff/oneqt.toml` of commit 8e06fd9 on the extracted core, and the controller's from the flow bench of the same run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rest power (bias, envelope detector, comparator, timer and IREF), mW | 0.152 | 0.108 | 0.235 |
| Supply power in LISTEN with the tails at the start current, mW | 3.089 | 2.974 | 3.227 |
| Supply power in SAMPLE at the sustain current with the divider running, mW | 3.106 | 2.859 | 3.506 |
| Part of the average spent in LISTEN, mW | 0.213 | 0.197 | 0.240 |
| Part of the average spent in SAMPLE, mW | 0.451 | 0.485 | 0.403 |
| Energy of one burst above the rest power, nJ | 1.327 | 1.363 | 1.287 |
| Average on VDD, mW (the specification's limit is 1.0 at tt) | 0.815 | 0.790 | 0.878 |
| Controller on the digital supply, flow's report at the fast view, mW | 0.087 | | |

The tails draw 1.629 mA at the start current and 1.335 mA at the sustain current at tt (startup bench, same run), 1.694 and 1.389 mA at ss_cold and 1.565 and 1.282 mA at ff_hot. In SAMPLE the sustain current saves about 0.53 mW against the start current, which the NAND buffer, the divider and the load take back in part.

The rest power goes to four blocks. In an idle transient of the schematic blocks at tt (a design-time run with each block on its own supply), IREF draws 10.0 uA, the envelope detector 10.2 uA, the comparator 45.8 uA and the timer 12.7 uA, and the core's other blocks under 0.1 uA. The comparator's sense and replica currents are set by gate-source voltages against VDD, so its share moves with the process (26.3 uA at ss_cold and 84.1 uA at ff_hot in the same run).

## Curves

The curves below are drawn by scripts/datasheet_plots.py (`make datasheet-plots`) from the run folders of `signoff run signoff/oneqt.toml` of commit 8e06fd9, and the layout from the GDS that `make layout` builds from the same sources. doc/figures.md lists each picture with its bench, corners and netlist.

| Curve | Shows |
|---|---|
| ![carrier against code](carrier_code.png) | Carrier (half the small-signal tank resonance) against the frequency code at each corner, trim_steps bench, extracted core |
| ![carrier after trim](carrier_trimmed.png) | Carrier after trim at 1.8 V and 35 C, and at 1.7 and 1.9 V, 20 and 50 C, at each corner, carrier bench, extracted core |
| ![start](start.png) | One start at tt from the sBB edge: the tank, the envelope and DET of the model bench's transistor start, with the model's amplitude, envelope and DET, extracted core and model |
| ![timer](timer.png) | The timer's cycle at each corner: DET, the timing capacitor and TQ, timer bench |
| ![chain](chain_tt.png) | The whole chain at tt over the pattern 1101 0010: sBB, the tank, DET, TQ and RFOUT, chain bench, extracted core |
| ![layout](layout.png) | Metals and MIM plates of the drawn core (155 x 454 um) |

## Layout

The core is 155 x 454 um (70,512 um2) and is drawn by one Magic Tcl script a cell in layout/, with the kit's device generators. nandbuf (with the divider, whose stop logic is a second row of devices above its flip-flop), trimbank, envdet, osc and bias are stacked on one vertical axis, mirror-symmetric about it, with TANKP on the left and metal5 straps carrying the tank nodes to the NAND buffer. Place the off-chip tank's bond pads on that axis and keep digital routes off the tank straps. The core passes the kit's DRC and Netgen LVS in `signoff run signoff/oneqt_core.toml`.

## Known limits

- Average power is 0.815 mW at tt, within the specification's 1.0 mW with 18% to spare, and above the stretch target of 0.6 mW. At ff_hot, where the specification sets no limit, it is 0.878 mW (`signoff run signoff/oneqt.toml` of commit 8e06fd9).
- divider_bursts holds exactly 33 full-swing cycles at ss_cold and at the ss, 1.7 V, 50 C crossing with high passives, with nothing to spare over the own row.
- The comparator's rest current follows the process, from 26 uA at ss_cold to 84 uA at ff_hot on the schematic.
