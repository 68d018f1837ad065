KOTIS datasheet
===============

KOTIS is a thermal trip monitor for one processor core on IHP SG13G2. It compares a folded
triode-and-resistor temperature sensor, one threshold at a time, with the taps of an rppd ladder, and latches
six flags at 60, 70, 80, 90, 100 and 110 C. A scan takes 43 cycles of a 16 MHz clock (2.66 us from ``en`` to
``valid``) and repeats without pause while ``en`` is high. One trim word, found at 95 C through the IP's own
calibration mode, places every trip point within ±3 C of its threshold. The sensor core and the ladder run from
a 1.0 V reference rail, and the comparator and the logic from the 1.08 to 1.32 V supply.

These are engineering notes for the integrator. Every figure names the run that made it and says whether it
comes from the model, the schematic or the drawn sensor core's extraction. The circuits and the routed
controller are those of commit 20bd05b, whose clean-clone sign-off run (run F) holds every row of the tables
below.

Block diagram
-------------

::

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

The sensor output ``vsense`` falls with temperature. R_A and R_FOLD in series with M1, an sg13_lv_nmos in deep
triode with its gate on vref, form a divider whose node rises with temperature. M2 with R_S at its source and
R_D to vref amplifies that node into ``vsense``. The fold switch bypasses R_FOLD in the slots of the three low
thresholds, which lowers the output by about 100 mV, so the thresholds of both segments share one part of the
ladder. The ladder is one rppd string from vref to vss with 256 taps from 0.420 V at a 2.0 mV pitch, selected by
16 row and 16 column transmission gates. A preamp of two resistively loaded stages drives a StrongARM
comparator and an SR latch. The controller ``kotis_ctrl`` is synthesised to kit cells.

Ports
-----

The ports are those of the top cell ``kotis`` (``spice/kotis.spice``). Every input is a kit-cell input on vdd.
The benches drive each one from an ``sg13g2_buf_1`` (``clk`` from an ``sg13g2_buf_2``) and load each output with
one ``sg13g2_inv_1`` input.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Direction
     - Supply
     - Function
   * - vref
     - supply
     -
     - 1.0 V reference of the sensor, the ladder string and the preamp's bias
   * - vdd
     - supply
     -
     - 1.08 to 1.32 V for the preamp, the StrongARM, the switch drivers and the controller
   * - vss
     - supply
     -
     - ground
   * - clk
     - in
     - vdd
     - 16 MHz scan clock
   * - rst_n
     - in
     - vdd
     - asynchronous reset, active low
   * - en
     - in
     - vdd
     - scans without pause while high. While low the analog blocks draw no current and the flags hold.
   * - cal[1:0]
     - in
     - vdd
     - 01 compares the high calibration tap in every slot, 10 the low one. 00 and 11 scan.
   * - trim[6:0]
     - in
     - vdd
     - shifts all six taps by one ladder pitch (2.0 mV) a code. 64 is mid.
   * - fold_trim[3:0]
     - in
     - vdd
     - two's complement, -8 to +7. Shifts the three low taps and the low calibration tap.
   * - flag[5:0]
     - out
     - vdd
     - flag[0] is 60 C and flag[5] is 110 C. All six update together at the end of a scan.
   * - valid
     - out
     - vdd
     - high once a scan has completed since ``en`` rose, low while ``en`` is low
   * - hot
     - out
     - vdd
     - the last decision (1 when the sensor lies below the tap). With ``cal`` set it reads the calibration
       comparison.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Quantity
     - Range
     - Note
   * - vref
     - 1.0 V
     - Every trip point moves by 0.72 to 1.03 C per 1% of vref (see below). The benches feed vref through 2 ohm
       with 50 pF to ground, and the results assume a source at least as stiff.
   * - vdd
     - 1.08 to 1.32 V
     - The trim is found at 1.2 V and held over the range.
   * - Die temperature
     - -20 to 110 C
     - Flags are judged from -20 to 114 C.
   * - clk
     - 16 MHz
     - The slot lengths below assume this period (62.5 ns).
   * - Supply current, both rails, enabled
     - 28.93 uA at 27 C
     - tt, routed controller in transistors. The specification's limit is 40 uA at typical. The bench reads
       the current through the rails' decoupling and reads about 0.44 uA low; a scratch copy of its deck with a
       0.1 ns step ceiling gave 29.39 uA.

