import os
import re
import subprocess
import time
from pathlib import Path

from .waves import SimulationError, read_figures

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|interrupted due to error|timestep too small|simulation\(s\) aborted|"
                   r"unknown subckt|could not find a valid modelname|no such command|unable to open|"
                   r"too (few|many) parameters for subcircuit|^undefined parameter", re.I | re.M)


def run(deck, folder, name, minutes=10):
    """Runs one ngspice deck in batch mode in folder; returns (printed figures, log text, CPU seconds).

    Any error line, a non-zero exit or a time-out raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    start = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {minutes} minutes on {path}") from None
    finish = os.times()
    text = done.stdout + done.stderr
    log.write_text(text)
    cpu = (finish.children_user - start.children_user) + (finish.children_system - start.children_system)
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        reason = "; ".join(bad[:3]) or f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    return read_figures(text), text, cpu


def corner_files():
    """($SIGNOFF_HEADER, $SIGNOFF_NETLIST) as set by the sign-off command; both must exist."""
    found = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise SimulationError(f"${name} is not set to a file; run this bench through signoff")
        found.append(Path(value))
    return tuple(found)


def defined_subcircuits(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def _instances(lines):
    used = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names:
                used.add(names[-1].lower())
    return used


def check_defined(deck_parts, netlist_text):
    """Raises when an instance reachable from the deck names a subcircuit that nothing defines; returns the names
    reached."""
    return set(reached(deck_parts, netlist_text))


def reached(deck_parts, netlist_text):
    """{name: body lines} of every subcircuit that the deck reaches; raises when one is defined nowhere."""
    bodies, top, current = {}, [], None
    text = re.sub(r"\n\s*\+", " ", "\n".join(deck_parts + [netlist_text]))
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            # ngspice keeps the first definition and ignores a later one
            name = words[1].lower()
            current = bodies.setdefault(name, []) if name not in bodies else []
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None:
            current.append(line)
        else:
            top.append(line)
    # the header's device models; the antenna diodes are those of sg13g2_antennanp, which the router may place
    kit = {"rppd", "sg13_lv_nmos", "sg13_lv_pmos", "cparasitic", "dantenna", "dpantenna"}
    missing, seen, queue = set(), set(), list(_instances(top))
    while queue:
        name = queue.pop()
        if name in seen or name in kit:
            continue
        seen.add(name)
        if name not in bodies:
            missing.add(name)
            continue
        queue += _instances(bodies[name])
    if missing:
        raise SimulationError(f"no subcircuit for {', '.join(sorted(missing))}: list it under the bench's cell")
    return {name: bodies[name] for name in sorted(seen)}


class Timer:
    def __init__(self):
        self.cpu = 0.0
        self.runs = 0
        self.started = time.monotonic()

    def add(self, seconds):
        self.cpu += seconds
        self.runs += 1
