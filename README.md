# KOTIS

KOTIS is a per-core thermal trip monitor IP on IHP SG13G2. A folded triode-and-resistor temperature sensor is
compared, one threshold at a time, against the taps of an rppd ladder by a preamp and a StrongARM comparator. A
scan and fold controller steps the ladder and the fold and latches six flags (60, 70, 80, 90, 100 and 110 C) in
one scan of under 3 us. One trim word, found at 95 C through the IP's own calibration mode, places every trip point
within ±3 C of its threshold. The sensor core and the ladder run from a 1.0 V reference rail, and the comparator and
the logic from the 1.08 to 1.32 V supply.

This is a first cut: every block is in transistors and the controller is synthesised to kit cells, but nothing is
drawn yet.

```
 vref 1.0 V ─┬──────────────┬───────────────┐
             │              │               │ (bias only)
        ┌────┴─────┐   ┌────┴─────┐   ┌─────┴──────┐   ┌───────────┐
 fold ─►│  sensor  │   │  ladder  │   │   preamp   │──►│ StrongARM │──► decision
  en ──►│  (fold)  │   │ 256 taps │   │ (resistive │   │ + latch   │
        └────┬─────┘   └────┬─────┘   │   load)    │   └─────┬─────┘
             │ vsense       │ vtap    └──┬─────┬───┘         │
             └──────────────┼────────────┘inn  │inp          │
                            └──────────────────┘             │
 vdd 1.08..1.32 V ── preamp, StrongARM, switch drivers, kotis_ctrl
        ┌────────────────────────────────────────────────────┴──┐
 clk ──►│ kotis_ctrl: setup, six slots, fold, row/col select,   │──► flag[5:0]
 en  ──►│ strobe, flag latch, trim arithmetic, calibration mode  │──► valid
 cal ──►│                                                        │──► hot
 trim ─►│                                                        │
        └────────────────────────────────────────────────────────┘
```

## Results

Every figure below is from the schematic (leaf cells netlisted by xschem, the controller synthesised to kit
cells, all in transistors; nothing is drawn or extracted yet). They come from the sign-off run of `make check` on
a clean clone of commit c599886 on 2026-12-24 (28 minutes on 8 cores, verdict SIGNOFF OPEN), and each is the
worst over the corners that its row names (tt 1.2 V 27 C, ss_cold 1.08 V -20 C with wcs passives, ff_hot 1.32 V
110 C with bcs passives).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Sensitivity, low segment (fitted, -20 to 85 C) | at least 2.0 mV/C | 3.17 mV/C | ss_cold | met |
| Sensitivity, high segment (fitted, 85 to 110 C) | at least 2.0 mV/C | 3.11 mV/C | ff_hot | met |
| Smallest local slope, low segment (5 C steps) | at least 2.0 mV/C | 2.35 mV/C | ss_cold | met (project row) |
| Smallest local slope, high segment (5 C steps) | at least 2.0 mV/C | 3.08 mV/C | ff_hot | met (project row) |
| Slope match | at most 15% | 4.8% | tt | met |
| Sensitivity, stretch | at least 3.0 mV/C | 3.26 and 3.11 mV/C | tt | met (gates nothing) |
| Trip accuracy after the 95 C trim | at most 3 C | 1.16 C | ss_cold | met |
| Trim step, either field | at most 1 C | 0.65 C | ff_hot | met |
| Scan time, en to valid | at most 3 us | 2.156 us | every corner, -20 to 110 C | met |
| Supply current, both rails, logic included | at most 40 uA | 21.1 uA | tt, 27 C | met |
| Flag errors, whole circuit, -20, 75, 95 and 110 C | 0 | 0 | every corner | met |
| Flag errors, whole circuit, 55, 65, 85, 105 and 114 C | 0 | 0 | tt | met |
| Offset sigma, 30 mismatch samples | at most 3 mV | 1.45 mV | tt | met |
| Ladder settling after a select edge, preamp as load | at most 187 ns | 333 ns | ss_cold | missed (project row), on the pending list |
| Floating vdd with vref up | at most 100 mV | 9.3 mV | ff_hot | met (project row) |
| Model agreement | at most 0.5 C | | | pending, the model is not built |
| Logic bench, setup and hold slack, route violations | | | | pending, not built |

