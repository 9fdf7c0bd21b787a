"""Many ngspice analyses of one circuit in one process."""

import ctypes
import os
import re
from pathlib import Path

from .spice import ERROR, SimulationError, table, write_deck

LIBRARY = "libngspice.so.0"
NUMBER = re.compile(r"=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Engine:
    """The shared library, loaded once a process, since ngspice keeps global state."""

    def __init__(self):
        try:
            self.library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SimulationError(f"the ngspice shared library can't be loaded: {error}") from None
        self.lines = []
        self.exited = None
        self.callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit), _RUNNING(lambda *_: 0))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                                  self.callbacks[3], None)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0


_engine = None


def init_lines(environment=None):
    """The commands of the .spiceinit that signoff writes for its ngspice runs."""
    environment = os.environ if environment is None else environment
    folder = environment.get("SPICE_USERINIT_DIR")
    if not folder:
        raise SimulationError("SPICE_USERINIT_DIR is not set; run the bench through signoff")
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    return [line for line in lines if line and not line.startswith(("*", "#"))]


class Session:
    """One deck loaded once; alterparam and reset keep its mismatch, so a trim search and its checks see one part."""

    def __init__(self, setting, name, body):
        global _engine
        if _engine is None:
            _engine = _Engine()
        self.engine = _engine
        self.folder = Path(setting.folder)
        self.name = name
        deck = write_deck(setting, name, body)
        self.log = open(self.folder / f"{name}.log", "w")
        print(f"ngspice: {name} (one process)", flush=True)

        # Apply signoff's start-up file by hand, because the shared library reads none
        for line in init_lines():
            self.command(line)
        self.command("destroy all")
        self.command(f"source {deck}")

    def command(self, text):
        """Send one command and return what it printed; any error raises."""
        if self.engine.exited is not None:
            raise SimulationError(f"{self.name}: ngspice has exited (status {self.engine.exited})")
        start = len(self.engine.lines)
        self.log.write(f"> {text}\n")
        code = self.engine.library.ngSpice_Command(text.encode())
        printed = self.engine.lines[start:]
        self.log.write("".join(line + "\n" for line in printed))
        self.log.flush()
        found = [line.strip() for line in printed if ERROR.search(line)]
        if code != 0 or found or self.engine.exited is not None:
            raise SimulationError(f"{self.name}: '{text}' failed "
                                  f"({found[0] if found else f'return code {code}'}); see {self.log.name}")
        return printed

    def alter(self, temp, **parameters):
        """New parameter values and temperature for the next analysis."""
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:.12g}")
        self.command("reset")
        self.command(f"option temp={temp:g}")

    def value(self, expression):
        """A number that ngspice prints for an expression of the current plot."""
        for line in reversed(self.command(f"print {expression}")):
            found = NUMBER.search(line)
            if found:
                return float(found.group(1))
        raise SimulationError(f"{self.name}: 'print {expression}' gave no number")

    def save(self, name, *vectors):
        """The vectors of the current plot as columns, through a wrdata file."""
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.command(f"wrdata {path} {' '.join(vectors)}")
        return table(path, len(vectors))

    def close(self):
        self.command("destroy all")
        self.log.close()
