..
   delay_cell_first.rst   datasheet of the first delay cell

==========================================================
First tincap_delay_cell: current-mode stage (first attempt)
==========================================================

This datasheet describes the first drawn delay cell, the first recorded
attempt at the line budget, which the complementary stage of the delay-cell
datasheet replaced. Its parameter sets, benches (``delay_line.sp``,
``delay_noise.sp``, ``delay_stack.sp``) and studies
(``studies/delay_sizing.py``, ``studies/delay_extraction.py``) are those of
commit 8e9bf7a, where every figure below was made. They are not in the
current tree, and the make targets named below are those of that commit.

1. Circuit
==========

``tincap_delay_cell`` is a differential current-steering stage. A native
nfet_03v3_nvt pair steers the tail current between two lvt pfet loads. Each
load is a set of diode-connected units in parallel with cross-coupled units,
six to four, so the cross-coupled to diode gm ratio is 0.67 and the load
cannot latch. Each output carries the gates of one varactor group in each of
two ``tincap_varbank`` cells, whose wells sit on VCTRL. Lowering VCTRL
pushes the varactors into accumulation, which raises the load and the delay.
The tail is five lvt units driven from VBN, so a diode-connected unit of the
same size at 10 uA gives a 50 uA tail. The native pair leaves the tail
enough headroom at ss_1v14_m40c, where an lvt pair under diode loads would
use the whole supply.

The ports are listed below, in the order of the netlist, LEF and symbol.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - INP, INN
     - input
     - differential input, gates of the native pair
   * - OUTP, OUTN
     - output
     - differential output; OUTP follows INP
   * - VCTRL
     - input
     - varactor wells (delay control); delay rises as VCTRL falls
   * - VBN
     - input
     - gate of the tail mirror, from a diode-connected nfet_01v8_lvt unit
       of W = 2 um, L = 0.5 um
   * - VDD, VSS
     - supply
     - 1.2 V nominal

The device sizes are given below. Every array is common-centroid inside a
full ring of dummy units and its own guard ring.

.. list-table::
   :header-rows: 1
   :widths: 16 20 14 22 28

   * - Array
     - Device
     - Unit W / L (um)
     - Active units
     - Pattern
   * - tail
     - nfet_01v8_lvt
     - 2.0 / 0.5
     - 5
     - TTTTT
   * - input pair
     - nfet_03v3_nvt
     - 3.9 / 0.9
     - 4 per side
     - ABBA over BAAB
   * - loads
     - pfet_01v8_lvt
     - 0.75 / 0.35
     - 6 diode and 4 cross-coupled per side
     - NXPYNPXNYP over PYNXPNYPXN
   * - varactors
     - cap_var_lvt (two ``tincap_varbank``)
     - 5.0 / 0.5
     - 4 per side in each bank
     - ABBA over BAAB

2. Layout
=========

The transistor arrays are stacked in one column (tail, pair, loads, bottom
up) and both varactor banks sit one above the other to its left. Every net
has one vertical met3 spine between the banks and the column, and each
labelled piece of an array reaches its spine on a met4 strap, so no strap
crosses the column. The spines are 1.8 um apart, and a supply, VBN or VCTRL
sits between any two of OUTP, OUTN, INP and INN. The cell measures 4442.2 um2
(``signoff run signoff/tincap.toml`` of 2026-12-25). drc, lvs, pex and lef
pass in that run, apart from the licon.16 tool row that the varactor banks
share with ``tincap_varbank``.

Extraction adds much more load to the outputs than the schematic carries.
The wiring capacitance on each output in the extracted netlist
(``signoff extract signoff/tincap.toml tincap_delay_cell``) is given below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18

   * - To
     - OUTP (fF)
     - OUTN (fF)
   * - the other output
     - 18.8
     - 18.8
   * - VCTRL
     - 20.5
     - 12.4
   * - VDD
     - 18.8
     - 11.8
   * - VSS
     - 9.2
     - 11.0
   * - tail node
     - 5.5
     - 3.7
   * - INP, INN, VBN
     - 2.4
     - 3.0
   * - total
     - 75.2
     - 60.8

