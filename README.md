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

RESULTS_TABLE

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
| FTRIM[9:0] | input | Frequency code, about 165 to 220 kHz of carrier per step |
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

`make` builds the controller for co-simulation (build/rtl/controller.vvp) and installs the Python package with numpy, scipy and pytest into build/venv. `make signoff` runs every check. CI (.ci/run) installs what it needs, builds, runs `make test`, prints signoff/pending and runs `signoff run` on every configuration in signoff/.

## Benches

| Bench | Kind | What it does | CPU at tt |
|---|---|---|---|
CPU_TABLE

The benches that start the oscillator drive the tank with a seeded white current whose density comes from a .noise of the quiet tank (about 4.2 pA/rtHz). It runs for 150 ns after each sBB edge only, so that the simulator can take long steps elsewhere. Frequency transients use a fixed 10 ps maximum step. ngspice has no periodic noise analysis, so this noise is an estimate from .noise.

## Open items

signoff/pending lists every row that is not met yet, with its best figure, and every part of the specification that is not built yet (layout of the core, the model, the controller's OpenROAD flow, the datasheet and three of the four planted faults). doc/design_review.rst keeps the review of the plan and doc/failures.md the design failures met so far.
