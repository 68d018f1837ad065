# KOTIS

KOTIS is a per-core thermal trip monitor IP on IHP SG13G2. A folded triode-and-resistor temperature sensor is
compared, one threshold at a time, against the taps of an rppd ladder by a preamp and a StrongARM comparator. A
scan and fold controller steps the ladder and the fold and latches six flags (60, 70, 80, 90, 100 and 110 C) in
one scan of under 3 us. One trim word, found at 95 C through the IP's own calibration mode, places every trip point
within ±3 C of its threshold. The sensor core and the ladder run from a 1.0 V reference rail, and the comparator and
the logic from the 1.08 to 1.32 V supply.

This is the fifth cut: every block is in transistors, the sensor core is drawn and every sensor row reads its
extraction, and the controller goes through the kit's stock OpenROAD flow to a routed layout, whose netlist the
whole-circuit benches run. A real-number SystemVerilog model of the monitor agrees with the transistors, and the
controller has a self-checking bench around it. Every net between the analog blocks carries its wire load, and
the comparator cancels its kick and has one defined state while disabled. Every bench runs its own trim search
and bisections and shares no results with another, a two-scan run judges continuous scanning, and the
configurations sign off side by side. The integrator's document is the [datasheet](doc/datasheet.rst). The three-segment version
for a 0.9 V rail is not built yet (`signoff/pending`).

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

The figures come from the sign-off run of `.ci/run` on a clean clone of commit 20bd05b on 2026-12-25 (SIGNOFF PASS
for both `signoff/kotis.toml` and `signoff/kotis_sensor.toml`, signed off side by side). The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -20 C, wcs passives) and ff_hot (1.32 V, 110 C, bcs passives). "Extracted" rows
simulate the drawn sensor core's extraction with nothing else in the bench; "schematic" rows hold undrawn blocks
too (the ladder, the comparator and the controller are schematic or kit cells).

| Row | Limit | Typical (tt) | Worst over the corners | From |
|---|---|---|---|---|
| Sensitivity, low segment (-20 to 85 C) | at least 2.0 mV/C | 3.28 mV/C | 3.19 mV/C (ss_cold) | extracted |
| Sensitivity, high segment (85 to 110 C) | at least 2.0 mV/C | 3.12 mV/C | 3.10 mV/C (ff_hot) | extracted |
| Slope difference of the segments | at most 15% at tt | 5.2% | | extracted |
| Sensitivity, stretch (both segments) | at least 3.0 mV/C at tt | 3.28 and 3.12 mV/C | | extracted |
| Smallest local slope, low and high segment (project rows) | at least 2.0 mV/C | 2.77 and 3.09 mV/C | 2.34 mV/C (ss_cold, low) | extracted |
| Trip accuracy after the 95 C trim | at most 3 C | 0.42 C | 0.59 C (ff_hot) | schematic |
| Trim step, either field | at most 1 C | 0.65 C | 0.65 C (ff_hot) | schematic |
| Scan time, en to valid, routed controller co-simulated | at most 3 us | 2.6586 us | 2.6587 us (ss_cold) | schematic |
| Flag errors, -20, 75, 95 and 110 C, every corner | 0 | 0 | 0 | schematic |
| Flag errors, 55, 65, 85, 105 and 114 C, tt | 0 | 0 | | schematic |
| Supply current, both rails, routed controller in transistors | at most 40 uA at tt | 28.93 uA at 27 C (29.39 uA in a scratch copy with a 0.1 ns step ceiling) | | schematic |
| Offset sigma, preamp and StrongARM, 30 samples | at most 3 mV | 1.87 mV | | schematic |
| Model agreement, six trip points at the transistors' trim codes | at most 0.5 C | 0.045 C | | model against schematic |
| Logic bench and reset test, failed checks | 0 | 0 (about 554,000 checks) | | RTL and routed netlist |
| Setup and hold slack, routed controller, slow and fast Liberty with 5% derate | at least 0 | 3.18 and 0.116 ns | | routed layout |
| Route violations | 0 | 0 | | routed layout |
| Sign-off cost of the whole `.ci/run` (no limit of the specification) | 30 minutes aimed at | 34.4 minutes on 8 cores, 143.3 CPU minutes (139.3 for `signoff/kotis.toml`) | | this run |

Project rows, each met at every corner. The settling rows run at -20 and 110 C at each corner, and the typical
figure is the worse of the two at tt.

