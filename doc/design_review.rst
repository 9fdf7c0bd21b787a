Design review
=============

The plan was reviewed twice by reviewers who had no part in it, working from the requirements and the plan alone, and the first landed design was reviewed once more. Each table keeps the failing case, its severity, the fix, and the test or run that covers it. The figures of the first two tables are schematic simulations from the CI run of the first landed design (before the core was drawn). The figures of the last table name their own runs. Where a figure names three corners, they are tt, ss_cold and ff_hot in that order.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - 1
     - With tank loss only between TANKP and TANKN, the common mode rings up at 1.6 to 2 GHz after the tail's step at an sBB edge and fires the detector.
     - serious
     - 500 Ohm across each 11 nH half. VG is fed through a res_high_po with no decoupling capacitor. The tail switch gates are slowed by 100 kOhm, which cut the common-mode step at the sBB edge from 244 mV (a design-time run) to under 9 mV.
     - osc_modes bench, ``cm_growth_per_us`` of -3129, -2945 and -3217 per us (negative is stable), common-mode step 6.6, 5.1 and 8.9 mV.
   * - 2
     - The start-up rule gm Rp >= 4 ignores the source loading, so C1 = C2 = 2 pF starts slowly at ss_cold and below 1.58 pF never starts.
     - serious
     - The full expression for the negative conductance is used. C1 is 5.1 pF per side and C2 4.9 pF per side equivalent.
     - osc_modes bench, ``dm_growth_per_us`` of 112, 119 and 114 per us. Latency at ss_cold 85.4 ns.
   * - 3
     - At ss_cold the real margin is about 1.09, so the oscillation settles below a 150 mV detect amplitude and DET never rises.
     - serious
     - Negative conductance over loss of 1.48, 1.62 and 1.40 in a schematic .ac near 403.5 MHz made while designing (no bench keeps this figure yet). The detect amplitude is about 100 mV per side (GUARD of 5 LSB).
     - latency bench, ``amplitude_at_detect_mv`` of 224, 261 and 186 mV per side. The 1.4 margin on the extracted tank is open until the core is drawn.
   * - 4
     - Two consecutive ones at ss_cold leave 26 ns between TQ low at the controller and the next BND, and less at the rows' limits, so QUENCH goes to ERROR.
     - serious
     - Every controller output is loaded from the next state. The timer cycle is 0.53 us at tt.
     - chain bench, ``tq_margin_ns`` of 273, 225 and 322 ns and ``error_entries`` of 0 at every corner. Model bench ``error_entries`` of 0 at every corner in 10,000 PRBS-15 bits (CI run of commit 4b70c26, where the chain's margins were 268, 228 and 313 ns).
   * - 5
     - Fine bits made of unit MIMs in series keep a full unit's switch parasitic, so every carry to a multiple of four is 1.4 to 1.6 LSB.
     - serious
     - 10-bit bank with an LSB of about 2.45 fF per side. Each fine bit is one unit with a MIM shunting its switch (see case 3 of the second review).
     - trim_steps bench, ``carry_step_max_khz`` of 189, 218 and 160 kHz, ``step_max_khz`` of 194, 218 and 207 kHz.
   * - 6
     - CI on a 2-core machine takes about 155 minutes against a 120-minute limit.
     - serious
     - The pattern is sent once after 1 us of quiet. Quiet runs carry no noise and last 0.13 us. The noise current runs only for 150 ns after each sBB edge, so the simulator is not forced to a small step elsewhere, and the bank's coarse bits share one switch each in simulation.
     - The measured CPU table in the README. The whole run still exceeds the plan's goal on 2 cores, which stands in signoff/pending.
   * - 7
     - The lowest non-firing reference code sits 0 to 1 LSB above the quiet level, so drift fires a quiet tank in about 3 of 30 parts, and a DET from the tail's step would pass as a fast detection.
     - serious
     - GUARD adds 5 LSB during the reference trim (6 LSB since case 12 of the review of the start and sustain current). Quiet runs at the four supply and temperature points, a 40 ns sBB pulse that must not fire, and a DET counts only above half the detect amplitude.
     - detect bench (30 mismatch samples), ``false_fires`` 0 and ``missed`` 0 in every sample (reference codes 12 to 17). latency bench quiet check.
   * - 8
     - SAMPLE can be entered with no timer cycle to end it (re-arming timer, a narrow DET, TRIM).
     - serious
     - The timer runs one cycle per arming and rests until CLR. SAMPLE is entered only on a rising edge of DETs, ERROR at BND in SAMPLE, TRIM holds LISTEN. The comparator had 2 LSB of hysteresis, 1 LSB since case 4 of the review of the margins.
     - timer bench, ``second_cycle_us`` equal to the first (0.530 us at tt), TQ stays low at rest. controller bench, ``failures`` of 0.
   * - 9
     - Trapezoidal integration lowers the simulated tank frequency by 0.19% at a 30 ps step, so the trim aims low.
     - serious
     - Every transient that measures a frequency (carrier, feedthrough) uses a fixed 10 ps maximum step.
     - carrier bench settings. The zero-crossing frequency measurement is tested on a sine of known frequency (tests/test_measure.py).
   * - 10
     - A missed detection keeps LISTEN with the tail on and never counts as an error.
     - minor
     - LISTEN goes to ERROR 16 clocks after sBBr rises with no detection.
     - controller bench, missed-detection sequence with the model's tank held still. Model bench ``lost_bits`` of 0 at every corner in 10,000 bits (CI run of commit 4b70c26).
   * - 11
     - Reset released during a one makes the phase counter see a false rising edge, so BND falls mid-bit.
     - minor
     - Reset enters ERROR, which waits for a low sBB or a valid BND. sBBr and its edge copy reset to 1 (second review, case 4).
     - controller bench, reset released in mid-bit. Planted fault ``sbb_reset_low``.
   * - 12
     - The drift budget left out the pair's drain junctions (about 100 fF/V).
     - minor
     - The pair shares each drain between two fingers to keep the junction small.
     - carrier bench at 1.7 and 1.9 V, ``carrier_min_mhz`` 403.37, 403.27 and 403.30 and ``carrier_max_mhz`` 403.73, 403.63 and 403.76 MHz.
   * - 13
     - The chain as a plain deck cannot trim the reference at ss_cold and ff_hot.
     - minor
     - The chain is a command bench that trims the frequency (small-signal) and the reference first.
     - chain bench at every corner, ``bit_errors`` 0 at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - 1
     - If the guard covers only the quiet-level drift and not the hysteresis, DET stays high after the first quench and every later one times out into ERROR.
     - serious
     - The guard is 5 LSB (6 LSB since case 12 of the review of the start and sustain current) against 2 LSB of hysteresis (1 LSB since case 4 of the review of the margins) and a measured drift within 0.21 LSB over 1.7 to 1.9 V and 20 to 50 C at tt (schematic), which leaves about 2 LSB for mismatch.
     - detect bench, in each of 30 mismatch samples, starts the oscillator at all four supply and temperature points with the trimmed code, quenches it 250 ns after the sBB edge and counts a miss if DET has not fallen 350 ns later. ``missed`` 0 in all 30 samples.
   * - 2
     - The reference trim cannot be run on a chip, because no pin shows DET on a quiet tank.
     - serious
     - DET is an output pin of the macro. The trim procedure reads only that pin.
     - Every detection bench reads the macro's DET pin.
   * - 3
     - Series-MIM fine bits lose weight to plate capacitance after extraction, so carries exceed 300 kHz.
     - serious
     - Each fine bit is one unit MIM per side with a shunt MIM across its switch, sized from the tank susceptance for 1/8, 1/4 and 1/2 of a unit.
     - trim_steps bench (schematic, above). The extracted check waits for the drawn bank and stands in signoff/pending.
   * - 4
     - With sBBr reset to 0, a reset released in mid-bit with sBB high arms the controller at once with a false bit phase.
     - serious
     - sBBr and its edge-detect copy reset to 1.
     - controller bench, reset released in mid-bit with sBB high stays in ERROR until sBB falls. Planted fault ``sbb_reset_low`` turns the bench's failures from 0 to 137 (design-time run of the bench that checks SUSTAIN too).

Review of the first landed design
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The CI run took 53 minutes on 8 cores (about 340 CPU minutes), and detect's 30 samples took most of it, with 33 separate ngspice runs a sample. Separate runs of one sample can also draw different mismatch if their netlists differ.
     - serious
     - detect runs each sample in one ngspice process through the shared library (oneqt/session.py), with every control on a parameter, the quiet checks in the same run as the start that follows, each start stopped once DET has fallen after its quench, and steps of up to 1 ns where the truncation error allows. Every check is kept: the reference trim, quiet runs at the four supply and temperature points, starts with a quench, and the untrimmed counts.
     - The CPU table in the README. In the CI run of commit 5b5a1dc, detect's 30 samples on the extracted core took 70.9 run minutes and the whole run 38.8 minutes and 168 CPU minutes, with the sweeps sharing the machine. In the CI run of commit 4b70c26, on a quiet machine and with the model and flow benches added, detect took 44.2 run minutes and the whole run 29.7 minutes and 173.5 CPU minutes. tests/test_session.py and tests/test_detect.py test the session and the start judgement on known answers.
   * - 2
     - RFOUT rests at whichever level the divider stopped on, and leakage can flip it in a long rest, which puts a lone edge in a zero bit and keeps a switching power amplifier's input high.
     - serious
     - Rest devices in the divider hold Y high and X low while EN_DIV is low, so RFOUT rests low with every node at a rail.
     - divider_rest bench at every corner (own rows ``divider_rest`` at 0 and ``divider_bursts`` of 30 cycles or more), chain bench ``rfout_idle_faults`` (own row ``chain_rfout_rest`` at 0). The measurement is tested on synthetic records in tests/test_measure.py and tests/test_benches.py.
   * - 3
     - Case 12 of the first review showed common-mode figures with stray text in place of the carrier figures.
     - minor
     - The carrier figures of that run are given.
     - This file.
   * - 4
     - The start-up margin existed only as a design-time run.
     - serious
     - The startup bench prints the negative conductance over the whole loss at 807 MHz at the trimmed code (and at code 1023) at every corner, schematic or extracted.
     - startup bench, own row ``startup_margin`` of 1.4 or more at ss_cold as the plan sets it, and the stretch row ``startup_margin_corners`` at every corner.
   * - 5
     - The timer bench fed the timer from a mirror of its own, so the timer rows missed the bias block's spread.
     - minor
     - The timer bench holds the core with its tails off and feeds the timer from the core's IB_TMR sink.
     - timer bench, rows ``timer_cycle`` and ``quench_fraction``.
   * - 6
     - The blocks had not been run at the crossings of the specification's ranges beyond the three CI corners.
     - serious
     - ``make crossings`` runs each block's shortest bench at ff, 1.7 V, 50 C and with the passives against the transistors.
     - doc/crossings.md, generated by the run. Every row holds at ff with 1.7 V and 50 C and at ff with high passives. At ss with low passives the divider gets no clock (case 11).
   * - 7
     - The quench fraction and the carry steps are ratios of matched parts, and 30 samples say little about their tails.
     - serious
     - ``make mismatch`` runs 200 fixed-seed samples of detect, timer and trim_steps at tt.
     - doc/mismatch.md, generated by the run. detect: no miss and no false fire in 200 samples, trimmed or untrimmed. trim_steps: steps of 36.8 to 206.8 kHz over the 199 samples that finished (sample 64 timed out in an operating point). timer: 3 samples outside the cycle limits (case 12).
   * - 8
     - The extracted core ran about 10% low, with 403.5 MHz at code 73 of 1023 at tt, because extraction adds about 0.6 pF per side of fixed tank capacitance.
     - serious
     - C1 and C2 were sized down from 29 and 24.5 um squares to 26 and 22 um.
     - trim_steps on the extracted core (``code_403p5`` at every corner) and carrier.
   * - 9
     - On the assembled core, the tank straps over the bank's inner unit columns load every coarse row alike, which upsets the binary weights, so the smallest carry step on the extracted core was -34 kHz at ff_hot (a reversal) and 5.7 kHz at tt.
     - serious
     - The bank's per-row compensation comb was shortened from 2.4 to 1.0 um (comb_top of -0.4), after runs at 1.5, 1.0, 0.5, 0.0 and -0.4 gave -72, -34, -2, 15 and 29 kHz at ff_hot.
     - trim_steps on the extracted core, rows ``trim_step``, ``trim_monotonic`` and ``core_trim_step``.
   * - 10
     - The plan held the start-up margin of 1.4 at ss_cold as the worst case, but the margin is lowest at ff_hot.
     - minor
     - None yet. The margin is printed at every corner and held at 1.4 at ss_cold as planned. A hand estimate (negative conductance about proportional to gm, gm to the square root of the tail current) puts the cure at about 7% more tail current, about 0.05 mW.
     - startup bench, stretch row ``startup_margin_corners``.
   * - 11
     - At ss, 1.7 V and 20 C with low resistors and capacitors (``make crossings``), the NAND buffer's output swings only 0.04 to 1.12 V and CKB 0 to 0.68 V, so the divider never runs, at code 340 and at the trimmed code 408 alike. ss_cold, with high passives, runs, with the least feedthrough margin of the CI corners.
     - serious
     - None yet. The buffer needs more pull-up drive in the gate and its first inverter, or a larger coupling MIM for more input swing, and then a new layout of nandbuf.
     - doc/crossings.md (``divider_bursts`` 0 and no feedthrough figure at ss_passives_low). Listed in signoff/pending.
   * - 12
     - Under mismatch at tt the timer cycle spreads by 0.041 us (one sigma) about 0.542 us, so 3 of 200 samples fall outside 0.45 to 0.65 us. The 30-sample CI rows do not draw mismatch for the timer.
     - serious
     - None yet. About ten times the area in the timer's mirror devices is the likely cure.
     - doc/mismatch.md (samples 130, 186 and 51). Listed in signoff/pending.

Review of the model, the flow and the datasheet
-----------------------------------------------

Each figure names its run. Design-time runs are single benches run with ``signoff sim`` while the part was built, and are not repeated by CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The model's growth, fitted to a start from a 1 mV seed, was 186 per us against about 120 per us in a start from noise, because the tank grows faster for about 20 ns after the sBB edge than later, so the model's equations with that fit detected 32% early at tt.
     - serious
     - The seed sine holds the quiet tank near its thermal amplitude, so the fitted start passes through that window as a start from noise does (doc/failures.md).
     - model bench, row ``model_agreement`` (15% or less): 7.53, 6.61 and 4.86% in the CI run of commit 4b70c26. The fit is tested on synthetic starts in tests/test_fit.py.
   * - 2
     - The benches' seeded noise starts at the sBB edge, so the tank holds no thermal noise when the tail turns on, and a start runs late (92.6 against 82.3 ns at tt in design-time runs).
     - minor
     - The model bench's transistor start begins its noise 30 ns ahead of the edge. The latency bench keeps the noise from the edge, which is the more pessimistic figure for the specification's row.
     - model bench ``transistor_latency_ns`` beside latency bench ``latency_ns``.
   * - 3
     - The timer's cycle spread under mismatch (case 12 of the previous table).
     - serious
     - Not mended. Every mirror device of the timer now has nine times its former area at the same W/L (the charge source and discharge sink then widened by 12% to recentre the cycle). In ``make mismatch-timer`` the quench share's sigma fell from 0.014 to 0.006, but the cycle's stayed at 0.040 us and sample 51 still gives 0.706 us. The spread is common to charge and discharge, so it most likely comes from the bias block's IB_TMR sink (W=2, L=0.5 um), which needs a larger sink and a new bias layout.
     - timer bench at every corner; doc/mismatch_timer.md (200 samples at tt). Listed in signoff/pending as attempt 1 of 3.
   * - 4
     - In QUENCH, the CLR register is loaded from the first stage of TQ's synchronizer, which can be metastable.
     - minor
     - Kept. CLR must fall on the same edge as the state, as every output is loaded from the next state, so it takes the value that the second stage takes on that edge. The first stage's output then has the same clock period to settle as it has into the second stage, less one gate delay.
     - flow bench (hold and setup of that path at both corners), controller bench.
   * - 5
     - The LISTEN timeout counted on under TRIM and wrapped, so after TRIM fell with sBB high and no detection, ERROR could come in fewer than 16 clocks.
     - minor
     - TRIM holds the count at zero.
     - controller bench, directed case ``trim released in a one`` (ERROR 16 clocks after TRIM falls), which the former RTL fails with 8 failures.
   * - 6
     - The QUENCH-to-ERROR term needs sBBr high at the bit boundary, but with sBB launched on the falling edge sBBr still holds the bit at its boundary, so dropping the term changes nothing that a testbench can see.
     - minor
     - Kept as the state equations give it. No test can tell it apart, and none claims to.
     - None.
   * - 7
     - The model needs a planted circuit fault that moves its figures.
     - serious
     - tests/faults/timer_ratios_exchanged.patch gives the timer's charge source and discharge sink each other's mirror ratio. A design-time block run of the model bench's comparator and timer deck on the patched timer netlist at tt gave a charge of 5.53 V/us and a discharge of 3.78 V/us, against 3.66 and 6.38 V/us unpatched, so the model's timer moves with it.
     - [[fault]] ``timer_ratios_exchanged``, caught by ``quench_fraction`` (0.554 at tt in a design-time run of the timer bench on a patched copy, and caught in the CI run of commit 4b70c26).
   * - 8
     - At ss_cold the comparator releases DET only about 2 mV above the quiet envelope (thresholds 31.4 mV above it to fire and 1.9 mV to release, against 33.6 and 9.5 mV at tt, in design-time block runs of the model bench), so DET falls after a quench only once the envelope has settled that close, and the timer arms again only after DET has fallen.
     - serious
     - Mended with case 4 of the next table. The sense and replica currents are three times larger and the hysteresis sink is 1 LSB.
     - comparator bench, own row ``comparator_release_margin`` (8 mV) at every corner and crossing; detect bench, own row ``detect_release_margin`` (8 mV) on every mismatch sample; chain bench at every corner (``bit_errors``).


Review of the margins at the crossings
--------------------------------------

Tried at combinations of process, supply, temperature and passives inside the specification's ranges beyond the three CI corners, the extracted design meets most rows with room, but some held by little or missed. Each case below names its run, and each is mended.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The timer cycle spans 0.449 to 0.627 us over the crossings (design-time timer bench on the extracted core at commit 1f13a7f), below the locked 0.45 us at ss, 1.7 V, 50 C with low passives, because the MIM's area capacitance moves by +11.5 and -11% at the cap corners and the Schmitt trigger's thresholds follow VDD and the process (the cycle rises by 7% from 1.7 to 1.9 V). The CI corners hide the supply term by pairing low capacitors with 1.9 V. Under mismatch the cycle spreads by 0.040 us one sigma, most of it from the bias block's 1 um2 reference and IB_TMR sink.
     - serious
     - The timer adds a charge share from a PMOS string with its gate on VSS and a discharge share from an NMOS string with its gate on VDD, whose currents follow VDD and the process as the thresholds do, and its MIM is 1.06 pF to centre the cycle. The bias block's reference diode and IB_TMR sink are each nine W=2 L=0.5 units in three strings, interleaved in the layout. The cycle spans 0.481 to 0.616 us over the CI corners and crossings, and its sigma under mismatch is 0.022 us.
     - timer bench at every CI corner and crossing, own row ``timer_cycle_margin`` (0.47 to 0.63 us); ``make crossings`` (doc/crossings.md); ``make mismatch`` and ``make mismatch-timer`` (200 samples at tt, doc/mismatch.md and doc/mismatch_timer.md).
   * - 2
     - The feedthrough bench ran the core at code 340, where the carrier is 366 to 405 MHz by corner, so it did not measure RFOUT where the part runs. At the trimmed code the 807 MHz component is -22.19 dBc with a duty of 53.31% at ss_cold, because the divider's skewed output inverters over-corrected Q's late rise on the extracted core.
     - serious
     - The bench takes the corner's small-signal trimmed code and prints RFOUT's duty beside the figure (``oneqt.measure.duty_cycle``, tested on known duties and a swapped edge). The correction of Q's late rise is split between the two output inverters, so that it tracks Q over the corners. The duty is 49.93 to 51.22% over the CI corners and crossings.
     - feedthrough bench at every CI corner and crossing, own row ``feedthrough_margin`` (-26 dBc); ``make crossings``.
   * - 3
     - The NAND buffer gives no clock at ss, 1.7 V, 20 C with low passives, because about 5 fF of wiring on the 1 um gate's output keeps it from rising past 1.12 V on the extracted core, and the divider gives exactly its own row's 30 cycles at ss_cold.
     - serious
     - The gate, its replica and the dummy gate are 2 um wide, the coupling MIMs 32 fF and the first inverter's NMOS 1 um, so the clock runs at every crossing and starts sooner after EN_DIV. The own row ``divider_bursts`` is raised to 33 cycles.
     - divider_rest bench at every CI corner and crossing, own rows ``divider_bursts`` (33 or more) and ``divider_rest``; ``make crossings``.
   * - 4
     - The comparator releases DET only 1.76 mV above the quiet envelope at ss_cold after reference trim (case 8 of the previous table), measured now by its own bench. Most of the bench's 29.49 mV of hysteresis is the decision node X lagging the falling envelope (about 34 ns at ss_cold), not the hysteresis sink.
     - serious
     - The sense and replica PMOS run three times their current, with the DAC units widened alike, so X lags a third as much, and the hysteresis sink is 1 LSB. The release is 11.94 mV or more above the quiet envelope at every CI corner and crossing, at about 41 uW more at tt.
     - comparator bench, own row ``comparator_release_margin`` (8 mV) at every CI corner and crossing; detect bench, own row ``detect_release_margin`` (8 mV) on each of the 30 mismatch samples (10.29 to 18.65 mV in the CI run of c7ab8f8) and the 200 of ``make mismatch`` (8.28 to 20.57 mV, doc/mismatch.md), with the measurement tested in tests/test_detect.py. The lowest of the 200 samples holds the row by only 0.28 mV, because the reference trim's one-LSB steps spread the fire level.
   * - 5
     - Sample 64 of the 200-sample trim_steps run stalled in an operating point.
     - minor
     - The same sample (seed 64) converged in a design-time rerun at commit 1f13a7f in about 4 minutes, so the stall could not be reproduced. The benches now simulate the core with its parallel fingers merged, which changes the operating-point problem that each code solves. No initial guess was added.
     - ``make mismatch`` at commit 494504c (doc/mismatch.md), where all 200 samples of trim_steps converged, with carrier steps of 40.8 to 204.5 kHz.
   * - 6
     - CI took 29.7 and 31.7 minutes, and a chain run about 25, against 30 minutes for the whole run and 15 for one simulation.
     - serious
     - Magic's netlist carries the bank's switch and pull fingers one by one (411 transistors). The benches simulate it with the fingers that share all four nets and the length merged (122 devices, scripts/merge_parallel.py, tested in tests/test_merge_parallel.py), and the chain solves with KLU.
     - Two CI runs of commit f165e16 on clean clones took 13.2 and 13.1 minutes and 81.4 and 80.8 CPU minutes, with the longest run (chain at ff_hot) at 10.7 minutes. CI prints the time of each configuration and bench (README).


Review of the start and sustain current
---------------------------------------

The plan's sections on the start and sustain current and on its power budget were reviewed by reading and arithmetic before the tails were split (cases 1 to 5 of this table keep the plan's own review of them). Cases 6 to 10 were found while the split tails were built and tried. Each case names its run. Where a figure names three corners, they are tt, ss_cold and ff_hot in that order.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - TRIM held LISTEN at the start current while RFOUT is sent at the sustain current, and the carrier moves with the pair's transconductance, so the carrier would be trimmed where it is not sent.
     - serious
     - Under TRIM the controller raises SUSTAIN 16 clocks after sBBr rises. The carrier bench starts each transient at the start current and measures it at the sustain current, and prints the carrier at the start current beside it.
     - carrier bench, ``carrier_start_mhz`` beside ``trimmed_mhz``: 403.671 against 403.564, 403.533 against 403.517 and 403.715 against 403.478 MHz (CI run of f456abf); controller bench, directed TRIM cases.
   * - 2
     - By the plan's own law (negative conductance as the tail current to the power 0.8), a sustain current of 0.7 of the start current leaves a sustain margin of about 1.06, so a one that drops to it on an early DET grows too slowly and is lost, and the settled amplitude can release DET.
     - serious
     - Sustain at 0.82 of the start current (18 of 22 sink fingers a side). The select is the controller's SUSTAIN, loaded from the entry into SAMPLE, which comes 62 to 94 ns after DET through DET's synchronizer, so the current steps down no sooner after DET than the 30 to 50 ns that the plan asks of a latch set by DET. The plan's latch, which would save about 0.014 nJ a one, is not built.
     - startup bench, own row ``sustain_ratio`` (0.76 to 0.88), 0.820, 0.820 and 0.819; chain bench, own row ``chain_det_held`` (no DET fall between detection and TQ), 0 at every corner, and ``bit_errors`` 0; divider_rest, ``divider_bursts`` 36, 33 and 39 (CI run of f456abf). ``make crossings``: ``sustain_ratio`` 0.819 to 0.820 at all 14 crossings.
   * - 3
     - With the tails cut at TQ inside the macro while EN_DIV waits 62 to 94 ns for the controller, the tank decays with the NAND buffer at its trip point and RFOUT sends runts.
     - serious
     - TQ stops the clock in the NAND buffer (EN_DIV AND NOT TQ) on the same edge that cuts the tails in the bias block, whose 6 ns gate ramp keeps the tank at full swing while the clock stops.
     - chain bench, own rows ``chain_rfout_rest`` and ``chain_rfout_runts``; divider_rest, ``divider_runts``. The stop waits for a whole last pulse (case 6).
   * - 4
     - In TRIM the controller holds CLR high, so a select cleared by CLR would stay at the start current.
     - serious
     - The select is the controller's SUSTAIN, which TRIM raises after its 16-clock start (case 1).
     - controller bench, directed TRIM cases, every clock checked against the state equations.
   * - 5
     - The power budget used 0.7 of the start current and a flat 80 ns of synchronizer, and was older than the measured power.
     - minor
     - The chain prints the energy of a burst, the rest power, the power of LISTEN and SAMPLE and their parts of the average, at every CI corner.
     - chain bench, ``burst_energy_nj``, ``rest_power_mw``, ``listen_power_mw``, ``sample_power_mw``.
   * - 6
     - The divider's rest devices stop RFOUT at whatever phase the enable falls, so the last pulse of a burst can be cut short. The chain on the schematic at tt sent one 432 ps pulse just after TQ (design-time run). EN_DIV falling in QUENCH did the same before TQ gated the clock.
     - serious
     - A stop latch in the divider, set only while RFOUT is high, holds X low from then on, and the divider answers the request ENC with RUNB once RFOUT is low again, on which the NAND buffer stops the clock. Nothing has to finish inside one clock phase. A timeout of 9 to 17 ns ends a wait that the clock cannot finish, as after power-up. Two earlier stops failed (doc/failures.md).
     - chain bench ``rfout_runts`` 0, 0 and 0 and divider_rest ``rfout_runts`` 0 at each corner (signoff run of 8e06fd9), own rows ``chain_rfout_runts`` and ``divider_runts``; ``make crossings`` at e22a6b6, 0 at all 14 crossings; twelve stops an eighth of a carrier period apart at ss_cold on the extracted core, each with a whole last pulse (design-time run).
   * - 7
     - At 0.75 of the former tail current DET fell at ff_hot, and at 0.70 it fell at tt, because the amplitude falls faster than the current near the oscillation's threshold (design-time runs on the extracted core of the earlier design).
     - serious
     - The sustain sinks carry 0.90 of the former tail and the start adds 0.20 more, so the start current is 1.10 of the former tail and the sustain current 0.82 of the start current.
     - startup bench ``tail_start_ma``, ``tail_sustain_ma`` and ``sustain_ratio``; chain bench ``det_early_releases``.
   * - 8
     - The start-up margin fell to 1.39 at ff_hot and 1.36 at ff, 1.7 V, 50 C with low passives.
     - serious
     - The start current is 10% above the former tail current, and the start-up margin is held at 1.4 or more at every corner.
     - startup bench, row ``startup_margin_corners``, now binding: 1.552, 1.697 and 1.477 (CI run of f456abf); ``make crossings``, 1.450 or more at all 14 crossings (doc/crossings.md).
   * - 9
     - The chain's power split took the tails' current as the same whenever they ran, and gave the divider path -0.02 mW at tt once the tails ran at two currents.
     - minor
     - The power is split by state (``oneqt.measure.power_by_state``, tested on a known split).
     - chain bench: rest 0.150 mW, LISTEN 3.089 mW, SAMPLE 3.092 mW, their parts 0.213 and 0.449 mW of 0.812 mW at tt (CI run of f456abf); tests/test_measure.py.
   * - 10
     - Under TRIM a one-clock gap in sBB raised SUSTAIN for one clock when sBB returned.
     - minor
     - SUSTAIN under TRIM also needs sBBr high.
     - controller bench, directed case with a one-clock gap, which the former RTL fails with 3 failures.
   * - 11
     - A planted circuit fault must cover the new path.
     - serious
     - ``start_gate_on_ens`` wires the start leg's switches to the tail gate line ENS instead of STS in the extracted core, so the start current never steps down.
     - [[fault]] ``start_gate_on_ens``, caught by ``sustain_ratio`` (1.0 at tt in a design-time run of the patched copy, and caught in the CI run of f456abf).

