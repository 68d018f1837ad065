Design notes
============

Each entry is a failure met while designing, with its cause, the fix and the figure that showed it. A figure
names the run that made it. ``signoff sim`` runs are single benches at one corner on this machine; "scratch" marks
a deck written by hand for the question at hand and not kept.

Sensor
------

M2 starved in the first sizing
   The first hand sizing (R_A 200k, R_FOLD 80k, R_D 120k, R_S 56k, M1 0.5/12 um, M2 4/4 um) gave 1.5 mV/C in
   the low segment and 1.7 mV/C in the high one at tt (scratch sweep). The divider node sat at 0.21 to 0.36 V,
   so M2 ran in weak inversion with little voltage across R_S and the stage was not degenerated. We fitted the
   resistors and M1 to the plan's targets (3.2 mV/C in each segment, 0.53 V in the low segment at 95 C, a 100 mV
   fold step) with a Nelder-Mead search over ngspice sweeps, which placed the node near 0.39 V at 95 C.

Fold resistor on the wrong side of the bypass
   In the first fitting deck the bypass switch shorted the resistor that we had named R_A, so the fitted
   "R_FOLD" of 309k was the resistor that stays in circuit. We found it when we redrew the divider in unit
   resistors and swapped the unit counts (R_A 30 units, R_FOLD 6 units).

Headroom at the cold end against the window floor
   With M1 at 0.5/16 um the smallest local slope of the low segment fell to 2.20 mV/C at ss with wcs resistors,
   because R_D runs out of voltage at -20 C; at 0.5/17 um the ff, bcs level at 95 C fell to 0.447 V, 27 mV above
   the window floor before fold_trim. The first cut settled on 0.5/16.5 um (2.35 mV/C and 0.464 V, scratch sweeps
   at each crossing of process and resistor corner).

Slow fold steps
   The first cut's fold step took 385 ns to settle to 0.3 mV at ss, wcs and 85 C with the first preamp as its
   load, and 268 ns at 95 C with a 40 fF load, against 234 ns (scratch fold-step decks). M2's gate (6.5/6 um,
   39 um2) sat behind R_A parallel to M1, about 120 kohm, and took 245 ns alone. Halving the divider's impedance
   (units 1 um wide, M1 twice as wide) gave 230 ns at 110 C, still too close. M1 was then shortened to
   0.5/8.2 um, nearer M2's length, which also narrowed the level spread at 95 C between ss, wcs and ff, bcs from
   124 to 103 mV, and M2 shrank to 4.33/4 um (17 um2) with M1 at 0.5/8.6 um to keep the level. That settled in
   189 ns at ss, wcs and 110 C with a 50 fF load, and the smallest local slope at ss, wcs became 2.34 mV/C with
   the ff, bcs level at 0.466 V (scratch sweeps over seven crossings of process and resistor corner). The bypass
   switch doubled to 40/0.5 um, 0.13% of R_A at ss, -20 C. The divider draws 5.6 uA at tt, 95 C (3.8 uA before).
   In the monitor the fold step settles in 160 ns at tt and 110 C and 221 ns at ss_cold, -20 C (ladder bench with
   the extracted sensor, clean-clone sign-off run of commit 7394ba7).

Analog configuration without the preamp
   The sensor deck of the first cut held the preamp and two kit inverters, which the drawn core's configuration
   cannot simulate, and which made the main configuration read its sensor rows as schematic. The deck now drives
   en and fold through resistors, since they are static in a sweep, and loads vsense with the preamp's input
   capacitance (47 fF); its input is a gate and draws no current. Both configurations read the extraction.

Layout
------

Gate contacts and grid
   The first drawing broke Cnt.g 23 times, because the poly pad for a gate contact was drawn from the wrong end of
   the finger, and cont_drw_Offgrid 192 times, because evenly spaced gate contacts fell off the 5 nm grid. The pad
   now runs from the finger's end to 0.15 um past the contact, and pad centres snap to 5 nm. A 0.3 um square
   Metal2 pad in a via stack broke M2.d (0.09 um2 against 0.144 um2) and is now 0.3 by 0.5 um
   (``signoff run signoff/kotis_sensor.toml``).

Ladder
------

Slow settling with wide switches
   With two parallel transmission gates of W = 1 um per tap the column bus carried so much junction capacitance
   that a tap did not settle within its slot (scratch ladder deck, tt). One gate of W = 0.3 um per tap serves.

Tempco of the string ends
   A top and bottom resistor of another geometry than the units gave the ends another temperature coefficient,
   which moved the taps with temperature. Both are strings of the same rppd unit, so the string divides alike at
   every temperature (pitch 1.9996 mV at tt, ladder bench).

Ladder settled against the wrong load
   The first ladder bench loaded vtap with 20 fF, while the first preamp had 125 fF at its input. With the
   preamp as its load a tap took 222 ns at tt, 333 ns at ss_cold and 190 ns at ff_hot, over the 187 ns that a
   four-cycle slot left. Every slot got a fifth cycle, the preamp's input fell to 47 fF, and the ladder bench now
   runs the whole analog path through a scan's own steps (40 mV in a plain slot, 70 mV in a fold slot) from
   power-down: 109 ns plain and 121 ns fold at ss_cold, 124 and 157 ns at ss and 110 C (ladder bench, clean-clone
   sign-off run of commit 7394ba7).

Static sweep of the string
   The first static trip deck, the sensor and the ladder swept in temperature with every switch open, took 5.5
   CPU minutes a sample: the default solver found singular matrices on the string and stepped gmin. With KLU it
   takes 7 s.