The current comes from the power bench in run F (schematic). With ``en`` low
and vdd off, vref draws only leakage: 6.8 nA at tt, 1.1 nA at ss_cold and 162 nA at ff_hot. vref may come up
before vdd. A floating vdd then rises by at most 4.99 mV, because every PMOS on the vref side has its well on
vref (``signoff sim signoff/kotis.toml powerup`` at each corner, schematic with the extracted sensor).

Scan timing
-----------

``en`` is sampled by the clock. The first rising edge that sees it high powers the analog blocks (``pwr_en``
inside the IP) and starts 8 cycles of setup. Six slots follow, then one cycle that latches the flags and raises
``valid``. Each slot sets the fold and one ladder tap at its first edge, lets both inputs settle and strobes the
comparator in the high phase of its last cycle. The decision is taken on the strobe's falling edge. The three
high thresholds run first with the fold released, then the three low ones with the fold asserted. The two slots
in which the fold moves have two cycles more, because the sensor settles more slowly after a fold step than
either input after a tap step.

.. list-table:: Slots of one scan, in cycles of clk counted from the first edge that sees ``en`` high
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Stage
     - setup
     - 90 C
     - 100 C
     - 110 C
     - 60 C
     - 70 C
     - 80 C
   * - Cycles
     - 1 to 8
     - 9 to 15
     - 16 to 20
     - 21 to 25
     - 26 to 32
     - 33 to 37
     - 38 to 42
   * - fold
     - 0
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
   * - Strobe in cycle
     -
     - 15
     - 20
     - 25
     - 32
     - 37
     - 42

Cycle 43 latches the flags and raises ``valid``. The fold stays asserted through it and is released at the first
edge of the next scan's 90 C slot.

From ``en`` at the pin to ``valid`` the scan takes 2.6586 us at tt and 95 C with the controller co-simulated
(run F), and 2.6565 us at tt with the controller in transistors. The specification allows 3 us. Back-to-back
scans skip the setup, so the flags refresh every 35 cycles (2.19 us) while ``en`` stays high. Two such scans at
ss_cold and -20 C (run F) loaded the flags 2.1875 us apart with ``valid`` high throughout and no flag wrong.

.. figure:: kotis_scan.png

   One scan at tt and 95 C from ``en``: the comparator's inputs (``vsense`` and ``vtap``) and the clock, strobe,
   fold, decision and ``valid``. ``signoff sim records/kotis_records.toml scan_waves --corner tt --at temp=95``,
   the controller's routed netlist co-simulated in Icarus, schematic with the extracted sensor (trim 65,
   fold_trim 0, flags 60 to 90 C set). Made by ``make plots`` (``tools/plots.py``).

In the figure the high segment's taps (90, 100 and 110 C) step down past ``vsense`` at about 0.62 V, and after
the fold ``vsense`` drops to about 0.53 V, below all three low taps. Each tap step kicks ``vsense`` by a few
millivolts through the preamp's input pair, and the kick dies before the strobe.

Calibration at 95 C
-------------------

Both trim fields come from one temperature point and are held over supply and temperature. The search runs
through the IP's own pins, as a tester would run it.

.. list-table::
   :header-rows: 1
   :widths: 18 16 40 26

   * - Field
     - Range
     - Found at
     - Acts on
   * - trim[6:0]
     - 0 to 127, 64 is mid
     - 95 C, vdd 1.2 V, ``cal = 01``, fold released, against the high calibration tap
     - all six taps
   * - fold_trim[3:0]
     - -8 to +7
     - 95 C, vdd 1.2 V, ``cal = 10``, fold asserted, against the low calibration tap, after trim
     - the three low taps and the low calibration tap

