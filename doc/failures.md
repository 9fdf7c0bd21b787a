# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures are from the schematic, in the design-time runs of each block or bench at the corner named, unless an entry says otherwise.

## Oscillator and bias

### Common-mode dip at the sBB edge
The tail switches turned on in 0.1 ns and pulled the pair's sources and the tank's common mode down by 244 mV. A 100 kOhm poly resistor on the switch gates slows the turn-on, and the dip is now 5 to 9 mV at the three corners.

### VG sags after the sBB edge
The pair's gate charge had to come through about 50 kOhm, so VG fell by 160 mV for tens of ns and start-up took 87 ns at tt. A 4.1 pF MIM on the IREF node now sits behind the 5 kOhm VG resistor, which leaves the gates free to follow the common mode. Start-up to 100 mV per side is 62 ns at tt and the common mode still decays at about -3100 per us.

### Bank starts 30 MHz high
The first oscillator ran at 836 MHz at code 340. C1, C2 and the unit MIM were enlarged.

### Common-mode figure measured the wrong decay
The first osc_modes bench took the peak of the common mode over a window and so caught the tank's slow L/R settling (-33 per us) instead of the 2.2 GHz ring. It now takes the peak-to-peak over windows one ring period long.

### Extracted tank 10% low in frequency
The first extraction of the drawn core put the carrier at 414 MHz at code 0 and 314 MHz at code 1023 at tt, against 457 and 334 MHz on the schematic, so 403.5 MHz fell at code 73. Extraction adds about 0.6 pF per side of fixed tank capacitance. Most of it is the plate-edge capacitance that Magic extracts beside each MIM (300 fF beside C1 on each side and about 1.9 fF beside each bank unit), the metal5 tank straps and the wiring to the substrate (140 fF). C1 went from 29 to 26 um squares and C2 from 24.5 to 22 um, which the negative conductance hardly feels because omega(C1 + C2) is several times gm. An .ac of the extracted core with the smaller MIMs put 403.5 MHz at code 276 at tt.

### Reference MIMs over the generator's limit
The two 32 x 32 um MIMs on IREF exceed the kit generator's 30 um limit. Four 25.6 x 20 um MIMs of the same area replace them, in the schematic too.

### Large-signal frequency below the small-signal resonance
The running oscillator is 0.6 to 1% below the small-signal resonance at the same code (399.3 against 403.5 MHz of carrier at code 324, tt), so a trim from .ac alone lands low. The carrier bench corrects the small-signal search with up to three transients.

## Trim bank

### Fine bits weighed low
Bits 0 to 2 weighed 11%, 8% and 4% less than 1/8, 1/4 and 1/2 of a unit, because the hand estimate of the off-state plate load was wrong. The shunts were resized from the tank susceptance at 807 MHz and now land within 2%. The 7 to 8 carry is 1.0 LSB at tt.

### Transients too slow with one switch per unit
With 127 unit cells each carrying its own switch and two pulls, the bank alone held 413 transistors, and a 300 ns transient at a 10 ps step took over 10 minutes. The units of each coarse bit now share their plate nodes, one switch and one pair of pulls of 2^(k-3) fingers. trim_steps gives the same steps (194.2 against 194.0 kHz at tt) in a quarter of the time.

### One mismatch sample of trim_steps did not finish
In `make mismatch`, sample 64 of trim_steps (seed 64, extracted core) ran 967 of its 1024 codes and then stayed in dynamic gmin stepping at the next code's operating point until the 30-minute limit ended the run, so it gave no figure. The other 199 samples finished in about 1.5 minutes each. The cause at that code is not found yet. The sample stays in the record as a miss and stands in signoff/pending.

### trim_steps deck pitfalls
`meas when vp()=0` never fires, because with net negative conductance the phase sits near 180 degrees, so the zero of the imaginary part of 1/Z is used. `{vdd}` inside `.control` becomes a vector name, so the supply is read from an operating point. `.options klu` made the 1024 operating points three to four times slower at ff_hot, with half of them falling back to gmin stepping, so the default solver is used.

