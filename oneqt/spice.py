"""ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|Undefined parameter|Unable to open|"
                   r"Too (few|many) parameters|could not find a valid modelname", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+(?:at|from|with)\s*=.*)?\s*$", re.M)
ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    """An ngspice run whose results are worthless."""


class Setting:
    """The corner, seed and files that signoff hands to a command bench."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.corner = environment["SIGNOFF_CORNER"]
            self.process = environment["SIGNOFF_PROCESS"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set; run the bench through signoff") from None
        self.seed = int(environment.get("SIGNOFF_SEED") or 0)


def write_deck(setting, name, body):
    """A deck in the bench's folder around signoff's header and netlist."""
    deck = Path(setting.folder) / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name} at {setting.corner}",
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        body,
        ".end",
        "",
    ]))
    return deck


def run(setting, name, body, minutes=30):
    """Run one deck in the bench's folder and return its log; any error raises."""
    deck = write_deck(setting, name, body)
    log = setting.folder / f"{name}.log"
    print(f"ngspice: {name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or found:
        raise SimulationError(f"{name} failed ({found[0] if found else f'exit code {done.returncode}'}); see {log}")
    return text


def figures(text, *names):
    """The last value printed for each name as 'name = number'; a missing name raises."""
    found = {key.lower(): float(value) for key, value in FIGURE.findall(text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def table(path, columns):
    """Columns of a wrdata file: the shared abscissa then each vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 3:
        raise SimulationError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, not {2 * columns} columns")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)]
