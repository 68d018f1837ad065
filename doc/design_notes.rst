Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that made them.

Sensor
------

M2 starved in the first sizing
   The first hand sizing (R_A 200k, R_FOLD 80k, R_D 120k, R_S 56k, M1 0.5/12 um, M2 4/4 um) gave
   1.5 mV/C in the low segment and 1.7 mV/C in the high one at tt (scratch ngspice sweep, tt, res typ).
   The divider node sat at 0.21 to 0.36 V, barely above M2's threshold, so M2 ran in weak inversion
   with little voltage across R_S and the stage was not degenerated. We fitted R_A, R_FOLD, R_D, R_S
   and M1's width to the plan's targets (3.2 mV/C in each segment, 0.53 V in the low segment at
   95 C, a 100 mV fold step) with a Nelder-Mead search over ngspice sweeps. That placed the node
   near 0.39 V at 95 C.

Fold resistor on the wrong side of the bypass
   In the first fitting deck the bypass switch shorted the resistor that we had named R_A, so the
   fitted "R_FOLD" of 309k was the resistor that stays in circuit. We found it when we redrew the
   divider in unit resistors. The fix was to swap the unit counts (R_A 30 units, R_FOLD 6 units) and
   fit the transistors again.

Headroom at the cold end against the window floor
   With M1 at 0.5/16 um, the smallest local slope of the low segment fell to 2.20 mV/C at ss with
   wcs resistors, because R_D runs out of voltage at -20 C. With M1 at 0.5/17 um it rose to
   2.50 mV/C, but the ff, bcs level at 95 C fell to 0.447 V, which leaves 11 mV above the 0.42 V
   window floor once fold_trim is set to its lowest code. M1 is 0.5/16.5 um. This gives 2.35 mV/C at
   ss, wcs and 0.464 V at ff, bcs (scratch sweeps of xschem/kotis_sensor.sch at each crossing of
   process and resistor corner).

Comparator
----------

Decision memory in the first latch
   The first latch behind the StrongARM was a NAND pair driven straight from the StrongARM's outputs.
   Its load differed with the state that it held, so the offset moved by 1.9 mV with the previous
   decision (a scratch comparator deck at tt). The StrongARM's outputs now drive two
   inverters of equal load, and a NOR latch holds the result.

Long offset runs
   A single slow differential ramp with a strobe every cycle took several CPU minutes a sample. The
   offset bench now runs a coarse ramp to find the flip and a fine ramp around it (3.4 CPU seconds
   a sample at tt, offset bench on the schematic).

Preamp gain at the top of the window
   The resistively loaded pair keeps a gain near 8 (7.9 at tt, mid window, scratch preamp decks on the schematic) but loses it where the
   common mode nears the top of the comparison window on a low supply (0.05 at ff, 110 C, 1.08 V with
   the inputs at 0.93 V), because the tail runs out of voltage. This is a limit of the topology.
   Every tap that the trimmed thresholds use lies between 0.46 and 0.71 V, where the gain holds, so
   the first cut keeps it. A design that must decide near 0.93 V needs a PMOS input pair or a level
   shift.

Ladder
------

Slow settling with wide switches
   With two parallel transmission gates of W = 1 um per tap the column bus carried so much junction
   capacitance that a tap did not settle within the 187 ns that a slot allows (scratch ladder deck, tt). One gate of
   W = 0.3 um per tap settled in 126 ns at tt, 151 ns at ss and 111 ns at ff on the ladder bench with
   20 fF as its load, which was too light (below).

Tempco of the string ends
   A top and bottom resistor of a different geometry from the units gave the ends another
   temperature coefficient, which moved the taps with temperature. Both are now built from the
   same rppd unit, so the string divides alike at every temperature (ladder bench, tt: pitch
   1.9997 mV).

Ladder settled against the wrong load
   The ladder bench loaded vtap with 20 fF, while the preamp that it drives in the monitor has about
   125 fF at its input. With 20 fF a tap settled to 0.3 mV in 126 ns at tt, 151 ns at ss_cold and
   111 ns at ff_hot (clean-clone sign-off run of commit 5d53b83). With the preamp itself as the load it
   takes 222 ns, 333 ns and 190 ns (``signoff sim signoff/kotis.toml ladder``, schematic), over the
   187 ns that a four-cycle slot leaves. The bench now carries the preamp, and the row stands on the
   pending list. The slot replays of the trip bench always had the real load, so the trip accuracy
   figures include the unsettled part. A lower-resistance string (it draws 4 uA of the 40 uA) or a
   fifth cycle in every slot would close it.

Controller
----------

No failures were met in the controller. The synthesised netlist, run in transistors on its own, matched
the RTL slot for slot. Run alone at a maximum time step of 0.1 to 0.2 ns it took 600 to 1200 CPU
seconds (scratch decks of the controller alone, kit cells in transistors), which set the time step of the whole-circuit run.

Simulation
----------