The procedure:

1. Hold the die at 95 C with vref at 1.0 V and vdd at 1.2 V. Release ``rst_n``, set ``fold_trim`` to 0 and
   ``cal`` to 01, and raise ``en``.
2. Search ``trim`` for the first code at which ``hot`` reads 1. Larger codes raise the tap, so the answer is
   monotonic and a bisection serves. After each change of code, wait one scan period (35 cycles) before reading
   ``hot``, so that at least one whole slot has compared the new tap.
3. Set ``cal`` to 10 and search ``fold_trim`` from -8 to +7 in the same way.
4. Set ``cal`` to 00 and keep both codes. The flags hold while ``cal`` is set, and the first whole scan after it
   is cleared updates them.

The search ends on the first code that reads hot, so the calibration tap lies 0 to 1 LSB above the sensor. The
controller's base addresses are rounded against that side. One LSB moves a trip point by 0.65 C. The codes found
at each corner are 65 and 0 at tt, 92 and 0 at ss_cold, and 35 and 1 at ff_hot, well inside both fields.

Results
-------

The corners are tt (tt, 1.2 V, 27 C, typical passives), ss_cold (ss, 1.08 V, -20 C, wcs passives) and ff_hot
(ff, 1.32 V, 110 C, bcs passives). "Extracted" rows simulate the drawn sensor core's extraction with nothing
else in the bench. "Schematic" rows also hold blocks that are not drawn (the ladder, the comparator and the
controller). The run column refers to the list after the tables. Limits are the specification's, except those
marked as project rows.

.. list-table:: Sensor
   :header-rows: 1
   :widths: 36 14 10 10 10 12 8

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
     - Run
   * - Sensitivity, low segment (-20 to 85 C, fold asserted), mV/C
     - at least 2.0
     - 3.28
     - 3.19
     - 3.32
     - extracted
     - S
   * - Sensitivity, high segment (85 to 110 C, fold released), mV/C
     - at least 2.0
     - 3.12
     - 3.12
     - 3.10
     - extracted
     - S
   * - Slope difference of the segments, %
     - at most 15 at tt
     - 5.2
     - 2.3
     - 7.1
     - extracted
     - S
   * - Smallest slope over 5 C steps, low segment to 95 C, mV/C (project row)
     - at least 2.0
     - 2.77
     - 2.34
     - 3.04
     - extracted
     - S
   * - Smallest slope over 5 C steps, high segment to 115 C, mV/C (project row)
     - at least 2.0
     - 3.09
     - 3.10
     - 3.07
     - extracted
     - S
   * - vsense at 95 C, fold asserted and released, V
     -
     - 0.525, 0.624
     - 0.578, 0.678
     - 0.466, 0.565
     - extracted
     - S
   * - Fold step at 95 C, mV
     -
     - 99.2
     - 99.7
     - 99.1
     - extracted
     - S

The sensitivity rows of the sensor bench sweep the temperature at each corner's process and passives, so the
corner's own temperature does not enter them. The sensor runs from vref, so vdd does not either.

.. figure:: kotis_transfer.png

   Sensor transfer in both fold states at tt, ss_cold and ff_hot (process and passives of each corner), vref
   1.0 V, loaded by the preamp's 47 fF. ``signoff sim signoff/kotis.toml sensor --corner tt,ss_cold,ff_hot``,
   extracted. Made by ``make plots`` (``tools/plots.py``) from the bench's own sweep files. The grey lines mark
   the six thresholds.