Fold step under its wire load
   vsense carried no wire load in the whole-circuit netlist while vtap had 20 fF. With 50 fF on vsense the fold
   step took 258 ns at ss_cold and -20 C against the 234 ns of a six-cycle fold slot (R5.1). Every net between the
   blocks of the analog path now carries its estimated wire load, and a fold slot has seven cycles, so its strobe
   comes six periods after the fold moves (281 ns of budget, 43 cycles from en to valid). The fold step settles in
   275.6 ns at ss_cold and -20 C and 238.6 ns at ss_cold and 110 C, and the plain slots in at most 136.9 ns against
   187 (``signoff sim signoff/kotis.toml ladder`` at each corner, before the comparator's holds). The margin at
   ss_cold and -20 C is 5.4 ns.

Row buses and vtap while disabled
   With every select off while ``pwr_en`` was low, the sixteen row buses and vtap were held by leakage alone, and
   vtap started the first slot from 0.78 V at tt (R5.3). Minimum PMOS gated by en now hold each bus and vtap at
   vref while disabled. Enabled, their gates sit at vdd, 80 mV or more above vref, so they stay off. The ladder's
   settle times at tt moved by at most 0.6 ns.

Comparator
----------

Decision memory in the first latch
   The first latch behind the StrongARM was a NAND pair driven straight from the StrongARM's outputs. Its load
   differed with the state that it held, so the offset moved by 1.9 mV with the previous decision (scratch
   comparator deck, tt). The StrongARM's outputs now drive two inverters of equal load, and a NOR latch holds
   the result.

Preamp gain at the top of the window
   The first cut's single resistively loaded pair (32/1 um, 130k loads) kept a gain near 7.6 at tt but fell to 1.9
   at 0.75 V on ff, 110 C, 1.08 V, where its 0.39 V load drop left the pair and its tail too little headroom, and a
   sample's offset moved by 3 mV between 0.60 and 0.71 V. The preamp is now two resistively loaded stages with
   about 0.3 V across each load, biased from one rppd into a diode so that each drop is a ratio of rppd values:
   gain 29.5 at tt and 18.8 at ff_hot with 1.08 V over 0.42 to 0.75 V, and a sample's offset moves by at most 0.19
   mV between 0.60 and 0.71 V (comparator bench; scratch, 30 samples).

StrongARM kickback
   The first cut's StrongARM kicked both inputs by 35 to 46 mV at each strobe, pre_p overshot to 1.38 V on
   1.2 V, and 1.8 to 2.4 mV was left on the inputs 31 ns after the strobe fell. Behind the second stage the kick
   lands one stage away from the inputs. With the first StrongARM pair (4/0.5 um) its channel charge still drove
   pre_p to 1.76 V on the 1.32 V rail at ff_hot. A 2/0.25 um pair leaves 18 to 26 uV and pre_p at most 1.17 V
   (comparator bench, every corner).

Preamp current over budget
   The first two-stage sizing, with tails of four and three diode units, drew 13.0 uA at tt against 10 uA. Tails
   of three and two units give 8.6 uA (comparator bench, tt).

StrongARM offset larger than budgeted
   Driven at 1.0 V common mode the StrongARM alone has 16 to 18 mV of offset sigma, not the 8 mV of the budget,
   and it hardly depends on its pair. The second stage's gain was raised instead (loads 206k, pair 8 um2), which
   brought the offset of 120 samples from 1.89 to 1.77 mV (scratch offset decks, tt).

Offset figure and the draw order
   The 30-sample offset sigma moves by about 13% whenever the netlist's draw order changes: one sizing read
   1.71 mV, and 2.08 mV once a resistor was added to the bench. Over 120 seeds the design gives 1.77 mV, and the
   30 samples of the row give 1.93 mV (``signoff sim signoff/kotis.toml offset --corner tt --samples 30``).

Gain from two copies
   The comparator bench first took the gain from two copies of the comparator. Each copy draws its own
   mismatch, so a sample read 14.7 where its gain was 24.4. The bench sweeps the difference on one copy.

Long offset runs
   A single slow differential ramp with a strobe every cycle took several CPU minutes a sample. The offset bench
   runs a coarse ramp to find the flip and a fine ramp around it.

Kick residue under a scan's overdrive
   Driven as a scan drives them, with the preamp saturated, the tap behind the ladder and vsense behind R_D, 0.17
   to 0.24 mV of kick was left 31 ns after the strobe at every corner, against 0.1 mV, and pre_p reached 1.55 V on
   1.32 V at ff_hot (R5.2). The old bench held the inputs 1 mV apart behind ideal sources, so its preamp stayed
   linear and showed 0.026 mV. The StrongARM pair's channel charge at each strobe edge went back through the
   saturated preamp to its inputs. A dummy on each StrongARM input, a 2/0.25 um copy of the input device with its
   source and drain on clk, carries the opposite charge. The residue is now 0.006 to 0.029 mV, with the gain,
   the decision time and the offset as before (comparator and offset benches, every corner).

Comparator state while disabled
   While ``pwr_en`` was low, leakage alone set the preamp tails and the StrongARM's common node, and the latch had
   both inputs high and no state to prefer, so the comparator's own operating point came out with ``hot`` and
   ``hot_n`` both at 0.61 V (R5.3). PMOS from vdd gated by en now hold tail1, tail2 and common at vdd (kit
   minimum), and a 1.5/0.13 um PMOS pulls the latch's q_n high, so ``hot`` is low while disabled. A loop-gain sweep
   of the latch at the three corners set that width: 0.8 um leaves it bistable, 1.0 um just resolves it and 1.5 um
   brings q_n to 0.85 V or more against the fully-on pull-down. The comparator alone now converges directly in 12
   iterations. The decision time at tt rose from 0.418 to 0.425 ns.

Controller
----------

No failures were met in the controller's RTL. Its gate netlist run in Icarus gives the RTL's taps at every trim
code and the same slot timing (``tests/test_cosim.py``). The logic bench found no bug in it either. Of 20 slips
made by hand in copies of the RTL it caught 19, each with thousands of failed checks. The one it missed clamps the
tap sum above 254 instead of 255, which gives the same tap.

Array element as a task output
   In Icarus 13, ``trip_point(..., trips[slot_flag(slot)])`` left four of the six trip points at 0 C and printed
   "Internal error: val.size()=1, expecting >= 32", which gave 2,235 false failures. The task now writes a local
   variable, which is then copied into the array.

``$isunknown`` on a concatenation
   ``$isunknown({hot, flag})`` returned true for known values in Icarus 13 (300,763 false failures). Each signal
   now gets its own ``$isunknown``.

Reset never applied
   With ``rst_n`` initialised to 0 at time 0 there is no falling edge, so the asynchronous reset never ran and the
   flags stayed unknown (2,398 failures). The benches start ``rst_n`` high and drop it at 1 ns.

Cost of the per-cycle checks
   The first logic bench took 9.4 CPU s, 7 s of it in 2.4 million per-cycle comparisons. Merged comparisons, one
   comparison per select bus and a new trim pair at every slot brought it to 2.6 s, with every trim pair still
   covered.

Strobe pulse at a mid-cycle reset
   When ``rst_n`` falls while ``strobe`` is high, the pulse runs to the end of the half period, because the clock
   gate's latch has no reset. The flip-flops it clocks are held in reset, so no flag or ``hot`` moves. The reset
   benches assert ``rst_n`` in the low clock phase only.

Flow
----

The controller goes through the kit's stock OpenROAD flow by ``flow/flow.sh`` (``make flow``, part of ``make
all``), single-threaded, and the flow bench times the routed layout one Liberty corner at a time with a 5% derate.

Clock period for synthesis
   The flow reads the period for synthesis only from a literal ``set clk_period`` line of the SDC, and a variable
   there gave 0. The SDC now sets ``clk_period 62.5``.

Fast adders
   The flow maps adders to a Kogge-Stone form by default. ``SYNTH_OPERATIONS_ARGS = -flatten`` replaces it with a
   ripple adder, which is ample at 16 MHz: 278 cells after synthesis against 310. ``-noabc`` gave 317 and 330
   cells, so it is not used.

Port order of the routed netlist
   The routed netlist lists the scalar ports, then the supplies, then the buses, unlike the RTL. The controller's
   instance in ``spice/kotis.spice`` follows the routed order, and a test compares it with the built netlist.

Yosys ``write_spice``
   It writes the top module without ``.SUBCKT``, so the script clears the top attribute first. It would also turn
   an ``assign`` into a 0 V source, so the script fails if one appears. Each kit cell is a black box with the pin
   order of its SPICE subcircuit, which replaces the hand-written netlist writer of the second cut.

Clock-tree buffers
   The flow's default clock buffers (buf_4) raised the supply current at tt to 29.78 uA. With ``sg13g2_buf_1``
   alone the tree meets the fanout limit and the current fell to 27.23 uA, with no routing violation.

Port buffers
   The routed netlist first held 365 cells, 59 of them port buffers, against 278 after synthesis. The controller
   alone in transistors then drew 10.7 uA over 3 us in 2,714 CPU s, against 7.0 uA in 1,625 CPU s for the
   synthesised netlist, and the power bench took 1,143 CPU s a corner against about 720. Every port of the
   controller connects to a kit buffer or inverter beside it, so ``DONT_BUFFER_PORTS`` is set. The routed netlist
   has 319 cells, with setup slack 3.19 ns and hold slack 0.102 ns and no routing violation (``signoff sim
   signoff/kotis.toml flow``).

Hold margin
   ``HOLD_SLACK_MARGIN = 0.1`` leaves about 0.1 ns of hold slack at the fast corner when the layout is timed one
   corner at a time, as the bench does.

Model
-----

Parabola over the whole low segment
   A parabola fitted to the low segment from -20 to 100 C left 3.2 mV (0.95 C) of residue at tt and 4.8 mV
   (1.43 C) at ss_cold, against 0.5 C for the whole agreement. A cubic left 0.13 to 0.24 C. The sensor's curvature
   is not one parabola across 120 C, so each segment is fitted over the thresholds and the calibration point that it
   serves, with margin: the low one from 50 to 100 C, the high one from 80 to 120 C. The residue fell to 0.030 to
   0.044 C (low) and 0.010 to 0.019 C (high) at the three corners (fits to the sensor sweeps of the drawn core's
   configuration). Below 50 C the model leaves the transistors, where no low tap is compared.

Agreement
   ``signoff sim signoff/kotis.toml model --corner tt``: the transistors trip at 60.177, 70.222, 80.317, 89.953,
   99.559 and 109.840 C at trim 65 and fold_trim 0, and the model at 60.232, 70.283, 80.401, 90.021, 99.641 and
   109.944 C at the same codes, so ``model_error_c`` is 0.104 C. The model is hotter by 0.06 to 0.10 C at every
   threshold. Half of that is the transistors' bisection, which stops at 0.2 C and returns the midpoint; the rest
   is settling and the comparator's kickback residue, which the static model leaves out. The model's own trim
   search lands on the same codes. The bench used 356 CPU s, all but a few of them in the transistor trim search
   and bisections.

Records
   ``make model-records`` runs ``records/model_records.py`` at each corner through ``records/kotis_records.toml``. It fits the model at that corner,
   searches the trim on the transistors, and then runs the model through the full transfer (-20 to 120 C in
   0.1 C steps), every trim and fold_trim code, and vref moved by 2% with the codes held. These results are from
   that target, run once:

   .. list-table::
      :header-rows: 1

      * - Record
        - tt
        - ss_cold
        - ff_hot
      * - trim, fold_trim (transistors, 95 C)
        - 65, 0
        - 92, 0
        - 35, 1
      * - Flags that disagree with the temperature, 1,401 points
        - 0
        - 0
        - 0
      * - Largest trip error (C)
        - 0.40
        - 0.39
        - 0.62
      * - Largest shift for one LSB of trim, any code (C)
        - 0.656
        - 0.646
        - 0.659
      * - Largest shift for one LSB of fold_trim, any code (C)
        - 0.600
        - 0.594
        - 0.609
      * - Trip points move one way with each code
        - yes
        - yes
        - yes
      * - Trip shift per 1% of vref, 60 to 110 C (C)
        - 0.61 to 1.03
        - 0.74 to 1.11
        - 0.52 to 0.98

   Every flag rose once, within 0.6 C of its threshold. The model has no supply, so its trip errors leave out the
   comparator's move with vdd.

Fold step against fold_trim
   The calibration taps are 50 taps apart, so fold_trim absorbs a fold step at 95 C between 86 and 116 mV. The
   sensor bench prints the step (99 to 100 mV at the three corners), and the row ``fold_step_range`` holds it to 88
   to 114 mV. The planted fault ``tests/faults/short_fold_resistor.patch`` draws R_FOLD with four units instead of
   six. The step falls to 62.3 mV at tt and the row fails (``signoff sim signoff/kotis.toml sensor --corner tt`` on
   a patched copy).

