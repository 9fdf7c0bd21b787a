# Deliberate test bug: the start leg's switches are wired to the tail gate line
# ENS instead of their own gate line STS, so the start current never steps down to the
# sustain current. It edits the extracted core in the copy that the sign-off plants it in.
import re
import sys
from pathlib import Path

NETLIST = Path("build/extracted/oneqt_core.merged.spice")

# Move the gate of every transistor on STS to ENS
text = NETLIST.read_text()
pattern = re.compile(r"^(X\S+ \S+ )xbias_sts( \S+ \S+ sky130_fd_pr__nfet_01v8\b)", re.M)
text, moved = pattern.subn(r"\1xbias_ens\2", text)
if moved == 0:
    sys.exit("start_gate_on_ens: no transistor gate on xbias_sts in the extracted core")
NETLIST.write_text(text)
print(f"start_gate_on_ens: {moved} gates moved from STS to ENS")