The capacitance between the outputs counts twice for a differential signal.
With the junctions that the extracted devices carry, the small-signal load
per side rises from 126 fF to 246 fF at VCTRL = VDD and from 254 fF to
374 fF at VCTRL = 0.2 V (tt, section 4.7). OUTP carries 14 fF more wiring
than OUTN, so the rise and fall delays of a cell differ.

3. Benches
==========

``benches/delay_line.sp`` drives D0 from a CMOS reference (0 V to VDD, 100 ps
edges, 100 MHz) and measures an eight-cell line D1 to D8 loaded by a dummy
D9. Each cell takes its input crossed, so odd taps are inverted and the rise
and fall delays of a cell cancel in pairs along the line. Every tap side
carries 10 fF, the stated load of one detector-input copy. The line delay
is TAP8 - TAP0 of the third reference edge, traced tap by tap. The swing is
TAP4P peak to peak over the following period and the current per cell is
the average of the D1 to D8 supply over that period, divided by 8. A point
where no edge reaches TAP8 within about 2.5 periods is reported as stalled.
``benches/delay_noise.sp`` runs ``.noise`` on a cell held at the balanced
point of a replica cell whose outputs feed its opposite inputs, loaded by
the next cell and the tap loads. ``benches/delay_stack.sp`` reads Vds -
Vdsat of one tail unit in a switched cell driven by cells and in a balanced
cell. Every deck sets ``noopiter`` and gives the varactor nodes a starting
point.

4. Results
==========

All figures below come from runs of 2026-12-25 with the decks and scripts as
committed, ``make line``, ``make line-schematic``, ``make noise``,
``make stack`` and ``make tail-fault`` with ``POINTS = 9`` (VCTRL = 0, then
eight steps from the pump floor of 0.2 V to VDD). The reference current is
10 uA in every deck.

4.1 Line after extraction
-------------------------

The extracted cell does not meet the line range budget at any corner. At
VCTRL = VDD the line is already longer than the period at every corner where
it passes edges, and below some VCTRL a stage takes more than half a period
and the edge is lost. The stage delay also grows along the line (first
against last stage), because the swing the cell restores shrinks with each
stage. The table gives what ``make line`` measured.

.. list-table::
   :header-rows: 1
   :widths: 20 13 16 12 12 27

   * - Corner
     - Line at VDD (ns)
     - First and last stage at VDD (ns)
     - Swing (V)
     - Current per cell (uA)
     - Edges lost at or below VCTRL
   * - tt
     - 13.87
     - 1.58, 2.00
     - 0.352
     - 48.5
     - 0.914 V (13.95 ns at 1.057 V)
   * - ss_1v14_85c
     - 13.17
     - 1.53, 1.92
     - 0.317
     - 47.6
     - 0.603 V (13.44 ns at 0.737 V)
   * - ss_1v14_m40c
     - no edge
     - 
     - 
     - 
     - every VCTRL (the edge stops after TAP4 at VDD)
   * - ff_1v26_m40c
     - no edge
     - 
     - 
     - 
     - every VCTRL (stage 8 loses the edge at VDD)
   * - ff_1v14_85c
     - 10.06
     - 1.27, 1.25
     - 0.276
     - 50.6
     - 0.469 V (13.92 ns at 0.603 V)
   * - ss_1v14_85c, low passives
     - 13.17
     - 1.53, 1.92
     - 0.317
     - 47.6
     - 0.603 V (13.44 ns at 0.737 V)

At ff_1v14_85c the points at 0.334 V and 1.006 V printed a cosh range error
from the varactor model during the gmin stepping of the operating point, so
the sweep dropped them. The 54 runs of the sweep took 7815 s of analysis
time (about 22 min per corner of nine points, 145 s per run) and 17.1 min of
wall time on 8 parallel runs.

4.2 Line before layout
----------------------

On the schematic the line meets most of the budget. d_min is at VDD, d_max
at the pump floor of 0.2 V, the lock point and K_DL are interpolated where
the line delay crosses T, and the swing and current are the range over the
points from the floor up. A point where a stage takes more than half a
period (the edge is lost) or no edge arrives is not a delay, and leaves d_max
undefined.