## Detector and comparator

### Ports joined inside a subcircuit
IB_ED was tied straight to VENV, and two ports cannot be one net inside a subcircuit. A short res_high_po link joins them.

### No headroom for an NMOS differential pair
VENV sits near 0.85 V at ss_cold and an NMOS pair needs about 0.7 V, which leaves 0.1 V for its tail. The comparator now senses VENV with a PMOS against VDD and compares it with a replica of the quiet detector.

### Reference currents spread fourfold
A PMOS sensing VENV directly varied by about four times over the corners. Every reference current is now a ratio of the replica current.

### Slow decision node
The small net current could not swing the decision node fast enough (37 to 58 ns). Cascodes, a first inverter skewed to trip near 1.1 V and a smaller guard brought the delay to 13 to 25 ns.

### Cascode starved the DAC
A cascode gate at 0.66 V starved the wide PMOS at high codes, so GUARD weighed about 12 LSB instead of 8. The gate is now biased from a weak-inversion diode near 0.4 V.

### DAC ratio off by the narrow-width effect
Units with narrower fingers than the replica made the LSB ratio wrong. Every PMOS of the DAC and replica has a 3 um finger.

### Detection too late
A guard of 12 LSB and then 8 LSB detected at about 190 and 146 mV per side. The guard is 5 LSB. The hysteresis was then 2 LSB and is now 1 LSB (see the comparator's release below).

### Comparator comes up fired
The operating point starts the comparator in its fired state, and within the 2 LSB hysteresis band it stays there, so a trim that sets each code from power-up lands up to 2 LSB high. Every quiet run now starts at code 31, which releases DET, and steps to the candidate code 20 ns later, as the trim procedure does on a chip.

## Timer

### Timer cycle spread under mismatch
In `make mismatch` (200 samples at tt, extracted core, schematic timer) the timer cycle spread with a standard deviation of 0.041 us about 0.542 us, and three samples fell outside 0.45 to 0.65 us: sample 130 at 0.446 us, sample 186 at 0.658 us and sample 51 at 0.688 us (sample N has seed N). The cycle is the timing MIM's charge and discharge through currents mirrored by small devices (the 1 x 1 um charge PMOS, the 2 x 2 um NMOS diode and the bias block's 2 x 0.5 um IB_TMR sink), whose mismatch is the likely cause, and the Schmitt trigger's thresholds add to it. The runs did not separate the two. The quench fraction, a ratio of two mirrors, stayed within 0.306 to 0.386. Larger mirror devices (about ten times the area, which would cut their share to a third) are the likely fix. It is not made yet and stands in signoff/pending.

### First arming lost
The timer's latches came up in the half-done state. The controller holds CLR high out of reset, and the timer bench does the same for its first 40 ns.

### Quench fraction of 0.29
With twice the charge current on discharge the fraction was 0.29, because the Schmitt trigger falls near 0.15 V and not at ground. The discharge current is 1.65 times the charge current.

## Benches

