..
   delay_cell_complementary_first.rst   first sizing of the complementary stage

=================================================================
tincap_delay_cell, first sizing of the complementary stage
=================================================================

This datasheet is the record of the complementary stage's first sizing
(4 um x 1 um tails, 2 um pairs, 7.5 um varactor units), measured on
2026-12-25 and replaced by the second sizing of the delay-cell datasheet.
It is kept as a recorded attempt and is not updated.

1. Circuit
==========

``tincap_delay_cell`` is a complementary current-steering stage. An lvt nfet
pair with its own tail and an lvt pfet pair with its own tail share the two
outputs, so INP high pulls OUTN down through the n pair and OUTP up through
the p pair. The outputs slew at the tail current into their load and settle
at the rails, and the tails conduct only while the cell switches. Each
output carries one varactor group in each of two ``tincap_varbank`` cells,
with the gates (c0) on the output and the wells (c1) on VCTRL. Lowering
VCTRL moves more of the output swing into accumulation, which raises the
load and the delay.

Two keepers hold the outputs complementary. The n keeper is a cross-coupled
lvt nfet pair whose sources share a keeper tail of 10 uA, so its pull is the
same at every corner. Before the outputs cross it takes current from the
rising output, which moves fastest because it starts in the varactors'
low-capacitance region. The p keeper is a minimum cross-coupled lvt pfet
pair that brings the rising output the last part of the way to VDD, where
the varactors are in accumulation and the tail alone settles slowly. An
unlimited n keeper was tried first and slowed the fast corner most, so it
widened the spread of the longest delay between corners (section 9).

The schematic, one line per group of identical devices (drain, gate,
source, bulk for a transistor; gate, well, substrate for a varactor), is
given below; ``build/spice/tincap_delay_cell.spice`` holds every device,
dummies included.

.. code-block:: text

   ntail    13 x nfet_01v8_lvt 4/1     11 on TN VBN VSS VSS, 2 on KN VBN VSS VSS
   npair     4 x nfet_01v8_lvt 2/0.5    OUTN INP TN VSS (2), OUTP INN TN VSS (2)
   nkeeper   4 x nfet_01v8_lvt 0.5/0.35 OUTN OUTP KN VSS (2), OUTP OUTN KN VSS (2)
   pkeeper   4 x pfet_01v8_lvt 0.42/0.35 OUTN OUTP VDD VDD (2), OUTP OUTN VDD VDD (2)
   ppair     4 x pfet_01v8_lvt 2/0.35   OUTN INP TP VDD (2), OUTP INN TP VDD (2)
   ptail    22 x pfet_01v8_lvt 4/1      TP VBP VDD VDD
   banks     8 x cap_var_lvt 7.5/0.5    OUTP VCTRL VSS (4), OUTN VCTRL VSS (4)

The ports are listed below, in the order of the netlist, LEF and symbol.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - INP, INN
     - input
     - differential input, gates of both pairs
   * - OUTP, OUTN
     - output
     - differential output, rail to rail; OUTP follows INP
   * - VCTRL
     - input
     - varactor wells; the delay rises as VCTRL falls
   * - VBN
     - input
     - gate of the n tail and keeper tail units, from ``tincap_bias``
   * - VBP
     - input
     - gate of the p tail units, from ``tincap_bias``
   * - VDD, VSS
     - supply
     - 1.14 V to 1.26 V

The device sizes are given below. Every array is common-centroid inside a
full ring of dummy units and its own guard ring (ptap for nfet and varactor
arrays, ntap in its own nwell for pfet arrays). Each tail unit copies the
current of a reference unit of the same size in the bias cell: 5 uA for an
n unit and 2.5 uA for a p unit.