.. list-table:: Trip points after the 95 C trim, schematic, run F
   :header-rows: 1
   :widths: 40 20 20 20

   * - Threshold
     - tt
     - ss_cold
     - ff_hot
   * - 60 C
     - 60.28
     - 60.27
     - 59.41
   * - 70 C
     - 70.32
     - 70.29
     - 69.54
   * - 80 C
     - 80.42
     - 80.32
     - 79.76
   * - 90 C
     - 90.05
     - 89.96
     - 90.22
   * - 100 C
     - 99.66
     - 99.58
     - 99.86
   * - 110 C
     - 109.94
     - 109.84
     - 110.21
   * - Largest error (limit 3 C)
     - 0.42
     - 0.42
     - 0.59
   * - Trim step, either field (limit 1 C)
     - 0.65
     - 0.64
     - 0.65
   * - trim, fold_trim
     - 65, 0
     - 92, 0
     - 35, 1

Each trip point is found to 0.2 C: two replays 0.1 C either side of the static trip point (an operating point
of the sensor and the string) close it, and the bracket moves if they agree. Every decision replays its slot on
the transistors after the slot before it, with real edges and the strobe on the slot's last cycle. The trim is searched at 95 C
and 1.2 V and then held at the corner's supply.

.. figure:: kotis_trip_error.png

   Trip point minus threshold after the 95 C trim at tt, ss_cold and ff_hot.
   ``signoff sim signoff/kotis.toml trip --corner tt,ss_cold,ff_hot``, schematic with the extracted sensor.
   Made by ``make plots`` (``tools/plots.py``) from the bench's printed trip points.

.. list-table:: Scan, comparator and ladder
   :header-rows: 1
   :widths: 36 14 10 10 10 12 8

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
     - Run
   * - Scan time, ``en`` to ``valid``, controller co-simulated, us
     - at most 3
     - 2.6586
     - 2.6587
     - 2.6585
     - schematic
     - F
   * - Flag errors at -20, 75, 95 and 110 C
     - 0
     - 0
     - 0
     - 0
     - schematic
     - F
   * - Flag errors at 55, 65, 85, 105 and 114 C
     - 0
     - 0
     -
     -
     - schematic
     - F
   * - Flag errors and scan time, controller in transistors, at the corner's temperature (project row)
     - 0, at most 3 us
     - 0, 2.6565
     - 0, 2.6570
     - 0, 2.6563
     - schematic
     - F
   * - Second of two back-to-back scans at -20 C, flag errors and falls of valid, controller co-simulated
       (project row)
     - 0 and 0
     -
     - 0 and 0
     -
     - schematic
     - F
   * - Offset sigma, preamp and StrongARM, 30 samples, mV
     - at most 3
     - 1.87
     -
     -
     - schematic
     - F
   * - Largest trip error, sensor and ladder mismatch, 30 samples trimmed again, C (project row)
     - at most 3
     - 0.61
     -
     -
     - schematic
     - F
   * - Preamp gain over 0.42 to 0.75 V (project row)
     - at least 8
     - 29.5
     - 35.1
     - 20.9
     - schematic
     - F
   * - Preamp gain with vdd at 1.08 V (project row)
     - at least 8
     - 27.8
     - 35.1
     - 18.8
     - schematic
     - F
   * - Kick residue on the inputs 31 ns after the strobe, inputs driven as a scan drives them, mV (project row)
     - at most 0.1
     - 0.017
     - 0.029
     - 0.006
     - schematic
     - F
   * - Decision after the strobe's rising edge, ns
     -
     - 0.43
     - 0.68
     - 0.32
     - schematic
     - F
   * - Transmission gate on-resistance, 0.40 to 0.95 V, kohm (project row)
     - at most 100
     - 31.3
     - 79.6
     - 20.3
     - schematic
     - F
   * - vtap settling to 0.3 mV, 40 mV step, plain slot, ns (project row)
     - at most 187
     - 103
     - 124
     - 87
     - schematic
     - F
   * - vtap settling, 70 mV step, fold slot, ns (project row)
     - at most 281
     - 149
     - 190
     - 109
     - schematic
     - F
   * - vsense settling after the tap step's kick, plain slot, ns (project row)
     - at most 187
     - 126
     - 137
     - 113
     - schematic
     - F
   * - vsense settling after the fold step, ns (project row)
     - at most 281
     - 215
     - 276
     - 179
     - schematic
     - F
   * - First slot after enable, both inputs, ns (project row)
     - at most 609
     - 302
     - 422
     - 256
     - schematic
     - F
   * - Floating vdd with vref up and vdd off, mV (project row)
     - at most 100
     - 2.95
     - 0.56
     - 4.99
     - schematic
     - F

