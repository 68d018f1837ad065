import os
import re
import shutil
import subprocess
from pathlib import Path

from . import rtl
from .waves import SimulationError

KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")
IMAGE = "ctl.vvp"  # ngspice lowers the case of sim_args, so the name stays in lower case
TIMESCALE = "`timescale 1ns/1ps\n"
PORT_BITS = 32  # the Icarus shim packs each port into one 32-bit word
DECLARATION = re.compile(r"^\s*(input|output)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)\s*;", re.M)


def ports(text, module):
    """[(name, direction, width)] of a netlist's module, in the order of its header."""
    header = re.search(rf"(?s)\bmodule\s+{module}\s*\((.*?)\)\s*;", text)
    if not header:
        raise SimulationError(f"no module {module} in the netlist")
    body = text[header.end():]
    end = body.find("endmodule")
    if end < 0:
        raise SimulationError(f"module {module} has no endmodule")
    declared = {}
    for direction, high, low, name in DECLARATION.findall(body[:end]):
        if high and int(low) != 0:
            raise SimulationError(f"port {name} is not numbered down to 0")
        declared[name] = (direction, int(high) + 1 if high else 1)
    found = []
    for name in (word.strip() for word in header[1].split(",")):
        if name not in declared:
            raise SimulationError(f"port {name} of {module} has no input or output declaration")
        direction, width = declared[name]
        if width > PORT_BITS:
            raise SimulationError(f"port {name} has {width} bits, more than the co-simulation passes in one port")
        found.append((name, direction, width))
    return found


def port_bits(ports_found, direction):
    """The bits of every port of one direction in the order that d_cosim takes them, ports as declared and each
    highest bit first."""
    bits = []
    for name, way, width in ports_found:
        if way == direction:
            bits += [f"{name}[{bit}]" for bit in reversed(range(width))] if width > 1 else [name]
    return bits


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("$PDK_ROOT is not set")
    files = [Path(root) / KIT_VERILOG / name for name in KIT_FILES]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SimulationError(f"the kit's cell Verilog is missing: {', '.join(missing)}")
    return files


def compile_image(netlist, module, folder):
    """Compiles the gate netlist with the kit's cell models into folder/ctl.vvp for d_cosim; returns its path.

    The specify blocks are left out, which is Icarus's default, because Icarus cannot take some of the kit's paths.
    Their delays are zero in any case. Icarus still prints a 'sorry' for each such path and exits with 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not shutil.which("iverilog"):
        raise SimulationError("iverilog is not installed")
    timescale = folder / "timescale.v"
    timescale.write_text(TIMESCALE)
    image = folder / IMAGE
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", module, "-o", str(image), str(timescale), str(netlist), *map(str, kit_files())]
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "sorry: ifnone" not in line]
        raise SimulationError(f"iverilog failed on {netlist}: {'; '.join(errors[:3])}")
    return image


def gate_tap_table(netlist, folder):
    """The controller's tap table and slot timing from the gate netlist in Icarus, by the RTL's own bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = rtl.bench_file(Path(__file__).resolve().parents[1])
    image = folder / "tap_table_bench.vvp"
    command = ["iverilog", "-g2012", "-s", "tap_table_bench", "-o", str(image), str(bench), str(netlist),
               *map(str, kit_files())]
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise rtl.RtlError(f"iverilog failed on {netlist}: {done.stderr[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        raise rtl.RtlError(f"vvp failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return rtl.parse_output(run.stdout)
