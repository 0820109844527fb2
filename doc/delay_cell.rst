..
   delay_cell.rst   datasheet of the DLL delay cell and its bias

=============================================
tincap_delay_cell: complementary delay stage
=============================================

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
lvt nfet pair whose sources share a keeper tail of 15 uA. Before the outputs
cross it takes current from the rising output, which moves fastest because
it starts in the varactors' low-capacitance region, and so it brings the
crossing towards VDD/2 and damps the alternation of odd and even stage
delays. The p keeper is a small cross-coupled lvt pfet pair that brings the
rising output the last part of the way to VDD.

This is the second sizing of the stage. The first (4 um x 1 um tails at a
gm / I of 16 /V and 10.5 /V, 2 um pairs) read 4.09 ps to 4.82 ps of line
jitter at 29.6 uA per cell, set by the tails' noise per ampere. Its
datasheet is kept as ``doc/delay_cell_complementary_first.rst``. The second
sizing runs the tails in stronger inversion, makes the n tail 1.4 times the
p tail, and sets the pairs' width between headroom and the memory of the
input edge (section 9).

The schematic, one line per group of identical devices (drain, gate,
source, bulk for a transistor; gate, well, substrate for a varactor), is
given below. ``build/spice/tincap_delay_cell.spice`` holds every device,
dummies included.

.. code-block:: text

   ntail    23 x nfet_01v8_lvt 1/1.5    20 on TN VBN VSS VSS, 3 on KN VBN VSS VSS
   npair     4 x nfet_01v8_lvt 4.4/0.5  OUTN INP TN VSS (2), OUTP INN TN VSS (2)
   nkeeper   4 x nfet_01v8_lvt 0.8/0.35 OUTN OUTP KN VSS (2), OUTP OUTN KN VSS (2)
   pkeeper   4 x pfet_01v8_lvt 0.66/0.35 OUTN OUTP VDD VDD (2), OUTP OUTN VDD VDD (2)
   ppair     4 x pfet_01v8_lvt 5.4/0.35 OUTN INP TP VDD (2), OUTP INN TP VDD (2)
   ptail    28 x pfet_01v8_lvt 2/1.5    TP VBP VDD VDD
   banks     8 x cap_var_lvt 11.9/0.5   OUTP VCTRL VSS (4), OUTN VCTRL VSS (4)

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
     - 1 / 1.5
     - 20 units n tail (100 uA), 3 units keeper tail (15 uA), in one row
   * - ``tincap_delay_npair``
     - nfet_01v8_lvt
     - 4.4 / 0.5
     - n pair, two units a side (AB over BA)
   * - ``tincap_delay_nkeeper``
     - nfet_01v8_lvt
     - 0.8 / 0.35
     - n keeper, two units a side, sources on the keeper tail
   * - ``tincap_delay_pkeeper``
     - pfet_01v8_lvt
     - 0.66 / 0.35
     - p keeper, two units a side, sources on VDD
   * - ``tincap_delay_ppair``
     - pfet_01v8_lvt
     - 5.4 / 0.35
     - p pair, two units a side
   * - ``tincap_delay_ptail``
     - pfet_01v8_lvt
     - 2 / 1.5
     - 28 units p tail (70 uA), in one row
   * - ``tincap_varbank`` (two)
     - cap_var_lvt
     - 11.9 / 0.5
     - two units per output in each bank, four per output in all

The tails run at a gm / I of about 7.5 /V (n) and 6.8 /V (p) at tt, so that
their noise per ampere is about half the first sizing's. Note that the n
tail carries 1.5 times the p tail's current. The lvt nfet's drain noise per
ampere is about 2.5 times the lvt pfet's at the same gm / I (the n tail's
S / (4 k T I) is 14.5 /V against 5.7 /V for the p tail at tt), and the split
that minimises the tails' sum N_n / I_n + N_p / I_p at a fixed total is
I_n / I_p = sqrt(N_n / N_p), about 1.6. The larger n current also speeds
the falling output, which starts in the varactors' high-capacitance region,
and so brings the crossing nearer VDD/2.

