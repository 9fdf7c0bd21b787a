# ONEQT datasheet

ONEQT is a quenched on-off-keying transmitter macro on SKY130 for an implant's radio. You give it a data bit (SBB) at 1 Mbps, a 10 uA reference current and a 32 MHz clock for its controller, and it gives you a carrier trimmed to 403.5 MHz at RFOUT, inside the 402 to 405 MHz MICS band, for each one and nothing for each zero. It runs from 1.7 to 1.9 V at 20 to 50 C.

A differential common-gate Colpitts oscillator runs at twice the carrier on an off-chip tank of 2 x 11 nH, and a TSPC divider halves it. The oscillator's tail current flows only while SBB is high and the controller allows it. An envelope detector and a current comparator raise DET once the oscillation has started. DET starts a quench timer, and the controller removes the bias when the timer's quench phase begins (TQ), so every burst dies out before the next bit edge. The oscillator therefore starts from the tank's noise at every one, and the average power follows the data.

## Operation

The controller (rtl/controller.sv) registers SBB on each rising clock edge, passes DET and TQ through two-flop synchronizers and counts 32 clocks a bit from each rising edge of the registered SBB. It has four states, shown on STATE[1:0].

| State | STATE | EN_BIAS | EN_DIV | CLR | Leaves for |
|---|---|---|---|---|---|
| LISTEN | 0 | 1 | 0 | 1 while SBB is low | SAMPLE on a DET rise with SBB high, ERROR if SBB stays high for 16 clocks with no DET |
| SAMPLE | 1 | 1 | 1 | 0 | QUENCH on TQ, ERROR if SBB falls or the bit ends first |
| QUENCH | 2 | 0 | 0 | 1 once TQ is low | LISTEN once TQ is low and the bit has ended or SBB is low, ERROR if the bit ends with TQ and SBB high |
| ERROR | 3 | 0 | 0 | 1 | LISTEN when SBB is low, or at a bit boundary once a rising SBB has been seen since reset |

Reset puts the controller in ERROR without counting an entry, so it arms only once SBB has been low or a valid bit boundary has come. With TRIM high the controller holds LISTEN with EN_BIAS, EN_DIV and CLR high, as the trim procedure needs. You must launch SBB on the falling edge of CLK, so that the controller sees it half a period later. RFOUT carries the carrier only in SAMPLE. It rests low, with no edge, whenever EN_DIV is low, for any length of rest, so that the power amplifier after it never sees a lone edge.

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
| FTRIM[9:0] | input | Frequency code; the carrier falls as the code rises |
| RTRIM[4:0] | input | Comparator reference code, higher is harder to fire |
| TANKP, TANKN | analog | Tank nodes for the off-chip 2 x 11 nH inductor to VDD |
| RFOUT | output | Carrier for the power amplifier's input (100 fF) |
| DET | output | Oscillation detected |
| TQ | output | Quench, high from the end of the timer's charge to the end of its cycle |

The controller has the ports CLK, RSTN (active low), SBB, DET, TQ and TRIM in, and EN_BIAS, EN_DIV, CLR and STATE[1:0] out. It runs on the digital supply.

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

1. Set TRIM high on the controller (EN_BIAS, EN_DIV and CLR high) with SBB high, and search FTRIM for 403.5 MHz at RFOUT. The benches bisect the tank's small-signal resonance and then correct the code by up to three transients of the running carrier.
2. Set SBB low and GUARD high, and take the lowest RTRIM code at which DET stays low on the quiet tank. Because the comparator can come up fired, reach every candidate code from code 31, which always releases DET.
3. Set GUARD low and confirm that a start raises DET.

`oneqt.trim` and `oneqt.benches.common` hold the procedure that the benches run.

## Specification

