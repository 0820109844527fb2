..
   jitter.rst   datasheet of the delay line's jitter by trnoise sources

==========================================
Delay-line jitter by the transient method
==========================================

1. Method
=========

The line's jitter is simulated with ngspice ``trnoise`` sources placed at the
noisy devices of every delay cell, each sized from ``.noise`` of that device
at the cell's crossing point, and with one source on each bias line. Every
source has the same step NT, 10 ps unless ``--nt`` gives another (section
2.1), so its white part has a one-sided density of 2 NA^2 NT at low
frequency and NA = sqrt(S / (2 NT)). The sizing and the static test take
the band from 1 MHz to 1/(2 NT), 50 GHz at 10 ps. A source table holds one
step, and the static test and the line refuse a table sized at another.

The crossing point is the instant at which a cell's outputs cross in the
line. ``tincap.jitter size`` runs the line bench without noise at each
corner's lock point and reads the ports of D4 at its last rising and its
last falling output crossing. At that instant the inputs sit near their
rails and both outputs at the crossing level (table below). A copy of the
cell held at those four levels (``benches/cell_hold.sp``) gives the levels
of its internal nets, and each group of parallel devices on the same nets
is then held at its own terminal voltages in a deck of its own, where
``.noise`` gives its drain current density from 100 kHz to 100 GHz.

.. list-table:: Port levels at D4's rising output crossing (falling: INP and INN swapped)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - lock VCTRL
     - INP
     - INN
     - OUTP = OUTN
     - TN
     - TP
   * - tt
     - 0.524 V
     - 1.111 V
     - 0.046 V
     - 0.721 V
     - 0.317 V
     - 0.941 V
   * - ss_1v14_85c
     - 0.324 V
     - 1.034 V
     - 0.044 V
     - 0.676 V
     - 0.234 V
     - 0.934 V
   * - ss_1v14_m40c
     - 0.446 V
     - 1.059 V
     - 0.017 V
     - 0.623 V
     - 0.237 V
     - 0.948 V
   * - ff_1v26_m40c
     - 0.770 V
     - 1.196 V
     - 0.048 V
     - 0.762 V
     - 0.404 V
     - 0.942 V

Each source is placed across drain and source of its group, like the
channel's own noise.

* A tail's source (n tail, its keeper tail, p tail) is a constant current.
* A switch's or keeper's source follows the group's own drain current: NA
  times a unit ``trnoise`` times the current over its current at the
  crossing I0. A zero-volt source in series with the group's drains senses
  the current, and the noise source lies across the original drain and
  source, outside the sense source, so the sensed current is the devices'
  own. It is sized at the edge where the device conducts (the greater of its
  two currents), so it acts only while the device conducts and is exact at
  the crossing.
* A bias line's source is a ``trnoise`` voltage in series with the source
  that holds the line at the bias cell's level. Its density comes from
  ``.noise`` of the bias cell's own output under ten cells' tail load (the
  bias bench), and it carries the mean density from 1 MHz to 1 GHz, the band
  in which a cell follows its tail bias. The line's density falls steeply
  from 1 MHz onto a plateau near 3e-19 V^2/Hz and falls again above about
  300 MHz, so the source overstates it above 1 GHz.

Every ``trnoise`` source is a voltage source, and a tail's current is a
transconductance of 1 S on it. In the ngspice source code (a recent
version, read but not compared with the installed ngspice-45) a ``trnoise``
current source places its next breakpoint at a multiple of NT and a voltage
source adds NT to its last one. With both kinds in one deck the held cell
stopped with a time step too small at 2 NT in every seed at NT = 12.5 ps and
15 ps. The silent line at ff_1v26_m40c stopped at 0.41 ns for the same
reason (section 5). With one kind of source both run.