The settling rows run at -20 and 110 C at each corner, and the table gives the slower of the two. The offset
and the mismatch rows run at tt only, as the specification asks. The second flag-error row runs at tt only, and
the back-to-back row at ss_cold and -20 C only, where the sensor settles slowest after the fold's release.

Runs:

- S: ``signoff sim signoff/kotis.toml sensor --corner tt,ss_cold,ff_hot``, the drawn core's extraction. The
  same figures are in run F.
- F: the clean-clone sign-off run of ``.ci/run`` on commit 20bd05b (every bench at every corner, the scan bench
  at four temperatures at each corner and five more at tt, the ladder bench at -20 and 110 C, the continuous
  bench at ss_cold and -20 C, offset and static trip benches with 30 samples). The ladder bench holds the
  extracted sensor with the rest on the schematic.

Controller
----------

``kotis_ctrl`` (``rtl/kotis_ctrl.sv``) goes through the kit's stock OpenROAD flow (``make flow``) to a routed
layout of 313 cells on a die of 135 by 135 um. The whole-circuit benches run this routed netlist, in Icarus for
the scan bench and in transistors for the power bench. The flow bench times the layout with the flow's
parasitics at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one at a time, with a 5%
derate.

.. list-table:: Routed controller, ``signoff sim signoff/kotis.toml flow``
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - Limit
   * - Worst setup slack, ns
     - 3.18
     - 4.26
     - at least 0
   * - Worst hold slack, ns
     - 0.273
     - 0.116
     - at least 0
   * - Violations left by the router
     - 0
     -
     - 0

The constraints assume that the SoC launches ``en``, ``cal``, ``trim`` and ``fold_trim`` on ``clk`` and leaves
20 ns of the 62.5 ns period for its own logic and wiring on each side, and that ``rst_n`` is released by a
synchroniser on ``clk``. The select outputs reach the analog blocks' drivers within 5 ns of the clock edge.

The self-checking logic bench (``benches/logic_bench.sv``, ``signoff sim signoff/kotis.toml logic``) runs the
model with the controller as RTL through every flag in both fold states, both calibration modes, both ends of
each trim field, ``en`` dropped at every cycle of a scan, ``rst_n`` asserted mid-scan and back-to-back scans,
with about 520,000 checks and no failure. A reset test finds no unknown output from the release of reset through
16 scans, on the RTL and on the routed netlist.

Behavioural model
-----------------

``model/kotis_model.sv`` is a real-number SystemVerilog model of the monitor around the controller's own RTL, for
system simulation and for records too long for the transistors. Each fold state of the sensor is a parabola about
its own expansion point, with a gain from vref. The taps are shares of vref, and the comparator decides at the
strobe's rising edge against an input-referred offset.

.. list-table:: Model parameters at tt, fitted to block runs of the same corner
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Fold released (high segment)
     - Fold asserted (low segment)
   * - Fit window, expansion point
     - 80 to 120 C, 100 C
     - 50 to 100 C, 75 C
   * - Level at the expansion point
     - 0.60904 V
     - 0.59228 V
   * - Slope
     - -3.1114 mV/C
     - -3.3604 mV/C
   * - Curvature
     - 0.624 uV/C²
     - 1.117 uV/C²
   * - Gain from vref at 95 C
     - 0.896
     - 0.850
   * - Ladder: tap 0, pitch (shares of vref)
     - 0.42010, 0.0019997
     -
   * - Comparator offset at the taps in use
     - -0.084 mV
     -

