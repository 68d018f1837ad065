from dataclasses import dataclass

import numpy as np

from . import cosim, decks, edges, flags, ngspice
from .design import LOGIC_HIGH
from .waves import SimulationError, read_wrdata

FLAGS = [f"flag{bit}" for bit in reversed(range(6))]  # as written: flag[5] first
COLUMNS = ["en", "valid", "iref", "ivdd", *FLAGS]
# the columns of waves.txt and the nodes that a probed scan writes to it
PROBES = {"en": "en", "clk": "clk", "strobe": "strobe", "fold": "fold", "vsense": "xanalog.vsense",
          "vtap": "xanalog.vtap", "decision": "decision", "hot": "hot", "valid": "valid"}
SCANS_PROBES = PROBES | {name: name for name in FLAGS}  # waves.txt of a two-scan run


@dataclass(frozen=True)
class Scan:
    scan_time: float  # s, en rising at the pin to valid rising
    supply: float     # A, mean of vref and vdd together over the same window
    flags: list       # flag[0] first
    errors: int


def measure(wave, vdd, temperature):
    """Scan time, mean supply current over the scan and flag errors from one whole-circuit run."""
    time_axis = wave["x"]
    enabled = edges.crossing(time_axis, wave["en"], vdd / 2)
    valid = edges.crossing(time_axis, wave["valid"], vdd / 2, after=enabled)
    current = -(wave["iref"] + wave["ivdd"])
    supply = edges.mean(time_axis, current, enabled, valid)
    read_at = valid + decks.PERIOD / 2
    values = [edges.level(time_axis, wave[name], read_at, vdd) for name in FLAGS][::-1]
    return Scan(valid - enabled, supply, values, flags.errors(values, temperature))


def read(folder, vdd, temperature):
    """measure() on the whole.txt that a whole-circuit deck wrote in folder."""
    return measure(read_wrdata(folder / "whole.txt", COLUMNS), vdd, temperature)


@dataclass(frozen=True)
class Scans:
    loads: tuple         # s, en rising at the pin to the flag load that ends each scan
    flags: tuple         # each scan's flags, flag[0] first
    errors: tuple
    valid_drops: int     # falls of valid below a logic high once it has reached one
    vsense_shift: float  # V, at the first slot's strobe, second scan less the first
    vtap_shift: float


def measure_scans(wave, vdd, temperature, timing):
    """Flag loads, flags and valid of the first two scans of a run with en held high.

    timing is the controller's slot timing (kotis.rtl.SlotTiming). A scan's flags are loaded at the first rising
    clock edge after the strobe of its last slot falls, and are read half a period after that load.
    """
    missing = [name for name in ("x", "en", "clk", "strobe", "valid", "vsense", "vtap", *FLAGS) if name not in wave]
    if missing:
        raise ValueError(f"the run lacks {', '.join(missing)}")
    time_axis = wave["x"]
    enabled = edges.crossing(time_axis, wave["en"], vdd / 2)

    # STROBES AND LOADS
    slots = len(timing.strobe_cycles)
    rises = edges.crossings(time_axis, wave["strobe"], vdd / 2, after=enabled)
    falls = edges.crossings(time_axis, wave["strobe"], vdd / 2, rising=False, after=enabled)
    if min(len(rises), len(falls)) < 2 * slots:
        raise ValueError(f"{len(falls)} strobes after en, fewer than two scans of {slots}")
    loads = [edges.crossing(time_axis, wave["clk"], vdd / 2, after=falls[scan * slots + slots - 1]) for scan in (0, 1)]
    if loads[1] + decks.PERIOD / 2 > time_axis[-1]:
        late = loads[1] + decks.PERIOD / 2 - time_axis[-1]
        raise ValueError(f"the run ends {late * 1e9:.1f} ns before the second scan's flags are read")
    if abs(loads[1] - loads[0] - timing.scan_cycles * decks.PERIOD) > decks.PERIOD / 4:
        raise ValueError(f"the flag loads lie {(loads[1] - loads[0]) * 1e9:.1f} ns apart, not {timing.scan_cycles} periods")

    # VALID
    valid = edges.crossing(time_axis, wave["valid"], vdd / 2, after=enabled)
    if not loads[0] <= valid <= loads[0] + decks.PERIOD / 4:
        raise ValueError(f"valid rose at {valid * 1e9:.1f} ns, away from the first flag load at {loads[0] * 1e9:.1f} ns")
    high = edges.crossing(time_axis, wave["valid"], LOGIC_HIGH * vdd, after=enabled)
    drops = len(edges.crossings(time_axis, wave["valid"], LOGIC_HIGH * vdd, rising=False, after=high))

    # FLAGS
    values = [[edges.level(time_axis, wave[name], load + decks.PERIOD / 2, vdd) for name in FLAGS][::-1]
              for load in loads]

    # FIRST SLOT OF EACH SCAN
    # Read the inputs one source edge ahead of the strobe, before the comparator kicks them.
    before = [rises[scan * slots] - decks.EDGE for scan in (0, 1)]
    shifts = [float(np.diff(np.interp(before, time_axis, wave[name]))[0]) for name in ("vsense", "vtap")]

    return Scans(tuple(load - enabled for load in loads), tuple(values),
                 tuple(flags.errors(value, temperature) for value in values), drops, *shifts)


def read_scans(folder, vdd, temperature, timing):
    """measure_scans() on the waves.txt that a two-scan deck probed with SCANS_PROBES wrote in folder."""
    return measure_scans(read_wrdata(folder / "waves.txt", list(SCANS_PROBES)), vdd, temperature, timing)


def flag_word(values):
    """The flags as one number, flag[0] the lowest bit."""
    return sum(value << bit for bit, value in enumerate(values))


def run_cosimulated(gates, module, folder, settings, timing, trim, fold_trim, scans=1, probes=(), minutes=25):
    """The whole circuit with the routed controller co-simulated, run in folder; returns its CPU seconds.

    gates is the controller's routed Verilog netlist and module its top. The corner comes from settings
    (kotis.trim.corner) and the netlist from the sign-off command's environment.
    """
    if not gates.is_file():
        raise SimulationError(f"{gates} is missing: run make flow")
    header, netlist = ngspice.corner_files()
    image = cosim.compile_image(gates, module, folder)
    ports = cosim.ports(gates.read_text(), module)
    deck, _, _ = decks.cosimulated_circuit(header, netlist, image, ports, timing, settings["temp"], settings["vdd"],
                                           settings["vref"], trim, fold_trim & 15, scans=scans, probes=probes)
    ngspice.check_defined([deck] + [(decks.ROOT / level).read_text() for level in decks.LEVELS], netlist.read_text())
    _, _, cpu = ngspice.run(deck, folder, "whole", minutes=minutes)
    return cpu