The noise source of a switch first sat inside the sense source, between the
sense node and the device's source. The sensed current then held the
source's own current, so the source fed back on itself with a gain of
NA u / I0 (u the unit draw) and carried I / (1 - NA u / I0), which has a pole
where that gain reaches one. On the held switch of
``tests/cases/jitter/switch_run.sp`` (drain held by a voltage source, NA =
1.5 I0, seed 101) the old form gave sensed currents of up to 3,000 times the
device's 42.7 uA, and the present form gives the device's current at every
step. Note that the source still has no physical meaning where NA u / I0
falls below -1, since it then drives the drain against the device. With the
same switch fed through 10 kOhm, every one of four seeds stopped with a time
step too small at NA = I0, and one of four at NA = 0.5 I0. In the present
cell NA / I0 is at most 0.16 (n keeper at ss_1v14_m40c), so the gain reaches
-1 only at a draw of 6 sigma. ``tests/test_jitter_static.py`` holds both
cases and the silent line's stop (DR-33). That stop was found on the
first sizing of the delay cell, whose netlists are kept for it in
``tests/cases/jitter/first_sizing``. On the second sizing's netlists the
test failed in a clean-clone run of 2026-12-26 (which of its cases was not
read); the present form passes 0.41 ns on both cells, and the test runs
both.

A switch's source was first placed in series with its gate, referred there
by gm. The static test of section 4 showed that form to be wrong here: the
white gate voltage drives the gate capacitance up to 50 GHz, and a weak
keeper's transition frequency is near 1 GHz, so the injected current grew
with frequency past the device's own noise. On the held cell it gave 3.5
times the ``.noise`` variance at OUTP and 1.5 times at OUTN. The drain-side
source has no such path.

The white level of a device is the least density from 1 MHz to 1/(2 NT). Its
excess lies at the ends of that band, 1/f noise below and the terminals'
parasitic resistances above about 10 GHz. Where the density at 1 MHz is
more than twice the white level (a 1/f corner above 1 MHz), the source also
carries the 1/f part, with NALPHA = 1 and NAMP = sqrt(pi K) for a 1/f
density K / f (section 2). Two rows carry it, the p pair at ss_1v14_m40c
(corner 2.0 MHz) and the p keeper at ff_1v26_m40c (1.3 MHz). Every other
corner lies between 10 kHz and 0.8 MHz.

ngspice seeds ``trnoise`` from its own process id, and ``set rndseed`` does
not reach that generator, so two runs of one deck draw differently. Each
noise run is therefore started in a process-id namespace of its own as
process SEED (``unshare``), which repeats its draw exactly.
``tests/test_jitter_static.py`` checks that one seed repeats its waveform
and another does not.

2. Second simulation of the trnoise density
===========================================

``benches/trnoise_rc.sp`` drives a white ``trnoise`` current of NA = 1 uA
and step NT into 1 kOhm in parallel with C for 2 us, with C at 0.1 pF and
at 1.25 pF (RC of 0.1 ns and 1.25 ns, corners of 1.6 GHz and 127 MHz). Its
voltage variance after the first 20 ns is compared with 2 NA^2 NT R / (4 C)
and must lie within 5 % of it at both RCs. The same deck on its own 1 pF
with NA = 0, NALPHA = 1 and NAMP = 1 mA gives the 1/f part, whose voltage
density K / f is read from 4 MHz to 100 MHz (Hann window, the RC's response
divided out) and must lie within 10 % of R^2 NAMP^2 / pi. ``make
jitter-density`` runs eight seeds of each at tt and at ss_1v14_85c. The
resistor is noiseless, so the two corners differ only in their model files
and give the same draw.

``trnoise`` interpolates linearly between its samples, so its density falls
as sinc^4(f NT) and meets the white law only well below 1/NT. The short RC
sees that fall and the long one hardly does: sinc^4 integrated over the
RC's response gives 0.955 of the law at NT = 10 ps and RC 0.1 ns, against
0.996 at 1.25 ns. The table below gives the run at NT = 10 ps of
2026-12-26 at tt.

