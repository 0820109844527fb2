..
   design_review.rst   findings of the plan's design reviews and their cover

==========================
Design review of the DLL
==========================

1. Findings of the first review
===============================

The table below carries one row per finding of the first design review of the
plan (DR-1 to DR-11). Each row gives the failing case, its severity, the fix
that the plan now holds, and the test or run that covers it. A row marked open
names the part of the work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The cap_var_lvt model evaluates log(cosh()) far out of range on the
       first Newton step and ngspice prints an error, which voids the run.
     - high
     - Every deck gives the varactor nodes a starting point, or the
       configuration sets noopiter.
     - ``tests/test_varactor_cv.py`` fails on any "Error:" line in the
       varactor bench logs. The node that runs away is the varactor's
       internal well node: its series resistance falls steeply with the
       gate-to-well voltage, so in the first gmin step from all nodes at
       zero Newton's step on it overshoots by about 2 kV (a probed copy of
       the model on the first cell at ff_1v14_85c). For the complementary
       cell the line and bias benches set every output at the level the
       reference (or the static input) gives it at time zero, with
       ``.nodeset`` and without noopiter, so plain Newton starts from the
       logic state and no gmin stepping is needed. Ramping the supplies,
       IBIAS and VCTRL from zero with noopiter also removed the error on
       the first cell (0 of 91 start-up runs against 6 of 91), at the
       cost of one more period; it is not used. With noopiter added to the
       logic-level start, gmin stepping brought the error back at
       ss_1v14_85c and ff_1v26_m40c, so noopiter is not used.
       ``tests/test_delay_benches.py`` runs the operating point of the line
       deck at all six corners and five VCTRL values from 0 V to VDD, and
       of the bias deck at all six corners, and fails on any line holding
       "error"; every line sweep fails a run that prints one (delay-cell
       datasheet, section 4). No run of the final sweeps printed one.
   * - DR-2
     - At 40 uA per cell and a 0.4 V swing the line jitter is 4.1 ps to
       4.5 ps at F = 2, over its share.
     - high
     - About 50 uA per cell, swing of at least 0.45 V, line share 3.3 ps.
     - On the first cell (first delay-cell datasheet, section 4.4, commit
       8e9bf7a) F was about 8 to 9.6, not 1.5, and the nine-stage line gave
       6.1 ps on the schematic and 8.4 ps to 8.7 ps extracted; that cell was
       replaced (DR-12). The complementary cell's jitter by the transient
       method is the jitter-method issue (pending row
       ``tincap-scope:budget:line_jitter``).
   * - DR-3
     - A plain pump mirror gives DN/UP from 1.17 to 3.40 over VCTRL, far over
       the 40 ps row with a 0.4 ns reset overlap.
     - high
     - Cascoded native sink, replica branch and amplifier holding UP equal to
       DN, every lock point inside the matched range.
     - open: the charge-pump DC sweep over corners, and the lock bench.
   * - DR-4
     - I_cp = 10 uA, K_DL = 5 ns/V and 4 pF give g = 0.0125, so lock takes
       179 to 384 cycles.
     - high
     - g held to 0.05 to 0.5 at every lock point, I_cp mirrored from IBIAS,
       3.2 us lock window.
     - open: g from the line characterisation, and the lock bench.
   * - DR-5
     - Jitter and taps benches started at the tt lock point read loop
       settling as jitter.
     - high
     - Each bench starts from its own lock point, prints its drift and fails
       above 0.1 ps per cycle.
     - open: the jitter and taps benches.
   * - DR-6
     - TAP8 drives two clock pairs and the other taps one, so D8 is 60 ps
       slower in every sample.
     - high
     - Equal fanout on every tap with dummy loads and matched routes.
     - open: the taps bench and a tt run of the extracted top.
   * - DR-7
     - At ss, -40 C and 1.14 V a diode load and an nfet pair use the whole
       supply and the tail drops out of saturation.
     - high
     - ss_1v14_m40c is a locked corner; native input pairs or replica-biased
       loads.
     - ``make line-schematic`` reads Vds - Vdsat of the complementary
       cell's n and p tails at the output crossings: at least 48 mV at
       every corner and crossing from the pump floor up (delay-cell
       datasheet, section 5.2). The same probe reads the extracted
       netlist's tail devices by their nets: 57 mV (n) and 87 mV (p) at
       ss_1v14_m40c on the two-region cell (``tincap.characterise line``,
       three levels, run folder ``xline_probe``, 2026-12-26).
   * - DR-8
     - With d_max(ff) up to 1.8 T a doubled tail still locks, so the tail
       fault escapes.
     - medium
     - d_max(ff_1v26_m40c) held to 1.15 T to 1.25 T; faults rebuild with make.
     - ``make tail-fault`` (delay-cell datasheet, section 8) on the
       schematic at ff_1v26_m40c: with both tails at twice their width
       d_max falls to 8.76 ns, below T, so the fault stops lock (r = 0.527).
       The fault entry waits for the DLL top (pending row
       ``tincap-scope:fault:tail_width``).
   * - DR-9
     - The model check read the worst corner, an emptied file, and a tap
       delay that every model gives in lock.
     - medium
     - Read the tt row after signoff returns, fail on a missing file, row or
       number, compare open loop at two VCTRL values.
     - open: the Verilog-A model issue.
   * - DR-10
     - At ff_1v26_m40c the delay peaks at VCTRL = 0.55 V and falls below it,
       so the loop's sign reverses.
     - medium
     - Delay monotonic over the pump's whole range; pump floor above the
       turn.
     - ``make line-schematic`` reports monotonicity per corner: the
       schematic line is monotonic from 0 V to VDD at every corner (delay-cell
       datasheet, section 5.1). The extracted line passes no edge yet
       (pending row ``tincap-scope:budget:extracted_line``).
   * - DR-11
     - The native threshold is near -0.1 V only at L = 0.5 um and positive at
       L = 0.9 um.
     - low
     - Device table corrected.
     - open: the pump's DC sweep at every corner.