.. list-table::
   :header-rows: 1
   :widths: 20 20 18 42

   * - Array
     - Device
     - Unit (W/L, um)
     - Use
   * - ``tincap_delay_ntail``
     - nfet_01v8_lvt
     - 4 / 1
     - 11 units n tail (55 uA), 2 units keeper tail (10 uA), in one row
   * - ``tincap_delay_npair``
     - nfet_01v8_lvt
     - 2 / 0.5
     - n pair, two units a side (AB over BA)
   * - ``tincap_delay_nkeeper``
     - nfet_01v8_lvt
     - 0.5 / 0.35
     - n keeper, two units a side, sources on the keeper tail
   * - ``tincap_delay_pkeeper``
     - pfet_01v8_lvt
     - 0.42 / 0.35
     - p keeper, two units a side, sources on VDD
   * - ``tincap_delay_ppair``
     - pfet_01v8_lvt
     - 2 / 0.35
     - p pair, two units a side
   * - ``tincap_delay_ptail``
     - pfet_01v8_lvt
     - 4 / 1
     - 22 units p tail (55 uA), in one row
   * - ``tincap_varbank`` (two)
     - cap_var_lvt
     - 7.5 / 0.5
     - two units per output in each bank, four per output in all

The tails are short and wide so that their saturation voltage stays under
their drain voltage at the output crossing at 1.14 V (section 5). The p tail
is split into units of 4 um so that no p diffusion lies more than 15 um from
the ntap ring (the latch-up rule LU.3 failed with 11 units of 8 um). The
tails' share of the stage's mismatch is small next to the varactors'
(section 7).

2. Bias cell
============

``tincap_bias`` makes both tail references from IBIAS (10 uA nominal, sunk
by the cell). IBIAS flows into two diode-connected lvt nfet units of the n
tail's size (``tincap_bias_nref``), and two more units of the same array copy
it into four diode-connected lvt pfet units of the p tail's size
(``tincap_bias_pref``), so an n tail unit carries 5 uA and a p tail unit
2.5 uA. The cell draws 20 uA with IBIAS, inside the 30 uA of the bias row.

Each line reaches its port through a long MOS in triode with its gate on the
far rail: an lvt pfet of 0.42 / 4 um with its gate on VSS for VBN, and an
lvt nfet of the same size with its gate on VDD for VBP, so that each is well
on at every corner. With the tails' gate capacitance of ten cells (about
4.8 pF on VBN and 8 pF on VBP) and a MiM capacitor of four 4 um x 4 um units
to the line's own rail, each line is a low-pass filter whose corner is given
in the table below (``make bias``, section 4). A series element held off
(gate and source on the reference) was tried first. Its drain junction
leakage against an off-state resistance of tens of gigaohms pulled VBN
157 mV below the reference at tt, so it was replaced.

The bias cell's levels and filter corners are listed below (``make bias``,
run of 2026-12-25). Every corner lies below 0.4 MHz, under the loop's
bandwidth (about 0.8 MHz at the least loop gain of plan 1.5), so the loop
removes the bias noise that the filters pass. The lines' noise above 1 MHz
moves TAP8 of the open line by 0.29 ps to 0.33 ps (jitter datasheet,
section 5). Each line sits within 0.13 mV of
its reference node.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBN (V)
     - VDD - VBP (V)
     - Current with IBIAS (uA)
     - VBN corner (kHz)
     - VBP corner (kHz)
   * - tt
     - 0.558
     - 0.588
     - 20.1
     - 4.8
     - 63
   * - ss_1v14_85c
     - 0.553
     - 0.578
     - 20.0
     - 4.7
     - 47
   * - ss_1v14_m40c
     - 0.617
     - 0.776
     - 19.4
     - 0.2
     - 368
   * - ff_1v26_m40c
     - 0.572
     - 0.616
     - 20.2
     - 3.4
     - 104
   * - ff_1v14_85c
     - 0.507
     - 0.418
     - 20.4
     - 23.7
     - 6
   * - ss_1v14_85c_rclow
     - 0.553
     - 0.578
     - 20.0
     - 4.8
     - 48

3. Layout
=========