.. list-table:: trnoise density at NT = 10 ps, eight seeds
   :header-rows: 1
   :widths: 18 24 30 14

   * - Part
     - Measured
     - Law
     - Ratio
   * - white, RC 0.1 ns
     - 4.791e-8 V^2
     - 2 NA^2 NT R / (4 C) = 5.000e-8 V^2
     - 0.958
   * - white, RC 1.25 ns
     - 4.061e-9 V^2
     - 4.000e-9 V^2
     - 1.015
   * - 1/f, RC 1 ns
     - K = 0.3207 V^2
     - R^2 NAMP^2 / pi = 0.3183 V^2
     - 1.008

The 1/f law was first found with a separate set of decks (a ``trnoise``
voltage across 1 Ohm, 48 runs fitted from 1 MHz to 1 GHz), which gave
0.990 +- 0.005 of NAMP^2 / (pi f) at NT = 10 ps, 0.997 at NT = 20 ps and
0.991 in an 8 us run, so K does not depend on NT. The record length cuts
the 1/f part below about 1/(2^n NT), which reads 0.95 of the law from 1 MHz
to 10 MHz in a 2 us run. Those decks are not in the repository; the density
deck above repeats the check at one point in CI.

2.1 Choice of the step NT
-------------------------

NT is the longest step at which the density deck stays within 5 % of its
white law at both RCs and the static test of section 4 holds (Tincap
Architecture, section 1.7). Steps of 10 ps, 12.5 ps, 15 ps and 20 ps were
run on 2026-12-26 with ``tincap.jitter`` and ``--nt``, each with eight
seeds: the density deck at tt, and the sizing and the static test at tt and
ss_1v14_85c. The table below gives the mean ratios, with the least and
greatest seed of the short RC in parentheses and the sinc^4 integral of
section 2 beside them.

.. list-table:: Density and static test against NT, eight seeds each
   :header-rows: 1
   :widths: 8 22 10 12 16 16 10

   * - NT
     - White, RC 0.1 ns
     - sinc^4
     - White, RC 1.25 ns
     - Static, tt (OUTP, OUTN)
     - Static, ss_1v14_85c (OUTP, OUTN)
     - Holds
   * - 10 ps
     - 0.958 (0.941 to 0.978)
     - 0.955
     - 1.015
     - 0.952, 0.975
     - 0.916, 0.951
     - yes
   * - 12.5 ps
     - 0.946 (0.928 to 0.970)
     - 0.944
     - 1.021
     - 0.965, 0.978
     - 0.933, 0.958
     - no
   * - 15 ps
     - 0.935 (0.922 to 0.952)
     - 0.934
     - 1.003
     - 0.960, 0.971
     - 0.933, 0.955
     - no
   * - 20 ps
     - 0.907 (0.891 to 0.927)
     - 0.913
     - 0.985
     - 0.981, 0.994
     - 0.964, 0.984
     - no

The short RC decides. Its ratio follows the sinc^4 integral within 0.6 %
at every step, and only 10 ps stays inside 5 %. The static test holds at
every step, because the held outputs carry their noise below a few hundred
MHz, and so does the long RC. NT stays at 10 ps, the default of ``--nt``
and of ``NT`` in the make targets. The 1/f part lay within 10 % at every
step (0.954 to 1.008).

The open line at tt was run at 10 ps and at 12.5 ps, the next step tried
(which fails the density deck), with eight seeds each and the device
sources of the same day's sizing at each step. The two sets ran at the same
time, two runs each, while other work loaded the eight cores, so their CPU
time lies above that of section 8 and only the ratio of the two compares.
The table below gives both.

.. list-table:: TAP8 jitter of the open line at tt against NT, device sources, eight seeds
   :header-rows: 1
   :widths: 12 32 16 20 20

   * - NT
     - Jitter, 95 % interval
     - All edges
     - CPU s per ns
     - CPU s per run
   * - 10 ps
     - 5.35 ps (4.51 to 6.56)
     - 5.17 ps
     - 8.8
     - 823 to 1015
   * - 12.5 ps
     - 4.66 ps (3.94 to 5.72)
     - 4.67 ps
     - 6.9
     - 648 to 732