.. list-table::
   :header-rows: 1
   :widths: 20 9 9 12 11 10 13 9 10

   * - Corner
     - d_min (ns)
     - d_max (ns)
     - Lock VCTRL (V)
     - K_DL (ns/V)
     - Monotonic
     - Edges lost at or below (V)
     - Swing (V)
     - Current (uA)
   * - tt
     - 7.21
     - 14.72
     - 0.564
     - -13.5
     - yes
     - 0 (below the floor)
     - 0.36 to 0.61
     - 48.9 to 49.4
   * - ss_1v14_85c
     - 6.86
     - 10.80
     - 0.269
     - -11.6
     - yes
     - none
     - 0.38 to 0.58
     - 48.2 to 48.7
   * - ss_1v14_m40c
     - 9.21
     - none
     - 0.642
     - -5.9
     - no
     - 0.334 (11.84 ns at 0.469 V)
     - 0.58 to 0.72
     - 46.0 to 46.3
   * - ff_1v26_m40c
     - 7.65
     - none
     - 0.834
     - -11.0
     - no
     - 0.503 (13.00 ns at 0.654 V)
     - 0.42 to 0.62
     - 49.5 to 49.9
   * - ff_1v14_85c
     - 5.45
     - 11.06
     - 0.513
     - -8.6
     - yes
     - none
     - 0.25 to 0.40
     - 50.4 to 50.6
   * - ss_1v14_85c, low passives
     - 6.86
     - 10.82
     - 0.271
     - -11.6
     - yes
     - none
     - 0.38 to 0.58
     - 48.2 to 48.7

At ff_1v14_85c the points at 0.334 V and 1.006 V printed the cosh range error
here too and were dropped. At the cold corners the cross-coupled loads
regenerate too slowly once the varactors are near accumulation, and a stage
loses the edge. The 54 runs of the sweep took 8148 s of analysis time (1481 s
for the nine points at tt) and 17.8 min of wall time on 8 parallel runs, part
of it beside a CI run.
The plots below show delay against VCTRL per corner, with T, the slow-corner
d_min limit, the fast-corner d_max window (shaded) and the 1.8 T limit. They
are drawn by ``doc/plot_delay.py`` from the ``points.csv`` of each sweep.

.. image:: delay_first_vctrl_schematic.png

.. image:: delay_first_vctrl_extracted.png

4.3 Tail headroom
-----------------

``make stack`` reads Vds - Vdsat of one active tail unit on the schematic
(extraction renames the tail devices). The switched cell is driven by two
cells, so its inputs sit at a cell's own output levels. The least margin is
in the balanced cell at ss_1v14_m40c, where the output common mode is lowest.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 20 20

   * - Corner
     - Output high (V)
     - Output low (V)
     - Margin switched (mV)
     - Margin balanced (mV)
   * - tt
     - 1.188
     - 0.525
     - 370
     - 384
   * - ss_1v14_85c
     - 1.109
     - 0.436
     - 256
     - 294
   * - ss_1v14_m40c
     - 1.139
     - 0.295
     - 175
     - 125
   * - ff_1v26_m40c
     - 1.258
     - 0.606
     - 485
     - 459
   * - ff_1v14_85c
     - 1.099
     - 0.640
     - 462
     - 523
   * - ss_1v14_85c, low passives
     - 1.109
     - 0.436
     - 256
     - 294

4.4 Noise
---------

``make noise`` holds the cell at the balanced point of a replica and
integrates the differential output noise from 1 kHz to 100 GHz. C_L per side
is twice the differential capacitance of the output pole, F compares the
integrated noise with 2kT/C_L, and the jitter per stage is
sqrt(2 k T C_L F) / I. The nine-stage figure adds nine stages in quadrature.
The extracted cell was measured at VCTRL = VDD, the point nearest to lock,
because its line never reaches d = T. The schematic rows come from
``python -m tincap.characterise noise`` on the schematic netlists at the
lock points of section 4.2 and at VDD.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 12 12 10 12 12

   * - Netlist and corner
     - VCTRL (V)
     - S_v at 1 MHz (nV/rtHz)
     - R_diff (kohm)
     - C_L (fF)
     - F
     - Per stage (ps)
     - Nine stages (ps)
   * - extracted, tt
     - 1.2
     - 66.8
     - 22.6
     - 246
     - 9.1
     - 2.79
     - 8.37
   * - extracted, ss_1v14_85c
     - 1.14
     - 66.6
     - 22.5
     - 245
     - 8.1
     - 2.89
     - 8.68
   * - schematic, tt
     - 0.564
     - 66.8
     - 22.6
     - 149
     - 9.5
     - 2.21
     - 6.64
   * - schematic, ss_1v14_85c
     - 0.269
     - 66.6
     - 22.5
     - 176
     - 8.5
     - 2.51
     - 7.52
   * - schematic, tt
     - 1.2
     - 66.8
     - 22.6
     - 126
     - 9.6
     - 2.05
     - 6.14