The model bench (run F) fits these from the sensor's sweeps
(extracted), the ladder's operating point and the offset bench's ramp, searches the trim on the transistors, and
runs the model at the same codes. Its trip points lie within 0.045 C of the transistors' (the specification
allows 0.5 C).

.. list-table:: Trip points at tt, trim 65 and fold_trim 0, model against transistors
   :header-rows: 1
   :widths: 25 25 25 25

   * - Threshold
     - Transistors
     - Model
     - Difference
   * - 60 C
     - 60.277
     - 60.232
     - -0.045
   * - 70 C
     - 70.322
     - 70.282
     - -0.040
   * - 80 C
     - 80.417
     - 80.401
     - -0.016
   * - 90 C
     - 90.053
     - 90.021
     - -0.032
   * - 100 C
     - 99.659
     - 99.641
     - -0.018
   * - 110 C
     - 109.939
     - 109.944
     - 0.005

The model's long records (``make model-records``, model figures) at each corner: no flag disagrees with the die
temperature over -20 to 120 C in 0.1 C steps, one LSB of trim moves a trip point by at most 0.66 C and one LSB
of fold_trim by at most 0.61 C at any code, and every trip point moves one way with each code. The model has no
supply, so the comparator's move with vdd is not in it.

Sensitivity to vref
-------------------

The sensor output follows vref more steeply than the ratiometric taps do, so a trim found at one vref does not
hold at another. We found the trim at vref 1.0 V at each corner and held it, then moved vref by 1% either way
and took each trip point again from operating points of the static path (the sensor and the selected tap, with
the preamp as load, two points 4 C apart around each threshold). The table gives the central difference in C
per 1% of vref. A positive figure means that the trip point rises with vref.

.. list-table:: Trip shift per 1% of vref, C, schematic with the extracted sensor
   :header-rows: 1
   :widths: 40 20 20 20

   * - Threshold
     - tt
     - ss_cold
     - ff_hot
   * - 60 C
     - 0.80
     - 0.93
     - 0.72
   * - 70 C
     - 0.86
     - 0.98
     - 0.78
   * - 80 C
     - 0.91
     - 1.03
     - 0.83
   * - 90 C
     - 0.84
     - 0.93
     - 0.79
   * - 100 C
     - 0.90
     - 0.98
     - 0.84
   * - 110 C
     - 0.95
     - 1.03
     - 0.90

Run: ``make vref``, which is ``signoff sim records/kotis_records.toml vref --corner tt,ss_cold,ff_hot``. A
reference that drifts by ±1% after the trim therefore uses up to 1.03 C of the ±3 C budget, on top of the
0.44 to 0.69 C that the trip bench shows at a fixed vref. The integrator should budget the reference's drift
over temperature, supply and life at about 1 C per percent.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked
comparator can only be estimated. We ran ``.noise`` on the sensor and the preamp at their operating points at
95 C, with the StrongARM held in reset as the preamp's load. The StrongARM's own noise during its decision is
not included. It is divided by the preamp's gain of about 20 at the StrongARM's input.

First we checked that the kit's rppd makes thermal noise in ``.noise``. One ladder unit (1 um by 10 um,
2669 ohm at 95 C) fed by a current probe shows 7.3666 nV/rtHz against 7.3666 nV/rtHz from 4kTR, a ratio of
1.0000 from 10 kHz to 1 MHz (``signoff sim records/kotis_records.toml noise_rppd --corner tt --at temp=95``).
Note that ngspice's KLU solver refuses ``.noise``, so the noise decks select the sparse solver.