The step of 12.5 ps costs 0.78 times the CPU time of 10 ps. The two figures
are different draws, and their ratio of 0.87 is closer to one than that of
section 5's device and bias rows at tt (4.09 ps and 5.28 ps, with nearly the
same sources), so they do not measure the step's effect on the figure. By
the sinc^4 integral, the long RC, whose time constant is near the time over
which a stage integrates its noise, loses 0.5 % of its variance at 12.5 ps.
The figure at 10 ps reads 1.31 times that of section 5 (4.09 ps), whose runs
had the earlier source forms of section 1 and so drew differently.

3. Sources
==========

Sections 3 to 7 give the first sizing of the delay cell, on which the method
was built. The second sizing's sources and open line are in section 10.

The table below gives each source's NA per corner from ``make jitter-size``
of 2026-12-25, with the conducting edge, the current at the crossing and the
white density at tt. Sources of one group sit in every cell of the line. A
current's NA is in nA and a bias line's in uV; "+1/f" marks a row that also
carries its 1/f part.

.. list-table:: trnoise sources (make jitter-size)
   :header-rows: 1
   :widths: 16 8 10 12 13 13 14 14

   * - Source
     - Edge
     - I at tt
     - S_w at tt
     - tt
     - ss_1v14_85c
     - ss_1v14_m40c
     - ff_1v26_m40c
   * - ntail (11 units)
     - both
     - 52.3 uA
     - 2.39e-23 A^2/Hz
     - 1093
     - 1142
     - 974
     - 1003
   * - ntail_kn (2)
     - both
     - 8.0 uA
     - 3.34e-24
     - 409
     - 402
     - 325
     - 396
   * - ptail (22)
     - both
     - 50.2 uA
     - 6.81e-24
     - 584
     - 603
     - 513
     - 560
   * - npair_inp, npair_inn (2 each)
     - rise, fall
     - 52.3 uA
     - 1.22e-23
     - 780
     - 816
     - 713
     - 734
   * - ppair_inn, ppair_inp (2 each)
     - rise, fall
     - 50.2 uA
     - 3.66e-24
     - 428
     - 430
     - 338 +1/f
     - 410
   * - nkeeper_outp, nkeeper_outn (2 each)
     - both
     - 4.0 uA
     - 1.66e-24
     - 288
     - 267
     - 119
     - 274
   * - pkeeper_outp, pkeeper_outn (2 each)
     - both
     - 2.7 uA
     - 2.40e-25
     - 110
     - 97
     - 36
     - 116 +1/f
   * - line_vbn
     -
     -
     - 2.57e-19 V^2/Hz
     - 113 uV
     - 133 uV
     - 88 uV
     - 89 uV
   * - line_vbp
     -
     -
     - 2.79e-19 V^2/Hz
     - 118 uV
     - 136 uV
     - 121 uV
     - 96 uV

The tails' sources are the largest, and the n tail's density is 3.5 times
the p tail's at nearly the same current, because the n tail runs at a lower
overdrive (gm / I of 16 /V against 10.5 /V at tt).

4. Static test
==============

``benches/cell_hold.sp`` holds one cell at D4's rising crossing of each
corner: INP and INN at their levels, and each output at the crossing level
through 5 kOhm from a source set, after a first operating point, to the
crossing level less the output current's drop across the load. The load's
conductance is well above the keepers' transconductance, and with the
outputs' own capacitance it limits their noise to a few hundred MHz, far
inside 1/(2 NT). The ``.noise`` variance of each output from 1 MHz to
1/(2 NT), with every device's own noise, is compared with the mean variance of
the same output over 300 ns transients of the cell with its sources (one per
seed from 101 up, the first 5 ns left out), and must lie within 20 %. OUTP
carries the p tail's and p pair's noise at this edge, OUTN the n tail's and
n pair's, and both the keepers'.