The cell is drawn by ``tincap.floorplan`` from its built arrays: the six
transistor arrays are stacked in a column (n tail at the bottom, then the n
pair, the n keeper, the p keeper, the p pair and the p tail), the two
varactor banks sit to the left of a field of vertical met3 spines, one per
net, and every labelled piece of every array reaches its spine on a met4
strap. The bias cell is drawn the same way, with its four transistor arrays
in the column and its two MiM arrays beside it. Both cells and all their
arrays pass signoff's drc (the delay cell and the banks apart from the
licon.16 tool row of the varactors, which the contacted-tap check of
``make check`` stands in for), lvs, pex and lef, and ``make check`` (run
``signoff run signoff/tincap.toml --only drc,lvs,pex,lef`` of 2026-12-25).

The layout is not yet the plan's. It measures 15,118 um2 against
900 um2, most of it the column's width at the n and p tails and the spine
field, and the spines and straps load each output with far more wiring than
the 30 fF of plan 1.3. The extracted wiring of each output to each
neighbour net is given below (``make wiring`` on the extracted cell). The
next layout issue brings the area and the wiring down, and both stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Neighbour net
     - OUTP (fF)
     - OUTN (fF)
   * - OUTN
     - 24.2
     - 0.0
   * - VCTRL
     - 22.2
     - 13.9
   * - VSS
     - 18.0
     - 21.6
   * - VDD
     - 13.7
     - 11.1
   * - TP
     - 5.3
     - 2.0
   * - TN
     - 5.1
     - 1.9
   * - KN
     - 4.6
     - 6.0
   * - INP
     - 1.5
     - 0.8
   * - INN
     - 0.9
     - 4.3
   * - VBP
     - 0.2
     - 0.2
   * - VBN
     - 0.2
     - 0.2
   * - OUTP
     - 0.0
     - 24.2
   * - total
     - 96.0
     - 86.4

4. Benches and methods
======================

The line bench (``benches/delay_line.sp``) drives a ten-cell line: D0 from
an ideal 100 MHz reference with 100 ps edges, D1 to D8, and D9 as a live
load on TAP8. Each cell takes its input crossed, so odd taps are inverted.
Every tap side carries 10 fF, the stated load of one detector-input copy,
and D9's outputs carry the same. The cells take VBN and VBP from ideal
sources set to the levels of ``tincap_bias`` at the corner, found by an
operating point of the bias cell in the same deck. The filtered bias lines
settle over tens of microseconds after the cells begin to switch (the n
line's time constant is about 33 us at tt), and in one run at ff_1v26_m40c
a line driven from them was still settling after 140 ns, so the bias cell
itself is characterised by its own bench. The operating point starts every tap at the level the reference
sets at time zero (DR-1).

Every point runs six periods at three conditions: a 50 % reference, and
45 % and 55 % references with 2 fF more on every P output (DR-17).
``tincap.waves`` reads the waveforms. The line delay is TAP8 - TAP0 of the
rising edge launched at TAP0 after two periods; the falling edge is traced
too, and the stage delays at odd and even taps are compared for both. Over
the last three periods it reads the crossing level of P and N at every tap
(as a fraction of VDD from VDD/2), the gap of every output to its rail
between edges (as a fraction of VDD), and the crossings at every tap, six
of which are expected (a lost edge takes two away). On the schematic, Vds -
Vdsat of one n tail unit and one p tail unit of D4 is read at D4's output
crossings. The current per cell is the line supply's average over the last
period, divided by eight.

VCTRL runs from 0 V, then from the pump floor of 0.2 V to VDD in eight
steps. The floor is a property of the charge pump that is still to be
built; this datasheet states 0.2 V, below which every budget is still
printed but not judged.

``make mc`` runs 40 samples of the same bench at tt and the tt lock VCTRL
with the kit's mismatch switch on, seeds 1000 to 1039, and three with it
off. The stage error of a sample is each stage delay less the sample's mean
stage delay, because lock holds the mean at T/8. ``make bias`` runs the
bias cell under ten cells held static: its levels, its current with IBIAS,
and each line's corner frequency from an ac source on IBIAS.
``make tail-fault`` applies a fault patch to a copy of the sources, builds
it and sweeps its line at ff_1v26_m40c, and divides its delays by those of
the unchanged line.

The benches simulate copies of the netlists without the dummy devices
(every kit device whose terminals other than its bulk sit on one net). On an
earlier sizing of this cell a line run at tt took about 28 s of analysis
time without them against about 170 s with them.

Second figures. The line delay of ``tincap.waves`` agrees with ngspice's own
measure of the same edges to 2 ps (``tests/test_delay_benches.py``). The
stage delay agrees with a hand figure, C_L VDD / (2 I_tail) with C_L taken
from the measured current less the keeper's static current: at tt and
VCTRL = 0.45 V the stage takes 1.349 ns against 0.975 ns by hand (C_L =
89.4 fF, I_tail = 55 uA), a ratio of 1.38, because the input moves over the
same time and the n keeper takes current from the rising output. The test
holds the ratio within 0.9 to 1.7, a band set around this first run whose
ends are less than a factor of 2 apart. The bias cell's current agrees with
2 x IBIAS within 5 %, and the n line's corner agrees with 1 / (2 pi R C)
from the resistor's gds and the tails' gate capacitance (ratio 0.884 at tt,
4807 Hz against 5440 Hz).
The waveform figures are tested on drawn waveforms with known answers
(``tests/test_waves.py``).

5. Results on the schematic
===========================

All figures of this section come from ``make line-schematic`` on the
schematic netlists of this commit's parameter sets, run on 2026-12-25 (162
runs: six corners, nine VCTRL points, three conditions), summarised with
``RATIO = 0.527``. VCTRL = 0 V lies below the pump floor and is printed
but not judged.