2. Bias cell
============

``tincap_bias`` makes both tail references from IBIAS (10 uA nominal, sunk
by the cell). IBIAS flows into two diode-connected lvt nfet units of the n
tail's size (``tincap_bias_nref``, 1 um x 1.5 um), and two more units of the
same array copy it into four diode-connected lvt pfet units of the p tail's
size (``tincap_bias_pref``, 2 um x 1.5 um), so an n tail unit carries 5 uA
and a p tail unit 2.5 uA. The cell draws 20 uA with IBIAS, inside the 30 uA
of the bias row.

Each line reaches its port through a long MOS in triode with its gate on the
far rail (an lvt pfet of 0.42 um x 4 um with its gate on VSS for VBN, an lvt
nfet of the same size with its gate on VDD for VBP) and carries a MiM
capacitor of four 4 um x 4 um units to its own rail, so that each line is a
low-pass filter with the tails' gate capacitance of ten cells. The stronger
reference units raise VBN to about 0.72 V and VDD - VBP to about 0.71 V at
tt, and both filter elements stay on at every corner.

The bias cell's levels and filter corners are listed below (``make bias``,
run of 2026-12-26). Every corner lies below 0.4 MHz, under the loop's
bandwidth (about 0.8 MHz at the least loop gain of plan 1.5). Each line sits
within 0.07 mV of its reference node.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBN (V)
     - VDD - VBP (V)
     - Current with IBIAS (uA)
     - VBN corner (kHz)
     - VBP corner (kHz)
   * - tt
     - 0.719
     - 0.712
     - 19.8
     - 50.9
     - 126
   * - ss_1v14_85c
     - 0.738
     - 0.710
     - 19.7
     - 50.5
     - 82
   * - ss_1v14_m40c
     - 0.764
     - 0.873
     - 19.3
     - 10.9
     - 240
   * - ff_1v26_m40c
     - 0.704
     - 0.725
     - 19.8
     - 44.7
     - 211
   * - ff_1v14_85c
     - 0.674
     - 0.559
     - 19.9
     - 90.1
     - 50
   * - ss_1v14_85c_rclow
     - 0.738
     - 0.710
     - 19.7
     - 51.4
     - 83
   * - sf_1v14_85c
     - 0.672
     - 0.756
     - 19.7
     - 22.4
     - 153
   * - sf_1v14_m40c
     - 0.701
     - 0.920
     - 19.2
     - 0.9
     - 343
   * - sf_1v26_m40c
     - 0.701
     - 0.924
     - 19.5
     - 0.5
     - 393
   * - fs_1v14_85c
     - 0.739
     - 0.512
     - 19.9
     - 117.8
     - 7
   * - fs_1v14_m40c
     - 0.767
     - 0.674
     - 19.6
     - 99.8
     - 71
   * - fs_1v26_m40c
     - 0.767
     - 0.676
     - 19.8
     - 92.6
     - 57

3. Layout
=========

The cell is drawn by ``tincap.floorplan`` from its built arrays, as for the
first sizing: the six transistor arrays are stacked in a column, the two
varactor banks sit beside a field of vertical met3 spines, one per net, and
every labelled piece of every array reaches its spine on a met4 strap. The
bias cell is drawn the same way, with its MiM arrays beside it. Both cells
and all their arrays pass signoff's drc (apart from the licon.16 tool rows
of the varactors, for which the contacted-tap check of ``make check`` stands
in), lvs, pex and lef, and ``make check`` passes on every cell (run
``signoff run signoff/tincap.toml --only drc,lvs,pex,lef`` of 2026-12-26:
drc 20 of 22 items passed, the two open items being those tool rows).

The delay cell measures 20,117 um2 and the bias cell 4,399 um2. This is the
floorplan that DR-27 rejects, and the layout issue that follows redraws the
cell on shared diffusion. The extracted wiring of each output to each
neighbour net is given below (``make wiring``, 2026-12-26).