.. list-table:: Static test at NT = 10 ps, eight seeds (2026-12-26)
   :header-rows: 1
   :widths: 22 12 22 22 12

   * - Corner
     - Output
     - .noise variance
     - Transient variance
     - Ratio
   * - tt
     - OUTP
     - 1.613e-7 V^2
     - 1.536e-7 V^2
     - 0.952
   * - tt
     - OUTN
     - 5.847e-7 V^2
     - 5.704e-7 V^2
     - 0.975
   * - ss_1v14_85c
     - OUTP
     - 1.303e-7 V^2
     - 1.193e-7 V^2
     - 0.916
   * - ss_1v14_85c
     - OUTN
     - 5.447e-7 V^2
     - 5.181e-7 V^2
     - 0.951

The single seeds read 0.89 to 1.04 at tt and 0.85 to 1.00 at ss_1v14_85c, so
one seed of 300 ns carries a spread of about 5 %. The table of 2026-12-25,
one seed with the source forms that section 1 replaced, read 0.92 to 0.97.
On 2026-12-25 one run of 1 us at tt (seed 105) read 0.99 and 1.05. The
parasitic resistances and 1/f parts that the sources leave out carry 0.8 %
of the ``.noise`` variance of OUTP at tt. With the planted bug
``tests/faults/jitter_na_double.patch`` (every device source at twice its
NA) applied to a copy, the same test at tt with seed 101 fails with ratios
of 3.85 (OUTP) and 3.94 (OUTN) in the run of ``tests/test_jitter_static.py``
of 2026-12-26 (3.95 and 3.81 on 2026-12-25, with the earlier source forms).

5. Open-line jitter
===================

``benches/jitter_line.sp`` is the line bench of the delay cell with the
sources: D0 to D8 with D9 as a live load, 10 fF on every tap side, an ideal
reference at 100 MHz and 50 %, VCTRL held at each corner's lock point, and
VBN and VBP held at the bias cell's levels through their lines' sources.
Every cell, D9 included, carries the device sources. A run lasts two
periods to start and eight more, and gives the TAP8 rising crossings of
P - N in those eight periods. Eight runs of seeds 101 to 108 make one
figure of 64 edges.

The figure is the RMS of each TAP8 edge time, taken against its own ideal
reference edge, less the mean of the same edge over the eight runs, on 56
degrees of freedom, with its 95 % interval from the chi-square law. Every
run is the same deck but for its seed, so that mean is the line's own
settling. The RMS about the mean of all 64 edges, which keeps any settling,
is given beside it. The floor is one run of the same deck with no sources
in the cells and the bias lines' sources at zero, on the same 10 ps time
grid; it shows how far the edges move without noise.

The table below gives the runs of 2026-12-25, made by ``tincap.jitter
line`` with the sources of ``make jitter-size``, as ``make jitter`` runs it,
in three parts: the device and bias rows first (their deck stopped 5 ps
later, at 101.010 ns, than the deck now does), then the lines' rows, and
the floors again after a change of the floor deck described below. The
bias lines' sources of those runs took their band mean by a linear
trapezoid sum, since replaced by the band integral that the static test
uses; the two give NA within 0.13 % of each other at every corner.

.. list-table:: TAP8 jitter of the open line on the schematic, ps
   :header-rows: 1
   :widths: 18 22 22 20 18

   * - Corner
     - Device sources
     - With the bias lines'
     - Bias lines' alone
     - Floor
   * - tt
     - 4.09 (3.45 to 5.02), all 4.42
     - 5.28 (4.46 to 6.48), all 5.11
     - 0.32 (0.27 to 0.40)
     - 0.06
   * - ss_1v14_85c
     - 4.11 (3.47 to 5.04), all 4.33
     - 5.00 (4.22 to 6.13), all 4.85
     - 0.29 (0.24 to 0.35)
     - 0.14
   * - ss_1v14_m40c
     - 4.82 (4.07 to 5.92), all 4.78
     - 4.77 (4.03 to 5.85), all 5.05
     - 0.32 (0.27 to 0.39)
     - 0.08
   * - ff_1v26_m40c
     - 4.59 (3.88 to 5.63), all 4.56
     - 4.25 (3.59 to 5.22), all 4.43
     - 0.33 (0.28 to 0.41)
     - 0.02