5.1 Line range
--------------

The table below gives, for each corner, d_min (VCTRL = VDD), d_max (the
pump floor, 0.2 V), the lock point and K_DL there, and the current per cell
at the lock point.

.. list-table::
   :header-rows: 1

   * - Corner
     - d_min (ns)
     - d_max (ns)
     - Lock VCTRL (V)
     - K_DL (ns/V)
     - Monotonic
     - Cell current at lock (uA)
   * - tt
     - 6.07
     - 13.73
     - 0.524
     - -10.2
     - yes
     - 29.6
   * - ss_1v14_85c
     - 6.06
     - 11.41
     - 0.324
     - -11.4
     - yes
     - 26.3
   * - ss_1v14_m40c
     - 7.08
     - 12.93
     - 0.446
     - -10.9
     - yes
     - 22.0
   * - ff_1v26_m40c
     - 6.71
     - 16.61
     - 0.770
     - -10.2
     - yes
     - 31.7
   * - ff_1v14_85c
     - 5.66
     - 14.04
     - 0.561
     - -11.8
     - yes
     - 34.4
   * - ss_1v14_85c_rclow
     - 6.07
     - 11.45
     - 0.326
     - -11.5
     - yes
     - 26.3

.. image:: delay_vctrl_schematic.png

The line is monotonic from 0 V to VDD at every corner, and d_min < T <
d_max holds at every corner with d_max at least 1.1 T everywhere
(11.41 ns at ss_1v14_85c). The fast window misses: d_max at
ff_1v26_m40c is 16.61 ns against a ceiling of 16 ns (the lesser of 1.6 T and
0.9 T / r with r = 0.527). The current per cell at the tt lock point is
29.6 uA against 40 uA. The lock points lie from 0.32 V (ss_1v14_85c) to
0.77 V (ff_1v26_m40c).

5.2 Rules of the cell
---------------------