.. list-table::
   :header-rows: 1

   * - Neighbour net
     - OUTP (fF)
     - OUTN (fF)
   * - VSS
     - 20.4
     - 23.6
   * - VCTRL
     - 24.9
     - 16.1
   * - OUTN
     - 32.4
     - 0.0
   * - OUTP
     - 0.0
     - 32.4
   * - VDD
     - 14.9
     - 12.4
   * - TP
     - 7.5
     - 3.4
   * - TN
     - 6.9
     - 2.8
   * - KN
     - 1.6
     - 6.9
   * - INN
     - 1.2
     - 3.2
   * - INP
     - 1.3
     - 1.2
   * - VBP
     - 0.2
     - 0.2
   * - VBN
     - 0.2
     - 0.2
   * - total
     - 111.6
     - 102.5

Each output carries about 110 fF of wiring, 32 fF of it to the other
output, against the 30 fF of plan 1.3. The extracted line at tt (one sweep
of four levels at the 50 % reference, ``tincap.characterise line`` on the
extracted netlists, 2026-12-26) passes no edge to TAP8 at any level, as on
the first sizing.

4. Benches and methods
======================

The line bench (``benches/delay_line.sp``) drives a ten-cell line: D0 from
an ideal 100 MHz reference with 100 ps edges, D1 to D8, and D9 as a live
load on TAP8. Each cell takes its input crossed, so odd taps are inverted.
Every tap side carries 10 fF, the stated load of one detector-input copy,
and D9's outputs carry the same. The cells take VBN and VBP from ideal
sources set to the levels of ``tincap_bias`` at the corner, found by an
operating point of the bias cell in the same deck, because the filtered
lines settle over tens of microseconds once the cells switch. The operating
point starts every tap at the level the reference sets at time zero (DR-1).

Every point runs six periods at three conditions: a 50 % reference, and
45 % and 55 % references with 2 fF more on every P output (DR-17).
``tincap.waves`` reads the waveforms. The line delay is TAP8 - TAP0 of the
rising edge launched at TAP0 after two periods, and the stage delays at odd
and even taps are compared for the rising and the falling edge. Over the
last three periods it reads the crossing level of P and N at every tap (as
a fraction of VDD from VDD/2), the gap of every output to its rail between
edges, and the crossings at every tap. On the schematic, Vds - Vdsat of one
n tail unit and one p tail unit of D4 is read at D4's output crossings. The
current per cell is the line supply's average over the last period,
divided by eight.

VCTRL runs from the pump floor of 0.2 V to VDD in equal steps. The floor is
a property of the charge pump that is still to be built; this datasheet
states 0.2 V. After the sweep, each corner's lock point is narrowed by
further nominal runs inside the bracket around T until the two points on
either side of T lie at most 10 mV apart (``--lock-tol``), and K_DL and the
current at lock come from that bracket.

The sweep runs the specification's four corners, two crossings (ff at
1.14 V and 85 C, ss at 1.14 V and 85 C with low passives) and the skewed
process corners sf and fs, each at 1.14 V and 85 C, 1.14 V and -40 C and
1.26 V and -40 C with nominal passives (DR-26). Every budget and rule that
applies to all corners is judged at each of them; the slow-corner budget
for d_min applies to the ss, sf and fs corners.

``make mc`` runs 40 samples of the same bench at tt and the tt lock VCTRL
with the kit's mismatch switch on, seeds 1000 to 1039. The stage error of a
sample is each stage delay less the sample's mean stage delay, because lock
holds the mean at T/8. ``make bias`` runs the bias cell under ten cells held
static. ``make tail-fault`` applies a fault patch to a copy of the sources,
builds it and sweeps its line at ff_1v26_m40c, and divides its delays by
those of the unchanged line.

The benches simulate copies of the netlists without the dummy devices
(every kit device whose terminals other than its bulk sit on one net).