Cases 15 to 20 of the plan's review (the FSK mode and the drawn macro) belong to parts that are not built. The drawn macro's locked row stands in signoff/pending.

One more case came up while the split tails were tried under mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The split tails added devices to the bias block, which changed every fixed-seed mismatch draw, and one of the detect bench's 30 samples then released DET only 7.94 mV above the quiet envelope, under the own row of 8 mV (signoff run of 1cddf5c). The comparator bench without mismatch gave the same 14.30 and 10.62 mV as before at tt and ss_cold.
     - serious
     - The guard is 6 LSB, one more, so the trimmed reference code and with it the release level sit one LSB higher. The detection latency rises by about 2 ns.
     - detect bench, own row ``detect_release_margin``, 12.2 to 24.5 mV over the 30 samples; comparator bench, 19.6, 15.5 and 28.1 mV (CI run of f456abf); ``make crossings``, 15.54 mV or more.

Two more cases came with the divider's stop latch.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - The stop latch adds a path on which a wiring slip could bring the cut-short pulse back, and no planted fault covered it.
     - serious
     - ``driver_on_request`` leaves the NAND buffer's enable driver on the request ECB, as before the divider answered with RUNB, so the clock stops at once while the divider still waits.
     - [[fault]] ``driver_on_request``, caught by ``divider_rest`` (RFOUT high 16 ns into two rests at tt in a design-time run of the patched copy; two faulty rests at each CI corner in the signoff run of 8e06fd9). Two other slips, DONE taken from the latch alone and the timeout's MIM left unwired, left whole pulses on a patched copy at tt and are not planted (doc/failures.md).
   * - 14
     - The stop logic loads RFOUT and lengthens its riser in the divider.
     - minor
     - Accepted: the feedthrough is -32.89, -29.27 and -32.94 dBc, 1.1 to 1.9 dB above the earlier divider, and -29.26 dBc or lower at every crossing, against the own row of -26.
     - feedthrough bench (signoff run of 8e06fd9); ``make crossings`` at e22a6b6.