The table below gives, for each corner, the worst of every condition from
the pump floor up: the rail gap of any output between edges, the crossing
level of P and N (as a fraction of VDD, from VDD/2), the odd-even stage
difference at the 50 % reference, the edges lost or added at any tap, and
the least Vds - Vdsat of D4's tails at its output crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail gap (% VDD)
     - Crossing (% VDD from VDD/2)
     - Odd-even (ps)
     - Lost edges
     - Extra edges
     - n tail margin (mV)
     - p tail margin (mV)
   * - tt
     - 7.1
     - 13.1
     - 5.7
     - 0
     - 0
     - 200
     - 118
   * - ss_1v14_85c
     - 2.6
     - 11.2
     - 7.6
     - 0
     - 0
     - 72
     - 48
   * - ss_1v14_m40c
     - 5.2
     - -10.4
     - 4.5
     - 0
     - 0
     - 150
     - 76
   * - ff_1v26_m40c
     - 100.0
     - 15.0
     - 12.1
     - 14
     - 0
     - 258
     - 168
   * - ff_1v14_85c
     - 16.5
     - 16.0
     - 2.9
     - 0
     - 0
     - 150
     - 55
   * - ss_1v14_85c_rclow
     - 2.6
     - 11.2
     - 7.6
     - 0
     - 0
     - 72
     - 48

The tails stay saturated through the crossing at every corner and VCTRL,
with at least 48 mV of margin (p tail, ss_1v14_85c). No edge is lost or added
at any point from the floor up, except at ff_1v26_m40c and VCTRL = 0.2 V with
the 45 % and 55 % references, where the line stops passing edges (the
table counts a stalled run as a 100 % rail gap, and its 14 is six missing
crossings and one stall for each of the two runs). The rail
gap holds within 5 % from VCTRL = 0.47 V up at every corner, and fails only
near the floor, where the outputs spend the most time in the varactors'
high-capacitance region: ff_1v26_m40c (stalled at 0.2 V, 0.36 at 0.35 V),
ff_1v14_85c (0.16), tt (0.071) and ss_1v14_m40c (0.052), each at 0.2 V and
at 45 % or 55 %. At the 50 % reference the rail gap is at most 0.029 at
every corner.

P and N cross 10 % to 16 % of VDD away from VDD/2, above it where VCTRL is
low (the falling output starts in accumulation and the rising output in
depletion) and below it at VDD at ss_1v14_m40c. The crossing rule (5 % of
VDD/2, 2.5 % of VDD) is not met at any corner. The odd-even difference at
the 50 % reference is at most 4.5 ps at ss_1v14_m40c and 2.9 ps at
ff_1v14_85c, but 5.7 ps at tt, 7.6 ps at ss_1v14_85c and 12.1 ps at
ff_1v26_m40c. With the 2 fF imbalance and a 45 % or 55 % reference the
difference reaches 17 ps to 22 ps from 0.65 V up, and 41 ps to 168 ps near
the floor at the two fast corners.

5.3 Cost
--------

A line run simulates 61 ns. Over the 162 runs the analysis took 0.59 CPU
seconds per simulated ns on average (0.81 at most), 5822 CPU seconds in all,
and 16.9 minutes of wall time with six runs at a time on eight cores. On two
cores the sweep would take about 49 minutes. No line sweep runs in CI: the
tests run one line point and the operating points of the line deck.

6. Results after extraction
===========================

``make line`` runs the same sweep on the extracted delay cell and bias cell
(``signoff extract``, capacitance only; run of 2026-12-25). The tail
headroom is not read there, because the extracted netlist does not keep
the tail units' names.

The extracted line passes no edge to TAP8 at any corner or VCTRL: every one
of the 162 runs stalls, so neither the line range nor the rules can be read,
and no plot is drawn. D0 to D2 still switch, but each output takes longer
than half a period to reach its rail, so the pulses narrow from stage to
stage and die by TAP3 or TAP4 (at tt and VCTRL = VDD, TAP2's P output rises
no higher than 0.85 V). The drawn wiring explains it: each output
carries 96 fF (OUTP) and 86 fF (OUTN) of extracted capacitance, 24 fF of it
between the two outputs, which a complementary edge doubles, against a
schematic load of about 90 fF at tt and VCTRL = 0.45 V (section 4, hand
figure). The output load is thus about 2.4 times the schematic's, where the
stage settles with little margin at the floor already. The layout issue
that follows must bring each output's wiring under 30 fF, as plan 1.3
requires, before the extracted line can be judged; the extracted line
stands in ``signoff/pending``.