The ladder settling row and the rows that are not built yet (the model, the logic bench and the controller's
flow) stand on the pending list, with the drawn sensor core, the planted faults and the datasheet. Trip accuracy
comes from slot replays with the preamp as the ladder's load, so it includes the unsettled part of a tap.

## Drawn sensor core

The sensor core (`kotis_sensor`) is drawn by `layout/kotis_sensor.py` on the kit's PCells and signed off on its own
by `signoff/kotis_sensor.toml` (kind analog: DRC, LVS, extraction and the low-segment sensitivity on the extracted
netlist). The main configuration simulates its extraction in every bench. R_A with R_FOLD (bottom left) and R_D with
R_S (bottom right) are interdigitated unit arrays with two dummies at each end, M1 and M2 sit side by side between
their dummies, and the fold switch, the enable header and the three inverters on vref are in two wells at the top.

![Drawn sensor core](doc/kotis_sensor_layout.png)

The picture is made by `make picture` (`layout/render.py`) from the GDS that `make layout` writes.

## Ports

| Port | Direction | Supply | Function |
|---|---|---|---|
| vref | supply | | 1.0 V reference rail of the sensor, the ladder string and the preamp bias |
| vdd | supply | | 1.08 to 1.32 V, comparator, switch drivers and controller |
| vss | supply | | ground |
| clk | in | vdd | 16 MHz scan clock |
| rst_n | in | vdd | asynchronous reset, active low |
| en | in | vdd | scans without pause while high; the analog blocks draw no current while low |
| cal[1:0] | in | vdd | 01 compares the high calibration tap in every slot, 10 the low one, 00 and 11 scan |
| trim[6:0] | in | vdd | shifts all six taps, one ladder pitch (2.0 mV) a code, 64 is mid |
| fold_trim[3:0] | in | vdd | two's complement, -8 to +7, shifts the three low taps and the low calibration tap |
| flag[5:0] | out | vdd | flag[0] is 60 C, flag[5] is 110 C; all six update together at the end of a scan |
| valid | out | vdd | high once a scan has completed since en rose |
| hot | out | vdd | the last decision; reads the calibration comparison with cal set |

The trim is found at 95 C and vdd 1.2 V: `trim` is searched with `cal = 01` for the first code that reads hot, then
`fold_trim` with `cal = 10` likewise.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `kotis_sensor`, `kotis_tgate`, `kotis_preamp`, `kotis_strongarm`, `kotis_latch` |
| `spice/` | `kotis_ladder` (typed out by `gen_ladder.py`, committed beside it), `kotis_comparator`, the top `kotis` |
| `rtl/kotis_ctrl.sv` | the scan and fold controller |
| `syn/` | Yosys script and the writer of the synthesised controller as a SPICE netlist of kit cells |
| `layout/` | the drawing script of the sensor core and the script that renders its picture |
| `benches/` | ngspice decks (`sensor`, `offset`, `ladder`) and command benches (`trip`, `scan`) |
| `kotis/` | the measurement library of the benches (parsing, bisection, slopes, flag judging, deck writing) |
| `tests/` | pytest tests of the measurement library, the ladder script and the controller's tap table |
| `signoff/` | sign-off configuration, the locked limits copy, and `pending` |
| `doc/` | design notes and the design review table |

## Tools

The project needs the `signoff` command, which judges every bench figure against the specification's limits.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only rows that
stand on the pending list (`signoff/pending`), which CI prints. The build also uses ngspice, xschem, Yosys, Icarus
Verilog, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Commands

Run the monitor at typical, a whole-circuit scan at a chosen die temperature (flags, scan time and current):

    make monitor TEMP=85

Run the tests and the sign-off, as CI does:

    make check

`.ci/run` installs what the build needs and then calls `make check`.