Time step too small inside the bench's buffers
   In the first sign-off run, 9 of the 18 whole-circuit runs stopped with a time step too small on the
   internal node of the kit buffer that drives the clock or ``rst_n`` (tt at -20, 27 and 55 C among them),
   at random points of the scan. The PWL and pulse sources sat straight on the buffers' gates. A step
   ceiling of 1 ns, a stronger clock buffer, ``itl4=100``, and the default ``trtol`` with ``reltol=1e-4``
   all failed the same way on the run at tt, -20 C. Each source now drives its buffer through 1 kohm and
   100 fF, a source impedance and a short wire, which completed that run (587 CPU seconds). The same
   failure had stopped every earlier try with vref and vdd behind a few ohms and their decoupling, on
   node vref or vdd, so the rails had been ideal sources for a while. With the drivers mended, the run
   at tt, -20 C also completes with vref behind 2 ohm and 50 pF and vdd behind 1 ohm and 200 pF
   (624 CPU seconds), and the benches use these rails.

Time step too small at strobe edges
   The slot replays stopped with a time step too small at the strobe and clock edges when KLU ran
   with its default truncation tolerance, so they ran with ``trtol=1`` for a while, at about 17 CPU
   seconds a replay at tt (14 s of it the ladder's). Once the bench's sources drove their buffers
   through a source impedance, the default tolerance served again. One replay took 16 s against 25 s
   with ``trtol=1``, and the trip bench at ff_hot gave the same trip points in half the CPU time
   (730 s against 1458 s, ``signoff sim ... trip --corner ff_hot``).

Operating points without a pivot
   In the first clean-clone sign-off run, some operating points of the static path (the trip bench's
   aim) took 30 s to 7.5 minutes. ngspice's default sparse solver found no pivot at some taps and then
   stepped gmin. The static deck now uses KLU, which solved the slowest of them in 4.8 CPU seconds with
   the same voltages.

Whole-circuit run over 5 CPU minutes
   One whole-circuit run (a scan at tt, 95 C, the controller as 253 kit cells with 2372 transistors) took
   588 CPU seconds with the rails ideal, KLU, ``trtol=1``, ``reltol=1e-3`` and a 2 ns step ceiling. We
   tried the trapezoidal method, the default ``trtol``, and looser ``vntol`` and ``abstol``. Each was
   still running after 10 CPU minutes and was stopped. A step ceiling of 4 ns or 10 ns stopped with a
   time step too small at the clock driver. Starting the scan one and a half cycles after the first
   clock edge instead of four and a half, and ending the run one cycle after ``valid`` instead of four,
   brought it to 524 CPU seconds (scratch runs of the scan bench's deck, tt, 95 C, trim 65). With the
   sources mended, the default ``trtol`` still stops on vref as the analog blocks power up, with the
   rails ideal, behind their resistors alone, or with decoupling. ``trtol=3`` completed in 401 CPU
   seconds against 621 s for ``trtol=1`` on the same deck at tt, with the same flags and scan time and
   0.6% more current, but stopped on vref at ff_hot at -20 and 110 C. The run keeps ``trtol=1`` and
   takes 520 to 670 CPU seconds (first clean-clone sign-off run), over 5 minutes. It keeps every row,
   and the scan bench prints its cost as ``whole_circuit_cpu_s``.

Trip bench over its time-out
   The first trip bench at tt had not finished after 30 minutes (``signoff sim ... trip --corner tt``
   while five other benches ran). Its aim came from a DC temperature sweep of the static path, which
   took 5 s at some slots and over 2 minutes at others. The replayed trip points also lay 0.15 to
   0.65 C from that aim, and a bracket that missed grew on both sides. Each aim now comes from two
   operating points 2 C either side of the threshold. A bracket that misses moves outward and keeps the
   end already decided. At a neighbouring code the aim is the replayed trip moved by the static shift,
   and the bisection stops at 0.2 C, so each trip point lies within 0.1 C of the printed figure. The
   bench then took 21 CPU minutes and 91 ngspice runs at tt with a 0.1 C resolution, and 18 CPU minutes
   and 82 runs at ss_cold with 0.2 C (scratch ``signoff sim`` runs with other benches beside them).

Sign-off run time
   The first clean-clone run of ``.ci/run`` took 41.5 minutes on 8 cores, with the slow operating points
   and ``trtol=1`` in the replays. With both mended it took 29.2 minutes and 207 CPU minutes (commit
   5d53b83). The 18 whole-circuit runs took 156 CPU minutes of it, the three trip benches 32 and the
   trim searches of the scan bench 15. The scan bench repeats the trim search in each of its runs, at
   under a minute each.

Bracketed names in ngspice control blocks
   In a ``.control`` block ngspice reads ``flag[5]`` as an index into a vector, so the benches give
   their own nets plain names (``flag5``) and keep brackets only inside the IP.

Power sequencing
----------------

The power-up bench (``benches/powerup.sp``) holds the analog path with vref at 1.0 V and every logic input
low. One copy has vdd held at 0 V, the other leaves vdd floating on 1 Mohm, as an off rail that is not
clamped. Every PMOS on the vref side has its well on vref, so no switch junction can forward-bias from a
tap when vdd is off.

.. list-table::
   :header-rows: 1

   * - Corner
     - vref current, vdd at 0 V
     - Current into vdd
     - Floating vdd
   * - tt (27 C)
     - 13.1 nA
     - 6.4 nA
     - 5.9 mV
   * - ss_cold (-20 C)
     - 2.2 nA
     - 1.2 nA
     - 1.1 mV
   * - ff_hot (110 C)
     - 199.6 nA
     - 34.0 nA
     - 9.3 mV

Figures are from ``signoff sim signoff/kotis.toml powerup`` at each corner, on the schematic. The currents
are leakage. A floating vdd rises by less than 10 mV, so the logic rail is not back-powered.