### Detect too slow for CI
Each mismatch sample made 33 separate ngspice runs, six of them 600 ns starts at a 50 ps step, which cost about 3.7 CPU minutes a sample on the schematic. Each sample now runs in one ngspice process through the shared library, with every control on a parameter (alterparam and reset keep the sample's mismatch). The quiet checks at the four supply and temperature points share a run with the start that follows them, every start stops once DET has fallen after its quench, and runs take steps of up to 1 ns where the truncation error allows. A sample now takes about 1 CPU minute on the schematic.

### Shared library reads no start-up file
The first one-process run stopped on the kit's model check ("Pclm is not positive"), because libngspice does not read the .spiceinit that signoff writes for its runs. The session now sends those lines as commands before it loads the deck.

### Timer bench fed by a stand-in mirror
The timer bench fed the timer from a mirror of its own, so the timer rows missed the bias block's spread. It now holds the core with its tails off and feeds the timer from the core's IB_TMR sink, as the macro does.

### Noise source forced small steps
A trrandom source across the tank put a breakpoint every 10 to 50 ps for the whole run, so the quiet parts of a start took as long as the oscillating ones. The seeded noise is now a PWL current that runs for 150 ns after each sBB edge only.

### Timestep too small in the chain
With no maximum step, the chain stopped at 0.97 us, at a clock edge, with "timestep too small" on the digital supply's branch. A 200 ps maximum step clears it.

## Divider

### RFOUT rests at its last level
With EN_DIV low, the NAND buffer holds CKB high, which leaves the TSPC's X and Y nodes dynamic. RFOUT rested high or low depending on where the divider stopped (seen in the first chain plot), and at a process corner outside CI leakage flipped it about 1 us into a rest, which put a lone edge in a zero bit. Four rest devices now hold Y high and X low while EN_DIV is low, so the output latch drives Q and RFOUT low with every node at a rail. The divider_rest bench (four bursts stopped a quarter carrier cycle apart, each followed by 2.45 us of rest) gives no faulty rest in five at tt on the schematic.

### Divider idles in a crowbar state
With CKB held high, the TSPC divider settled with Y at 0.88 V and Q at 0.37 V and drew 20 uA at tt. Y and X have no driver in that state, and the X to Y to Q loop is negative feedback, so the mid-rail point is stable. A keeper was added from Y through a Q-gated NMOS and a 16 um long NMOS to the clocked foot. The idle current is now a few nA.

### Keeper too strong
The first keeper (W 0.42 um, L 1 um, straight to VSS) won the race against Q's discharge, so Q stuck high and RFOUT's duty read 100%. The keeper now has a long device in series and returns through the clocked foot, so it never fights the precharge.

### No operating point at ss_cold with a 20 um keeper
Gmin and source stepping both failed with the keeper's long device at L = 20 um, while 8, 10 and 15 um converged, which points at a model bin edge. The length is 16 um.

### RFOUT duty of 44.8% at tt
Q rises about 90 ps later than it falls, because Y must discharge first, and a balanced output buffer added 37 ps. The evaluate stack and P4 were widened (Q's rise went from 133 to 93 ps) and the output buffer was skewed. The duty is now 50.3 to 50.6% at the three corners.

### RFOUT duty over-corrected on the extracted core
At the trimmed code the feedthrough was -22.19 dBc at ss_cold with RFOUT's duty at 53.31%. The duty error was an over-correction. On the extracted core Q rises 58 ps after it falls at tt, because Y must discharge first, but the skewed output inverters took back 127 ps. The correction is now split between the two inverters (QB's pull-up 1.0 um for 0.8 um, RFOUT's pull-up 2 x 2.0 um for 2 x 2.25 um), so that together they track Q's lag over the corners. The duty is 49.93 to 51.22% and the feedthrough -29.84 dBc or lower at every CI corner and crossing (feedthrough bench, signoff sim at commit dd03043 on the extracted core). Both RFOUT edges still come from CKB rising edges one period apart, so the duty does not depend on CKB's own duty. A stage that retimes on CKB's falling edge was not built, because it would need a complementary clock from TANKN and its duty would then follow the offset between the two input gates.

## NAND buffer

### No clock at ss with low passives
At ss, 1.7 V and 20 C with low resistors and capacitors, a crossing outside the CI corners, the NAND gate's output rose only to 1.12 V while it fell to 0.04 V, so its first inverter and the clock driver never reached a full swing (CKB 0 to 0.68 V) and the divider stopped with Q near mid-rail, on the extracted core. The schematic ran at that corner even at 911 MHz, so the cause was the wiring, about 5 fF on the gate's output, against a 1 um gate. The gate, its replica and the dummy gate on TANKN are now 2 um wide, so the trip point and the tank's balance stay matched. At that crossing the gate's output then swings 0.02 to 1.36 V and CKB runs rail to rail (design-time probe deck on the extracted core).

### Burst one cycle short at ss_cold
With the 2 um gate, ss_cold gave 32 full-swing cycles in a 100 ns burst against the own row's 33, because the burst rule runs at code 340, where the ss_cold carrier is only 352.6 MHz, and RFOUT's first edge came 9.29 ns after EN_DIV. Coupling MIMs of 32 fF for 50 fF and a first inverter with a 1 um NMOS for 0.5 um, which puts its trip point where the middle of the gate's swing sits, brought the first edge to 6.4 ns. Either change alone gave 33. Both together give 36, 33 and 39 cycles at tt, ss_cold and ff_hot and 33 or more at every crossing (divider_rest bench, signoff sim at commit dd03043 on the extracted core).

### Slow clock start after EN_DIV
The buffer's input rests at VDD while disabled and settled through 46 kOhm and 98 fF, so CKB started 18 ns (tt) and 32 ns (ss_cold) after EN_DIV. The coupling capacitor became 50 fF with about 20 kOhm of bias resistance, and CKB then ran from 6.7, 11.8 and 5.3 ns after EN_DIV at tt, ss_cold and ff_hot. It is now 32 fF (see the burst at ss_cold above).

### Half-size replica bias
A half-size replica inverter saved 10 uA at tt, but its trip-point offset slowed the ss_cold start to 17 ns. The full-size replica was kept.

## Layout

### Bank weights upset by its own wiring
The first trim bank that passed DRC and LVS gave carry steps up to 635 kHz and a smallest step of -1.2 kHz at ff_hot on its extraction. Rows with few units (bits 3 to 5) came out weak, because shared diffusions gave large bits less junction capacitance per unit and the centre-spine wiring loaded every row alike, and neighbouring rows coupled. Every unit now has its own switch finger, a VSS metal3 shield runs in every row gap, and a fixed TANKP-to-A comb in every coarse row cancels the spine's load. The bank's own extraction, with the oscillator and the other blocks from their schematics, then gave steps of 46.5 to 252.4 kHz over the three corners.

### Tank straps upset the bank on the assembled core
On the assembled core, the metal5 tank straps over the bank's inner unit columns load every coarse row by the same amount, which the comb had not seen. The smallest step fell to -34 kHz at ff_hot (a reversal). Shortening the comb from 2.4 to 1.0 um restored it (runs with the comb at 1.5, 1.0, 0.5, 0.0 and -0.4 gave -72, -34, -2, 15 and 29 kHz at ff_hot).

### Bank cell saved without its device cells
layout/trimbank.tcl saves only its top cell, so the bank's .mag loads with empty device cells. layout/core.tcl detects this, reads trimbank.gds instead and says so in its log. Saving the device cells with `writeall force`, as the other leaf scripts do, is left for the next change to the bank.

### Short pin and refused vias
The NAND buffer's EN_DIV pin stops 0.055 um short of its cell's top edge, and core.tcl extends its riser over the gap with a warning in its log. Magic refuses a via4 stacked on the coupling MIMs' top-plate contacts under the NAND buffer's tank pads, so core.tcl places the via4 on the clear strip beside them (7.58 um2 a pad).

## Controller testbench

### Icarus crash on an assignment pattern
Icarus 13 crashed with a segmentation fault when an assignment-pattern literal was passed to a queue argument of a task, and `$isunknown` on a concatenation flagged known values. The testbench compares a string of the state trace instead and checks for unknowns with a reduction XOR.

## Model

### Growth fitted from a large seed
The first fit of the oscillator's growth took a start from a 1 mV seed sine and gave 186 per us, while a start from noise on the same extracted core grows at about 120 per us between 1 and 80 mV, so an integration of the model's equations with that fit (a design-time script, before the model's Icarus run existed) detected 32% early at tt. For about 20 ns after the sBB edge the tank grows faster than it does later, most likely while the bias settles (the tail current itself was not plotted), and a start from 1 mV reaches the detect amplitude inside that window. The seed now holds the quiet tank near its thermal amplitude (about 35 uV per side), so that the fitted start spends as long in that window as a start from noise does. The fit then gave 146 per us (model bench at tt, design-time run), and the model's agreement at every corner is the figure of the CI run in the datasheet.

### Noise switched on at the sBB edge
The benches' seeded noise current starts at the sBB edge, so the tank holds no thermal noise when the tail turns on and the start from noise runs late. On the extracted core at tt, the same start took 92.6 ns with the noise starting at the edge and 82.3 ns with it starting 30 ns earlier (design-time runs of the model bench's start). The model bench's transistor start leads by 30 ns, nine tank time constants. The latency bench keeps its noise from the edge, so its figure is the more pessimistic one.

## Timer

### Longer mirrors moved the cycle
The timer's mirrors were made nine times larger in area at the same W/L, to cut the cycle's spread under mismatch. Their currents then came out about 9% lower, because the short-channel devices had carried more current than their W/L gave, so the cycle rose to 0.589, 0.637 and 0.539 us at tt, ss_cold and ff_hot (timer bench, schematic). The charge source and discharge sink were widened by 12%, which gave 0.534, 0.577 and 0.488 us.

### Larger mirrors did not narrow the cycle
The 200-sample run of the timer at tt (doc/mismatch_timer.md) with the larger mirrors gave a cycle sigma of 0.040 us, against 0.041 us before, and one sample (51) still outside 0.45 to 0.65 us. The quench share's sigma fell from 0.014 to 0.006, so the mirrors' own ratios now match well, and the remaining spread scales charge and discharge alike. That points at the current the timer mirrors, the bias block's IB_TMR sink of 1 um2. It stands open in signoff/pending.

### Bias sink carried the timer's spread
The bias block's reference diode and its IB_TMR sink were single W=2 L=0.5 devices (1 um2). Each is now three strings of three such units, 9 um2, interleaved in the layout (order A B B A A B). The strings keep the unit's W/L and its length, so NREF rises by only about 12 mV and every L=0.5 mirror keeps its current after a small resize (tails W=115 for 130, IB_ED and IB_CMP W=1.76 for 2). A longer unit of L=1.5 was not used, because it would have halved the current of every L=0.5 mirror. In 200 samples at tt (make mismatch-timer at commit 94ac849, extracted core) the cycle's sigma fell from 0.040 to 0.022 us, about half rather than the third that the area gives, and every sample lies within 0.495 to 0.603 us. The remaining spread most likely comes from the Schmitt trigger's small devices, which were not resized.

### Schmitt trigger sizes did not cut the supply term
Over the eight crossings with low passives, twelve sizings of the Schmitt trigger kept the ratio of the longest to the shortest cycle at 1.10 to 1.12, and the old design gave 0.4488 us at ss, 1.7 V, 50 C with low passives, below the locked 0.45 us (schematic harness and timer bench, design-time runs). The cycle is longest at ff, cold and high VDD, where the thresholds are highest. The timer now adds a charge share from a PMOS string with its gate on VSS and a discharge share from an NMOS string with its gate on VDD, whose overdrives follow VDD and the process as the thresholds do. Each string is three L=8 devices in series, because the kit's models stop at L=8 and a single L=24 device gave an ngspice error. The ratio fell to 1.01 over those crossings, and the cycle spans 0.481 to 0.616 us over the CI corners and the 14 crossings (timer bench, signoff sim at commit 94ac849 on the extracted core). The rest is mostly the MIM's capacitance corners.

### Timer bench's rest window inside a legal cycle
The timer bench measured TQ at rest from 700 ns, 0.6 us after DET rose, which lies inside a 0.65 us cycle that the specification allows. Its rest figure read the whole supply for any cycle above 0.6 us (the old design at ss with high passives, 1.9 V and 20 C gave 0.610 us). The window now opens at 760 ns. No row uses that figure.

### Narrowed sinks broke a via rule
The always-on sinks narrowed to 1.76 um left their drain vias short of the via1 enclosure. The vias start 0.2 um higher.

### Comparator thresholds corrected the wrong way
The model bench takes the comparator's thresholds from ramps of VENV, less the ramp's travel during the comparator's delay. The first version added the travel on the rising ramp and subtracted it on the falling one, the wrong way round both times, and ramped down only to the quiet level. At ss_cold that put the release threshold 8.4 mV below the quiet envelope, so the model's DET never fell after the first burst, the timer never armed again, and the 10,000-bit record entered ERROR at 4898 of its 4899 ones (model bench, design-time run). The correction is now one function with its sign tested on synthetic ramps (tests/test_fit.py), the down ramp ends 50 mV below the quiet level, and each edge takes its own delay from a step. The release threshold then came out 1.9 mV above the quiet envelope at ss_cold, 9.5 mV at tt and 11.3 mV at ff_hot, and the ss_cold record had no ERROR entry.

## Margins

### Feedthrough measured away from the trimmed code
The feedthrough bench held the frequency code at 340, where the carrier lies between 366 and 405 MHz depending on the corner. The 807 MHz component at RFOUT is mostly the second harmonic of RFOUT's duty error, which grows with frequency, so the bench read low where the carrier sat below 403.5 MHz. The bench now takes the corner's small-signal trimmed code and prints the duty cycle. At ss_cold it gives -22.19 dBc with a duty of 53.31% (signoff sim at commit 4c271fa), against -22.0 dBc at code 340.

### Comparator release close to the quiet envelope
The comparator bench gave a release level only 1.76 mV above the quiet envelope at ss_cold, with the fire level 31.25 mV above it and 29.49 mV of hysteresis (signoff sim at commit 3936906). On a 40 us ramp (a design-time deck with the code held) the fire and release levels were 29.44 and 18.92 mV at tt and 24.63 and 15.80 mV at ss_cold, so the static hysteresis was only about 9 to 10 mV. Most of the bench's hysteresis was the decision node X lagging the falling ramp. An .ac run at ss_cold gave X 2.5 MOhm and 13.5 fF, about 34 ns, which is about 17 mV at the bench's 0.5 mV/ns. The correction for the comparator's delay takes that delay from a 200 mV step, which decides in 5 to 10 ns and so does not cover the lag near the threshold. A clamp on X's fired level did nothing, a lower trip point in the first inverter moved both levels together (an offset that the trim removes), and twice the sense current with a 1 LSB hysteresis sink reached only 9.57 mV at ss_cold. The sense and replica PMOS now run three times their current (W=144 for 48, with the DAC units widened alike), and the hysteresis sink is 1 LSB (L=4 for 2). The release is 11.94 mV or more above the quiet envelope at every CI corner and crossing, and the fire level stays 28 to 33 mV above it (comparator bench, signoff sim at commit 146ab95 on the extracted core with the comparator's schematic). The comparator then draws about 23 uA more at tt (operating point of the block deck), about 41 uW.

## Start and sustain current

### Sustain below 0.8 of the former tail lost DET
A design-time sweep on the extracted core of the earlier design cut part of each tail sink away 150 ns after a kicked start (tails of 740 uA a side before the cut). At tt the tank settled at 248, 167 and 93 mV a side with 1.0, 0.82 and 0.70 of the tail, and at 0.60 and below the oscillation died. At 0.70 DET fell at tt, and at 0.75 it fell at ff_hot (106 mV a side), while 0.82 held it there at 148 mV. The amplitude falls faster than the current, because the pair's negative conductance only just exceeds the tank's loss there. The sustain sinks are therefore 18 fingers, 0.90 of the former tail, and the start adds 4 more (1.10 of it), so the sustain current is 0.82 of the start current. On the schematic the sustained tank then holds 191, 216 and 173 mV a side at tt, ss_cold and ff_hot, and 165 mV at ff with low passives, 1.7 V and 50 C, with DET high throughout.

### Last RFOUT pulse cut short at a stop
With TQ stopping the clock, the chain on the schematic at tt sent one RFOUT pulse of 432 ps, which reached 1.71 V, just after a TQ rise. The divider's rest devices forced Q low as soon as the enable fell, at any phase of the carrier, so a stop had always been able to cut the last pulse short (EN_DIV falling in QUENCH did the same before TQ gated it). The first two fixes failed; the third is the design.

1. The divider kept its enable high after EN_DIV AND NOT TQ fell until RFOUT was low, with a 3 ns delayed copy of the enable to end the wait and to rest after power-up, and the NAND buffer took that enable too. At ss_cold the output buffer's delay left too little of the clock phase after Q's fall, so the divider ran on for 3.9 to 5.4 ns and the divider_rest bench found RFOUT high 5 ns into a rest. At tt the enable fell once just as CKB rose, Q began to rise, and the rest devices cut it to a 160 ps pulse of 1.08 V (schematic, design-time runs).
2. The wait then ended only when Q and X were both low, which holds only in the clock phase right after Q has fallen. On the schematic the divider stopped within 1.8 ns at all four stopping phases of divider_rest at the three CI corners, with no runt. On the extracted core at ss_cold it missed that phase at all four stops (four rests with RFOUT high 5 ns after EN_DIV fell, design-time run). The OAI's output HB has only two series 0.42 um PMOS to pull it up against the enable driver's two 2 um gates and about 6 fF of wiring, so it reached about 1.05 V in the 0.7 ns phase, against 1.6 V on the schematic, and the stop waited for the delayed enable. In design-time edits of the extracted netlist, 0.84 um PMOS or 30% less wiring on HB cleared every fault, but the wider devices load Q and X further, and the drawn stop logic had already cost the feedthrough 1.6 and 2.1 dB at tt and ss_cold (-32.87 and -28.3 dBc).

3. A stop latch that needs no race with the clock. The NAND buffer now gives the request ENC (EN_DIV AND NOT TQ) to the divider, and its clock gate and replica run on the divider's answer RUNB. The divider sets a latch L only while RFOUT is high, when Q is high or has just fallen and X is already held low, and from then on holds X low; the next CKB rise ends the pulse as it would have, Q stays low, and L with RFOUT low again ends the run. The decision is taken once and held, so nothing has to finish inside one clock phase, and a late rest lands on a pulse that has already ended. A timeout of 9 to 17 ns (L=8 sink on a 6 um MIM, block deck on the schematic at the CI corners) ends a run that the clock cannot finish, as after power-up. On the extracted core at ss_cold, twelve stops an eighth of a carrier period apart ended 1.1 to 3.7 ns after EN_DIV fell, each with a whole last pulse of 1.38 to 1.39 ns and none cut short (design-time run at code 340), and divider_rest gave no runt and no idle fault at tt, ss_cold and ff_hot, with 36, 33 and 38 cycles in its shortest burst (signoff sim on the extracted core, design-time runs). The feedthrough is -32.89, -29.27 and -32.94 dBc at tt, ss_cold and ff_hot (`signoff run signoff/oneqt.toml` of commit 8e06fd9), 1.1 to 1.9 dB above the earlier divider, which the stop logic's gates on RFOUT and its longer riser may explain; that was not checked further.

A planted slip, the enable driver left on the request ECB as before (tests/faults/driver_on_request.patch), stops the clock at once while the divider still waits, and divider_rest at tt then finds RFOUT high 16 ns into two rests (design-time run of the patched copy), and the row ``divider_rest`` catches it with two faulty rests at each CI corner (`signoff run signoff/oneqt.toml` of commit 8e06fd9). Two other slips were tried on a patched copy and were not caught by any row at tt: DONE taken from L alone, and the timeout's MIM left unwired (about 3 ns of timeout from the sink's own gate capacitance). In both the rest arrived after the last pulse had ended, so they left whole pulses; neither is a fault of the design as drawn.

### Power split gave the divider path a negative share
The chain split the power into an always-on part, the tails and the divider path, taking the tails' current as the same whenever they ran. With the sustain current in SAMPLE the tails draw less while the divider runs, and the divider path came out at -0.02 mW at tt (schematic). The chain now gives the mean power of the rest, of LISTEN with the tails at the start current and of SAMPLE until TQ, and each state's part of the average (`oneqt.measure.power_by_state`, tested on a known split).

### SUSTAIN rose for one clock after a short gap under TRIM
Under TRIM the start count still held its saturated value on the clock after sBBr fell, so a one-clock gap in sBB raised SUSTAIN for one clock when sBB returned, instead of after 16 clocks of start current. SUSTAIN under TRIM now also needs sBBr high. The controller bench catches the former RTL with 3 failures.

### Controller bench counted the tail until QUENCH
The testbench's tail time ran from the tail's request to EN_BIAS falling, and its sent-bit time used EN_DIV. TQ now cuts both inside the macro two to three clocks earlier, so both figures read high. The bench now takes TQ into both, and a one counts as sent at half the sustain amplitude.

### Power stretch target out of reach with this oscillator
Three attempts have been recorded against the stretch target of 0.6 mW at tt.

1. Tails split into a start and a sustain current, the sustain current from the entry into SAMPLE, and TQ cutting the tails and the clock inside the macro. The average fell from 0.975 to 0.809 mW (extracted core, `signoff run signoff/oneqt.toml` of commit 1cddf5c), and is 0.812 mW with the 6 LSB guard (CI run of f456abf), with 0.150 mW at rest and a burst of 1.32 nJ a one.
2. A lower sustain current. At 0.75 of the former tail (0.68 of the present start current) DET fell at ff_hot, and at 0.70 it fell at tt (above, design-time runs), so the sustain current cannot fall further.
3. A pair in weaker inversion. At the same tail current, a pair of twice the width (W=320) gave a negative conductance of 1.767 mS against 1.610 mS, 9.8% more, and W=240 gave 1.706 mS (startup bench on the schematic at tt, design-time runs). At the measured slope of about 0.6 between negative conductance and tail current, that is worth about 16% of the tail current, which would put the average near 0.72 mW. Its drain capacitance moved the trimmed code down by 34 codes, which C1 and C2 would have to give back. It was not adopted.

The negative conductance is about a quarter of the pair's gm, because equal C1 and C2 give the most and omega(C1 + C2) is about three times gm. The start current is held by the start-up margin of 1.4 at every corner, and the always-on blocks take 0.150 mW, of which the comparator draws 46 of 79 uA at tt on the schematic for its release margin. 0.6 mW would need the tail energy of a one to fall by more than a third below that of the split tails.

## CI time

### Extracted bank fingers slowed every transient
Two CI runs took 29.7 and 31.7 minutes, and the chain's runs about 25 minutes each. Magic's netlist of the core held 395 transistors, because the bank's switches and pulls are drawn as one finger under each MIM unit, while the models need only one device for each set of fingers that share all four nets and the length (106). The benches now simulate build/extracted/oneqt_core.merged.spice, which scripts/merge_parallel.py makes from signoff's extraction by summing the widths, junctions and finger counts of such sets. The kit's models bin on the width of one finger, which the sum keeps. The chain's transient at tt took 9.8 minutes on Magic's netlist, 7.7 with KLU, and 4.1 merged with KLU, alone on the machine, with the same bits, the same power to 0.1 uW and DET within 3.4 ns (design-time runs of one deck at commit 1f13a7f). The whole chain bench at ss_cold then took 4.5 minutes and the carrier bench 4.2 (signoff sim at commit a7a7658).