Each row is held at the three corners of the sign-off: tt (1.8 V, 35 C), ss_cold (ss, 1.7 V, 20 C, high resistors and capacitors) and ff_hot (ff, 1.9 V, 50 C, low resistors and capacitors). The extracted columns come from `signoff run signoff/oneqt.toml` in the CI run of commit 4b70c26 on a clean clone, with the core simulated from its layout's extraction (capacitance only) and the comparator, the timer and the kit cells of the testbenches from their SPICE netlists. signoff labels such rows "on the schematic" because of those cells. The schematic columns come from `signoff sim signoff/oneqt.toml` of every bench but model, controller and flow with `--schematic` and `--corner tt,ss_cold,ff_hot`, started at commit 8388c08, every block from its SPICE netlist. Its circuits are those of the CI run, except the controller's hold of the LISTEN count under TRIM, which no bench with a corner exercises. Because `--corner` runs every row at all three corners, the schematic columns also hold figures at corners where a row is not judged (power at ss_cold and ff_hot, detection over 30 samples at each corner). The model rows are the model's, with its parameters fitted to block runs of the extracted core. The controller's rows have no corner and stand in the tt column: the controller bench is RTL in Icarus, and the flow's slack is the routed controller's at its slow and fast views. A range gives the least and greatest value over the mismatch samples at that corner. The table is written by scripts/datasheet_table.py from the two runs' values.csv files.

<!-- Specification table: written by scripts/datasheet_table.py, do not edit by hand -->
| Row | Limit | Unit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|---|---|
| Lowest carrier over 1.7 to 1.9 V and 20 to 50 C, after trim at 35 C and 1.8 V | 402 or more | MHz | 403.351 | 403.358 | 403.321 | 403.401 | 403.309 | 403.309 |
| Highest carrier over 1.7 to 1.9 V and 20 to 50 C, after trim at 35 C and 1.8 V | 405 or less | MHz | 403.64 | 403.61 | 403.595 | 403.654 | 403.743 | 403.665 |
| Largest carrier step between adjacent frequency codes, from the small-signal tank resonance | 300 or less | kHz | 258.428 | 197.774 | 296.742 | 224.671 | 278.966 | 175.72 |
| Smallest carrier step between adjacent frequency codes (a negative step is a reversal) | 0 or more | kHz | 85.2986 | 46.1778 | 74.0056 | 53.1402 | 76.9165 | 29.0371 |
| Growth rate of the oscillator's common mode at full tail current (negative is stable) | 0 or less | 1/us | -3152.35 | -1329.2 | -3026.44 | -1230.57 | -3148.8 | -1427.71 |
| sBB rising edge to oscillation detect | 300 or less | ns | 98.51 | 92.65 | 89.5 | 90.35 | 105.99 | 92.78 |
| Missed starts after reference trim, fixed-seed mismatch run | 0 or less | count | 0 | 0 | 0 |  | 0 |  |
| False detections on a quiet tank after reference trim, fixed-seed mismatch run | 0 or less | count | 0 | 0 | 0 |  | 0 |  |
| Share of mismatch samples that miss a start with the untrimmed reference code (stretch) | no limit |  | 0 | 0 | 0 |  | 0 |  |
| Share of mismatch samples that fire on a quiet tank with the untrimmed reference code (stretch) | no limit |  | 0 | 0 | 0 |  | 0 |  |
| Oscillator-frequency component at the divider output, relative to the carrier | -20 or less | dBc | -37.17 | -24.39 | -34.32 | -22.04 | -37.9 | -28.57 |
| Detection to the end of quench | 0.45 or more and 0.65 or less | us | 0.533881 | 0.53388 | 0.576938 | 0.576963 | 0.488192 | 0.488192 |
| Quench time as a share of the timer cycle | 0.25 or more and 0.42 or less |  | 0.321685 | 0.321684 | 0.321129 | 0.321113 | 0.321831 | 0.321832 |
| Bits of the repeated pattern sent wrongly by the whole chain, typical corner | 0 or less | count | 0 | 0 | 0 |  | 0 |  |
| Bits of the repeated pattern sent wrongly by the whole chain | 0 or less | count | 0 | 0 | 0 | 0 | 0 | 0 |
| Average supply power, repeated 8-bit pattern with four ones | 1 or less | mW | 0.8862 | 0.902 | 0.8558 |  | 0.8979 |  |
| Average supply power, stretch target (stretch) | 0.6 or less | mW | 0.8862 | 0.902 | 0.8558 |  | 0.8979 |  |
| Model against transistors on detection latency | 15 or less | % |  | 7.53 |  | 6.61 |  | 4.86 |
| Error-state entries in 10,000 pseudo-random bits, model (stretch) | 0 or less | count |  | 0 |  | 0 |  | 0 |
| State-sequence mismatches against the state equations | 0 or less | count |  | 0 |  |  |  |  |
| Outputs unknown after reset, Icarus | 0 or less | count |  | 0 |  |  |  |  |
| Worst setup slack of the routed controller, slow and fast corners | 0 or more | ns |  | 2.931 |  |  |  |  |
| Worst hold slack of the routed controller, slow and fast corners | 0 or more | ns |  | 0.091 |  |  |  |  |
| Routing and design-rule violations of the routed controller | 0 or less | count |  | 0 |  |  |  |  |
| Negative conductance of the pair over the whole tank loss at 807 MHz, trimmed code, in LISTEN | 1.4 or more |  | 1.3837 |  | 1.4988 | 1.5904 | 1.3158 |  |
| Start-up margin as above at every corner; the fast and hot corner is the lowest (stretch) | 1.4 or more |  | 1.3837 | 1.4507 | 1.4988 | 1.5904 | 1.3158 | 1.3833 |
| Rests with EN_DIV low (after power-up, after a quench, at four stopping phases) in which RFOUT is not low or has an edge | 0 or less | count | 0 | 0 | 0 | 0 | 0 | 0 |
| Fewest full-swing RFOUT cycles in a 100 ns burst with EN_DIV high | 30 or more | cycles | 40 | 35 | 36 | 30 | 43 | 38 |
| Intervals of the chain run with EN_DIV low in which RFOUT is not low or has an edge | 0 or less | count | 0 | 0 | 0 | 0 | 0 | 0 |
| Clocks of the model's 10,000-bit record at which the controller's state or outputs differ from the state equations | 0 or less | count |  | 0 |  | 0 |  | 0 |
| Unknown controller outputs in the model's 10,000-bit record | 0 or less | count |  | 0 |  | 0 |  | 0 |
<!-- End of the specification table -->