The line's share of 2.5 ps is missed at every corner, by 1.6 to 1.9 times
(the lower ends of the intervals are 3.45 ps to 4.07 ps). The bias lines'
share of 1.5 ps is met at every corner with the lines' sources alone, at
0.29 ps to 0.33 ps. With both sets of sources the figures lie 0.9 to 1.3
times the device figures. The bias lines' 0.3 ps adds only 0.01 ps to
4.1 ps in quadrature, so the spread between the two columns is the draw of
eight seeds;
the two sets are not the same draws, because the two bias-line sources
change the order in which ngspice deals out the generator's values.

In the device runs at tt and ss_1v14_85c, the first judged edge lies 5.5 ps
and 4.6 ps later than the mean of all edges, averaged over the eight seeds,
while the floor's first edge lies within 0.2 ps of its others, and the
same seeds give the same pattern at both corners. It is not explained.
Removing each edge's mean takes it out of the figure; the RMS about the
mean of all edges keeps it. Without the first edge the device figure at tt
reads 4.06 ps.

The floor was first run on the same netlist as the noise runs with every
amplitude at zero. At ff_1v26_m40c that run stopped at 0.41 ns with a time
step too small at a sense source of D9 (the run is repeatable and stops
there each time), so the floor now runs the cells without their sources.
The first floors at the other corners read 0.06 ps to 0.14 ps, as the new
ones do. The stop came from the mix of current and voltage ``trnoise``
sources (section 1). With voltage sources alone the silent netlist passes
it in a 1 ns run, and no full floor has been run that way.

``tincap.jitter line`` also takes the configurations tails (every group of
kind tail, the n tail, its keeper tail and the p tail), pairs (the n and p
input pairs) and keepers (the n and p keepers). Each keeps those groups'
sources live and gives every other group a silent source (NA = 0) on the
same netlist, so the time grid stays that of the device runs, and the bias
lines' sources are at zero. They are not among the default configurations
and have not been run here.

The extracted cell as drawn was run at tt once, with silent sources: no
edge reaches TAP8 in 101 ns, as in every point of ``make line``, so its
jitter cannot be read until the layout issue brings the outputs' wiring
down. ``make jitter-extracted`` is the run to repeat then.

6. Comparison with the output-referred estimate
===============================================

``make noise`` gives the output-referred estimate sqrt(9) sqrt(2 k T C_L F)
/ I at the balanced point of a cell whose outputs feed its opposite inputs
(``benches/delay_noise.sp``), with C_L from the differential output pole
and I the tail current at the crossing.

.. list-table:: Output-referred estimate (make noise, 2026-12-25)
   :header-rows: 1
   :widths: 20 16 16 12 18 18

   * - Corner
     - C_L per side
     - Output noise
     - F
     - I
     - Nine stages
   * - tt
     - 68.7 fF
     - 1006 uV
     - 8.4
     - 53.6 uA
     - 3.87 ps
   * - ss_1v14_85c
     - 75.1 fF
     - 1119 uV
     - 9.5
     - 52.7 uA
     - 4.78 ps
   * - ss_1v14_m40c
     - 49.9 fF
     - 942 uV
     - 6.9
     - 50.5 uA
     - 2.79 ps
   * - ff_1v26_m40c
     - 62.0 fF
     - 878 uV
     - 7.4
     - 53.2 uA
     - 3.07 ps

At tt the device-source figure (4.09 ps) is 1.06 times the estimate. The
two agree by coincidence, not by method: 66 % of the estimate's output noise
comes from the n pair and the rest from the p pair and the keepers, with
nothing from the tails, whose noise is common mode at the balanced point,
while in the switching line the pairs are cascodes on the tails and the
tails' noise, integrated on the slewing outputs, makes most of the figure.
At the other corners the ratio runs from 0.86 (ss_1v14_85c) to 1.73
(ss_1v14_m40c).