The extracted sweep took 6866 CPU seconds for 162 runs (0.69 CPU seconds
per simulated ns on average) and 17 minutes with seven runs at a time.

7. Mismatch preview
===================

``make mc`` ran 40 samples of the schematic line at tt and VCTRL = 0.524 V
(the tt lock point of section 5) with the kit's mismatch switch on, seeds
1000 to 1039 (run of 2026-12-25). Every device of the deck carries its own
mismatch, the bias cell's included, so the line delay itself moves from
sample to sample with the tail current. Lock removes that part: the stage
error of a sample is each stage delay less that sample's mean stage delay.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - sigma of a stage delay, each sample's mean removed (stages 2 to 8)
     - 20.8 ps
   * - sigma of a stage delay, as simulated
     - 44.3 ps
   * - sigma of TAP8 - TAP0
     - 314 ps
   * - worst stage error of a sample: mean, and mean + 3 sigma over the 40
       samples
     - 37.5 ps, 74.6 ps
   * - expected mean + 3 sigma of the worst of eight stage errors with the
       sigma above (``tincap.characterise.worst_spacing``)
     - 65.3 ps
   * - the same run with the mismatch of the varactors alone
       (``make mc``, ``--varactors``): sigma of a stage delay
     - 19.8 ps

Against the spacing row's 60 ps the preview falls short: the worst spacing
error at 3 sigma is about 65.3 ps from the stage sigma and 74.6 ps
over the samples. The varactors carry most of it (19.8 ps of
20.8 ps). Their model's area term varies by about 8 % for a 5 um x
0.5 um unit, and the relative spread of a bank falls only as the square root
of its area, so it cannot be brought down without more varactor area, which
raises the load and the current together. The tails were sized for it: they
are 4 um x 1 um units (n tail 44 um2, p tail 88 um2 of gate), so the kit's
threshold mismatch gives them a sigma of about 0.8 mV and 1.2 mV. In
exploratory runs of an earlier sizing (2 um x 2 um units) a 5 mV offset on
the n tail moved a stage by 9 ps and on the p tail by 5 ps, so the tails'
share is about 2 ps. The row stands in ``signoff/pending``.

With the switch off, three seeds gave the same stage delays to 0.2 fs on
TAP8 - TAP0 (``make mc``, ``mc_off``), so the spread comes from the switch.
Seed 1000 gave stage delays of 1234 ps to 1303 ps with the switch on and
1242 ps to 1251 ps with it off. The off run's spread of 2.4 ps along the
line is systematic (the first stage follows the ideal reference) and its
worst stage error, 4.4 ps, is the residual systematic spacing error at tt,
under the 10 ps of plan 1.3.

8. Tail fault
=============

``make tail-fault`` applies ``tests/faults/tail_width.patch`` (both tails,
and the keeper tail, drawn at twice their width) to a copy of the sources and
sweeps its schematic line at ff_1v26_m40c, nominal condition, against the
unchanged line (run of 2026-12-25). ``make tail-fault FAULT=tail_width_n``
does the same with the n tail alone doubled.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Line at ff_1v26_m40c
     - d_min (ns)
     - d_max (ns)
     - r at the floor (at VDD)
   * - unchanged
     - 6.71
     - 16.61
     - 1
   * - both tails doubled
     - 3.37
     - 8.76
     - 0.527 (0.502)
   * - n tail alone doubled
     - 4.60
     - 11.51
     - 0.693 (0.686)