The cross-coupled units cancel two thirds of the diode conductance but add
their own channel noise, so the load alone gives about (1 + 0.67) / (1 -
0.67) = 5 times the channel-noise factor, and the pair adds to that. F is
therefore near 9 rather than the 1.5 that the jitter budget assumed, and the
nine-stage line does not fit its 3.3 ps share. Scaling every width and
capacitor by k at constant delay scales the jitter by 1/sqrt(k), so the
share would need about (8.4 / 3.3)^2 = 6.4 times the current, 315 uA per cell
at tt and 335 uA at ss_1v14_85c, against 50 uA.

4.5 Hand check of one stage delay
---------------------------------

A current-steering stage with a load that swings V_sw at tail current I
behaves near its switching point like a resistor R = V_sw / I driving C_L,
so half the swing is reached after 0.69 R C_L. At tt and VCTRL = VDD on the
schematic, ``make noise`` gives C_L = 126.3 fF and the line sweep gives a
swing of 0.610 V at 49.2 uA, so the hand figure is 0.69 x 126.3 fF x
0.610 V / 49.2 uA = 1.09 ns. The line sweep measured 0.90 ns per stage, 0.83
of the hand figure. ``tests/test_delay_benches.py`` repeats this comparison in
every CI run and holds the ratio to 0.72 to 1.38, a band whose ends are less
than a factor of 2 apart. It also compares the integrated output noise with
S_v(1 MHz)^2 x pi/2 x f_pole, the single-pole figure (0.81 of it at this
point).

4.6 Tail fault
--------------

``make tail-fault`` applies ``tests/faults/tail_width.patch`` (tail units of
4 um instead of 2 um) to a copy of the sources and sweeps the schematic line
at ff_1v26_m40c (run of 2026-12-25, 9 points, 2088 s of analysis time, 7.8
min of wall time beside the sizing study). The cell then draws 103 uA
instead of 50 uA, the delay at VDD falls from 7.65 ns to 4.49 ns (0.59
times), and the longest delay anywhere from 0 V to VDD is 9.72 ns, at
0 V. d_max at the floor is 9.56 ns, below T, so a DLL carrying the fault
cannot lock at this corner and the lock bench will see it. The delay is
monotonic over the whole range with the fault, where the correct cell loses
its edge below 0.503 V. The fault keeps its pending row until the DLL top
carries its fault entry.

4.7 Sizing and layout studies
-----------------------------

``studies/delay_extraction.py`` builds and extracts copies of the sources
with their parameter sets edited and reads C_L per side at tt from the noise
deck (``build/study/extraction/extraction.csv`` of 2026-12-25). The wiring
columns sum the extracted coupling capacitors on each output.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 14 12 12

   * - Variant
     - Schematic C_L at VDD, 0.2 V (fF)
     - Extracted C_L at VDD, 0.2 V (fF)
     - Added at VDD (fF)
     - OUTP wiring (fF)
     - OUTN wiring (fF)
   * - as drawn
     - 126, 254
     - 246, 374
     - 120
     - 75.2
     - 60.8
   * - pair of 2 units per side
     - 89, 218
     - 197, 327
     - 109
     - 71.4
     - 57.8
   * - varactor unit W = 3 um
     - 116, 193
     - 232, 310
     - 117
     - 72.4
     - 57.9
   * - both
     - 78, 156
     - 184, 262
     - 106
     - 68.6
     - 54.9