2. Cases of the second review
=============================

A second reading of the plan and the specification found three cases. None
could be simulated yet, because the DLL blocks they concern are not built,
except the tap load, which the delay-line bench now carries.
Each holds for the plan as written, so each stands as a rule in its pending
row and will become a case of the project's own configuration with its part.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Failing case
     - Rule and status
   * - 1
     - The jitter bench injects only per-stage differential noise, where
       bias noise cancels. Bias noise moves all stages together, and the
       1.5 ps of pump and detector is never injected, so about 4.7 ps can
       print as 3.3 ps.
     - The jitter bench carries trnoise sources for the bias mirror, tails,
       pump and detector, each sized from its own ``.noise`` run. Not built
       yet (pending row ``tincap-scope:case:jitter_sources``).
   * - 2
     - No load is stated for the taps. A 20 fF user load on one tap slows its
       stage by about 130 ps, and 35 fF on every tap pushes d_min past T at a
       slow corner.
     - One stated load per tap side, equal on all taps, in the line range
       budget and in every DLL bench, or buffers before the tap ports. The
       stated load is 10 fF per tap side (one detector-input copy), carried
       by every tap of the delay-line bench that measures the line range
       budget. The DLL benches are not built yet
       (``tincap-scope:case:tap_load``).
   * - 3
     - Phase error is only simulated without mismatch. Random mismatch
       between replica and pump devices can add about 32 ps at 3 sigma, which
       the per-stage spacing row cannot see.
     - The taps bench prints TAP8 - TAP0 - T for each of its 40 samples and a
       project check holds its 3-sigma magnitude, mean included, to 40 ps.
       Not built yet (``tincap-scope:case:phase_error_mc``).

3. Findings of the third review
===============================