A hand calculation from the tails alone checks the transient figure. Each
output slews on its tail's current I for about one stage delay tau = T/8 =
1.25 ns in lock, so its crossing moves by sqrt(S tau / 2) / I; the
differential crossing takes the mean of the two outputs' moves, and nine
stages add in quadrature. At tt that gives 2.34 ps for OUTN (n tail) and
1.30 ps for OUTP (p tail), 1.34 ps per stage and 4.01 ps for the line, 0.98
of the simulated 4.09 ps. ``tincap.jitter.hand_line_jitter`` holds the
calculation, with its own test.

7. Meeting the share
====================

In lock every stage lasts T/8, so the figure is set by the tails' density,
their current and the slewing time, and a change of the varactors alone
leaves it where it is. Scaling every width and capacitance of the cell by k
at the same delay scales the tails' density and current by k and the figure
by 1/sqrt(k). The line's share needs k = (4.09 / 2.5)^2 = 2.7 at tt and
k = (4.82 / 2.5)^2 = 3.7 at ss_1v14_m40c, that is about 80 uA to 110 uA per
cell at lock against 29.6 uA, or 0.8 mA to 1.1 mA for ten cells, beyond the
supply row of 600 uA. The n tail makes most of the figure, because its
density at tt is 3.5 times the p tail's at nearly the same current (it runs
at gm / I = 16 /V against 10.5 /V). At the p tail's density the hand
calculation gives 2.7 ps at tt, but a lower gm / I needs more overdrive than
the n tail's headroom allows at 1.14 V (its least margin to saturation is
48 mV, delay-cell datasheet, section 5). The share stands unmet in
``signoff/pending``.

8. Simulation cost
==================

With its sources, the line takes 4.4 to 5.1 CPU seconds per simulated ns on
the schematic with seven runs sharing eight cores (up to 7.4 with twelve),
against 0.59 without them, because every ``trnoise`` source sets a
breakpoint every 10 ps and ngspice restarts its step after each. Section 2.1
gives 12.5 ps against 10 ps on a loaded machine, at 0.78 times the CPU time.
One run of 101 ns takes 440 s to 510 s, and ``make jitter`` (four corners,
25 runs each) about 46,000 CPU seconds: 1 h 50 min on seven jobs, about
6.4 h on two cores. The extracted line's silent run took 513 s for 101 ns
(5.1 s/ns). The held cell of the static test takes 0.28 s/ns (85 s for
300 ns). A DLL jitter bench of the same kind that settles for 200 ns from
its lock point and then reads eight edges per seed would take about 1,400 s
per seed at this rate, 64 edges at four corners about 45,000 CPU seconds
(1.6 h on eight cores, 6.2 h on two) before the pump and detector are added.

CI runs the sizing at tt and ss_1v14_85c, the static test there, the planted
bug at tt, the density deck and the first nanosecond of the line deck, about
460 CPU seconds. Their longest runs are the 300 ns transients of about 80 s
each, two at a time, so they add about 4.7 minutes to ``make test`` on eight
cores (the tests took 552 s in the clean-clone CI run of 2026-12-25, against
about 270 s before) and about 5 minutes on two. The cases of DR-33, the
density deck at two RCs and at 20 ps, and the held cell at 12.5 ps were
added on 2026-12-26, and ``tests/test_jitter.py`` and
``tests/test_jitter_static.py`` then took 442 s on this machine with other
work on its cores, not in a clean clone.

9. Runs
=======