The StrongARM decides within 0.3 to 0.7 ns of the strobe's rising edge, so it samples its inputs almost
instantly and nothing in the slot averages the noise. The noise bandwidth is therefore that of the path ahead of
the StrongARM, and its time constants are those that set the settling rows. vsense sits behind R_D with a pole
at 7.3 MHz (22 ns), and the preamp, fed from 60 kohm as from the ladder, has its -3 dB point at 8.9 MHz (at tt).
A 22 ns time constant takes a 100 mV fold step to 0.3 mV in 128 ns, near the 133 to 160 ns of the fold-settling
row at ff_hot and tt. We integrate from 1 Hz to 1 GHz, two decades above these poles. At tt, for the noise
referred to the comparator's input, moving the upper edge to 100 MHz or to 10 GHz changes the result by less
than 0.2%, and moving the lower edge to 1 kHz by less than 0.4%, so flicker noise adds little.

.. list-table:: Noise at 95 C, rms over 1 Hz to 1 GHz, schematic with the extracted sensor
   :header-rows: 1
   :widths: 46 18 18 18

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - Sensor output at vsense, fold asserted, mV (C)
     - 0.66 (0.20)
     - 0.66 (0.20)
     - 0.66 (0.20)
   * - Sensor output at vsense, fold released, mV (C)
     - 0.64 (0.21)
     - 0.64 (0.20)
     - 0.64 (0.21)
   * - Preamp alone, referred to its input, mV
     - 0.13
     - 0.13
     - 0.12
   * - At the StrongARM, referred to the comparator's input, fold asserted, mV (C)
     - 0.46 (0.14)
     - 0.47 (0.14)
     - 0.45 (0.14)
   * - At the StrongARM, referred to the comparator's input, fold released, mV (C)
     - 0.45 (0.14)
     - 0.45 (0.14)
     - 0.44 (0.14)

Run: ``make noise``, which is ``signoff sim records/kotis_records.toml noise_sensor noise_preamp --corner
tt,ss_cold,ff_hot --at temp=95``. The C figures divide by the sensor's slope from 90 to 100 C at the same corner
(3.24 to 3.34 mV/C with the fold asserted, 3.11 to 3.12 mV/C with it released).

The sensor's white noise at its output is 143 to 165 nV/rtHz. Its output noise over the band, 0.64 to 0.66 mV,
overstates what the comparator sees, because the preamp's own bandwidth filters the part above 10 MHz. The
figure that counts is the noise at the preamp's outputs divided by its low-frequency gain. It holds the sensor,
a 60 kohm rppd that stands for the ladder's source resistance, and the preamp. It comes to 0.44 to 0.47 mV rms,
about 0.23 LSB or 0.14 C rms in every segment and corner.

A trip point is therefore not a sharp edge. Within about ±0.4 C (3 sigma) of it, a flag can differ from one scan to
the next. The calibration search sees the same noise, so a search can end one code early or late when the sensor
lies within about 1.4 mV (3 sigma) of a code boundary, which moves every trip point by 0.65 C. Reading ``hot`` over
several scans at each code and taking the majority makes this rarer.

Changes from the published folded sensor
----------------------------------------

The technique is the folded temperature sensor of H. Lee, D. Shim, C. Rhee, M. Kim and S. Kim, "A Sub-1.0-V
On-Chip CMOS Thermometer With a Folded Temperature Sensor for Low-Power Mobile DRAM", IEEE Transactions on
Circuits and Systems II, 2016. Section II gives the divider of an NMOS in deep triode with a resistor and the
source-degenerated common-source stage, and the fold by switched resistors. Section III gives the thermometer
around it (ladder, selectors, comparator, fold controller and a one-point trim at 95 C). The port to SG13G2
changed the following.