The table below carries one row per finding of the third review (DR-12 to
DR-21), made when the complementary stage was chosen. Each row names the
run or test that covers it, with the delay-cell datasheet's section, or the
issue that will. The runs are the make targets of the delay-cell datasheet,
section 4, made on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - A current-mode line cannot meet the jitter row inside the current row
       (F = 8 to 9.6 on the first cell).
     - high
     - The complementary current-steering stage.
     - The stage is drawn and characterised (datasheet, sections 1 to 6).
       ``make jitter`` reads its open line by the transient method at 4.09
       ps (tt) to 4.82 ps (ss_1v14_m40c) with the device sources, so the
       complementary stage misses the 2.5 ps share too; the exploratory
       1.73 ps did not hold. The share would need the cell scaled by 2.7 to
       3.7 (jitter datasheet, sections 5 and 7), and stands in
       ``signoff/pending`` (``tincap-scope:budget:line_jitter``).
   * - DR-13
     - One output-referred noise source misses the tail's noise.
     - high
     - trnoise sources at the tails, switches and bias lines.
     - ``make jitter-static`` holds the sources to ``.noise`` within 9 % at
       tt and ss_1v14_85c, and the planted factor-of-two bug fails it in CI
       (jitter datasheet, section 4). In the open line the tails make most
       of the figure, while the output-referred estimate takes nothing from
       them and agrees at tt only by coincidence (section 6).
   * - DR-14
     - Unbiased dummy inputs unbalance the taps.
     - high
     - D9 a live cell, detector copies biased and switching.
     - The line bench drives D9 as a live cell, and its outputs carry a
       tap's load. The detector copies and the taps bench are open with the
       DLL top.
   * - DR-15
     - A replica's swing is not the line's swing.
     - medium
     - Outputs reach the rails.
     - ``make line-schematic`` and ``make line``: the rail gap of every
       output between edges at every corner and condition (datasheet,
       sections 5 and 6).
   * - DR-16
     - The fast-corner window left no lock at ss_1v14_85c.
     - medium
     - Fast window 1.15 T to 1.6 T, d_max at least 1.1 T everywhere.
     - ``make line-schematic`` at all six corners (datasheet, section 5),
       ``make line`` after extraction (section 6), and ``make tail-fault``
       (section 8).
   * - DR-17
     - Pulse width shrinks along the line and edges are lost with a 47 %
       reference.
     - high
     - Outputs settle within 5 % of the rail before the next edge, with a
       45 % to 55 % reference and 2 fF of imbalance.
     - Every point of ``make line-schematic`` and ``make line`` runs at
       50 %, and at 45 % and 55 % with 2 fF more on every P output; the
       sweep counts lost and extra edges at every tap (datasheet,
       sections 4 to 6).
   * - DR-18
     - Odd and even taps alternate without a keeper.
     - high
     - A keeper; crossing within 5 % of VDD/2, odd-even at most 5 ps.
     - The line sweeps print the crossing level and the odd-even difference
       at every corner (datasheet, section 5).
   * - DR-19
     - Tails in triode let the tail fault escape.
     - high
     - Tails saturated through the crossing; r measured; d_max(ff) under
       0.9 T / r.
     - ``make line-schematic`` reads Vds - Vdsat of D4's n and p tails at
       its output crossings; ``make tail-fault`` gives r with both tails and
       with the n tail alone doubled (datasheet, sections 5 and 8). The
       [[fault]] entry comes with the DLL top.
   * - DR-20
     - Bias-line noise exceeds its share once the tails saturate.
     - medium
     - Each bias line filtered behind a large series resistance.
     - ``tincap_bias`` filters both lines (datasheet, section 2), and
       ``make bias`` gives each line's corner at every corner;
       ``tests/test_delay_benches.py`` holds the n line's corner to the
       hand figure 1 / (2 pi R C). The lines' own trnoise sources, sized
       from ``.noise`` of the bias cell under ten cells, move TAP8 by 0.29
       ps to 0.33 ps in the open line, within the 1.5 ps share (jitter
       datasheet, section 5).
   * - DR-21
     - The supply coefficient changes sign between corners.
     - medium
     - The supply-step study at all four corners first.
     - open: the supply-step study (order of work, step 10).

4. Findings of the jitter method
================================