## Model

model/oneqt_model.sv is a real-number SystemVerilog model of the analog part that the controller sees. It runs in Icarus with `real` variables, on a 0.5 ns step while the amplitude moves and from event to event once it has settled. Its parameters are read from a file, one name and value a line, and it has no defaults. The model bench (oneqt/benches/model.py) writes that file at each corner from block runs of the extracted core and then runs the model. You can run the model yourself with `make model-sv` and `vvp -n build/model/controller_tb.vvp +mode=start +params=FILE`, with `+mode=record` for a 10,000-bit PRBS-15 record through the controller or `+mode=directed` for the controller's directed cases.

| Mechanism | Law | Parameters, from the block run |
|---|---|---|
| Tail | On `tail_on_delay_ns` after SBB and EN_BIAS are both high, off `tail_off_delay_ns` after either falls | Start of the fitted growth, start of the fitted decay |
| Oscillator | da/dt = `growth_per_us` a (1 - a/`amplitude_steady_v`) with the tail on, da/dt = -`decay_per_us` a with it off, never below `noise_amplitude_v` | A start from a seed sine at the thermal amplitude, held and then quenched |
| Thermal floor | `noise_amplitude_v` = sqrt(kT/C), C of one tank side from the resonance and its 11 nH | .ac of the tank |
| Envelope detector | Static level `envelope_quiet_v` + `envelope_gain_per_v` a^2 / (1 + a/`envelope_knee_v`), followed with `envelope_rise_ns` upward and `envelope_fall_ns` downward | The quiet tank driven by a sine of five stepped amplitudes |
| Comparator | DET rises `comparator_delay_ns` after the envelope passes `comparator_rise_v` and falls after it drops below `comparator_fall_v` | Ramps and steps of VENV into the comparator at the trimmed reference code |
| Timer | Charges at `timer_charge_v_per_us` from DET to `timer_high_v`, where TQ rises, then discharges at `timer_discharge_v_per_us` to `timer_low_v`, where TQ falls, and rests until CLR | The same run, the timer fed from the idle core's IB_TMR sink |