Review of the sustain current's power budget
--------------------------------------------

The plan's second review of the sustain current (its cases 21 to 24) came after the split tails had landed. Each case was checked against the landed design by reading the RTL, the blocks and the runs named below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - At 0.7 of the start current the sustain margin is only about 1.06, so a one that drops to it on an early DET is lost, and the settled amplitude can release DET.
     - serious
     - Met differently from the plan: the sustain current is 0.82 of the start current, and the select is the controller's SUSTAIN from the entry into SAMPLE, 62 to 94 ns after DET through its synchronizer, rather than a latch set by DET and cleared by CLR (case 2 of the review of the start and sustain current).
     - startup bench, ``sustain_ratio`` 0.820, 0.820 and 0.819 and 0.819 to 0.820 at the 14 ss and ff crossings; chain bench, ``chain_det_held`` 0 at every CI corner (signoff run of 8e06fd9, ``make crossings`` at e22a6b6). The latency bench also steps the tails to the sustain current 62.5 ns after DET, the controller's earliest entry into SAMPLE, and counts DET falls before TQ (own row ``sustained_det_held``), so that ``make crossings`` covers the case; it has not run at the crossings yet (signoff/pending).
   * - 22
     - With the tails cut at TQ while EN_DIV waits for the controller, the tank decays, the NAND buffer sits at its trip point and RFOUT sends runts.
     - serious
     - TQ stops the clock on the same edge that cuts the tails (EN_DIV AND NOT TQ), and the divider's stop latch lets the last pulse end whole before the clock stops.
     - chain and divider_rest, own rows ``chain_rfout_runts`` and ``divider_runts``, 0 at every CI corner and at the 14 ss and ff crossings. Both count a pulse narrower than a quarter carrier period, or short of full swing, because a whole pulse lasts only half a period and a limit of half a period would count every pulse whose duty is a little under 50%.
   * - 23
     - In TRIM a select cleared by CLR stays at the start current, so the carrier is trimmed where it is not sent.
     - serious
     - Under TRIM the controller raises SUSTAIN 16 clocks after the edge that registers SBB high.
     - controller bench, directed TRIM cases checked on every clock; carrier bench, ``carrier_start_mhz`` beside ``trimmed_mhz`` (403.671 against 403.565, 403.534 against 403.518 and 403.716 against 403.479 MHz, signoff run of 8e06fd9).
   * - 24
     - The power table used 0.7 of the start current and a flat 80 ns of synchronizer, and was older than the measured power.
     - minor
     - The chain prints the energy of one burst, the rest power and the power by state at every CI corner. The plan's redone table reached 0.60 mW only just; the part measures 0.815 mW at tt, and the stretch row stands in signoff/pending after three recorded attempts.
     - chain bench, ``burst_energy_nj`` 1.327, 1.363 and 1.287, ``rest_power_mw`` 0.152, 0.108 and 0.235, ``power_mw`` 0.815, 0.790 and 0.878 (signoff run of 8e06fd9).