Building the jitter method of the plan gave two findings of its own (DR-22
and DR-23), and DR-33 of the plan's design review concerns the tool too.
Each row gives the failing case, the fix now in the tool, and the test that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-22
     - A switch's or keeper's white noise source placed in series with its
       gate drives the gate capacitance up to 1/(2 NT) = 50 GHz, past the
       transition frequency of a weak keeper (near 1 GHz). On the held cell
       the transient variance was 3.5 times the ``.noise`` variance at OUTP
       and 1.5 times at OUTN, and 6 times for the p pair's source alone.
     - high
     - Every device's source lies across drain and source like the
       channel's own noise. A switch's or keeper's source is scaled by the
       group's drain current over its current at the crossing, so it acts
       only while the device conducts and is exact at the crossing.
     - The static test of ``make jitter-static`` and
       ``tests/test_jitter_static.py``: 0.92 to 0.98 at tt and ss_1v14_85c
       over eight seeds (jitter datasheet, section 4).
   * - DR-23
     - ngspice seeds ``trnoise`` from its process id, and ``set rndseed``
       does not reach that generator, so no noise run repeats and a gate
       on one would be a random draw.
     - high
     - Each noise run starts ngspice in a process-id namespace of its own
       as process SEED.
     - ``tests/test_jitter_static.py``: one seed gives the same waveform
       twice and another seed a different one.
   * - DR-33
     - A switch's or keeper's source sat inside its sense source, so the
       sensed current held the source's own and passed a pole where NA u /
       I0 reached one. Noise runs stopped with a time step too small at a
       sense source (at 0.41 ns in the fast corner's silent line), which
       came from the mix of ``trnoise`` current and voltage sources.
     - medium
     - The source lies across the original drain and source, outside the
       sense source, which carries the devices' own current only, and every
       ``trnoise`` source is a voltage source (a tail's through 1 S).
     - ``test_sense_source_carries_only_the_devices_current`` (netlist
       structure), ``test_sense_current_stays_the_devices_own_under_a_strong_source``
       (held switch at NA = 1.5 I0, where the old form reached 3,000 times
       the device's current),
       ``test_silent_line_passes_the_old_stop_at_the_fast_corner`` and
       ``test_static_deck_runs_at_a_step_of_12_5_ps`` (jitter datasheet,
       section 1). The native-tail variant's lost seeds have not been run
       again.

5. Checks on the drawn arrays
=============================

The replication, matching and ring checks of ``make check`` read every built
GDS before any simulation. Three planted faults, listed in the sign-off
configuration, show that they and the sign-off DRC bite.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Patch changes
     - Caught by
   * - MiM-to-MiM spacing cut
     - MiM array generator: rows drawn 0.9 um apart
     - signoff drc (capm.2b)
   * - MiM unit with altered periphery
     - MiM array generator: one active unit 4.0 um x 6.25 um
     - replication check (``units differ``)
   * - guard-ring segment removed
     - guard-ring generator: right-hand segment left out
     - rings check (``not one closed loop``); LVS still passes

6. Findings after the first complementary cell
==============================================

The table below carries one row per finding of the review made after the
first sizing of the complementary stage was measured (DR-24 to DR-32), and
one found on the second sizing (DR-34). DR-33 concerns the jitter tool and
stands in section 4. The runs are those of the delay-cell datasheet (second
sizing, 2026-12-26) and of the jitter datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-24
     - The line's share of 2.5 ps rested on exploratory decks that read
       1.73 ps, while the project's method read 4.09 ps to 4.82 ps on the
       first sizing.
     - high
     - A figure of the plan comes from the project's own benches; the line's
       share is 3.0 ps.
     - Every jitter figure of the delay-cell datasheet (sections 6 and 9)
       comes from ``tincap.jitter line`` on the project's netlists, and the
       stage study's variants are built from the parameter sets.
   * - DR-25
     - The tails' noise per ampere sets the line within the current row;
       strong tails with widened pairs still read 3.53 ps at tt in the
       plan's study.
     - high
     - The second sizing works on the noise per ampere of the whole slewing
       path within 45 uA per cell.
     - Stage study (delay-cell datasheet, section 9): split runs of the
       rebuilt scaled cell give the tails about 60 % of the variance, the
       pairs about 20 % and the keepers about 17 % at tt; the chosen cell's
       open line is in section 6.
   * - DR-26
     - Held-out corners break the line budget (d_max 10.996 ns at one,
       edges lost at two fast-n cold corners).
     - medium
     - The sweep adds sf and fs at 1.14 V and 85 C, 1.14 V and -40 C and
       1.26 V and -40 C.
     - ``tincap.characterise line`` runs them and judges every budget there
       (``tests/test_characterise.py``); the chosen cell's sweep of
       2026-12-26 at every corner is in the delay-cell datasheet, section 5:
       each corner locks, sf_1v14_85c's d_max is 10.95 ns against 11 ns, and
       at ff_1v26_m40c and fs_1v26_m40c the line passes no edge at 0.2 V with
       the 45 % and 55 % references. The jitter share at the crossings and
       the skewed corners is not run (``signoff/pending``).
   * - DR-27
     - A floorplan of islands and spines cannot meet the wiring budget.
     - high
     - The cell drawn on shared diffusion with one ring per well region.
     - The cell drawn as two well regions on shared diffusion carries
       27.6 fF and 27.5 fF per output, within 30 fF, at 4,723 um2 against
       1,200 um2 (delay-cell datasheet, sections 3 and 3.1, thirteen
       attempts). The fault stays open in its effect: the extracted line
       misses the line range budget at the slow corners (d_min 11.60 ns at
       ss_1v14_m40c, section 3.2), because the second sizing was made on a
       schematic without wiring or junctions and can take about 4 fF per
       output; a sizing with both counted is the next step.
   * - DR-28
     - The 3.0 ps share at 45 uA per cell had no measured cell behind it,
       and four-seed figures could not rank the variants.
     - high
     - Candidates ranked on 64 edges; what gives way if the cut is not
       reached is stated.
     - The chosen cell's open line at tt and ss_1v14_m40c, ranked on 64
       edges against ``c10_npair_5p5`` (delay-cell datasheet, section 6, runs
       of 2026-12-26): 2.93 ps and 3.35 ps against 3.08 ps and 3.75 ps, the
       intervals overlapping; the share is missed at ss_1v14_m40c at 45 uA
       (``signoff/pending``).
   * - DR-29
     - Tail degeneration lets the tail-width fault escape (r near 0.87).
     - high
     - The tail-fault rule, r at most 0.65 with the tail drawn at twice its
       width.
     - ``make tail-fault`` with both tails and with the n tail alone doubled
       (delay-cell datasheet, section 8, runs of twelve periods): r = 0.536
       with both tails, which stops lock; r = 0.692 with the n tail alone,
       over 0.65, and that faulty line still locks (``signoff/pending``).
       The chosen cell carries no degeneration.
   * - DR-30
     - No lvt input pair of the pump's amplifier reaches every lock point.
     - high
     - A native or complementary input pair.
     - open: the charge-pump issue; the chosen cell's lock points run from
       0.353 V (ss_1v14_85c) to 0.797 V (ff_1v26_m40c).
   * - DR-31
     - The DLL benches cannot fit the 40 minutes of sign-off.
     - high
     - A CPU budget per bench (plan 6).
     - open: the DLL benches. The open line with sources costs 4.4 to 8.8
       CPU seconds per simulated ns on this machine (jitter datasheet,
       section 8).
   * - DR-32
     - Agreement of two 64-edge figures within their intervals cannot catch
       an understated jitter from a longer trnoise step.
     - medium
     - NT is accepted only where the density deck with its RC at 0.1 ns and
       1.25 ns stays within 5 % of its law.
     - ``make jitter-density`` and ``tests/test_jitter_static.py``
       (``test_density_fails_at_a_step_of_20_ps``): 10 ps holds (0.958 at
       0.1 ns), 12.5 ps does not (0.946), so NT stays 10 ps (jitter
       datasheet, section 2.1).
   * - DR-34
     - On its own bias cell the line fails the tap-spacing row at
       ff_1v26_m40c, because the bias lines' switching ripple gives each
       stage a delay error that repeats every four stages.
     - high
     - none chosen
     - open: ``case:bias_ripple`` in ``signoff/pending``.
