Design review
=============

The plan was reviewed in one round before any circuit work: the specification, the plan and the locked limits
were read in three passes, each hunting one kind of failure (ordinary operation, limits and mode changes, the
budgets) by reading and arithmetic only. Every finding below was fixed in the plan before the circuits were
drawn. A second review of the plan, also by reading, added the case at the end of the table; it was then run on
the sensor bench.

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
     - ``supply_current`` (scan bench, controller as kit cells in transistors, tt)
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
     - ``model_agreement`` (model not built yet, on the pending list)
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

Handled differently from the specification
------------------------------------------

The specification asks for LU.b and the wide-line spacing to be measured by a script of the project's own.
Both are rules of the kit's KLayout deck, which the sign-off run executes on a drawn block, so the project
writes no second check of them. The sensor core is not drawn yet. This part of the specification is on the
pending list.
