from pathlib import Path

from . import cosim

PERIOD = 62.5e-9  # 16 MHz bench clock
EDGE = 1e-9       # source edge ahead of the kit buffers, which make the real edge
FIRST_EDGE = 20e-9
SOURCE_OHMS = "1k"
WIRE_F = "100f"
ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["spice/kotis_ladder.spice", "spice/kotis_comparator.spice", "spice/kotis.spice"]


def bus(name, width, plain=False):
    """Bits highest first; plain names (flag5) for the bench's own nets, which .control can read."""
    return [f"{name}{bit}" if plain else f"{name}[{bit}]" for bit in reversed(range(width))]


def one_hot(tap):
    if not 0 <= tap <= 255:
        raise ValueError(f"tap {tap} is outside the ladder")
    return tap // 16, tap % 16


def wrap(words):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) > 100:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip())
    return "\n".join(lines)


def pwl(points):
    """A PWL source text from [(time, volts)], with EDGE-long steps between held levels."""
    words, last = ["0", f"{points[0][1]:.4g}"], points[0][1]
    for time, volts in points[1:]:
        if volts != last:
            words += [f"{time:.6e}", f"{last:.4g}", f"{time + EDGE:.6e}", f"{volts:.4g}"]
            last = volts
    return "PWL(" + " ".join(words) + ")"


def source_impedance(source):
    """The bench's source impedance and the wire to a kit buffer's input; returns the buffer's input net.

    A PWL source straight on a buffer's gate made ngspice stop with a time step too small inside the buffer.
    """
    return f"{source}_wire", [f"R{source} {source} {source}_wire {SOURCE_OHMS}", f"C{source}_wire {source}_wire 0 {WIRE_F}"]


def driver(net, points, supply="vdrv"):
    """A logic input of the IP, driven by a kit buffer from a PWL source."""
    source = f"{net.replace('[', '').replace(']', '')}_source"
    wire, lines = source_impedance(source)
    return [f"V{source} {source} 0 {pwl(points)}", *lines, f"Xdrive_{source} {net} {wire} {supply} 0 sg13g2_buf_1"]


def supplies(vref, vdd):
    """The rails behind their sources' impedance with on-die decoupling, and the drivers' own rail, so that the
    rails' currents read the IP alone."""
    return [f"Vvref_source vref_source 0 {vref}", "Rvref_source vref_source vref 2", "Cvref_decoupling vref 0 50p",
            f"Vvdd_source vdd_source 0 {vdd}", "Rvdd_source vdd_source vdd 1", "Cvdd_decoupling vdd 0 200p",
            f"Vvdrv vdrv 0 {vdd}"]


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}"] + [f".include {ROOT / level}" for level in LEVELS]


