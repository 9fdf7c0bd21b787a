# Datasheet figures

The figures in this folder are drawn by scripts/datasheet_plots.py from the run folders of a sign-off run.
Each title names the bench, its corners and whether the core was simulated as extracted from the layout.
You can draw them again from the last sign-off run with `build/venv/bin/python scripts/datasheet_plots.py`.

| Figure | Shows | Bench | Corners | Netlist | Source | Commit |
|---|---|---|---|---|---|---|
| carrier_code.png | Carrier, half the small-signal tank resonance, against frequency code | trim_steps | tt, ss_cold, ff_hot | extracted core | build/signoff/oneqt/spec/trim_steps | 8e06fd9 |
| carrier_trimmed.png | Carrier after trim at the trim point and at 1.7 and 1.9 V, 20 and 50 C | carrier | tt, ss_cold, ff_hot | extracted core | build/signoff/oneqt/spec/carrier | 8e06fd9 |
| start.png | One start at tt: tank, VENV and DET from the sBB edge, with the model's amplitude, VENV and DET | model | tt | extracted core | build/signoff/oneqt/spec/model | 8e06fd9 |
| timer.png | Timer cycle at each corner: DET, the timing capacitor and TQ | timer | tt, ss_cold, ff_hot | extracted core | build/signoff/oneqt/spec/timer | 8e06fd9 |
| chain_tt.png | Chain at tt: sBB, tank, DET, TQ and RFOUT over the repeated bit pattern | chain | tt | extracted core | build/signoff/oneqt/spec/chain | 8e06fd9 |
| layout.png | Metals and MIM plates of the core layout | layout | none | drawn core | build/gds/oneqt_core.gds | not given |