Every figure above comes from the runs listed below, made with the
parameter sets of the delay-cell datasheet, on 2026-12-25 unless a row is
marked 2026-12-26. The runs of 2026-12-26 had the source forms of section
1, and those of 2026-12-25 the earlier ones.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Run
     - Figures
   * - ``make jitter-size``
     - crossing levels, sources (sections 1 and 3)
   * - ``make jitter-density``
     - trnoise density (section 2)
   * - ``make jitter-static``
     - static test (section 4)
   * - ``make jitter`` (device, bias and lines rows)
     - open-line jitter, floors run again alone (section 5), CPU (section 8)
   * - extracted line at tt, silent sources, one run
     - no TAP8 edge (section 5)
   * - ``make noise``
     - output-referred estimate (section 6)
   * - ``tincap.jitter size`` at tt and ss_1v14_85c, ``--nt`` 10, 12.5, 15
       and 20 (2026-12-26)
     - sources of the runs below, at 10 ps the same as section 3
   * - ``tincap.jitter density --corners tt --seeds 8``, the same four steps
       (2026-12-26)
     - trnoise density (sections 2 and 2.1)
   * - ``tincap.jitter static --seeds 8``, the same four steps (2026-12-26)
     - static test (sections 2.1 and 4)
   * - ``tincap.jitter line --locks tt=0.524 --configs devices --seeds 8``,
       ``--nt`` 10 and 12.5 (2026-12-26)
     - open line against NT, CPU (sections 2.1 and 8)
   * - held switch of ``tests/cases/jitter``, four seeds per form and NA;
       first nanosecond of the line and of the held cell per form
       (2026-12-26)
     - sense and source forms (section 1)

10. Second sizing
=================

The second sizing of the delay cell (delay-cell datasheet, sections 1 and
9) was sized by ``tincap.jitter size`` at its own lock points (tt 0.5424 V,
ss_1v14_85c 0.3527 V, ss_1v14_m40c 0.4415 V, ff_1v26_m40c 0.7971 V,
NT = 10 ps, run of 2026-12-26). The n tail's source is 1069 nA at tt
(94.9 uA at the crossing, S / (4 k T I) = 14.5 /V) and the p tail's 536 nA
(60.7 uA, 5.7 /V); each bias line's is 91 uV to 137 uV. On the held cell the
static test reads 0.910 (OUTP) and 0.951 (OUTN) at tt and 0.959 and 0.949
at ss_1v14_85c, over two seeds of 300 ns (``tincap.jitter static --seeds
2``), within its 20 %.

The open line at the lock points with every device's and both bias lines' sources (``tincap.jitter line --configs bias``) reads 2.93 ps at tt (2.47 to 3.59, 8 seeds) and 3.35 ps at ss_1v14_m40c (2.83 to 4.11, 8 seeds), against the line's share of 3.0 ps (delay-cell datasheet, section 6). A run took about 1816 CPU s (18 s per simulated ns) with about ten runs sharing the eight cores, so eight seeds at one corner cost about 4.0 CPU hours, about 2.0 h on two cores.

Later runs of the same day read 2.89 ps (2.32 to 3.82) at ss_1v14_85c and
2.93 ps (2.36 to 3.88) at ff_1v26_m40c, five seeds each at 11.8 and
14.4 CPU s per simulated ns, and 0.18 ps (0.15 to 0.24) at tt with the bias
lines' sources alone (``--configs lines``, five seeds), within their 0.5 ps
share. The crossings and the skewed corners, five seeds each at their lock
points with sources sized there, read 2.38 ps (fs_1v14_85c) to 3.22 ps
(sf_1v26_m40c), over the share at the three sf corners only (delay-cell
datasheet, section 6), at 10.4 to 23.0 CPU s per simulated ns. The extracted
cell as built (delay-cell datasheet, section 3.2) reads 2.73 ps (2.30 to
3.34, 8 seeds) at its tt lock point of 1.031 V, with sources sized on the
extracted netlist there (``make jitter-extracted``, run folder ``xjit``,
2026-12-26, 13.5 CPU s per simulated ns). The
second candidate of the delay-cell datasheet's ranking (section 6) read
3.08 ps at tt and 3.75 ps at ss_1v14_m40c on 64 edges each.