| Row | Limit | Typical (tt) | Worst over the corners | From |
|---|---|---|---|---|
| Flag errors and scan time, routed controller in transistors | 0, at most 3 us | 0, 2.6565 us | 0, 2.6570 us (ss_cold) | schematic |
| Second of two back-to-back scans, flag errors and falls of valid, controller co-simulated | 0 and 0 | | 0 and 0 (ss_cold, -20 C only) | schematic |
| Largest trip error, sensor and ladder mismatch, 30 samples trimmed again | at most 3 C | 0.61 C (tt only) | | schematic |
| vtap settling, 40 mV step, plain slot | at most 187 ns | 103 ns | 124 ns (ss_cold, 110 C) | schematic |
| vtap settling, 70 mV step, fold slot | at most 281 ns | 149 ns | 190 ns (ss_cold, 110 C) | schematic |
| vsense settling, plain slot (the tap step's kick) | at most 187 ns | 126 ns | 137 ns (ss_cold, 110 C) | schematic |
| vsense settling, fold slot | at most 281 ns | 215 ns | 276 ns (ss_cold, -20 C) | schematic |
| First slot after enable, both inputs | at most 609 ns | 302 ns | 422 ns (ss_cold, -20 C) | schematic |
| Preamp gain, 0.42 to 0.75 V | at least 8 | 29.5 | 20.9 (ff_hot); 18.8 at ff_hot with 1.08 V | schematic |
| Kick residue on the inputs, 31 ns after the strobe, inputs driven as a scan drives them | at most 0.1 mV | 0.017 mV | 0.029 mV (ss_cold) | schematic |
| Transmission gate on-resistance, 0.40 to 0.95 V | at most 100 kohm | 31.3 kohm | 79.6 kohm (ss_cold) | schematic |
| Floating vdd with vref up and vdd off | at most 100 mV | 2.95 mV | 4.99 mV (ff_hot) | schematic |
| Fold step at 95 C, within the range that fold_trim absorbs | 88 to 114 mV | 99.2 mV | 99.05 mV (ff_hot) | extracted |

The whole `.ci/run` took 34.4 minutes on 8 cores against the 30 that the specification aims at,
`signoff/kotis.toml` 139.3 CPU minutes against the 135 of the budget with nothing shared between benches (132.0 in
the run of c3f21b5, with the same decks), and a trim search about 30 CPU s against 15. All three stand in
`signoff/pending`, with their attempts in `doc/design_notes.rst`.
The supply current is read through the rails' decoupling, and the power run's step control leaves it about
0.44 uA low at tt (29.39 uA in a scratch copy of the tt deck with a 0.1 ns ceiling, design notes). The trim codes found at 95 C and 1.2 V
are 65 and 0 at tt, 92 and 0 at ss_cold, and 35 and 1 at ff_hot. The crossings that CI does not run
(`make crossings`) and the power-up leakage are recorded in `doc/design_notes.rst`.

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
| `flow/` | the controller's stock OpenROAD flow (configuration, constraints, driver), its timing session and the writers of its routed netlist in SPICE |
| `layout/` | the drawing script of the sensor core and the script that renders its picture |
| `model/` | the real-number model of the monitor around the controller's RTL, and the model's own bench (trip points, trim search, transfer) |
| `benches/` | ngspice decks (`sensor`, `offset`, `comparator`, `tgate`, `powerup`, `static_trip`), command benches (`ladder`, `trip`, `scan`, `power`, `model`, `logic`, `flow`) and the controller's SystemVerilog benches (`logic_bench.sv`, `reset_bench.sv`, and `tap_table_bench.sv`, which prints the tap table and slot timing that the command benches read). Every ngspice bench without a search is a plain deck except `ladder`, whose slot sequence and timing come from the controller's RTL through that table |
| `kotis/` | the measurement library of the benches (parsing, bisection, slopes, settling, flag judging, deck writing, co-simulation) |
| `tests/` | pytest tests of the measurement library, the model's fits, the flow's reports, the ladder script and the controller's tap table; `tests/faults/` holds the planted faults |
| `signoff/` | the two sign-off configurations (`kotis`, and `kotis_sensor` for the drawn core), the locked limits copy, and `pending` |
| `crossings/` | the crossings of process, supply, temperature and passives that CI does not run |
| `records/` | records that CI does not run: the model's long records, the noise estimate, the vref sensitivity, the scan's waveforms |
| `tools/` | the base-address script and the generator of the datasheet's plots |
| `doc/` | the datasheet with its plots, design notes, the design review table and the picture of the drawn core |

## Tools

The project needs the `signoff` command, which judges every bench figure against the specification's limits and
runs the kit's DRC, Magic and netgen LVS and the extraction on the drawn core. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only rows that stand on the pending list
(`signoff/pending`), which CI prints. The kit's KLayout deck holds LU.b and the wide-line spacing rules (M1.e, M1.f,
Mn.e, Mn.f, TM2.bR), so the project writes no second check of them. The build also uses ngspice with its Icarus
co-simulation, xschem, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout,
KLayout's Python module (`$PYTHON_EXE`), Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Commands

Run the monitor at typical, a whole-circuit scan at a chosen die temperature with the controller co-simulated
(flags and scan time):

    make monitor TEMP=85

Run the tests and the sign-off of every configuration in `signoff/`, as CI does:

    make check

Run each block's shortest bench at the crossings that CI does not run (logs in `build/crossings/`):

    make crossings

Redraw the sensor core's picture after a layout change:

    make picture

Take the controller through the stock OpenROAD flow again (also part of `make all`):

    make flow

Make the records that CI does not run: the model's transfer, every trim code and vref moved by 2% at each
corner; the datasheet's plots; the noise estimate; the trip shift per 1% of vref:

    make model-records
    make plots
    make noise
    make vref

`.ci/run` installs what the build needs and then calls `make check`.