Simulation
----------

Time step too small inside the bench's buffers
   PWL and pulse sources straight on a kit buffer's gate stopped whole-circuit runs with a time step too small
   inside the buffer, at random points of the scan (9 of 18 runs in the first sign-off run). A step ceiling, a
   stronger buffer, ``itl4`` and tighter tolerances all failed the same way. Each source now drives its buffer
   through 1 kohm and 100 fF, a source impedance and a short wire, and the offset and comparator decks do the same
   with an rppd. The rails sit behind 2 ohm and 50 pF (vref) and 1 ohm and 200 pF (vdd).

Operating points without a pivot
   Some operating points of the static path took 30 s to 7.5 minutes, because the default sparse solver found no
   pivot and stepped gmin. The static and replay decks use KLU.

Whole-circuit runs over 5 CPU minutes
   A scan with the controller as 2,372 transistors took 520 to 680 CPU seconds (first clean-clone sign-off run).
   Looser tolerances, other integration methods and larger step ceilings either ran longer or stopped with a time
   step too small. The scan bench now co-simulates the controller's gate netlist in Icarus through d_cosim, with
   its outputs bridged into kit buffers. The first, timed before the benches were rebuilt around it, took 118 CPU s
   at ss_cold and -20 C (scan bench). Runs take 118 to 205 CPU s in single-bench runs and 151 to 228 s in the
   clean-clone sign-off run. The power bench keeps one run per corner with the controller in transistors (586 to
   735 CPU s).

Kit cells by glob
   A glob such as ``sg13g2_*`` in a bench's cell list passes ``signoff validate``, but a run stops because no
   subcircuit has that name. The synthesised controller is a cell of its own, so signoff adds every kit cell
   that it uses, and each bench lists only the few kit cells of its drivers.

Icarus ports are 32-bit words
   The Icarus shim of d_cosim packs each port into one 32-bit word, so one 43-bit output vector would be garbled.
   The controller keeps its own ports, none wider than 16 bits, and ``kotis.cosim.ports`` refuses a wider one.

CPU time and load
   The same co-simulated deck at tt and 95 C took 124.8 CPU s alone and 198 s beside three other simulations.
   Cost figures below come from one sign-off run and carry its load.

Trip bench over its budget
   The first trip bench bisected each threshold again at the neighbouring codes, 91 runs and 21 CPU minutes at tt
   with a 0.1 C resolution. One LSB moves a tap by one pitch and leaves the slot's dynamics alone, so the trim step
   is taken from operating points of the static path at both codes, estimated at the same two temperatures. The
   bench made 54 runs in 461 CPU s at tt (``signoff sim signoff/kotis.toml trip --corner tt``).

Bracketed names in ngspice control blocks
   In a ``.control`` block ngspice reads ``flag[5]`` as an index into a vector, so the benches give their own nets
   plain names (``flag5``) and keep brackets only inside the IP.