With both tails doubled the longest delay falls to 8.76 ns, below T, so a
DLL carrying the fault cannot lock and the fault is caught. The ratio r is
0.527 at the floor, near the 0.5 of saturated tails, which is what DR-19
asks of the tails. It sets the fast corner's ceiling at 0.9 T / r = 17.1 ns,
above 1.6 T, so 16 ns binds. With the n tail alone doubled the line still
reaches 11.51 ns and would lock, so the n tail alone is not a fault this
check can catch. The fault's [[fault]] entry waits for the DLL top and its
lock bench.

9. Stage study and recorded attempts
====================================

The first cell, a current-mode stage with diode and cross-coupled pfet loads
and a native pair, is the first recorded attempt. Its datasheet is kept as
``doc/delay_cell_first.rst``: after extraction its line was longer than T
at every corner, it lost edges at both cold corners, and its noise factor of
8 to 9.6 put the line's jitter at 8.4 ps to 8.7 ps.

The complementary stage was then sized in exploratory decks (a scratch
folder, not kept in the repository) with one device per array and, at
first, a stiff bias. They settled the following, each at tt, ss_1v14_85c,
ff_1v26_m40c and, from the third step on, at all six corners.

* Eleven 5 um x 0.5 um varactor units per output, as in the plan's example,
  stalled the line below VCTRL = 0.6 V at tt and ff_1v26_m40c: the tuning
  range was several times the budget's. Four units per output (now four
  7.5 um units, the same area as six 5 um units) gave a range of about 1.7
  from the floor to VDD.
* Keepers. Without a keeper, odd and even stages differed by up to 98 ps
  in four-period runs, and P and N crossed up to 19 % of VDD from VDD/2. A minimum lvt nfet
  keeper without a tail raised the ratio of the fast corner's longest
  delay to ss_1v14_85c's from 1.23 to 1.43, because it is strongest at
  ff_1v26_m40c; a pfet keeper alone crossed up to 17 % away. A keeper tail
  of 10 uA or 20 uA bounds the n keeper at every corner, and a minimum
  pfet keeper brings the rising output to the rail. Neither brought the
  crossing within 9 % of VDD.
* Tail current. At 35 uA to 40 uA per tail the outputs did not settle at the
  floor at the fast corners; at 60 uA they settled but d_max at
  ss_1v14_85c fell to 10.1 ns. 55 uA balances the two.
* Tails of 2 um x 2 um units left the p tail in triode at the crossing at
  ss_1v14_85c, ss_1v14_m40c and tt (down to -160 mV of margin); 4 um x 1 um
  units keep both tails saturated everywhere.
* Mismatch. With 2 um x 0.5 um tails the stage sigma was 36 ps; longer
  tails brought it to 21 ps, and the varactors' mismatch alone gave about
  20 ps of that (section 7).