def slot_replay(header, netlist, temperature, vdd, vref, previous, slots, cycles):
    """Slots on the analog path after the previous slot's last cycle with its strobe.

    previous and each of slots are (tap, fold), and every slot lasts cycles. A slot's tap and fold move at its first
    rising edge and the strobe is high for the high phase of its last cycle. Prints decision1_v, decision2_v and so
    on, each read just before the falling edge that samples it.
    """
    if not slots:
        raise ValueError("a replay needs at least one slot")
    edges = [FIRST_EDGE + cycle * PERIOD for cycle in range(len(slots) * cycles + 1)]
    starts = [edges[1 + index * cycles] for index in range(len(slots))]
    strobes = [edges[(index + 1) * cycles] for index in range(len(slots))]
    samples = [edge + PERIOD / 2 - 0.5e-9 for edge in strobes]
    high = vdd
    lines = ["* KOTIS slot replay", *includes(header, netlist), f".temp {temperature}", *supplies(vref, vdd)]
    selected = [one_hot(tap) for tap, _ in (previous, *slots)]
    for name, position in (("row", 0), ("col", 1)):
        for index in range(16):
            points = [(0, high * (selected[0][position] == index))]
            points += [(start, high * (choice[position] == index)) for start, choice in zip(starts, selected[1:])]
            lines += driver(f"{name}[{index}]", points)
    lines += driver("fold", [(0, high * previous[1])] + [(start, high * fold) for start, (_, fold) in zip(starts, slots)])
    lines += driver("en", [(0, high)])
    strobe = [(0, 0)]
    for edge in (edges[0], *strobes):
        strobe += [(edge, high), (edge + PERIOD / 2, 0)]
    lines += driver("strobe", strobe)
    lines += [wrap(["Xanalog", "vref", "vdd", "0", "en", "fold", *bus("row", 16), *bus("col", 16), "strobe", "decision",
                    "kotis_analog"]),
              "* the controller's decision flip-flop",
              "Xsample sampled_q sampled_qn strobe_n decision vdd vdd 0 sg13g2_dfrbp_1",
              "Xstrobe_n strobe_n strobe vdd 0 sg13g2_inv_1",
              ".save v(decision)",
              "* the trapezoidal rule and a 5 ns step ceiling moved the margin at the strobe by 0.02 uV at a trip point,",
              "* against 160 uV for 0.05 C, and saved 41% of the iterations. A 20 ns ceiling gave the same trip points",
              "* at every corner with 7 to 12% fewer iterations; reltol 1e-3 did not (a replay 0.3 mV cold read hot).",
              ".option klu method=trap",
              f".tran 1n {samples[-1] + 1e-9:.6e} 0 20n",
              *[f".meas tran decision{index}_v find v(decision) at={sample:.6e}"
                for index, sample in enumerate(samples, start=1)],
              ".end"]
    return "\n".join(lines) + "\n"