Operating points that still step gmin
   Every whole-circuit, replay and static operating point reports a singular matrix and completes by dynamic gmin
   stepping (R5.3). Three repairs were measured on op-only copies of the scan and power decks at the three
   corners, and none removed the stepping.

   - Holding the ladder's row buses and vtap at vref while disabled moved the reported node and left the scan op
     at 84 iterations (85 before).
   - Holding the comparator's tails, common node and latch left the scan op at 68 to 75 iterations and the power
     op at 199 to 362, each still with gmin stepping. The static and replay decks, which run enabled, step gmin as
     well, so the disabled state is not the cause.
   - A 1e12 or 1e14 ohm shunt on every node (``rshunt``, a diagnosis only) removed the singular-matrix report from
     the scan op but not the stepping.

   The reported node moves between string nodes of the ladder, sensor rppd nodes and the stack nodes of the
   routed controller's NOR4 cells, so it shows where Newton's start from 0 V fails rather than a node that floats.
   The stepping costs about 2 CPU s of a scan and 7 s of a power run.

   In the trip bench at tt and ss_cold (``signoff sim signoff/kotis.toml trip``, 0c181aa) all 90 operating points
   completed by dynamic gmin stepping. 69 first printed the singular-matrix warning, naming 35 different nodes,
   and 21 printed none. Replays that differ only in their .temp line, 0.2 C apart, named ``bottom9`` and
   ``bottom28`` of the ladder's string, or ``bottom31`` and ``bottom2``. Other decks named the noise node of a PSP
   device (``xs144.xm1.nsg13_lv_nmos#NOI``) or nodes of the drawn sensor's rppd. A floating net would be named
   every time, so the warning marks where Newton's first step from 0 V fails inside the models and the long
   resistor strings, not a net without a DC path. The disabled state is defined (R5.3), and the stepping is
   left as it is.

Power run at the edge of its step control
   With the controller in transistors the step follows the truncation error, and nearly every looser setting
   stopped with a time step too small (scratch copies of the power deck at ss_cold). trtol 7 stopped at 20 ns,
   the first clock edge, and did so with the analog path removed, with vref behind 0.01 ohm, with the default
   sparse solver, with ``newtrunc`` and with a 1e9 ohm shunt. trtol 3, chgtol 1e-13, a 10 ns ceiling and reltol
   2e-3 each stopped within the first microsecond, with or without the trapezoidal rule. Besides the deck as it
   was (gear, trtol 1, 2 ns ceiling) and itl4 25, which changed no point, only the trapezoidal rule with trtol 1
   and a ceiling of 2 or 5 ns ran through. Each whole-circuit configuration is therefore run at every corner
   before it is kept.

   With the fourth cut's netlist (wire loads, the ladder's and the comparator's holds, seven-cycle fold slots)
   the trapezoidal rule with a 5 ns ceiling stopped so at tt (83 ns) and ff_hot (20 ns), and the deck as it was
   at ff_hot (520 ns). The power run now uses the header's own tolerances (reltol 1e-4, trtol 7), which ran
   through at every corner in 1,478, 1,513 and 1,304 CPU s (tt, ss_cold, ff_hot, scratch copies of the power
   bench's decks). On the third cut's netlist they had stopped in the operating point. A current tolerance of
   100 pA (``abstol``) on the old settings also ran through at tt and ff_hot, in 1,219 and 1,204 s with the supply
   current at tt unchanged at 28.919 uA, but was not run at ss_cold in time, so it was not kept.

Static trip points against the replays
--------------------------------------

The mismatch row decides each code and trip point from static levels of the sensor and the string. On the
nominal sample at tt the static trip points (60.189, 70.228, 80.318, 89.970, 99.574 and 109.860 C, trim 65,
fold_trim 0, ``signoff sim signoff/kotis.toml static_trip --corner tt --samples 0``) lie within 0.02 C of the
replayed ones (60.177, 70.222, 80.317, 89.953, 99.559 and 109.840 C at the same codes, trip bench at tt), well
inside the 0.2 C that allows them to stand in. The comparator's offset is not in the static path; it is held by
``offset_sigma``, and the 95 C trim takes it out with the sensor's own.

Power sequencing
----------------

The power-up bench holds the analog path with vref at 1.0 V and every logic input low. One copy has vdd held at
0 V, the other leaves vdd floating on 1 Mohm, as an off rail that is not clamped. Every PMOS on the vref side has
its well on vref, so no switch junction can forward-bias from a tap when vdd is off.

.. list-table::
   :header-rows: 1

   * - Corner
     - vref current, vdd at 0 V
     - Current into vdd
     - Floating vdd
   * - tt (27 C)
     - 6.8 nA
     - 3.1 nA
     - 2.95 mV
   * - ss_cold (-20 C)
     - 1.1 nA
     - 0.56 nA
     - 0.56 mV
   * - ff_hot (110 C)
     - 162 nA
     - 16.6 nA
     - 4.94 mV

Figures are from ``signoff sim signoff/kotis.toml powerup`` at each corner, with the drawn sensor's extraction and
the rest on the schematic. The currents are leakage. A floating vdd rises by less than 5 mV, so the logic rail is
not back-powered. With the planted fault (the column switches' wells on vdd, ``tests/faults/tgate_well_on_vdd.patch``)
the same runs read 280 to 488 mV.

Crossings
---------

``make crossings`` runs the sensor, transmission-gate, ladder, comparator and power-up benches at the crossings
that CI does not run, through ``crossings/kotis_crossings.toml``, which adds these corners to the main
configuration.

Every row met at every crossing. The sensor rows read the drawn core's extraction, the rest the schematic. The
corners are ff_hot_low (ff, 1.08 V, 110 C, bcs passives), tt_wcs and tt_bcs (tt, 1.2 V, 27 C), ss_bcs (ss,
1.08 V, -20 C) and ff_wcs (ff, 1.32 V, 110 C); ss_cold is CI's own slow and cold corner, run again here.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - tt_wcs
     - tt_bcs
     - ss_bcs
     - ff_wcs
   * - Sensitivity, low segment (mV/C)
     - at least 2.0
     - 3.19
     - 3.32
     - 3.14
     - 3.4
     - 3.48
     - 3.1
   * - Sensitivity, high segment (mV/C)
     - at least 2.0
     - 3.12
     - 3.1
     - 3.07
     - 3.15
     - 3.19
     - 3.02
   * - Smallest local slope, low (mV/C)
     - at least 2.0
     - 2.34
     - 3.04
     - 2.47
     - 3.06
     - 3.1
     - 2.58
   * - Slope difference (%)
     - at most 15 (tt)
     - 2.32
     - 7.11
     - 2.47
     - 8.04
     - 9.21
     - 2.63
   * - Switch on-resistance (kohm)
     - at most 100
     - 79.6
     - 30.8
     - 31.3
     - 31.3
     - 79.6
     - 20.3
   * - vtap settling, plain slot (ns)
     - at most 187
     - 109
     - 91
     - 95
     - 83
     - 91
     - 113
   * - vtap settling, fold slot (ns)
     - at most 234
     - 121
     - 122
     - 108
     - 104
     - 106
     - 132
   * - vsense settling, plain slot (ns)
     - at most 187
     - 17
     - 99
     - 24
     - 56
     - 12
     - 119
   * - vsense settling, fold slot, corner and 110 C (ns)
     - at most 234
     - 221
     - 135
     - 166
     - 140
     - 156
     - 172
   * - First slot from power-down (ns)
     - at most 609
     - 320
     - 202
     - 207
     - 182
     - 213
     - 255
   * - Preamp gain, smallest
     - at least 8
     - 35.1
     - 18.8
     - 30.9
     - 28
     - 31.6
     - 23.2
   * - Preamp gain at vdd 1.08 V
     - at least 8
     - 35.1
     - 18.8
     - 29.1
     - 26.4
     - 31.6
     - 20.6
   * - Kick residue (mV)
     - at most 0.1
     - 0.0183
     - 0.0213
     - 0.0263
     - 0.0166
     - 0.0113
     - 0.0392
   * - Floating vdd, vref up (mV)
     - at most 100
     - 0.557
     - 4.94
     - 2.95
     - 2.95
     - 0.557
     - 4.91

At ss_cold and 110 C the fold step settles in 167 ns and at -20 C in 221 ns, the slowest of all, with vsense near
the top of its range where M2 carries little current.

Datasheet records
-----------------

``KLU`` and ``.noise``
   With ``.option klu`` ngspice stops with "Noise simulation is not (yet) supported with 'option KLU'". The noise
   decks set ``.option sparse``. One rppd unit then shows 7.3666 nV/rtHz against 7.3666 nV/rtHz from 4kTR
   (``make noise``).

AC source on vref
   The first sensor noise deck put ``ac 1`` on the vref source, which also drove the preamp's bias, and the
   preamp's gain read 3.28 instead of 21.8. Only the tap source carries ``ac`` now.

Noise at vsense overstates
   Integrated to 10 GHz the noise at vsense is 0.72 mV, because its density falls slowly above 10 MHz (24 nV/rtHz
   at 100 MHz). The preamp filters that part, so the datasheet's figure is the noise at the preamp's outputs
   referred to its input, 0.44 to 0.47 mV, which moves by less than 0.2% between 100 MHz and 10 GHz.

Plot names in ngspice
   ``setplot noise1`` failed after an ``op``, because plot numbers are shared across analysis types and the
   spectrum landed in ``noise2``. The decks use ``setplot previous``.

Plot size
   matplotlib wrote 45 to 69 kB a figure. A 64-colour palette brings them to 11 to 16 kB with no visible change.

Sign-off cost
-------------

The clean-clone run of ``.ci/run`` on commit 29f9131 took 40.7 minutes on 8 cores and 178.7 CPU minutes
(user and system time of the whole run, ``/usr/bin/time``), against the budget of 180. Each bench's share comes
from the CPU seconds that the command benches print; the decks print none, so their share is the remainder of the
total. Runs went eight at a time, which makes each slower than alone, and one power run outside CI shared the
machine for the first 25 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Each run
   * - scan: whole circuit, routed controller co-simulated (4 temperatures at each corner, 5 more at tt)
     - 17
     - 49.0
     - 144 to 191 s
   * - scan: trim searches by slot replay
     - 17
     - 18.0
     - 57 to 72 s
   * - power: whole circuit, routed controller in transistors
     - 3
     - 59.6
     - 1,174 to 1,223 s
   * - power: trim searches
     - 3
     - 3.0
     - 59 to 61 s
   * - trip: trim search, six bisections, trim steps from operating points
     - 3
     - 21.6
     - 423 to 443 s
   * - ladder: the analog path through a scan's steps, -20 and 110 C at each corner
     - 6
     - 8.6
     - 78 to 90 s
   * - model: block fits, transistor trim search and six bisections at tt, the model in Icarus
     - 1
     - 6.2
     - 375 s
   * - the decks (sensor, comparator, tgate, powerup, offset and static trip with 30 samples each), the logic
       and flow benches, the drawn core's configuration, the four planted faults, the build with the flow
       (100 s) and the tests
     -
     - 12.7
     - the remainder
   * - total
     -
     - 178.7
     -

178.7 CPU minutes over two cores is about 89 minutes of wall time, inside CI's two hours. The run was not tried
on a 2-core machine. The margin to the budget is 1.3 minutes. The power bench is the largest item: with the routed
controller each of its runs takes 1,174 to 1,223 CPU s, against 703 to 735 s with the synthesised netlist of the
second cut, because the clock tree's 16 buffers switch every cycle and the netlist has 319 cells against 242.

Routed controller in the power bench
   The routed netlist raised the supply current at tt from 23.95 to 28.79 uA at 27 C and from 25.0 to 29.91 uA at
   95 C (``signoff sim signoff/kotis.toml power --corner tt --at temp=95``), against the 40 uA limit. The clock
   tree toggles every cycle, and the second cut's netlist had no tree. The current budget booked 7 uA for the
   logic. Run alone over 3 us, the routed controller with its port buffers still in drew 10.7 uA against 7.0 uA
   for the synthesised netlist (a scratch run of the controller alone, outside CI).

Sign-off cost of the fourth cut
-------------------------------

The third cut signed off in 170.5 CPU minutes and 37.2 minutes on 8 cores (clean clone of 60012f2). The fourth
cut's targets are 90 CPU minutes for ``signoff/kotis.toml``, 20 minutes for the whole ``.ci/run`` on 8 cores and
no simulation over 10 CPU minutes, with the same corners, temperatures, samples, rows and faults. We measured
first and chose the levers from the figures.

Timeline before the changes
   A clean clone of a08b476 was run as CI runs it, and every process under it was sampled every 2 s (start, end
   and CPU time of each simulation). The machine was shared: three design tasks and the profile runs below ran
   beside it at nice 19, with their scheduler group at nice 19 as well, so that they took idle cycles only. The
   sign-off's own runs took 10 to 25% more CPU time than in the 60012f2 run (scans 187 to 262 s against 147 to
   190 s), so the CPU figures of this run are high, but the order of events is the sign-off's own.

   .. list-table::
      :header-rows: 1

      * - Runs (minutes from the start)
        - Start
        - End
        - CPU minutes
      * - build (netlists, ladder, flow, layout) and the 247 unit tests
        - 0
        - 2.4
        - 1.8
      * - trip, three corners
        - 2.4
        - 12.1 to 12.5
        - 22.2
      * - scan, first eight (tt at -20, 75, 95 and 110 C, ss_cold at -20 C, then ss_cold and ff_hot)
        - 2.4 to 8.2
        - 7.6 to 14.4
        - 42.4
      * - scan, last nine (ff_hot at 95 and 110 C, the five extra tt temperatures)
        - 12.2 to 14.6
        - 19.1 to 20.5
        - 42.8
      * - power, tt
        - 12.7
        - 39.4
        - 24.6, stopped by the bench's 25-minute limit
      * - offset and static trip, 30 samples each, flow and logic benches
        - 19.1
        - 19.9
        - 5.6
      * - model, tt
        - 19.9
        - 28.8
        - 7.4
      * - ladder, six runs
        - 19.9
        - 22.5
        - 9.7
      * - powerup and comparator
        - 21.9
        - 23.5
        - 0.5
      * - power, ss_cold and ff_hot
        - 23.5
        - 47.3 and 47.9
        - 47.8
      * - the three planted faults, then ``signoff/kotis_sensor.toml``
        - 48.0
        - 48.4
        - 0.7

   The whole run took 48.4 minutes and 204 CPU minutes. The mean number of busy simulations in each five minutes
   was 4.8, 7.8, 7.8, 7.9, 6.5, 3.7, 3.0, 2.9, 2.0 and 1.8.

   - The power runs at ss_cold and ff_hot, which only project rows need, started at 23.5 minutes, after every
     run of the locked rows and when every scan had ended. The run at tt, which ``supply_current`` needs,
     started at 12.7 minutes.
   - From 28.8 minutes only the three power runs are left, and from 39.4 minutes two, each alone on a core. The
     power runs end last and set the length of the run. Each is over the 10-minute target by itself.
   - The power run at tt was stopped by the bench's 25-minute wall limit, so ``supply_current`` gave no value
     and this run failed. Its CPU time under load had reached 24.6 minutes, against 19.4 in the 60012f2 run.
   - The faults check also failed: the fold-resistor patch no longer applied after M1's comment changed
     (fixed in 38efe08).

Profile of the whole-circuit runs
   Copies of the scan deck at ss_cold and -20 C and of the power deck at ss_cold, taken from that run's folders,
   were run alone with ``rusage all``. Each variant changes one line of the copy (scratch runs in
   ``/tmp/prof``). Tran iterations are the best measure of the cost, because the CPU time of each run moved
   with the load of the machine (about 9.7 ms an iteration for the scan and 26 ms for the power run).

   .. list-table::
      :header-rows: 1

      * - Deck, variant
        - Time points (rejected)
        - Tran iterations
        - CPU s
        - Figures
      * - scan, as run (gear, trtol 1, step ceiling 2 ns)
        - 6,442 (1,244)
        - 21,827
        - 212
        - all flags clear, 2.5337 us, 15.364 uA
      * - scan, strobe held low
        - 6,129 (1,122)
        - 19,968
        - 193
        - 15.256 uA
      * - scan, trtol 7
        - 6,442 (1,244)
        - 21,827
        - 215
        - unchanged
      * - scan, itl4 25
        - 6,442 (1,244)
        - 21,827
        - 182
        - unchanged
      * - scan, step ceiling 5 ns
        - 5,770 (1,251)
        - 20,429
        - 200
        - 15.365 uA
      * - scan, trapezoidal
        - 4,757 (687)
        - 17,188
        - 145
        - 15.379 uA
      * - scan, trapezoidal, ceiling 5 ns
        - 4,034 (727)
        - 15,697
        - 151
        - 15.377 uA
      * - scan, trapezoidal, ceiling 10 ns
        - 3,801 (740)
        - 15,395
        - 145
        - 15.379 uA
      * - scan, trapezoidal, trtol 7
        - 4,757 (687)
        - 17,188
        - 158
        - 15.379 uA
      * - power, as run
        - 13,531 (3,302)
        - 52,340
        - 1,343
        - all flags clear, 2.5337 us
      * - power, strobe held low
        - 13,512 (3,290)
        - 52,327
        - 1,341
        -
      * - power, trtol 7
        - stopped at 20 ns
        -
        -
        - time step too small at vref
      * - power, step ceiling 10 ns
        - stopped at 1.957 us
        -
        - 973
        - time step too small at vref
      * - power, trapezoidal, trtol 7
        - stopped at 645 ns
        -
        - 158
        - time step too small at vref

   - In both decks about 83 to 89% of the CPU time is spent loading the devices (ngspice's load time), so the
     cost follows the number of Newton iterations. The matrix has 6,776 equations in the scan and 14,805 in the
     power run.
   - The operating point is small: 85 iterations and about 2 CPU s in the scan, 339 iterations and about 7 s in
     the power run. Both hit a singular matrix and step gmin (R5.3).
   - The scan's time step does not follow the truncation error: trtol 1 and 7 and itl4 10 and 25 give the same
     points to the last one. It follows the breakpoints of the clock and the bridges and the 2 ns ceiling. Of
     5,198 accepted points, 2,627 lie in the 3.1 ns after a clock edge and 1,086 are steps at the ceiling.
   - The power run has twice the points of the scan, and 7,879 of its 10,229 accepted points lie in the 3.1 ns
     after a clock edge (8,350 steps under 100 ps). The controller's own switching sets its step, and the
     comparator's does not (strobe held low: no change). Its truncation error does matter: a larger trtol or
     step ceiling stops it with a time step too small.
   - Holding the strobe low saves 8.5% of the scan's iterations. The comparator's kick and the decision flip-flop
     are a small part of it. The trapezoidal rule saves 21%, and with a 5 ns ceiling 28%, with every figure
     within 0.015 uA.

Levers
   Each lever was measured on one bench at one corner before the next was tried. The figures of the rows that a
   lever touches were compared on the same netlist before and after.

   .. list-table::
      :header-rows: 1

      * - Lever
        - Measured on
        - Before
        - After
      * - A deck that several benches ask at one corner (the 95 C trim search of the scan, power, trip and model
          benches, the model's six bisections, which are the trip bench's at tt) runs once in a sign-off run,
          its printed figures kept by a digest of what it simulates
        - a sign-off run
        - 24 trim searches and two sets of tt bisections
        - 3 trim searches and one set
      * - Slot replays on the trapezoidal rule with a 5 ns step ceiling
        - trip bench, tt
        - 442.5 CPU s
        - 316.4 CPU s, the same six trip points to 1 mC
      * - Co-simulated scan on the trapezoidal rule with a 5 ns ceiling
        - scan bench, tt, 95 C
        - 194.1 s whole circuit, 58.1 s trim replays
        - 136.1 s and 41.0 s, the same flags, 2.6586 against 2.6585 us
      * - Trip bracket one resolution wide around the static trip point
        - trip bench, tt
        - 54 runs, 316.4 s
        - 48 runs, 292.9 s
      * - Ladder steps on the trapezoidal rule with a 2 ns ceiling
        - a copy of the ladder deck, tt, -20 C
        - 109.0 s
        - 59.5 s, every settle time within 0.1 ns
      * - The power run on the trapezoidal rule with a 5 ns ceiling
        - power bench, every corner
        - 1,343 s at ss_cold (profile copy)
        - 1,096 s at ss_cold, but a time step too small at tt and ff_hot, so not kept
      * - The power rows placed first among the project rows, so that the power runs at ss_cold and ff_hot
          start earlier
        - the first minute of a sign-off run
        - power runs start after every locked row's runs
        - no change, so not kept

   - The trapezoidal rule has no numerical damping. In the scan copy at ss_cold it moved the supply current by
     0.013 uA and the scan time by nothing, and in a replay at a trip point the margin at the strobe by 0.02 uV.
   - With the bracket one resolution wide, each trip point is the static trip point whenever the two replays
     either side of it disagree, which they did for all six at tt. Before, the replays bisected a bracket twice as
     wide and returned a midpoint 0.1 C from it. Every trip point moves by exactly 0.1 C, inside the 0.2 C
     resolution: 60.377 to 60.277 C, 70.222 to 70.322 C, 80.317 to 80.417 C, 89.953 to 90.053 C, 99.559 to
     99.659 C and 109.839 to 109.939 C at tt, and ``trip_error_c`` from 0.441 to 0.417 C.

Cost of the fourth cut
   The clean-clone run of ``.ci/run`` on commit c7f7855, alone on the machine, printed SIGNOFF PASS for
   ``signoff/kotis.toml`` (31 of 31 items, 3 of 3 faults) and ``signoff/kotis_sensor.toml``, with only
   ``three_segment`` pending. It took 38.9 minutes on 8 cores and 146.8 CPU minutes (user and system time of the
   whole run, ``/usr/bin/time``). The bench figures below come from the CPU seconds that the command benches
   print, the rest from the 2 s samples of every process.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - CPU minutes, third cut (60012f2)
        - CPU minutes, fourth cut
        - Each run
      * - power, controller in transistors (with its trim search)
        - 3
        - 61
        - 72.8
        - 1,369 to 1,480 s, plus 39 to 41 s of search
      * - scan, controller co-simulated
        - 17
        - 62, with 15 of trim replays
        - 38.4, with 0.7 of trim replays
        - 113 to 161 s
      * - trip
        - 3
        - 20
        - 10.4
        - 177 to 225 s
      * - ladder
        - 6
        - 9
        - 6.2
        - 60 to 65 s
      * - model (block fits, with the trip bench's replays kept)
        - 1
        - 6.5
        - 0.1
        - 8.4 s
      * - static trip and offset, 30 samples each
        - 60
        - 
        - 5.3
        -
      * - comparator (the kick copies driven as a scan drives them)
        - 4
        -
        - 3.4
        - 48 to 53 s
      * - the remainder: the other decks, the logic and flow benches, the faults, the drawn core's
          configuration and the Python around the benches
        -
        -
        - 6.4
        -
      * - the build (flow 2.5 minutes) and the 274 unit tests
        -
        - 12 with the decks above
        - 3.1
        -
      * - total
        -
        - 170.5
        - 146.8
        -

   .. list-table:: Against the targets
      :header-rows: 1

      * - Target
        - Fourth cut
        - Status
      * - ``signoff/kotis.toml`` in at most 90 CPU minutes
        - 143.4
        - missed; 70.6 without the power runs
      * - the whole ``.ci/run`` in at most 20 minutes on 8 cores
        - 38.9
        - missed
      * - no simulation over 10 CPU minutes
        - the power runs, 22.8 to 24.7
        - missed; every other run under 2.7
      * - the whole ``.ci/run`` under 175 CPU minutes
        - 146.8
        - met
      * - the whole ``.ci/run`` in the 30 minutes on 8 cores that the specification aims at
        - 38.9
        - missed

   Timeline: the build and the tests end at 3.6 minutes. The trip benches run from 3.6 to 7.5, the 17 scans from
   3.6 to 11.6, the power run at tt from 7.5 to 32.2, the ladder, powerup and model benches at 11 to 13, the
   comparator bench at 13.1 to 14.0, and the power runs at ss_cold and ff_hot from 13.3 to 36.7 and 38.6. The
   faults and the drawn core's configuration end at 38.9. The mean number of busy simulations in each five
   minutes was 2.4, 7.8, 6.5, 3.0, 3.0, 3.0, 2.5 and 1.5. From 14 minutes on, the three power runs are alone on
   the machine, and they set the length of the run.

   - The shared runs worked as planned: the trip benches ran the three trim searches first, and the scans, the
     model and the tt bisections found them kept. The power bench's three searches ran again (40 s each). Its
     netlist defines sg13g2_buf_1 and sg13g2_inv_1 twice (the bench's own list and the controller's cells), and
     ``kotis.ngspice.reached`` joins the two bodies where ngspice keeps the first, so the digests differ although
     the decks simulate the same circuit. The fix (keep the first definition) is left for the next cut, because it
     came after this run.
   - The power runs grew from 1,164 s to 1,369 to 1,480 s: the scan is two cycles longer, the netlist holds the
     wire loads, the holds and the dummies, and they now run at the header's tolerances.
   - On a 2-core machine, 146.8 CPU minutes would take about 75 minutes, inside CI's two hours. This was not
     tried.

Final run
   The clean-clone run of ``.ci/run`` on commit 2dcca30 (the digest keeps a subcircuit's first definition), with
   ``../shared`` beside it so that the lock was compared, printed SIGNOFF PASS for both configurations in 36.9
   minutes on 8 cores and 138.0 CPU minutes (8,224 s user and 55 s system), against 175 CPU minutes and the 30
   minutes aimed at. The power bench's trim searches now find the trip bench's results (0 s), and its three
   whole-circuit runs took 1,382 to 1,538 CPU s, each over the 10-minute limit (``signoff/pending``).

Attempts on the missed targets
   The three missed targets all come down to the power run, which takes 23 to 25 CPU minutes with the routed
   controller's 2,372 transistors. Three attempts were made on it, with the figures above and in the profile.

   1. Step control. Of the trapezoidal rule, step ceilings of 5 and 10 ns, trtol 3 and 7, chgtol 1e-13, reltol
      2e-3, vntol 1e-4, xmu 0.2 and 0.3, itl4 25 and ``newtrunc``, only the trapezoidal rule with trtol 1 and a
      2 or 5 ns ceiling ran through on the third cut's netlist (24 and 27% fewer iterations). On the fourth cut's
      netlist it stopped with a time step too small at tt and ff_hot.
   2. Diagnosis of the stops, to free a looser step. trtol 7 stops at the first clock edge (20 ns) with the
      analog path removed, with ideal rails or vref behind 0.01 ohm, with the default sparse solver, with a
      1e9 ohm shunt on every node and with abstol 1e-10, and with the same 2,806 iterations each time, so the
      stop lies in the controller's cells at a clock edge and no tolerance moved it. It was not resolved.
   3. Run order. With the power rows first among the project rows, the power runs at ss_cold and ff_hot still
      started after every locked row's runs, so their length cannot be hidden behind the scans.

   The best figures are 1,369 to 1,480 CPU s a power run, 143.4 CPU minutes for ``signoff/kotis.toml`` and 38.9
   minutes for ``.ci/run``. The next levers are a time-step failure found inside the kit cells, which would free
   trtol 7 (3 times fewer iterations in the first microsecond), and a power run split in time at a quiet clock
   phase with its state carried across, which would meet the 10-minute limit but not the others.

Figures before and after
   Each row's figure in the a08b476 run (before) and the c7f7855 run (after), over every corner and
   temperature that the row holds, taken from ``spec/values.csv`` of the two runs.

   .. list-table::
      :header-rows: 1

      * - Row
        - Before
        - After
        - Unit
      * - ``sensitivity_low``
        - 3.187 to 3.322
        - 3.187 to 3.322
        - mV/C
      * - ``sensitivity_high``
        - 3.102 to 3.116
        - 3.102 to 3.116
        - mV/C
      * - ``slope_match``
        - 5.227
        - 5.227
        - %
      * - ``sensitivity_low_stretch``
        - 3.279
        - 3.279
        - mV/C
      * - ``sensitivity_high_stretch``
        - 3.116
        - 3.116
        - mV/C
      * - ``trip_accuracy``
        - 0.441 to 0.69
        - 0.417 to 0.59
        - C
      * - ``trim_step``
        - 0.642 to 0.648
        - 0.642 to 0.648
        - C
      * - ``scan_time``
        - 2.534 to 2.534
        - 2.659 to 2.659
        - us
      * - ``supply_current``
        - 28.79 (60012f2, tt); no value in the a08b476 run
        - 28.95
        - uA
      * - ``function``
        - 0
        - 0
        - 
      * - ``function_typical``
        - 0
        - 0
        - 
      * - ``offset_sigma``
        - 1.93
        - 1.866
        - mV
      * - ``model_agreement``
        - 0.104
        - 0.045
        - C
      * - ``logic_bench``
        - 0
        - 0
        - 
      * - ``setup_slack``
        - 3.191
        - 3.183
        - ns
      * - ``hold_slack``
        - 0.1024
        - 0.1163
        - ns
      * - ``route_violations``
        - 0
        - 0
        - 
      * - ``sensitivity_low_local``
        - 2.337 to 3.038
        - 2.337 to 3.038
        - mV/C
      * - ``sensitivity_high_local``
        - 3.07 to 3.104
        - 3.07 to 3.104
        - mV/C
      * - ``fold_step_range``
        - 99.05 to 99.73
        - 99.05 to 99.73
        - mV
      * - ``ladder_settling``
        - 74.8 to 123.5
        - 74.9 to 124.2
        - ns
      * - ``ladder_settling_fold``
        - 82.3 to 157
        - 86.1 to 190.4
        - ns
      * - ``sense_settling``
        - 4.5 to 114.7
        - 4 to 137.1
        - ns
      * - ``fold_settling``
        - 80.2 to 220.8
        - 130.9 to 275.6
        - ns
      * - ``startup_settling``
        - 164.4 to 320.4
        - 212.3 to 422.1
        - ns
      * - ``powerup_floating_vdd``
        - 0.5569 to 4.937
        - 0.5569 to 4.99
        - mV
      * - ``mismatch_trip_error``
        - 0.232 to 0.605
        - 0.232 to 0.605
        - C
      * - ``tgate_on_resistance``
        - 20.35 to 79.6
        - 20.35 to 79.6
        - kohm
      * - ``preamp_gain``
        - 20.89 to 35.06
        - 20.88 to 35.06
        - 
      * - ``preamp_gain_low_supply``
        - 18.84
        - 18.84
        - 
      * - ``kick_residue``
        - 0.0183 to 0.026
        - 0.005708 to 0.02871
        - mV
      * - ``power_function``
        - 0 (ss_cold, ff_hot)
        - 0
        - 
      * - ``power_scan_time``
        - 2.531 to 2.532 (ss_cold, ff_hot)
        - 2.656 to 2.657
        - us

   - Trip points: every one moved by 0.1 C, as the one-resolution bracket makes each the static trip point
     (levers above). At tt, ss_cold and ff_hot they are 60.277, 70.322, 80.417, 90.053, 99.659 and 109.939 C;
     60.266, 70.286, 80.317, 89.958, 99.576 and 109.836 C; and 59.410, 69.544, 79.764, 90.218, 99.862 and
     110.205 C, each 0.1 C from the a08b476 run's. The trim codes did not change (65 and 0, 92 and 0, 35 and 1).
   - Scan time: 2.53 to 2.66 us, the two cycles that the seven-cycle fold slots add (R5.1).
   - Settling: the fold slots settle 45 to 72 ns later and the first slot 48 to 102 ns later, under the new wire
     loads, every figure within its budget. The fold budget is now 281 ns.
   - Kick residue: 0.006 to 0.029 mV with the inputs driven as a scan drives them and the dummies in (R5.2),
     against 0.018 to 0.026 mV on the old bench with its inputs 1 mV apart.
   - Supply current: 28.79 uA at tt in the 60012f2 run and 28.95 uA now (+0.16 uA). The same deck at the old
     tolerances gave 28.919 uA, so the new netlist accounts for 0.13 uA and the tolerances for 0.03 uA. At ff_hot,
     where no row holds the current, it moved from 39.26 to 39.49 uA: 0.19 uA from the netlist (39.452 uA at the
     old tolerances with abstol 1e-10) and 0.04 uA from the tolerances. The scan is two cycles longer and the mean is taken over it.
   - Offset sigma 1.930 to 1.866 mV: the comparator's new devices shift the fixed seed's mismatch draws.
   - Model agreement 0.104 to 0.045 C: the transistors' trip points at tt moved by 0.1 C with the bracket, and the
     model's (60.232 to 109.944 C) lie within 0.045 C of them.

Sign-off cost of the fifth cut
------------------------------

The fifth cut removes the shared results (R6.1), so every bench runs its own trim search and bisections. Its
budget is 135 CPU minutes for ``signoff/kotis.toml`` with nothing shared, and 240 CPU minutes and 40 minutes on 8
cores for both versions together, configurations side by side. A trim search should cost at most 15 CPU s.

Baseline with nothing shared
   The clean-clone run of ``.ci/run`` on commit 9a80993 (shared results removed, no lever yet), with ``../shared``
   beside it and an empty HOME, printed SIGNOFF PASS for ``signoff/kotis.toml`` (3 of 3 faults) and
   ``signoff/kotis_sensor.toml``, in 161.7 CPU minutes (9,630 s user and 72 s system) and 43.4 minutes on 8 cores.
   The power-run study below shared the machine with one to three simulations of its own for the whole run, so
   these CPU figures are high by the same 10 to 25% as in earlier loaded runs. The configurations ran one after
   the other, as the Makefile then had it.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - CPU minutes
        - Each run
      * - power, controller in transistors
        - 3
        - 73.5, and 1.9 of trim search
        - 1,440 to 1,515 s, and 38 to 40 s of search
      * - scan, controller co-simulated
        - 17
        - 39.3, and 11.4 of trim search
        - 117 to 156 s, and 36 to 45 s of search
      * - trip (trim search, six bisections, trim steps)
        - 3
        - 12.2
        - 243 to 245 s, 48 ngspice runs each
      * - ladder
        - 6
        - 4.9
        - 48 to 51 s
      * - model (block fits, its own trim search and bisections)
        - 1
        - 3.2
        - 190 s, 33 ngspice runs
      * - the rest: build, tests, decks, logic and flow benches, faults, the drawn core's configuration
        -
        - 15.3
        - 
      * - total
        -
        - 161.7
        -

   Timeline (ngspice processes sampled every 10 s): the build and tests end at 3.0 minutes, the trip benches run
   from 3.0 to 8.0 and the scans from 3.0 to 15.2. The power run at tt runs from 8.1 to 35.4 minutes, those at
   ss_cold and ff_hot from 17.0 and 17.2 to 42.9 and 41.9. Every other run has ended by 18.2 minutes, and the
   faults and the drawn core's configuration take the last half minute. The mean number of busy simulations in
   each five minutes was 3.2, 7.6, 7.9, 5.3, 3.0, 3.0, 2.9, 2.1 and 1.1. Without sharing, the 20 trim searches of
   the scan and power benches cost 13.3 CPU minutes (two operating points and four single-slot replays, 36 to 45
   CPU s each), and the trip and model benches run four more.

Levers
   Each lever was measured on one bench before the next was tried, with the figures of the rows that it touches
   compared on the same netlist.

   .. list-table::
      :header-rows: 1

      * - Lever
        - Measured on
        - Before
        - After
      * - Trim search aimed by one deck of operating points (the sensor's level in both fold states and the
          string at every candidate tap) and closed by one two-slot replay for each field, which decides the
          aimed code after the one below it
        - the old and new searches side by side at tt under the same load (scratch runs); the trip bench at
          each corner
        - two operating points and four single-slot replays, 67 CPU s; trip bench 48 runs, 243 to 245 s in the
          9a80993 run
        - one operating-point deck and two two-slot replays, 52 CPU s; trip bench 45 runs, 231 to 233 s
          (``signoff sim signoff/kotis.toml trip``, d9030c1, with two helpers' runs beside it), the same codes
          and trip points
      * - Slot replays with a 20 ns step ceiling instead of 5 ns
        - the trip bench at each corner, both copies side by side
        - search 37.2 to 37.4 s, bench 279 to 283 s
        - search 33.1 to 35.9 s, bench 257 to 269 s, every trip point, trim code and trim step the same to the
          printed digit
      * - Power run at reltol 1e-3 and trtol 1 with breakpoints inside every clock ramp
        - scratch copies of the power deck at each corner, side by side (power run at the clock edges, below)
        - 1,184 to 1,312 s
        - 1,024 to 1,180 s, the same flags, scan times within 0.01 ns and currents within 0.042 uA
      * - Configurations signed off side by side, the drawn core's at nice 10
        - the clean-clone run
        - one after the other, 43.4 minutes (9a80993)
        - the drawn core's configuration ends at 6.0 minutes, inside the main one's run of 31.3 (final run)

   - The aim is right at every corner: the first replay of each field reads cold at the code below the aim and
     hot at the aim, so no walk is needed, and the searches return 65 and 0 at tt, 92 and 0 at ss_cold and 35 and
     1 at ff_hot, as before.
   - Copies of a two-slot replay at tt with reltol 1e-3 took 36 to 47% fewer iterations and moved vtap - vsense at
     the strobe by about 0.1 uV, but at ff_hot a replay of the 90 C slot at 89.48 C read hot with vtap 0.31 mV
     below vsense at the strobe, where the trip point is 90.22 C. The same deck read cold at reltol 1e-4 with a 5
     or 20 ns ceiling and at 1e-3 with 5 ns. The StrongARM's regeneration from a small input is what the coarser
     tolerance gets wrong, and it is what a trip bisection asks for, so the replays keep the header's reltol.

Attempts on the search's 15 CPU s
   A two-slot replay takes 1,239 to 1,718 Newton iterations on 6,388 equations, and 84% of its transient is
   device evaluation (the ladder's 272 transmission gates and 518 rppd segments, the sensor, the comparator and
   the kit buffers of the bench). A search needs a decision on each side of each field's code, four slots, and
   four slots of transient alone cost more than 15 CPU s on this machine.

   1. Aim by operating points and close by two two-slot replays (kept): 3 runs instead of 6, about 0.78 of the
      old search's CPU time.
   2. reltol 1e-3 and a 20 ns ceiling in the replays: 47% fewer iterations, but a wrong decision at ff_hot
      (above), so not kept.
   3. A 20 ns ceiling at the header's reltol (kept): 4 to 11% less.

   A single replay of all four slots would save one deck load and operating point (about 3 s), but it puts a
   fold change and a tap change inside the 5-cycle calibration slot, which a calibration scan never does (every
   slot of a calibration scan compares the same tap), so it was not tried. The best figure, 25.3 to 26.8 CPU s in
   the trip bench of the c3f21b5 run below, stands in ``signoff/pending`` (``trim_search_cpu``).

Continuous scanning
   The continuous bench runs two scans with en held high, the routed controller co-simulated, at ss_cold and
   -20 C, and judges the second scan (R6.3). Its run (``signoff sim signoff/kotis.toml continuous --corner ss_cold
   --at temp=-20``, 67bbcf8) read all six flags clear in both scans with no error, valid high throughout, the
   second flag load 2.1875 us (35 periods) after the first, and vsense at the first strobe of the second scan
   0.066 mV from where it stood in the first. vsense came within 0.3 mV of its final value 273.7 ns after the fold
   fell, against the 281 ns before the strobe. The run took 240 CPU s and its trim search 40 s. At -20 C every
   flag is clear in both scans, so the flag row cannot tell a reloaded flag word from one left as it was. The
   logic bench's temperature sweeps, which judge the flags of scan after scan around the model, hold the reload.
   Every threshold reads cold at -20 C, so a wrong decision anywhere in the second scan would set a flag.

Power run at the clock edges
   The cause of the stops at looser step control was looked for once more (R6.2), on copies of the power bench's
   decks at tt, cut to 400 ns, and on full runs at every corner (scratch runs, three at a time, single-threaded,
   from the bench's own decks of d9030c1).

   - The stop is a Newton solution that turns to NaN (``set ngdebug`` shows "node vref is nan" ten times at
     145.146 ns with reltol 1e-3, under KLU and the sparse solver alike). ngspice then cuts the step by 8 about 11
     times and stops with a time step too small. No retry recovers, because the kit's PSP and r3_cmc devices load
     through OSDI, which starts each attempt from the last iterate (``prev_solve = CKTrhsOld``), and that is NaN.
     The node named is only the first node that can hold NaN, and the singular-matrix warnings during the cascade
     follow the NaN.
   - Every stop falls 0.53 to 0.77 ns into a ramp of the bench's clock source (20.21, 82.63, 145.15, 176.36,
     520.03 and 2,832.57 ns), when the bench's sg13g2_buf_2, the first buffers of the clock tree and the clock
     gating latches switch together. At reltol 1e-3 the step grows to 40 to 180 ps in the quiet first half of the
     ramp, and the next step crosses the whole cascade at once.
   - No one cell is at fault. A 60-transistor copy (the clock source and its buffer, three buffers, a toggling
     flip-flop and two gating latches) stops at reltol 1e-3 and runs at the header's 1e-4. The stop time is
     chaotic: a ceiling of 1.9, 2.0 or 2.1 ns puts it at 2,177, 1,958 or 83 ns. A 5 ns clock ramp at the
     source stopped earlier (51.65 ns), because the buffer remakes a sharp edge. rshunt, cshunt, chgtol 1e-15,
     tighter vntol and abstol and reltol 5e-4 or 2e-3 all stopped. Backward Euler ran but was no cheaper.

   .. list-table::
      :header-rows: 1

      * - Setting, full run
        - tt
        - ss_cold
        - ff_hot
      * - header's tolerances (gear, reltol 1e-4, 2 ns ceiling), reference
        - 0, 2.65651 us, 28.950 uA, 1,262 s
        - 0, 2.65695 us, 25.404 uA, 1,312 s
        - 31, 2.65630 us, 39.490 uA, 1,184 s
      * - trapezoidal rule
        - stopped at 2,832.57 ns
        -
        -
      * - reltol 1e-3, trtol 1
        - 0, 2.65652 us, 28.919 uA, 1,108 s
        - 0, 2.65696 us, 25.391 uA, 1,160 s
        - stopped at 520.03 ns
      * - reltol 1e-3, trtol 1, breakpoints 0.5, 0.6 and 0.7 ns into every clock ramp
        - 0, 2.65652 us, 28.929 uA, 1,055 s
        - 0, 2.65696 us, 25.398 uA, 1,180 s
        - 31, 2.65630 us, 39.448 uA, 1,024 s

   Each cell gives the flags, the scan time, the supply current and the CPU time, the reference decks rerun side by
   side with the others. The last setting keeps every figure (the same flags, the scan time within 0.01 ns and the
   current within 0.042 uA) and takes 10 to 16% less CPU time, so the power bench now uses it: ``.option
   reltol=1e-3 trtol=1`` after the header and a 1 mV source on a node of its own whose corners put the
   breakpoints into every ramp (``kotis.decks.edge_breakpoints``). The step then restarts small where the cascade
   switches. The bench's own runs gave the same figures (``signoff sim signoff/kotis.toml power``, c3f21b5: 28.929,
   25.398 and 39.448 uA, 1,024, 1,132 and 979 CPU s). The stop is a chance at each edge crossed with a long step,
   so a netlist or clock change can bring it back; the bench then fails with a time step too small, never with a
   figure.

Supply current read through the rail's decoupling
   The supply current is the mean current of the vref and vdd sources, which reach the IP through 2 ohm and 50 pF
   and 1 ohm and 200 pF. A microvolt of error on vdd is a microampere through 1 ohm, and after each clock edge the
   gear rule lets the step grow to 0.5 to 2 ns, ten times the rail's time constant, and leaves vdd up to about
   20 uV above its source. The reference therefore reads about 0.44 uA low at tt: with a 0.1 ns ceiling a scratch
   copy of the tt deck gave 29.390 uA (flags and scan time unchanged, 2,420 CPU s) and the trapezoidal rule 29.44 uA. Either is
   far inside the 40 uA limit, so the bench keeps its step control, and the datasheet gives the fine-step figure
   beside the bench's. A reading of the current at the IP's pins, behind the decoupling, would remove this error.

Final run
   The clean-clone run of ``.ci/run`` on commit 20bd05b, with ``../shared`` beside it and an empty HOME, alone on
   the machine, printed SIGNOFF PASS for ``signoff/kotis.toml`` (33 of 33 items, 3 of 3 faults) and
   ``signoff/kotis_sensor.toml``, with the lock compared, in 34.4 minutes on 8 cores and 143.3 CPU minutes (8,525 s
   user and 70 s system, ``/usr/bin/time``). ``make check`` gave 139.3 CPU minutes and 31.3 minutes to
   ``signoff/kotis.toml`` and 0.8 CPU minutes and 2.8 minutes to ``signoff/kotis_sensor.toml`` (the times of each
   configuration's shell children). The bench figures come from the CPU seconds that the command benches print.

   The clean-clone run just before it, on c3f21b5, ran the same decks (20bd05b only moved the co-simulated run's
   set-up from the two benches into ``kotis.monitor``) and printed every row's figure to the same digit, in 33.3
   minutes and 135.7 CPU minutes, 132.0 for ``signoff/kotis.toml``. The same simulation took from 5% less to 27%
   more CPU time in the later run, so figures of one run carry that spread.

   A last clean-clone run on 33539b0 (20bd05b with documents only), ``../shared`` copied beside it and an empty
   HOME, printed SIGNOFF PASS for both configurations with every row's figure the same as in the 20bd05b run, in
   34.9 minutes on 8 cores and 152.1 CPU minutes (9,047 s user and 77 s system), 147.6 for
   ``signoff/kotis.toml`` and 0.9 for ``signoff/kotis_sensor.toml``. The budget table below is read on the 20bd05b
   run; on this one ``signoff/kotis.toml`` is 12.6 CPU minutes over the 135, and the whole run leaves 88 CPU
   minutes for ``kotis09``.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - CPU minutes, baseline (9a80993, loaded)
        - CPU minutes, fifth cut (20bd05b)
        - Each run, fifth cut
      * - power, controller in transistors
        - 3
        - 73.5, and 1.9 of trim search
        - 58.2, and 1.4 of trim search
        - 1,094 to 1,254 s, and 26 to 31 s of search
      * - scan, controller co-simulated
        - 17
        - 39.3, and 11.4 of trim search
        - 36.4, and 7.8 of trim search
        - 111 to 150 s, and 25 to 32 s of search
      * - trip
        - 3
        - 12.2
        - 11.3, of which 1.5 in the trim searches
        - 223 to 230 s, 45 ngspice runs; search 29.6 to 31.2 s in 3 runs
      * - continuous, two scans at ss_cold and -20 C
        - 1
        - 
        - 4.1
        - 213 s, and 32 s of search
      * - ladder
        - 6
        - 4.9
        - 4.8
        - 44 to 52 s
      * - model
        - 1
        - 3.2
        - 3.0
        - 180 s, 30 ngspice runs
      * - the rest: build, tests, decks, logic and flow benches, faults, the drawn core's configuration
        -
        - 15.3
        - 16.3
        -
      * - total
        -
        - 161.7
        - 143.3
        -

   Timeline (ngspice processes sampled every 10 s): the build and the 292 unit tests end at 3.2 minutes, when
   both configurations start. The drawn core's configuration ends at 6.0 minutes, before the first power run
   starts, so at nice 10 it slowed none of the long runs. The trip benches run from 3.2 to 7.0 minutes and the
   scans from 3.2 to 11.4. The power run at tt runs from 7.3 to 26.7 minutes, those at ss_cold and ff_hot from
   12.9 to 34.1 and 31.4. The offset, ladder, model, static trip and comparator benches run between 9.8 and 13.6
   minutes and the continuous bench from 13.8 to 17.6. The faults end the run at 34.4 minutes. The mean number
   of busy simulations in each five minutes was 2.9, 7.6, 6.6, 3.5, 2.9, 2.4 and 1.2, so after 18 minutes only the
   three power runs are left, and five cores stand idle for ``kotis09``.

   .. list-table:: Against the budget
      :header-rows: 1

      * - Target
        - Fifth cut
        - Status
      * - ``signoff/kotis.toml`` in at most 135 CPU minutes with nothing shared
        - 139.3 (132.0 in the c3f21b5 run)
        - missed in the final run (``signoff/pending``)
      * - both versions in at most 240 CPU minutes and 40 minutes on 8 cores
        - 143.3 and 34.4 for the whole ``.ci/run`` with ``kotis`` alone
        - leaves 97 CPU minutes for ``kotis09``, against its 100; read again when it is built
      * - the whole ``.ci/run`` in the 30 minutes on 8 cores that the specification aims at
        - 34.4 (33.3 in the c3f21b5 run)
        - missed, set by the power run at ss_cold (``signoff/pending``)
      * - a trim search in at most 15 CPU s
        - 29.6 to 31.2 s in the trip bench (25.3 to 26.8 s in the c3f21b5 run), 25 to 32 s in the others
        - missed after three attempts (``signoff/pending``)
      * - no simulation over 10 CPU minutes but the whole-circuit runs with the controller in transistors
        - every other simulation at most 213 s (the continuous run)
        - met

   Three attempts bear on the CPU time and the wall time in this cut: the cheaper searches, which also start the
   power runs earlier (tt at 7.3 minutes against 8.1, ss_cold and ff_hot at 12.9 against 17.0), the power run's
   step control (10 to 16% less), and the configurations side by side. Together they took the run from 161.7 to
   143.3 CPU minutes and from 43.4 to 34.4 minutes, against a baseline that shared the machine with the power
   study. The power runs are 59.6 of the 139.3 CPU minutes of ``signoff/kotis.toml``, and the one at ss_cold, 20.8
   CPU minutes from 12.9 minutes on, sets the end. A run on 2 cores would take about 72 minutes and was not tried.

Figures before and after
   Every row's figure in the 9a80993 run (before) and the 20bd05b run (after), over every corner and temperature
   that the row holds, from ``spec/values.csv`` of the two runs, is the same to the printed digit except these.

   .. list-table::
      :header-rows: 1

      * - Row
        - Before
        - After
        - Unit
      * - ``supply_current`` (tt)
        - 28.95
        - 28.929
        - uA
      * - ``power_scan_time`` (ss_cold)
        - 2.6569
        - 2.657
        - us
      * - ``continuous_function`` (ss_cold, -20 C)
        -
        - 0
        -
      * - ``continuous_valid`` (ss_cold, -20 C)
        -
        - 0
        -

   The two power figures moved with the power run's step control (2.65695 to 2.65696 us, and 0.021 uA, about a
   twentieth of the 0.44 uA by which both settings read low). The trim codes (65 and 0, 92 and 0, 35 and 1) and
   every trip point, settling time and gain are unchanged, so the new search and the 20 ns replay ceiling moved no
   decision.
