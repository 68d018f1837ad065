import fcntl
import hashlib
import json
import os
from pathlib import Path

from . import ngspice
from .waves import SimulationError


def digest(deck, header_text, netlist_text, levels):
    """What a deck simulates, as a SHA-256 hex digest.

    The deck's own lines count with each .include line left out, then the header without its comment and .temp
    lines (every deck sets its temperature after the header), the text of each level in levels ({path: text}), and
    of the netlist only the subcircuits that the deck reaches. Two benches at one corner whose netlists list
    different cells get the same digest for the same slot.
    """
    own = [line for line in deck.splitlines() if not line.lower().startswith(".include")]
    header = [line for line in header_text.splitlines() if not line.startswith("*") and not line.lower().startswith(".temp")]
    bodies = ngspice.reached([deck, *levels.values()], netlist_text)
    parts = ["\n".join(own), "\n".join(header), *levels.values(),
             *(f".subckt {name}\n" + "\n".join(body) for name, body in bodies.items())]
    return hashlib.sha256("\n\f\n".join(parts).encode()).hexdigest()


class SharedRuns:
    """Printed figures of decks already run in one sign-off run, kept by digest in a folder that every bench of
    the run reaches, so that a question asked at one corner by several benches runs once.

    A lock on each digest makes a second asker wait for the first instead of running the same deck beside it.
    """

    def __init__(self, folder, runner=ngspice.run):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runner = runner
        self.hits = 0

    def run(self, key, deck, folder, name):
        """(figures, CPU seconds) of the deck, run in folder as name unless its digest key is kept already; a kept
        result costs no CPU here."""
        kept = self.folder / f"{key}.json"
        with open(self.folder / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if kept.is_file():
                self.hits += 1
                return self._read(kept), 0.0
            figures, _, cpu = self.runner(deck, folder, name)
            temporary = kept.with_suffix(f".{os.getpid()}")
            temporary.write_text(json.dumps({"figures": figures, "run": str(Path(folder) / name)}))
            temporary.replace(kept)
            return figures, cpu

    @staticmethod
    def _read(path):
        try:
            figures = json.loads(path.read_text())["figures"]
        except (ValueError, KeyError, TypeError) as garbled:
            raise SimulationError(f"{path} is not a kept result: {garbled}") from None
        if not isinstance(figures, dict) or not all(isinstance(value, (int, float)) for value in figures.values()):
            raise SimulationError(f"{path} holds no figures")
        return figures


def run_folder():
    """The sign-off run's folder that holds every bench's points (two levels above $SIGNOFF_DIR)."""
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise SimulationError("$SIGNOFF_DIR is not set; run this bench through signoff")
    return Path(value).resolve().parents[2] / "shared"