def scan_steps(header, netlist, temperature, vdd, vref, slots, timing):
    """The analog path through one scan from power-down and into the next, with the controller's slot timing.

    slots holds (tap, fold) for each slot of a scan and then the first slot of the next one. The selects take the
    first slot at the power edge, as the controller loads them; every later slot moves them at its first edge and
    strobes in its last cycle. Writes steps.txt with time, v(vtap) and v(vsense), and prints a few string taps.
    Returns (deck, [(select edge, strobe edge)] for each slot, the first from the power edge).
    """
    if len(slots) != len(timing.slot_cycles) + 1:
        raise ValueError(f"{len(slots)} slots for a scan of {len(timing.slot_cycles)} and one more")
    edge = lambda cycle: FIRST_EDGE + cycle * PERIOD
    strobes = list(timing.strobe_cycles) + [timing.strobe_cycles[0] + timing.scan_cycles]
    cycles = list(timing.slot_cycles) + [timing.slot_cycles[0]]
    changes = [timing.power_cycle] + [stop - length + 1 for stop, length in zip(strobes[1:], cycles[1:])]
    windows = [(edge(change), edge(stop)) for change, stop in zip(changes, strobes)]
    high = vdd
    lines = ["* KOTIS scan steps", *includes(header, netlist), f".temp {temperature}", *supplies(vref, vdd)]
    selected = [one_hot(tap) for tap, _ in slots]
    for name, position in (("row", 0), ("col", 1)):
        for index in range(16):
            points = [(0, 0)] + [(edge(change), high * (choice[position] == index))
                                 for change, choice in zip(changes, selected)]
            lines += driver(f"{name}[{index}]", points)
    lines += driver("fold", [(0, 0)] + [(edge(change), high * fold) for change, (_, fold) in zip(changes, slots)])
    lines += driver("en", [(0, 0), (edge(timing.power_cycle), high)])
    strobe = [(0, 0)]
    for stop in strobes:
        strobe += [(edge(stop), high), (edge(stop) + PERIOD / 2, 0)]
    lines += driver("strobe", strobe)
    stop_time = edge(strobes[-1]) + PERIOD / 2
    taps = (0, 1, 15, 16, 127, 128, 254, 255)
    lines += [wrap(["Xanalog", "vref", "vdd", "0", "en", "fold", *bus("row", 16), *bus("col", 16), "strobe", "decision",
                    "kotis_analog"]),
              "* the controller's decision flip-flop",
              "Xsample sampled_q sampled_qn strobe_n decision vdd vdd 0 sg13g2_dfrbp_1",
              "Xstrobe_n strobe_n strobe vdd 0 sg13g2_inv_1",
              ".save v(xanalog.vtap) v(xanalog.vsense) " + " ".join(f"v(xanalog.xladder.tap{tap})" for tap in taps),
              "* the trapezoidal rule and a 2 ns step ceiling moved no settle time by more than 0.1 ns and saved 45%",
              ".option klu method=trap",
              ".control",
              f"tran 0.5n {stop_time:.6e} 0 2n",
              "wrdata steps.txt v(xanalog.vtap) v(xanalog.vsense)",
              *[f"meas tran tap{tap}_v find v(xanalog.xladder.tap{tap}) at={stop_time - PERIOD / 4:.6e}" for tap in taps],
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", windows


def _whole_stimulus(vdd, enable, cal, trim, fold_trim):
    """The bench's clock and logic inputs with real edges: reset, then en at a falling clock edge."""
    high = vdd
    clock_source = f"PULSE(0 {high} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})"
    clock_wire, clock_lines = source_impedance("clk_source")
    lines = [f"Vclk_source clk_source 0 {clock_source}", *clock_lines, f"Xdrive_clk clk {clock_wire} vdrv 0 sg13g2_buf_2"]
    lines += driver("rst_n", [(0, 0), (FIRST_EDGE + PERIOD / 2, high)])
    lines += driver("en", [(0, 0), (enable, high)])
    for bit in range(2):
        lines += driver(f"cal{bit}", [(0, high * ((cal >> bit) & 1))])
    for bit in range(7):
        lines += driver(f"trim{bit}", [(0, high * ((trim >> bit) & 1))])
    for bit in range(4):
        lines += driver(f"fold_trim{bit}", [(0, high * ((fold_trim >> bit) & 1))])
    return lines


# The controller in transistors runs at reltol 1e-3 and trtol 1 only with breakpoints inside the clock's ramps
# (edge_breakpoints). Without them one long step crosses the clock tree's switching, Newton's solution turns to
# NaN, every retry starts from it, and the run stops with a time step too small (at ff_hot, 520 ns).
WHOLE_SOLVER = (".option klu reltol=1e-3 trtol=1", ".tran 2n {stop:.6e}")
BREAKPOINTS_AFTER_RAMP = (0.5e-9, 0.6e-9, 0.7e-9)


def edge_breakpoints(stop):
    """A source on a node of its own whose corners put breakpoints 0.5, 0.6 and 0.7 ns into every clock ramp.

    The step restarts small at each one, where the clock tree's first cells switch.
    """
    points, level = ["0 0"], 0
    ramp = FIRST_EDGE - EDGE / 2
    while ramp <= stop:
        for offset in BREAKPOINTS_AFTER_RAMP:
            level ^= 1
            points.append(f"{ramp + offset:.6e} {level * 1e-3:g}")
        ramp += PERIOD / 2
    return [wrap(["Vbreak", "breakpoints", "0", "PWL(", *points, ")"]), "Rbreak breakpoints 0 1meg"]

# The co-simulated scan's step follows the clock's breakpoints and its ceiling, not the truncation error (trtol 1
# and 7 gave the same points). The trapezoidal rule and a 5 ns ceiling saved 28% of its iterations at ss_cold and
# -20 C and moved the supply current by 0.013 uA.
COSIMULATED_SOLVER = ("* flags are judged 5 C or more from a threshold, about 16 mV, so a coarser tolerance serves",
                      ".option klu trtol=1 reltol=1e-3 method=trap", ".tran 2n {stop:.6e} 0 5n")


def _whole_run(flags, stop, solver, probes=()):
    """Output loads, the saved vectors and the transient, which writes whole.txt, and waves.txt with the probed
    nodes when there are any. solver holds the option and transient lines, with {stop} for the stop time."""
    saved = ["en", "valid", *flags] + [net for net in probes if net not in ("en", "valid", *flags)]
    waves = ["wrdata waves.txt " + " ".join(f"v({net})" for net in probes)] if probes else []
    return ["* loads: one kit input on each output",
            *[f"Xload_{index} load_{index} {net} vdrv 0 sg13g2_inv_1" for index, net in enumerate(flags + ["valid", "hot"])],
            f".save {' '.join(f'v({net})' for net in saved[:2])} i(Vvref_source) i(Vvdd_source) "
            f"{' '.join(f'v({net})' for net in saved[2:])}",
            *(line.format(stop=stop) for line in solver),
            ".control",
            "run",
            "wrdata whole.txt v(en) v(valid) i(Vvref_source) i(Vvdd_source) " + " ".join(f"v({net})" for net in flags),
            *waves,
            ".endc",
            ".end"]


def _whole_times(timing, scans):
    enable = FIRST_EDGE + PERIOD + PERIOD / 2
    return enable, enable + (timing.valid_cycle + (scans - 1) * timing.scan_cycles + 1) * PERIOD


def whole_circuit(header, netlist, timing, temperature, vdd, vref, trim, fold_trim, cal=0, scans=1):
    """The monitor with its controller as kit cells in transistors, taken from the netlist.

    timing is the controller's slot timing (kotis.rtl.SlotTiming); the run stops one cycle after valid.

    Writes whole.txt with time, v(en), v(valid), i(Vvref_source), i(Vvdd_source) and the six flags.
    Returns (deck, time of en's edge at the source, time the run stops).
    """
    enable, stop = _whole_times(timing, scans)
    lines = ["* KOTIS whole circuit", *includes(header, netlist), f".temp {temperature}", *supplies(vref, vdd),
             *_whole_stimulus(vdd, enable, cal, trim, fold_trim)]
    flags = bus("flag", 6, plain=True)
    lines += [wrap(["Xkotis", "vref", "vdd", "0", "clk", "rst_n", "en", *bus("cal", 2, plain=True),
                    *bus("trim", 7, plain=True), *bus("fold_trim", 4, plain=True), *flags, "valid", "hot", "kotis"]),
              *edge_breakpoints(stop), *_whole_run(flags, stop, WHOLE_SOLVER)]
    return "\n".join(lines) + "\n", enable, stop


def _digital(bit):
    return "d_" + bit.replace("[", "").replace("]", "")


def cosimulated_circuit(header, netlist, image, ports, timing, temperature, vdd, vref, trim, fold_trim, cal=0, scans=1,
                        probes=()):
    """The monitor with the analog blocks in transistors and the controller's gate netlist in Icarus (d_cosim).

    image is the compiled netlist in the run folder and ports its [(name, direction, width)]. Each input pin of the
    controller is read by an adc_bridge at vdd/2 and loaded by one kit input. Each output passes a dac_bridge, a
    source impedance and a kit buffer on vdd, as the controller's own output cell would drive it.
    Writes whole.txt as whole_circuit does, and waves.txt with the nodes in probes (top-level names such as
    xanalog.vsense); returns (deck, time of en's edge at the source, time the run stops).
    """
    enable, stop = _whole_times(timing, scans)
    inputs, outputs = cosim.port_bits(ports, "input"), cosim.port_bits(ports, "output")
    pins = {net: net for net in ("clk", "rst_n", "en", "decision", "pwr_en", "fold", "strobe", "valid", "hot")}
    pins |= {f"{name}[{bit}]": f"{name}{bit}" for name, width in (("cal", 2), ("trim", 7), ("fold_trim", 4), ("flag", 6))
             for bit in range(width)}
    pins |= {f"{name}[{bit}]": f"{name}[{bit}]" for name in ("row", "col") for bit in range(16)}
    if sorted(inputs + outputs) != sorted(pins):
        raise ValueError(f"the controller's pins differ from the bench's: {sorted(set(inputs + outputs) ^ set(pins))}")

    lines = ["* KOTIS whole circuit, controller co-simulated", *includes(header, netlist), f".temp {temperature}",
             *supplies(vref, vdd), *_whole_stimulus(vdd, enable, cal, trim, fold_trim)]
    lines += [wrap(["Xanalog", "vref", "vdd", "0", "pwr_en", "fold", *bus("row", 16), *bus("col", 16), "strobe",
                    "decision", "kotis_analog"])]

    lines += ["* CONTROLLER",
              f'.model controller d_cosim simulation="ivlng" sim_args=["{image.name}"]',
              wrap(["Acontroller", "[", *map(_digital, inputs), "]", "[", *map(_digital, outputs), "]", "controller"]),
              f".model to_logic adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g}",
              f".model to_analog dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g}"]
    for index, bit in enumerate(inputs):
        net = pins[bit]
        lines += [f"Aread_{index} [{net}] [{_digital(bit)}] to_logic",
                  f"Xinput_{index} input_{index} {net} vdd 0 sg13g2_inv_1"]
    for index, bit in enumerate(outputs):
        source = f"out_{index}"
        wire, impedance = source_impedance(source)
        lines += [f"Awrite_{index} [{_digital(bit)}] [{source}] to_analog", *impedance,
                  f"Xoutput_{index} {pins[bit]} {wire} vdd 0 sg13g2_buf_1"]

    lines += _whole_run(bus("flag", 6, plain=True), stop, COSIMULATED_SOLVER, probes)
    return "\n".join(lines) + "\n", enable, stop


def static_path(header, netlist, vdd, vref, tap, fold, temperature):
    """The analog path held on one tap and fold with the strobe low; prints vtap_v and vsense_v at temperature."""
    lines = ["* KOTIS analog path, static", *includes(header, netlist), f".temp {temperature}", *supplies(vref, vdd)]
    row, col = one_hot(tap)
    for name, selected in (("row", row), ("col", col)):
        for index in range(16):
            lines += driver(f"{name}[{index}]", [(0, vdd * (index == selected))])
    lines += driver("fold", [(0, vdd * fold)])
    lines += driver("en", [(0, vdd)])
    lines += driver("strobe", [(0, 0)])
    lines += [wrap(["Xanalog", "vref", "vdd", "0", "en", "fold", *bus("row", 16), *bus("col", 16), "strobe", "decision",
                    "kotis_analog"]),
              "* the default sparse solver finds no pivot at some taps and takes minutes over gmin stepping",
              ".option klu",
              ".control",
              "op",
              "let vtap_v = v(xanalog.vtap)",
              "let vsense_v = v(xanalog.vsense)",
              'echo "vtap_v = $&vtap_v"',
              'echo "vsense_v = $&vsense_v"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def static_levels(header, netlist, vdd, vref, tap, taps, temperature):
    """The path held on one tap with the strobe low, at two operating points, fold released and then asserted.

    Prints vtap_released_v, vsense_released_v, vtap_folded_v and vsense_folded_v, and the string's own voltage at each
    of taps (tap17_v), with the fold released.
    """
    lines = ["* KOTIS analog path, static levels", *includes(header, netlist), f".temp {temperature}",
             *supplies(vref, vdd)]
    row, col = one_hot(tap)
    for name, selected in (("row", row), ("col", col)):
        for index in range(16):
            lines += driver(f"{name}[{index}]", [(0, vdd * (index == selected))])
    wire, impedance = source_impedance("fold_source")
    lines += ["Vfold_source fold_source 0 DC 0", *impedance, f"Xdrive_fold_source fold {wire} vdrv 0 sg13g2_buf_1"]
    lines += driver("en", [(0, vdd)])
    lines += driver("strobe", [(0, 0)])
    echoes = []
    for state, point in (("released", 0), ("folded", 1)):
        for name, node in (("vtap", "xanalog.vtap"), ("vsense", "xanalog.vsense")):
            echoes += [f"let {name}_{state}_v = v({node})[{point}]", f'echo "{name}_{state}_v = $&{name}_{state}_v"']
    for string_tap in taps:
        one_hot(string_tap)
        echoes += [f"let tap{string_tap}_v = v(xanalog.xladder.tap{string_tap})[0]",
                   f'echo "tap{string_tap}_v = $&tap{string_tap}_v"']
    lines += [wrap(["Xanalog", "vref", "vdd", "0", "en", "fold", *bus("row", 16), *bus("col", 16), "strobe", "decision",
                    "kotis_analog"]),
              "* the default sparse solver finds no pivot at some taps and takes minutes over gmin stepping",
              ".option klu",
              ".control",
              f"dc Vfold_source 0 {vdd:.4g} {vdd:.4g}",
              *echoes,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"
