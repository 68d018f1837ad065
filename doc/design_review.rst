Design review
=============

The plan was reviewed in one round before any circuit work: the specification, the plan and the locked limits
were read in three passes, each hunting one kind of failure (ordinary operation, limits and mode changes, the
budgets) by reading and arithmetic only. Each of its findings (DR1 to DR10) was fixed in the plan before the
circuits were drawn. A second review of the plan, also by reading, added R2.1; it was then run on the sensor
bench. The first cut was then reviewed as built, from its netlists, a whole-circuit scan, the crossings and a
clean-clone sign-off run; its findings are R3.1 to R3.8. The second cut answers them, and the third cut the
three that waited for the model, the flow and the datasheet (DR8, R3.6 and R3.8). The plan of the three-segment
version was reviewed by reading (R4.1 to R4.6), and the third cut as built, from scans at ss_cold and -20 C and at
ff_hot and 110 C with the inputs, the comparator's outputs and the rail currents saved (R5.1 to R5.4). The fourth
cut answers R4.3, R4.6, R5.1, R5.2 and R5.4. It measures R4.2, whose targets the power runs still miss, and
gives the disabled blocks of R5.3 a defined state, while the operating points still step gmin. The fourth cut as
built was reviewed from its clean-clone sign-off run and from whole-circuit runs long enough for a second scan
(R6.1 to R6.4). The fifth cut answers them and closes R5.3. ``kotis09`` will answer R4.1, R4.4 and R4.5.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - About 55 flip-flops clocked every cycle at 16 MHz put the logic at 18 to 21 uA and the whole
       IP at 41 to 46 uA against 40.
     - serious
     - An 8-bit registered tap decoded by gates, the once-per-slot and once-per-scan registers behind
       the kit's clock gate, and the strobe as a gated clock.
     - ``supply_current`` (power bench, controller as kit cells in transistors, tt)
   * - DR2
     - With no calibration input and no raw decision, a trim searched through the flags ends up to
       5 C off; fold_trim was searched against a tap that it did not move.
     - serious
     - ``cal[1:0]`` and ``hot`` pins. In calibration every slot compares the chosen calibration tap,
       and the low calibration tap carries fold_trim.
     - ``tests/test_rtl.py`` (fold_trim moves the low calibration tap); trim search of the trip and
       scan benches, which reads the taps from the RTL
   * - DR3
     - At 3.5 mV/C and a ±30 mV level spread the low segment needed 1.10 to 1.15 V of rail, so its
       cold end went flat.
     - serious
     - 3.2 mV/C, a level spread of ±50 mV at 95 C held by M1's divider tracking M2, and a headroom
       line of 0.984 V in the budget.
     - ``sensitivity_low`` at every corner, and the local-slope rows below
   * - DR4
     - The whole circuit ran only at the ends of the range, where a stuck comparator or a fold that
       never moves passes.
     - serious
     - ``function`` and ``scan_time`` at -20, 75, 95 and 110 C at every corner; ``function_typical``
       at 55, 65, 85, 105 and 114 C.
     - ``function``, ``function_typical``, ``scan_time``
   * - DR5
     - The search ends 0 to 1 LSB to one side and the bases add 0.25 LSB of rounding, 0.71 C in all.
     - serious
     - Each base address is rounded half a pitch against the search's side (``tools/base_addresses.py``).
     - ``trip_accuracy``
   * - DR6
     - With fold and selects held static, the trip bench never saw settling after a fold step
       (up to 0.45 C at ss_cold).
     - moderate
     - Every trip decision replays its slot from the previous slot's fold and tap with real edges;
       slots that move the fold get a fifth cycle.
     - ``trip_accuracy`` (``kotis.decks.slot_replay``)
   * - DR7
     - Nothing measured ``trim_step_c``.
     - moderate
     - Each threshold is bisected again at the neighbouring trim code, and the low ones at the
       neighbouring fold_trim code.
     - ``trim_step``
   * - DR8
     - A model that searches its own trim lands one code away in 10 to 20% of cases, moving its trips
       by 0.57 C.
     - moderate
     - The model bench applies the codes that the transistor search found.
     - ``model_agreement`` (model bench at tt); the model's own search, printed beside it, found the
       same codes at tt
   * - DR9
     - Switch wells on vdd forward-bias from the upper taps when vref comes up first.
     - moderate
     - Every PMOS on the vref side has its well on vref; ``kotis_tgate`` has a well pin.
     - ``powerup_floating_vdd``, a project row on the power-up bench (vref at 1.0 V, vdd at 0 V and
       floating) at every corner; the figures are in the design notes
   * - DR10
     - An offset budget of 2.55 mV against 3 mV on a 30-sample sigma fails about one seed set in
       twelve.
     - moderate
     - Design to 2.0 mV: input pair W·L of at least 12 um2 and a preamp gain near 8.
     - ``offset_sigma``
   * - R2.1
     - A least-squares slope over -20 to 85 C passes at about 2.5 mV/C while 40 C of the low segment
       has only 1.0 mV/C.
     - moderate
     - The sensor bench also prints the smallest slope between points 5 C apart in each segment.
     - ``sensitivity_low_local`` and ``sensitivity_high_local``, project rows at every corner, and
       ``tests/test_measure.py``

   * - R3.1
     - A tap took 333 ns at ss_cold to settle to 0.3 mV with the preamp as its load, against the 187 ns
       that a four-cycle slot left before its strobe.
     - serious
     - Every slot got one more cycle (plain 5, fold 6, 41 cycles from en to valid). The budget is three
       quarters of the time from the select edge to the strobe, for the largest step of each slot kind
       (40 mV plain, 70 mV with the fold), and the preamp's input pair shrank to what the offset needs.
     - ``ladder_settling`` and ``ladder_settling_fold`` (ladder bench, the analog path through a scan's
       own steps at every corner)
   * - R3.2
     - After a fold step vsense needed 247 ns of the 249.5 ns of its slot at tt, and each tap step
       kicked vsense by 5 to 7.5 mV through the preamp's tail.
     - serious
     - Fold slots of six cycles. The sensor's divider runs at half its impedance and M2 shrank to 17 um2,
       so its gate pole is fast; the preamp's pair is smaller.
     - ``fold_settling`` (at the corner and at 110 C) and ``sense_settling``, project rows on the ladder
       bench with the preamp and StrongARM as load
   * - R3.3
     - The StrongARM kicked both inputs by 20 to 47 mV at each strobe, and 1.2 to 1.9 mV was left when
       the next slot began; the slot replays started from a settled slot.
     - serious
     - The preamp has a second resistively loaded stage, so the kick lands one stage away from the
       inputs, and the StrongARM's pair shrank to 2/0.25 um. Every slot replay starts with the previous
       slot's strobe.
     - ``kick_residue`` (comparator bench); ``trip_accuracy`` (replays from the previous strobe)
   * - R3.4
     - At ff, 110 C, 1.08 V the preamp's gain fell to 3.5 at 0.71 V, and a sample's offset moved by
       3 mV between 0.60 and 0.71 V.
     - serious
     - Two resistively loaded stages with about 0.3 V across each load, biased by one rppd into a
       diode, so that each drop is a ratio of rppd values; gain at least 8 from 0.42 to 0.75 V at every
       corner and at ff, 110 C, 1.08 V.
     - ``preamp_gain`` at every corner and ``preamp_gain_low_supply`` at ff_hot with vdd 1.08 V
       (comparator bench)
   * - R3.5
     - The clean-clone sign-off took 207 to 240 CPU minutes, 18 whole-circuit runs of 530 to 680 CPU s
       with the controller in transistors, past CI's two hours on two cores.
     - serious
     - The scan bench co-simulates the controller's gate netlist in Icarus through d_cosim, its outputs
       bridged into kit buffers; the power bench keeps the controller in transistors once per corner.
     - the cost table in the design notes, from a clean-clone run
   * - R3.6
     - With the controller co-simulated, no row would read a run with it in transistors.
     - moderate
     - A power bench keeps one whole-circuit run per corner with the controller as kit cells in
       transistors. Both the power bench and the scan bench take the controller's routed netlist from
       the stock OpenROAD flow, so the logic that acts is the logic that is built, and the flow's timing
       at the slow and fast corners covers the gate delays that co-simulation leaves out.
     - ``supply_current`` (tt), ``power_function`` and ``power_scan_time`` at every corner;
       ``setup_slack`` and ``hold_slack`` (flow bench)
   * - R3.7
     - vsense settled 596 ns after pwr_en at tt against a first strobe at 750 ns, and no replay started
       from power-down.
     - moderate
     - The setup of eight cycles now leaves 13 periods (812.5 ns) from pwr_en to the first strobe, and
       the ladder bench starts its scan from power-down.
     - ``startup_settling`` (both inputs within 0.3 mV in three quarters of that time, every corner)
   * - R3.8
     - After the 95 C trim each 1% of vref moves every trip point by 0.8 to 1.0 C.
     - moderate
     - The datasheet states the trip shift per 1% of vref.
     - the datasheet's vref table (``make vref``, 0.72 to 1.03 C per 1% over the three corners)
   * - R4.1
     - At a 0.9 V vref the preamp's bias, which runs from vref, falls to about 0.82 of its 1.0 V value
       at tt and 0.75 at ss_cold, so the gain and the offset budget move.
     - serious
     - The comparator and offset benches run at 0.9 V at every corner before the ``kotis09`` taps are
       chosen; a bias tap selected by ``three_segment`` restores the current if the gain falls short.
     - the preamp gain rows and ``offset_sigma`` of the ``kotis09`` configuration, which does not exist
       yet (``three_segment`` is pending)
   * - R4.2
     - The third cut kept 4.4 of 8 cores busy, so a cap on the longest run alone does not reach the
       30-minute aim.
     - serious
     - Targets of 90 CPU minutes for ``kotis`` and 10 for the build, no run over 10 CPU minutes, and a
       measured timeline and per-run profile to choose the levers.
     - the timeline, the profile, the cost table and the attempts on the missed targets in the design
       notes (sign-off cost of the fourth cut). The clean-clone run of c7f7855 took 146.8 CPU minutes and
       38.9 minutes, and the power runs keep ``signoff/kotis.toml`` over its 90 CPU minutes
   * - R4.3
     - The specification asks for LU.b and the wide-line spacing to be measured by a script of the
       project's own.
     - serious
     - None. The kit's own deck in the sign-off run holds LU.b, M1.e, M1.f, the Metal2 to Metal5
       wide-line rules and TM2.bR, and the project writes no second check (see below).
     - ``drc`` in ``signoff/kotis_sensor.toml``, and the planted fault of an untied NMOS row
   * - R4.4
     - A test tap at the cold segment's own level decides by chance at a 25 C tester, and a stuck
       ``fold_cold`` reads like a good part below 25 C.
     - moderate
     - The test tap lies midway between the cold and low levels at 25 C after the trim.
     - a ``kotis09`` whole-circuit case at tt and 25 C with ``cal = 11``, and the same case with
       ``fold_cold`` held low as a planted fault; neither exists yet
   * - R4.5
     - A change of ``cal`` moves the fold and the tap inside a plain slot, so the first decision after
       it may be wrong.
     - moderate
     - Every slot of a calibration scan compares the same tap, and ``hot`` is read after the last
       slot of a scan.
     - the ``kotis09`` trim searches and logic bench, which do not exist yet
   * - R4.6
     - Pruning the ladder to the taps that ``kotis`` uses would cut off ``kotis09``, whose 90 C
       threshold at ss lies near tap 170.
     - minor
     - The ladder keeps all 256 taps.
     - ``spice/gen_ladder.py`` and ``tests/test_gen_ladder.py``; the ``kotis09`` trip rows once they
       exist
   * - R5.1
     - vsense carried no wire load in the whole-circuit netlist while vtap had 20 fF. With 50 fF on vsense
       the fold step settled in 258 ns at ss_cold and -20 C against the 234 ns of a six-cycle fold slot.
     - serious
     - Every net between the blocks of the analog path carries its estimated wire load (vsense 50 fF), and
       the fold slots have seven cycles, so the strobe comes six periods after the fold moves (281 ns of
       budget, 43 cycles from en to valid, 2.66 us).
     - ``fold_settling``, ``ladder_settling_fold`` and ``startup_settling`` on the ladder bench with the
       loads, every corner; ``scan_time``
   * - R5.2
     - The kick-residue bench held the inputs 1 mV apart behind ideal sources, so its preamp never
       saturated (0.026 mV). In a scan the preamp saturates in five of six slots, and 0.085 to 0.157 mV
       remained 31 ns after the strobe, against 0.1 mV.
     - serious
     - The bench drives the inputs as a scan does (large overdrive, the tap behind the ladder's source
       impedance, vsense behind R_D). The StrongARM gains a dummy on each input, a copy of the input device
       with its channel on clk, which cancels the pair's channel charge at each strobe edge.
     - ``kick_residue`` on the comparator bench, every corner; ``offset_sigma``
   * - R5.3
     - While ``pwr_en`` is low, vtap and the row buses float, so every operating point is singular and
       falls back to gmin or source stepping.
     - moderate
     - Minimum PMOS gated by en hold the sixteen row buses and vtap at vref while disabled, and the
       comparator's tails, common node and latch while disabled. The operating points still complete by
       gmin stepping, also in the enabled static and replay decks. The node that the warning names
       belongs to the models (R6.4), so this is closed.
     - the ladder bench's startup row, the powerup bench, the comparator's disabled operating point
       (12 iterations, ``hot`` low) and ``tests/test_comparator.py``
   * - R5.4
     - The sensor's M1 comment gave a wrong reason for its length (8.6 um, not near M2's 4 um).
     - minor
     - The comment gives the reason that holds: the length sets the low segment's 95 C level.
     - ``xschem/kotis_sensor.sch``
   * - R6.1
     - Benches shared results. A module kept the printed figures of a deck under a digest in a folder
       that every bench of a sign-off run reached, so the scan, power and model benches took their trim
       searches and bisections from the trip bench. A bench alone gave its figures from other runs than
       in the sign-off, and the digest left out the header's comment and .temp lines.
     - serious
     - The module, its use and its tests are gone. Every bench runs its own trim search, and the model
       bench its own bisections. The search is aimed by one deck of operating points and closed by two
       slot replays, so that the cost of the unshared searches is partly won back.
     - ``search_runs`` and ``search_cpu_s`` of the trip bench at each corner; the cost table of the
       clean-clone run (design notes, sign-off cost of the fifth cut)
   * - R6.2
     - In the 4a6b2e0 sign-off every run but the three power runs had ended by 13 minutes, and five of
       the eight cores stood idle for the last 23 minutes. Each power run takes 22 to 25 CPU minutes,
       and looser step control stops with a time step too small inside the clock source's ramps.
     - serious
     - ``make check`` signs off every configuration at once, each in its own folder, with the drawn
       core's configuration at a lower priority, so that ``kotis09`` will fill the idle cores. The
       cause at the clock edges was looked for once more (design notes); no cheaper setting kept every
       figure, so the power run keeps the header's tolerances.
     - the timeline of the clean-clone run; ``power_function``, ``power_scan_time`` and
       ``supply_current``
   * - R6.3
     - Every whole-circuit run stopped one cycle after the first valid, so the first slot of a later
       scan, where the fold falls after the 80 C slot, was held only by the ladder bench. At ss_cold and
       -20 C vsense settles 273.8 ns after the fold falls, against 281 ns.
     - moderate
     - The continuous bench scans twice with en held high, the controller co-simulated, and judges the
       second scan's flags and valid.
     - ``continuous_function`` and ``continuous_valid`` at ss_cold and -20 C, which every version
       carries
   * - R6.4
     - Every gmin-stepped operating point starts with a singular-matrix warning. The node that it names
       moves between decks that differ only in their .temp line: the noise node of a PSP device, string
       nodes of the ladder and nodes of the drawn sensor's rppd.
     - minor
     - No circuit change. The named nodes are internal to the models and to the resistor strings, not a
       floating net, and the design notes say so. R5.3 is closed with it.
     - the operating-point logs of the trip bench at tt and ss_cold (design notes, operating points
       that still step gmin)

Handled differently from the specification
------------------------------------------

The specification asks for LU.b and the wide-line spacing to be measured by a script of the project's own. The
kit's KLayout deck, which the sign-off run executes on the drawn sensor core, holds LU.b, M1.e and M1.f, the
Metal2 to Metal5 wide-line rules (Mn.e, Mn.f) and TM2.bR, with the recommended rules on. The project writes no
second check of them. The layout script draws substrate ties and wide-line spacing to these rules by
construction, and the planted layout fault (an NMOS row without its substrate tie) is caught by LU.b.