The transistor start that the model is compared with is made apart from the block runs, at the trimmed codes, with the tank's seeded noise starting 30 ns before the sBB edge so that the tank holds its thermal noise when the tail turns on.

### Model figures

The model bench of the CI run named in doc/figures.md fitted these parameters to block runs of the extracted core at each corner, at the small-signal frequency code and the trimmed reference code (230 and 15 at tt, 88 and 14 at ss_cold, 432 and 15 at ff_hot).

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| tail_on_delay_ns | 0 | 2.28 | 0 |
| tail_off_delay_ns | 3.73 | 3.55 | 4.47 |
| growth_per_us | 146.2 | 194.2 | 121.2 |
| amplitude_steady_v | 0.244 | 0.273 | 0.223 |
| decay_per_us | 262.3 | 259.0 | 279.7 |
| noise_amplitude_v | 34.7e-6 | 33.9e-6 | 35.4e-6 |
| envelope_quiet_v | 0.9597 | 0.8488 | 1.0709 |
| envelope_gain_per_v | 4.53 | 4.59 | 4.44 |
| envelope_knee_v | 0.203 | 0.199 | 0.210 |
| envelope_rise_ns | 4.51 | 4.52 | 4.15 |
| envelope_fall_ns | 5.21 | 5.82 | 4.52 |
| comparator_rise_v | 0.9933 | 0.8802 | 1.1019 |
| comparator_fall_v | 0.9692 | 0.8507 | 1.0822 |
| comparator_delay_ns | 13.0 | 21.0 | 7.1 |
| timer_charge_v_per_us | 3.66 | 3.17 | 4.24 |
| timer_high_v | 1.331 | 1.245 | 1.412 |
| timer_discharge_v_per_us | 6.38 | 5.55 | 7.36 |
| timer_low_v | 0.139 | 0.136 | 0.141 |
| carrier_mhz | 396.8 | 396.5 | 396.0 |

A fitted start ahead of the sBB edge is taken as the edge itself (tail_on_delay_ns of 0), because the tank grows faster in the first 20 ns or so after the edge than later. carrier_mhz is the running carrier at the small-signal code, which is below 403.5 MHz because the carrier trim corrects the code by transients and this bench does not. The model uses it only to count the 50 carrier cycles that a one needs.