.. list-table::
   :header-rows: 1
   :widths: 16 26 26 32

   * - Item
     - Published (Section, Table)
     - KOTIS
     - Why
   * - Resistors
     - n+ active resistors R_A, R_D and R_S (Section II.B) and R_FOLD (Section III)
     - rppd, 260 ohm/sq, tc1 170 ppm/K, in unit arrays with dummies
     - The kit's resistors are rsil, rppd and rhigh, all poly, and it has no n+ active resistor. rppd's
       170 ppm/K keeps the divider PTAT through M1 (a small alpha_R in equation (1)). rsil, at 7 ohm/sq, is too
       small for values near 100 kohm.
   * - Transistors
     - NMOS of a 29 nm DRAM process (Table II)
     - sg13_lv_nmos. M1 0.5/8.6 um in deep triode, M2 4.33/4 um.
     - SG13G2's low-voltage devices. Long channels give the lower threshold that a 1.0 V rail needs, and M1's
       length near M2's makes their thresholds track, which holds the 95 C level to a spread of 112 mV between
       ss_cold and ff_hot, inside the trim's range.
   * - Sensor rail
     - 0.8 V from an on-chip regulator fed by a 0.4 V bandgap of the DRAM (Section III)
     - a new 1.0 V reference rail, vref, supplied by the integrator. It also feeds the ladder string and the
       preamp's bias.
     - The triode resistance follows its gate drive and the output follows its rail, so neither may see the raw
       1.08 to 1.32 V supply. The ladder on the same rail makes the taps ratiometric. The sensor still follows
       vref more than the taps do (0.72 to 1.03 C per 1%).
   * - Fold point and range
     - fold below 35 C, -40 to 95 C, -3.1 and -2.1 mV/C at 0.8 V (Section III, Table II)
     - fold below 85 C, -20 to 110 C, -3.28 and -3.12 mV/C at tt (extracted)
     - The six thresholds sit at 60 to 110 C. Only R_FOLD is switched, as in the paper, and the slopes differ
       by 5.2% at tt.
   * - References and selection
     - seven levels from a ladder, 32:1 selectors, 4.5 mV steps (Section III, Table II)
     - 256 rppd taps at 2.0 mV, 16 by 16 transmission gates, one tap a slot chosen by the controller
     - A 2.0 mV pitch gives a trim step of 0.65 C against the specification's 1 C.
   * - Comparator
     - one comparator (Section III)
     - two resistively loaded preamp stages ahead of a StrongARM and an SR latch
     - The preamp's gain of at least 18.8 keeps the StrongARM's offset and kickback off the inputs.
   * - Trim
     - fuses shift the reference levels, one point at 95 C (Section III, Section IV)
     - ``trim`` and ``fold_trim`` pins found at 95 C through the IP's calibration mode
     - The second field takes out the process spread of the fold step, which would otherwise reach about 1.5 C
       in the low segment.
   * - Scan
     - 128 us every 8 ms (Section III)
     - 43 cycles at 16 MHz, 2.66 us, repeated while ``en`` is high
     - The specification's 3 us scan.

Figures
-------

The PNG figures in this document are generated and committed with their generator. ``make plots`` runs
``tools/plots.py``, which runs the sensor and trip benches at the three corners and the scan-waves bench at tt
and 95 C through ``signoff sim``, and writes ``kotis_transfer.png``, ``kotis_trip_error.png`` and
``kotis_scan.png``. It took 24 CPU minutes (17 minutes of wall time), 20 of them in the trip bench. The noise
and vref records and the scan-waves bench are in ``records/kotis_records.toml``, which includes the main
configuration and is not run by CI. ``make noise`` takes 15 CPU seconds and ``make vref`` 7.5 CPU minutes.

The sensor core's layout is shown below (``make picture``, from the GDS that ``make layout`` writes).

.. figure:: kotis_sensor_layout.png

   The drawn sensor core: R_A with R_FOLD (bottom left) and R_D with R_S (bottom right) as interdigitated unit
   arrays with dummies, M1 and M2 side by side between their dummies, and the fold switch, the enable header and
   the inverters on vref at the top.