``studies/delay_sizing.py`` sweeps sizing variants on the schematic at
VCTRL = 0, 0.2 V, 0.6 V and VDD at every corner, with dummy devices left out
to halve the run time (``build/study/sizing/sizing.csv`` of 2026-12-25). The
first row is the drawn cell from the sweep of section 4.2. Every variant
misses part of the budget, in one of two ways. Where the fast-corner d_max
fits its window, the line at ss_1v14_85c stays shorter than T at the pump
floor. The kit's varactor model moves its C-V step towards higher
gate-to-well voltage at ss and the other way at ff (``tincap.cvcalc`` gives a
W = 4 um unit 11.8 fF at 0.3 V at tt, 6.6 fF at ss and 16.5 fF at ff), and the
output levels are lower at 1.14 V, so at the floor the slow hot line sees
much less of its varactors' range than the fast cold one. In the two variants
where both are defined, d(0.2 V) at ss_1v14_85c is 0.74 and 0.70 of that at
ff_1v26_m40c, so a fast d_max of at most 12.5 ns leaves the slow hot line
short of T. Where the slow
hot line reaches T, the cold corners lose their edge at low VCTRL instead.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Variant (varactor W, diode and cross units per side)
     - d_min ss_1v14_85c, ss_1v14_m40c (ns)
     - d(0.2 V) ss_1v14_85c (ns)
     - d(0.2 V) ff_1v26_m40c (ns)
     - d(0.2 V) tt (ns)
   * - 5 um, 6 and 4 (drawn)
     - 6.86, 9.21
     - 10.80
     - edge lost
     - 14.72
   * - 3 um, 6 and 4
     - 6.29, 8.52
     - 8.87
     - 12.04
     - 10.61
   * - 4 um, 7 and 3
     - 5.85, 7.66
     - 8.46
     - 12.17
     - 10.38
   * - 5 um, 8 and 4
     - 6.44, 8.49
     - 9.95
     - edge lost
     - 12.90

At ss_1v14_m40c every variant loses its edge at 0.2 V. The drawn sizing was
kept because it is the only one of these whose slow hot line passes T at the
floor, and because the layout load of section 2, not the sizing, is what
keeps the extracted cell from the budget.

5. Line range budget
====================

The budget is held on the extracted cell. The table gives each item, its
figure before and after layout, and whether the extracted cell meets it.
Every unmet item has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 16 24 24 6

   * - Item
     - Limit
     - Schematic
     - Extracted
     - Met
   * - d_min at ss_1v14_85c and ss_1v14_m40c
     - at most 8.5 ns
     - 6.86 ns, 9.21 ns
     - 13.17 ns, no edge
     - no
   * - d_max at ff_1v26_m40c
     - 11.5 ns to 12.5 ns
     - none (edge lost at 0.503 V)
     - no edge
     - no
   * - d_max at every corner
     - below 18 ns
     - 10.8 ns to 14.7 ns where defined
     - none
     - no
   * - d_min < T < d_max at every corner
     - 
     - met at tt, ss_1v14_85c and both crossings
     - d_min above T at every corner
     - no
   * - delay monotonic from the 0.2 V floor
     - 
     - met at tt, ss_1v14_85c and both crossings
     - edges lost at every corner
     - no
   * - tail saturated at ss_1v14_m40c
     - Vds - Vdsat above 0
     - 125 mV (balanced)
     - not measured
     - yes
   * - nine-stage line jitter
     - at most 3.3 ps
     - 6.6 ps (tt), 7.5 ps (ss_1v14_85c) at the lock point
     - 8.4 ps, 8.7 ps at VDD
     - no

6. What the layout must change
==============================

The circuit carries about 126 fF per output at VCTRL = VDD and the drawn cell
about 246 fF. Before layout the line comes within the budget except at the
cold corners, so the first task is to bring the extracted load down to near
the schematic's. The extraction study (section 4.7) shows that halving the
input pair (two units per side) removes about 48 fF at VDD and a smaller
varactor unit (W = 3 um) about 14 fF, but the wiring on each output stays
near 70 fF, a quarter of it between OUTP and OUTN, which counts twice. The
arrays route OUTP and OUTN on parallel buses through their whole width, and
the varactor gate buses run over the VCTRL well. Those buses, and the 14 fF
by which OUTP's wiring exceeds OUTN's, are the next layout work. The cold
corners also need either weaker cross-coupling or a larger swing margin, and
the jitter share needs a lower noise factor, which the cross-coupled load
makes hard at 50 uA.