| Figure (model bench, CI run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| sBB edge to DET, transistor start on the extracted core, ns | 82.30 | 75.60 | 85.77 |
| sBB edge to DET, model, ns | 76.10 | 70.60 | 81.60 |
| Model against transistors, % (the specification's limit is 15) | 7.53 | 6.61 | 4.86 |
| ERROR entries in 10,000 PRBS-15 bits (stretch limit 0) | 0 | 0 | 0 |
| Bits sent wrongly in the record | 0 | 0 | 0 |
| Average tail on-time a one, ns | 523.5 | 539.1 | 492.2 |
| Average share of the timer cycle with TQ high | 0.339 | 0.337 | 0.341 |
| Clocks at which the controller differs from the state equations | 0 | 0 | 0 |

The transistor start is one draw of the tank's noise (seed 1), while the model starts from the noise's rms envelope. No other draw was run. The model came out early at all three corners.

## Controller

The controller has 113 cells of sky130_fd_sc_hd on a core of 2,233 um2 after the kit's stock OpenROAD flow (`make flow`, flow/run.sh). The flow times the slow view (ss, 1.60 V, -40 C) and the fast view (ff, 1.95 V, -40 C) at 32 MHz with a 5% derate on every cell and net. Both lie outside 1.7 to 1.9 V and 20 to 50 C, and at 1.60 V the cold slow view is slower than the hot one. sBB is timed from the falling clock edge with 5 ns for the digital core's register and route, RSTN's release and TRIM are timed, and DET and TQ are false paths into their synchronizers only. EN_BIAS, EN_DIV and CLR must settle within 5 ns of the rising edge, so that the three change together at the macro.

| Figure | Value |
|---|---|
| Worst setup slack, both views, ns | 2.931 |
| Worst hold slack, both views, ns | 0.091 |
| Routing, antenna and DRC violations | 0 |
| Power at 32 MHz, fast view, flow's default activity, uW | 63.8 |
| Cells, without fill and tap cells | 113 |
| Core area, um2 | 2,233 |

These are the flow bench's figures in the CI run of commit 4b70c26 (`signoff run signoff/oneqt.toml`, bench flow). The flow's own LVS step fails as installed on sky130hd and is not run, so the routed controller is checked for routing, antenna and DRC violations and for slack only.

## Power by block

The chain bench splits the supply power over its pattern (1101 0010, four ones in eight bits) by what runs: the always-on part at the current of the rests, the tails by their excess over it whenever the controller has them on, and the NAND buffer, divider and 100 fF load by their excess over the tails while EN_DIV is high. The split comes from the CI run of commit 4b70c26 on the extracted core, and the controller's figure from the flow bench of the same run.

| Part | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bias, envelope detector, comparator, timer and IREF, always on, mW | 0.107 | 0.088 | 0.141 |
| Oscillator tails, mW | 0.716 | 0.719 | 0.688 |
| NAND buffer, divider and load, mW | 0.079 | 0.063 | 0.096 |
| Total on VDD, mW (the specification's limit is 1.0 at tt) | 0.902 | 0.870 | 0.926 |
| Controller on the digital supply, flow's report at the fast view, mW | 0.064 | | |

The oscillator's tails take four fifths of the power. The model's record gives an average tail on-time of 523 ns a one at tt, so a shorter timer cycle or a start-up boost that the controller removes in SAMPLE is the way toward the stretch target of 0.6 mW.

## Curves

The curves below are drawn by scripts/datasheet_plots.py (`make datasheet-plots`) from the run folders of the CI run of commit 4b70c26, and the layout from the GDS that the same run built. doc/figures.md lists each picture with its bench, corners and netlist.

| Curve | Shows |
|---|---|
| ![carrier against code](carrier_code.png) | Carrier (half the small-signal tank resonance) against the frequency code at each corner, trim_steps bench, extracted core |
| ![carrier after trim](carrier_trimmed.png) | Carrier after trim at 1.8 V and 35 C, and at 1.7 and 1.9 V, 20 and 50 C, at each corner, carrier bench, extracted core |
| ![start](start.png) | One start at tt from the sBB edge: the tank, the envelope and DET of the model bench's transistor start, with the model's amplitude, envelope and DET, extracted core and model |
| ![timer](timer.png) | The timer's cycle at each corner: DET, the timing capacitor and TQ, timer bench |
| ![chain](chain_tt.png) | The whole chain at tt over the pattern 1101 0010: sBB, the tank, DET, TQ and RFOUT, chain bench, extracted core |
| ![layout](layout.png) | Metals and MIM plates of the drawn core (152 x 446 um) |

## Layout

The core is 152 x 446 um (67,751 um2) and is drawn by one Magic Tcl script a cell in layout/, with the kit's device generators. nandbuf (with the divider), trimbank, envdet, osc and bias are stacked on one vertical axis, mirror-symmetric about it, with TANKP on the left and metal5 straps carrying the tank nodes to the NAND buffer. Place the off-chip tank's bond pads on that axis and keep digital routes off the tank straps. The core passes the kit's DRC and Netgen LVS in `signoff run signoff/oneqt_core.toml`.

## Known limits

- At ss, 1.7 V, 20 C with low resistors and capacitors (a crossing outside the sign-off corners), the NAND buffer does not clock the divider, so RFOUT stays low (`make crossings`, doc/crossings.md).
- Under mismatch at tt, the timer's cycle spreads by 0.040 us one sigma about 0.540 us, and one of 200 samples gives 0.706 us (doc/mismatch_timer.md).
- The start-up margin is 1.4 or more at ss_cold but lower at ff_hot (1.383 in the CI run).
- Average power is above the stretch target of 0.6 mW.
- At ss_cold the comparator releases DET only about 2 mV above the quiet envelope, so DET falls after a quench only once the envelope has settled that close.