``studies/stage_study.py`` repeats the comparison on the project's own
netlists, built from edited copies of the parameter sets: the drawn stage
against two tail currents, a stronger p keeper, a keeper tail of 20 uA,
the first (long) tails with the stronger p keeper, and smaller varactor
units. It ran at tt and ss_1v14_85c at the floor, 0.45 V and VDD, at the
50 % reference (``python studies/stage_study.py --out build/study/stage``,
2026-12-25). The table below gives d at the floor and at VDD, the worst
crossing level, the worst rail gap, the worst odd-even difference, the
least tail margin and the current at 0.45 V.

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - d at 0.2 V (ns)
     - d at VDD (ns)
     - Crossing (% VDD)
     - Rail gap (% VDD)
     - Odd-even (ps)
     - Tail margin (mV)
     - Current at 0.45 V (uA)
   * - as_drawn
     - tt
     - 13.73
     - 6.07
     - 12.6
     - 1.8
     - 5.6
     - 121
     - 31.4
   * - as_drawn
     - ss_1v14_85c
     - 11.41
     - 6.06
     - 9.6
     - 0.6
     - 7.6
     - 53
     - 23.7
   * - tails_12
     - tt
     - 12.67
     - 5.54
     - 12.4
     - 1.3
     - 3.6
     - 107
     - 31.1
   * - tails_12
     - ss_1v14_85c
     - 10.60
     - 5.64
     - 9.4
     - 0.0
     - 9.7
     - 37
     - 23.5
   * - tails_10
     - tt
     - 14.96
     - 6.75
     - 12.6
     - 2.7
     - 8.4
     - 136
     - 31.8
   * - tails_10
     - ss_1v14_85c
     - 12.38
     - 6.60
     - 9.7
     - 1.5
     - 7.2
     - 70
     - 23.9
   * - pkeeper_0.7
     - tt
     - 14.70
     - 6.59
     - 13.7
     - 1.5
     - 3.6
     - 117
     - 33.9
   * - pkeeper_0.7
     - ss_1v14_85c
     - 11.95
     - 6.27
     - 10.6
     - 0.3
     - 3.9
     - 50
     - 25.1
   * - keeper_tail_4
     - tt
     - 14.46
     - 6.37
     - 10.1
     - 2.1
     - 7.8
     - 141
     - 33.5
   * - keeper_tail_4
     - ss_1v14_85c
     - 11.78
     - 6.23
     - 8.4
     - 0.7
     - 6.4
     - 65
     - 24.6
   * - long_tails
     - tt
     - 14.25
     - 5.74
     - 15.0
     - 2.5
     - 7.2
     - -71
     - 32.8
   * - long_tails
     - ss_1v14_85c
     - 11.84
     - 5.84
     - 13.2
     - 1.4
     - 5.5
     - -167
     - 24.6
   * - banks_w5
     - tt
     - 10.58
     - 5.26
     - 9.9
     - 0.0
     - 3.4
     - 117
     - 25.8
   * - banks_w5
     - ss_1v14_85c
     - 8.96
     - 5.35
     - 7.5
     - 0.0
     - 9.3
     - 47
     - 20.0

10. Status against the plan
===========================

The table below gives each rule of plan 1.3 and each budget of plan 1.4 on
the schematic (section 5) and after extraction (section 6). Every unmet
item stands in ``signoff/pending`` with its figure and reason; the attempts
are those of section 9.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Rule or budget
     - Schematic
     - Extracted
   * - d_min at both slow corners at most 0.85 T
     - met (6.06 ns, 7.08 ns)
     - not met (no edge passes)
   * - d_max at every corner at least 1.1 T and below 1.8 T
     - met (11.41 ns to 16.61 ns)
     - not met (no edge passes)
   * - d_max at ff_1v26_m40c from 1.15 T to 1.6 T and 0.9 T / r
     - not met (16.61 ns against 16 ns)
     - not met (no edge passes)
   * - d_min < T < d_max, monotonic from the floor
     - met at every corner
     - not met (no edge passes)
   * - outputs within 5 % of the rail, 45 % to 55 % reference, 2 fF
     - not met at the floor (section 5.2); met from 0.47 V up
     - not met (no output settles below TAP2)
   * - no edge lost from the floor to VDD
     - not met at ff_1v26_m40c, 0.2 V, 45 % and 55 %
     - not met (every point stalls)
   * - crossing within 5 % of VDD/2
     - not met (10 % to 16 % of VDD)
     - not met
   * - odd-even at most 5 ps
     - not met at tt, ss_1v14_85c, ff_1v26_m40c
     - not measured (no edge passes)
   * - at most 40 uA per cell at tt at the lock point
     - met (29.6 uA)
     - not measured (no edge passes)
   * - tails saturated through the crossing
     - met (48 mV least margin)
     - not measured (the extracted netlist does not keep the tail's name)
   * - jitter of the line by the transient method
     - not met (4.09 ps to 4.82 ps against 2.5 ps, jitter datasheet)
     - not measured (no edge passes)
   * - drawn cell at most 900 um2, wiring at most 30 fF per output
     - (layout only)
     - not met (section 3)
