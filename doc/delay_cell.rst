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
datasheet is kept as the datasheet "tincap_delay_cell, first sizing of the
complementary stage". The second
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
   ptail    26 x pfet_01v8_lvt 2/1.5    TP VBP VDD VDD
   banks     8 x cap_var_lvt 9.7/0.5    OUTP VCTRL VSS (4), OUTN VCTRL VSS (4)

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
full ring of dummy units. In the cell the nfet and varactor arrays share one
ptap ring and the pfet arrays one nwell under one ntap ring (section 3). Each tail unit copies the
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
     - n pair, two units a side in one row (ABBA)
   * - ``tincap_delay_nkeeper``
     - nfet_01v8_lvt
     - 0.8 / 0.35
     - n keeper, two units a side in one row, sources on the keeper tail
   * - ``tincap_delay_pkeeper``
     - pfet_01v8_lvt
     - 0.66 / 0.35
     - p keeper, two units a side in one row, sources on VDD
   * - ``tincap_delay_ppair``
     - pfet_01v8_lvt
     - 5.4 / 0.35
     - p pair, two units a side in one row
   * - ``tincap_delay_ptail``
     - pfet_01v8_lvt
     - 2 / 1.5
     - 26 units p tail (65 uA), in one row
   * - ``tincap_varbank`` (two)
     - cap_var_lvt
     - 9.7 / 0.5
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
run of 2026-12-26). Every corner lies under the loop's bandwidth (about
0.8 MHz at the least loop gain of plan 1.5). The VBP column is read where
V(VBP)/V(IBIAS) falls to -3 dB, not 3 dB under its low-frequency value, so
it is approximate. Each line sits within 0.31 mV of its reference node
(0.31 mV on VBN at fs_1v14_85c, at most 0.006 mV at tt). The run was
repeated on the netlist of section 2.1, whose capacitor arrays carry two
more dummy units each, with the same figures, because the benches drop
every dummy device.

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

2.1 Layout
----------

The bias cell is drawn like the delay cell (section 3). The n reference and
the p filter sit in one p-well region under one ptap ring, and the p
reference and the n filter in one nwell under one ntap ring above it. Each
array keeps its own dummy ring inside a met1 frame on its supply with
well-tap strips on its sides. The filters sit at the capacitor end of each
region. Each filter's gate is on the far rail, so its gate line is carried in
met3 across the other region's edge and contacted on that region's ring. The
two MiM arrays are stacked to the left, the p line's capacitor beside the
ptap region and the n line's above it, each in its own ptap ring, and the
rings are tied on met1 to the ptap ring of the n region. Each capacitor's
plate bus is carried on met2 past its ring to a met3 riser, and the p
capacitor's top plate on met4 to a second riser on VDD, so that every net
is joined line to line as in the delay cell.

Each line keeps its four 4 um x 4 um cap_mim_m3_1 units, so the filter
corners above are unchanged, and every transistor keeps its size and count.
The units are drawn in one row (AAAA) inside a ring of dummy units, which
fits the height of the two well regions better than the square array and
saves 237 um2 in the block.

A filter capacitor is matched to nothing. Its value sets the line's corner,
and the MiM's own process spread moves it far more than the etch bias of the
edge units, so the circuit does not need the dummy ring. It is kept because
the parameter sets accept no array without a dummy ring and the matching
check holds every array to a full one. Without it each capacitor would take
about 206 um2 instead of 750 um2 to 780 um2, and the cell about 2,146 um2
(the generator's outline, not built or checked). Dropping it needs a change
of those two rules for unmatched arrays, which is not made here.

The cell measures 75.8 um x 43.6 um (3,308 um2). The two well regions cover
1,367 um2, the four transistor arrays in their frames 948 um2 of it, and the
two capacitors in their rings 1,502 um2, with 576 um2 of capm of which
128 um2 is active. The 1,000 um2 that plan 1.6 gives detector, pump and bias
together cannot be reached. The transistor arrays alone nearly fill it,
because each filter is one 0.42 um x 4 um device inside a ring of eight dummy
fingers of the same length, and the capacitors' dummy rings take three and a half times
their active plates. The cell passes ``make check`` and drc, lvs, pex and lef
in ``signoff run signoff/tincap.toml --only drc,lvs,pex,lef`` (2026-12-26).

The attempts are listed below with the area and the extracted wiring of each
line to all other nets (``signoff extract signoff/tincap.toml tincap_bias``
and ``tincap.characterise wiring --cell tincap_bias --nets VBN,VBP``,
2026-12-26). Most of the wiring lies inside the capacitor arrays, where the
bottom plates' met3, met1 tracks and met2 bus face VSS, and it adds to the
filter capacitance.

.. list-table::
   :header-rows: 1
   :widths: 8 56 12 12 12

   * - Attempt
     - Floorplan
     - Area (um2)
     - VBN (fF)
     - VBP (fF)
   * - 0
     - column of arrays in their own rings beside met3 spines, square 2 x 2
       capacitors
     - 4,258.2
     - 40.0
     - 39.1
   * - 1
     - two well regions, capacitors stacked beside them, line-to-line joins
     - 3,545.0
     - 30.1
     - 30.6
   * - 2
     - 1 with each capacitor in one row (AAAA); the cell as built
     - 3,307.6
     - 33.2
     - 33.2
   * - 3
     - 1 with square capacitors without a dummy ring; the generator's outline
       only, not kept
     - 2,146.2
     - -
     - -

The figures above were measured before the transistor arrays were redrawn
for the delay cell's attempts 6 to 9 (section 3.1). With those arrays the
kept bias cell still measures 3,307.6 um2, because the capacitor stack sets
its height, and carries 32.1 fF on VBN and 32.5 fF on VBP (same commands,
run folder ``wiring_bias``, 2026-12-26).

3. Layout
=========

The cell is drawn as two well regions, one above the other. The n tail, the
n pair, the n keeper and both varactor banks sit in one p-well region under
one ptap ring, and the p keeper, the p pair and the p tail sit in one nwell
under one ntap ring. The two pairs face each other across the two rings at
the centre line. The n keeper sits left of the n pair, with one bank on
either side of the two, the left one mirrored, so that both outputs see the
same surroundings. The p tail is drawn in two rows of 13 and sits left of the
p pair, with the p keeper on its right, so the p region is one band as tall
as the p pair. The n tail runs along the bottom edge, centred under the two
bands. Inside a shared ring every transistor array keeps its own dummy ring
and is framed by met1 on its supply, with contacted well-tap strips on its
left and right sides, because the latch-up rules (LU.2, LU.3) need a tap
within 15 um of every device. Each net leaves its arrays on their vertical
met3 lines, and each line is joined to the nearest line of its net already
joined, through met3 carried on to one height and a met4 strap
(``tincap.floorplan.join``). The cell and all its arrays pass drc (apart
from the licon.16 tool rows of the varactors, for which the contacted-tap
check of ``make check`` stands in), lvs, pex and lef in ``signoff run
signoff/tincap.toml --only drc,lvs,pex,lef``, and ``make check`` passes on
every cell (2026-12-26).

The pairs and keepers are drawn in one row each (ABBA) with the key
``row_ends: source``, so their rows end on the common source (TN, TP, KN) or
on VDD, at the cost of two diffusion cuts per row. Each of these cuts has the
drain of one output on either side, and it is drawn 1.0 um wide instead of
0.27 um to keep the two drains apart. The row-end dummy fingers beside them
are off devices on TN, TP and KN (two each), and those of the p keeper are
tied dummies, so no dummy finger sits on OUTP or OUTN. The p tail takes the
same key, because a row of 13 units would otherwise end on TP. The varactor
banks are drawn in one row (ABBA) too. Every transistor and varactor keeps
its size and count, and the netlist differs from the earlier one in its
dummies only.

A transistor row carries met2 buses only for the nets of its own fingers, so
a dummy row has no gate bus and only its supply bus. The source and drain
buses run over the diffusion where the row is wide enough for them, and a
supply bus reaches in from the frame only as far as the supply columns of its
half of the row. The two drains of a pair or keeper never take neighbouring
buses or neighbouring lines. A dummy row stays as tall as the active unit,
because the replication check of ``make check`` holds every dummy to the
drawn outline of its array's active units. A bank's output lines span only
the gate buses of its active row, and its tap columns reach met1 only at the
VCTRL strap of each row.

The cell measures 65.0 um x 72.7 um (4,723 um2). The arrays alone, each in
its supply frame, cover 2,747 um2, the two tails 1,048 um2 of it and the two
banks 864 um2, so the 1,200 um2 of plan 1.3 cannot be reached with
full-size dummies. Each bank is three rows of 9.7 um units, two of them
dummy rows, and every transistor array has a dummy row above and below its
active rows. The outputs carry 27.6 fF (OUTP) and 27.5 fF (OUTN) of
extracted wiring, 5.9 fF of it between them, within the 30 fF per output and
the 2 fF match. The arrays alone, each extracted in its own ring, carry
18.5 fF on OUTP and 16.5 fF on OUTN (the two banks 2.3 fF each, the pairs
3.3 fF and 3.8 fF, the keepers 3.4 fF and 3.3 fF on OUTP). The rest, 9 fF
to 11 fF per output, lies in the routes between the arrays, most of it in
the run of about 24 um from the n pair's active row to the p pair's and in
the straps that join the two banks across the n keeper and the n pair. Of a
bank's part, 1.7 fF to 1.8 fF per output is its gates' coupling to VCTRL.

The figure below shows the cell as built, p region at the top (rendered
from ``build/gds/tincap_delay_cell.gds`` by ``doc/plot_layout.py``; the
picture is generated and committed with its script).

.. figure:: delay_cell_layout.png
   :width: 90 %

   tincap_delay_cell, 65.0 um x 72.7 um: p tail (two rows), p pair and
   p keeper in the nwell at the top; the banks either side of the n keeper
   and the n pair, and the n tail along the bottom, in the ptap ring.

3.1 Layout attempts
-------------------

The attempts are listed below with the area and the extracted wiring
(``signoff extract`` and ``tincap.characterise wiring``, as ``make wiring``
runs them, 2026-12-26). The column floorplan before them stacked the six
arrays, each in its own ring, beside one met3 spine per net.

.. list-table::
   :header-rows: 1
   :widths: 8 44 12 12 12 12

   * - Attempt
     - Floorplan
     - Area (um2)
     - OUTP (fF)
     - OUTN (fF)
     - OUTP to OUTN (fF)
   * - 0
     - column of arrays in their own rings, met3 spines, row-form arrays
     - 15,678
     - 97.4
     - 90.7
     - 25.5
   * - 1
     - two well regions, arrays framed inside with well-tap strips, line-to-line joins
     - 7,459.7
     - 53.4
     - 50.1
     - 11.9
   * - 2
     - 1 with pair and keeper rows ending on their sources, each bus only as long as its
       units need, drains on an array's inner lines, left bank mirrored
     - 7,459.7
     - 44.2
     - 44.3
     - 9.9
   * - 3
     - 2 with pairs, keepers and banks in one row (ABBA)
     - 6,334.0
     - 37.6
     - 37.4
     - 9.7
   * - 4
     - 3 with the p tail in two rows of 13 beside the p pair and keeper; not kept
     - 6,274.2
     - 39.0
     - 39.2
     - 10.0
   * - 5
     - 3 with a free track between each bank's output lines and its VCTRL lines
     - 6,493.9
     - 35.9
     - 35.7
     - 9.8
   * - 6
     - 5 with each transistor row carrying only the buses of its own fingers, the
       source/drain buses over the diffusion, the two drains' buses apart, and the
       banks' tap columns without met1
     - 5,392.3
     - 33.5
     - 33.0
     - 8.8
   * - 7
     - 6 with each supply bus reaching in from the frame only as far as its supply columns,
       and the p tail in two rows of 13 (each ending on VDD, two cuts) beside the p pair,
       so the p region is one band
     - 4,606.6
     - 33.4
     - 33.3
     - 9.3
   * - 8
     - 7 with each bank's output lines spanning only its active row's gate buses, the cuts
       between the two outputs' drains 1.0 um wide, and a source line between a pair's
       drain and gate lines
     - 4,715.6
     - 28.0
     - 28.0
     - 6.1
   * - 9
     - 8 with met3 lines and met4 straps 0.34 um wide instead of 0.4 um, and the wide cuts
       only in arrays whose rows end on sources (not in the n tail); the cell as built
     - 4,723.3
     - 27.6
     - 27.5
     - 5.9
   * - 10
     - 9 with the banks' and keepers' lines all on the side facing their pair; not kept
     - 4,661.5
     - 29.1
     - 27.9
     - 9.4
   * - 11
     - 9 with the n keeper under the n pair, between the banks; not kept
     - 4,723.3
     - 28.3
     - 27.8
     - 5.5
   * - 12
     - 9 with the p band centred over the n band, the p pair 4.8 um aside of the n pair;
       not kept
     - 4,566.0
     - 28.3
     - 28.1
     - 6.7
   * - 13
     - 9 without the free track between each bank's output lines and its VCTRL lines;
       not kept
     - 4,599.7
     - 28.5
     - 27.6
     - 6.2

The wiring of each output to each neighbour net in attempts 1 to 5 is given
below, in fF.

.. list-table::
   :header-rows: 1

   * - Neighbour
     - 1 OUTP
     - 1 OUTN
     - 2 OUTP
     - 2 OUTN
     - 3 OUTP
     - 3 OUTN
     - 4 OUTP
     - 4 OUTN
     - 5 OUTP
     - 5 OUTN
   * - VCTRL
     - 15.1
     - 14.4
     - 13.6
     - 14.5
     - 10.6
     - 11.3
     - 10.7
     - 11.2
     - 8.5
     - 9.2
   * - OUTN
     - 11.9
     - 0.0
     - 9.9
     - 0.0
     - 9.7
     - 0.0
     - 10.0
     - 0.0
     - 9.8
     - 0.0
   * - OUTP
     - 0.0
     - 11.9
     - 0.0
     - 9.9
     - 0.0
     - 9.7
     - 0.0
     - 10.0
     - 0.0
     - 9.8
   * - VSS
     - 9.7
     - 8.1
     - 7.1
     - 6.8
     - 6.6
     - 6.5
     - 6.3
     - 6.4
     - 6.8
     - 6.8
   * - VDD
     - 8.4
     - 6.2
     - 5.5
     - 5.0
     - 4.8
     - 3.7
     - 4.8
     - 3.9
     - 4.8
     - 3.7
   * - INN
     - 1.2
     - 2.4
     - 2.9
     - 0.2
     - 1.0
     - 0.3
     - 2.4
     - 0.3
     - 1.0
     - 0.3
   * - INP
     - 1.7
     - 0.9
     - 0.9
     - 2.3
     - 0.7
     - 1.5
     - 0.2
     - 2.7
     - 0.7
     - 1.5
   * - TP
     - 2.1
     - 2.5
     - 1.9
     - 2.1
     - 2.2
     - 1.6
     - 2.4
     - 1.9
     - 2.2
     - 1.6
   * - TN
     - 1.8
     - 2.3
     - 1.6
     - 1.4
     - 1.5
     - 1.3
     - 1.5
     - 1.4
     - 1.5
     - 1.3
   * - KN
     - 1.6
     - 1.5
     - 0.6
     - 2.0
     - 0.6
     - 1.5
     - 0.6
     - 1.5
     - 0.6
     - 1.5
   * - total
     - 53.4
     - 50.1
     - 44.2
     - 44.3
     - 37.6
     - 37.4
     - 39.0
     - 39.2
     - 35.9
     - 35.7

The same for attempts 6 to 13 is given below, in fF.

.. list-table::
   :header-rows: 1

   * - Neighbour
     - 6 OUTP
     - 6 OUTN
     - 7 OUTP
     - 7 OUTN
     - 8 OUTP
     - 8 OUTN
     - 9 OUTP
     - 9 OUTN
     - 10 OUTP
     - 10 OUTN
     - 11 OUTP
     - 11 OUTN
     - 12 OUTP
     - 12 OUTN
     - 13 OUTP
     - 13 OUTN
   * - VCTRL
     - 7.5
     - 8.2
     - 8.2
     - 8.2
     - 4.9
     - 4.3
     - 4.9
     - 4.3
     - 4.3
     - 3.8
     - 5.2
     - 4.5
     - 4.9
     - 5.0
     - 4.6
     - 4.4
   * - OUTN
     - 8.8
     - 0.0
     - 9.3
     - 0.0
     - 6.1
     - 0.0
     - 5.9
     - 0.0
     - 9.4
     - 0.0
     - 5.5
     - 0.0
     - 6.7
     - 0.0
     - 6.2
     - 0.0
   * - OUTP
     - 0.0
     - 8.8
     - 0.0
     - 9.3
     - 0.0
     - 6.1
     - 0.0
     - 5.9
     - 0.0
     - 9.4
     - 0.0
     - 5.5
     - 0.0
     - 6.7
     - 0.0
     - 6.2
   * - VSS
     - 6.6
     - 6.2
     - 6.1
     - 6.2
     - 6.2
     - 5.9
     - 6.2
     - 5.9
     - 5.4
     - 4.6
     - 6.6
     - 5.9
     - 6.0
     - 5.4
     - 6.3
     - 5.7
   * - VDD
     - 4.8
     - 3.4
     - 4.2
     - 3.2
     - 5.1
     - 3.5
     - 5.1
     - 3.5
     - 4.1
     - 3.4
     - 5.1
     - 3.5
     - 4.8
     - 3.7
     - 4.8
     - 3.4
   * - INN
     - 1.3
     - 0.3
     - 1.4
     - 0.5
     - 0.9
     - 1.3
     - 0.9
     - 1.3
     - 0.8
     - 0.6
     - 0.8
     - 1.3
     - 0.9
     - 0.9
     - 0.9
     - 1.3
   * - INP
     - 0.6
     - 1.5
     - 0.3
     - 1.1
     - 0.7
     - 1.0
     - 0.7
     - 1.0
     - 0.6
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - 1.7
     - 1.0
   * - TP
     - 1.8
     - 2.0
     - 1.7
     - 2.0
     - 1.8
     - 2.4
     - 1.8
     - 2.3
     - 1.8
     - 2.1
     - 1.8
     - 2.3
     - 1.8
     - 2.1
     - 1.8
     - 2.3
   * - TN
     - 1.4
     - 1.6
     - 1.4
     - 1.6
     - 1.5
     - 2.1
     - 1.5
     - 2.0
     - 1.5
     - 1.9
     - 1.7
     - 2.9
     - 1.5
     - 1.9
     - 1.5
     - 2.0
   * - KN
     - 0.7
     - 1.1
     - 0.7
     - 1.1
     - 0.8
     - 1.4
     - 0.8
     - 1.3
     - 1.3
     - 1.1
     - 0.7
     - 0.9
     - 0.8
     - 1.3
     - 0.8
     - 1.3
   * - total
     - 33.5
     - 33.0
     - 33.4
     - 33.3
     - 28.0
     - 28.0
     - 27.6
     - 27.5
     - 29.1
     - 27.9
     - 28.3
     - 27.8
     - 28.3
     - 28.1
     - 28.5
     - 27.6

Attempt 9 is the cell as built. It meets the 30 fF per output and the 2 fF
match of OUTP to OUTN (0.1 fF apart) but not the 1,200 um2. Attempts 10 to 13
were not kept. With every line on the side facing its pair (10) the coupling
between the outputs rose to 9.4 fF. The n keeper under the n pair (11) took
0.4 fF off the coupling between the outputs but added 0.7 fF and 0.3 fF to
their totals, so the load that the line sees, in which that coupling counts
about double, did not fall. The p band centred over the n band (12) saved
157 um2 for 0.7 fF and 0.6 fF more on the outputs. Without the banks' free
track (13) the cell is 124 um2 smaller, but OUTP carries 0.9 fF more and the
outputs are 0.9 fF apart. Cuts of 0.6 um and 1.5 um between the drains, tried
on the way to attempt 8, gave each output 0.3 fF to 1.6 fF more than 1.0 um
did, counting its coupling to the other output twice. The extracted line on
attempt 9 is given in section 3.2.

3.2 Extracted line
------------------

The extracted line runs the line bench on the extracted cell (``signoff
extract``) and the extracted bias cell, with VBN and VBP held at the bias
cell's levels as on the schematic (section 4). The table below gives the
extracted line of attempt 9, the cell as built, at every corner of the
sweep (``tincap.characterise line``, three levels from 0.2 V to VDD and the
50 % reference, run folders ``x8/line`` and ``x8/line2``; the tt lock point
narrowed to 10 mV in ``x8/lock_tt``, 2026-12-26). The other lock points,
and the currents at them, are straight lines between the 0.2 V and VDD
points, not narrowed, and lie above the true lock points. The 45 % and 55 %
references with 2 fF of imbalance and the sweep's nine levels were not run
on the extracted cell. The tails' margin is read
on the extracted devices by the probe of section 5.2.

.. list-table::
   :header-rows: 1

   * - Corner
     - d_min (ns)
     - d_max (ns)
     - Lock (V)
     - uA at lock
     - Odd-even (ps)
     - Rail gap (% VDD)
     - Crossing (% VDD)
     - Lost edges
     - Tail margin n / p (mV)
   * - tt
     - 9.89
     - 15.75
     - 1.031
     - 46.9
     - 8.9
     - 7.0
     - +3.8
     - 1
     - 82 / 153
   * - ss_1v14_m40c
     - 11.60
     - 15.65
     - none
     - -
     - 27.8
     - 6.9
     - -11.4
     - 0
     - 59 / 84
   * - ss_1v14_85c
     - 10.32
     - 14.44
     - none
     - -
     - 22.5
     - 5.6
     - +6.5
     - 0
     - -18 / 72
   * - ff_1v26_m40c
     - 10.00
     - 17.83
     - VDD only
     - -
     - 21.3
     - 43.2
     - +3.3
     - 0 (1 extra)
     - 205 / 240
   * - ff_1v14_85c
     - 8.97
     - 15.29
     - 0.986
     - 53.8
     - 13.5
     - 7.8
     - +5.6
     - 0
     - 26 / 98
   * - ss_1v14_85c_rclow
     - 10.32
     - 14.47
     - none
     - -
     - 23.4
     - 5.5
     - +6.6
     - 0
     - -18 / 72
   * - sf_1v14_85c
     - 9.93
     - 13.75
     - 1.122
     - 42.3
     - 17.7
     - 5.3
     - -6.9
     - 1
     - 27 / 68
   * - sf_1v14_m40c
     - 11.48
     - 15.21
     - none
     - -
     - 26.3
     - 7.9
     - -14.3
     - 0
     - 97 / 71
   * - sf_1v26_m40c
     - 11.00
     - 15.42
     - none
     - -
     - 14.3
     - 9.5
     - -11.6
     - 0
     - 187 / 149
   * - fs_1v14_85c
     - 9.21
     - 15.49
     - 1.021
     - 52.5
     - 24.8
     - 7.5
     - +9.6
     - 1
     - -22 / 65
   * - fs_1v14_m40c
     - 10.30
     - 17.61
     - none
     - -
     - 12.2
     - 5.8
     - +6.5
     - 0
     - 60 / 161
   * - fs_1v26_m40c
     - 10.04
     - 17.92
     - none
     - -
     - 27.2
     - 45.2
     - +7.1
     - 0 (1 extra)
     - 147 / 231

The line locks at four corners only (tt, ff_1v14_85c and the two 85 C sf
and fs corners), and ff_1v26_m40c reaches T only at VDD
(d_min 9.999 ns, with no margin). At tt it draws 46.9 uA at its lock
point, over 45 uA. d_min at the slow corners is 10.3 ns to 11.6 ns against
8.5 ns, so the line range budget of plan 1.4 is missed. d_max lies between
1.1 T and 1.8 T at every corner, but at ff_1v26_m40c it is 17.83 ns, over
the fast corner's ceiling of 16 ns (0.9 T / r with r = 0.536). The n tail
leaves saturation at ss_1v14_85c (-18 mV) and fs_1v14_85c (-22 mV), the
crossing misses its 2.5 % at every corner, and the odd-even difference is
8.9 ps to 27.8 ps. At ff_1v26_m40c and fs_1v26_m40c near the floor the
outputs do not settle (43 % and 45 % of VDD from the rail), as on the
schematic. One extracted line run costs about the same as a schematic one,
80 s to 120 s of CPU for six periods, so a corner at three levels takes
250 s to 460 s, and the twelve corners about 3,900 CPU s, 8 minutes on
8 cores and about 35 minutes on 2.

The extracted line was run on three cells, listed below with d_min and
d_max at ss_1v14_m40c, the corner with the least margin on d_min (run
folders ``xline_probe``, ``x8`` and ``v4``, 2026-12-26). The third keeps
attempt 9's floorplan with 4.0 um varactor units, drawn and extracted in a
scratch copy of the parameter sets and not kept.

.. list-table::
   :header-rows: 1

   * - Cell
     - OUTP / OUTN wiring (fF)
     - d_min (ns)
     - d_max (ns)
     - Other corners
   * - attempt 5
     - 35.9 / 35.7
     - 12.75
     - 16.92
     - tt 10.85 / 16.65
   * - attempt 9
     - 27.6 / 27.5
     - 11.60
     - 15.65
     - table above
   * - attempt 9, 4.0 um varactor units
     - 25.8 / 26.5
     - 10.24
     - 12.20
     - tt 8.63 / 11.36, sf_1v14_85c 8.75 / 10.53, ff_1v26_m40c 8.57 / 12.18

Smaller varactors shorten d_min far less than d_max. Taking 9.7 um to
4.0 um units moved d_min at ss_1v14_m40c by only 1.36 ns, and carried on in
a straight line that gives about 9.3 ns with no varactor at all, so no
varactor size brings d_min under 8.5 ns at this current, while d_max at
sf_1v14_85c already falls to 10.53 ns with the 4.0 um units. The load
that sets d_min is fixed: the next stage's pair gates, the drains'
junctions, the 10 fF tap load and the wiring.

To see where the extracted delay comes from, attempt 5 was also run with
groups of its wiring capacitors removed from a copy of its extracted
netlist, which keeps every device with its drawn diffusion areas (three
levels, run folders ``nowire`` and ``split_*``, 2026-12-26). The table below
gives ss_1v14_m40c.

.. list-table::
   :header-rows: 1

   * - Netlist
     - d_min (ns)
     - d_max (ns)
     - Odd-even (ps)
   * - schematic (section 5.1)
     - 7.68
     - 12.40
     - 11.0
   * - extracted devices, no wiring
     - 8.13
     - 12.77
     - 13.3
   * - extracted devices, wiring on TN, TP and KN only
     - 7.77
     - 12.37
     - 17.5
   * - extracted devices, wiring on INP and INN only
     - 8.80
     - 13.37
     - 20.0
   * - extracted devices, wiring on OUTP and OUTN only
     - 12.50
     - 16.63
     - 57.4
   * - extracted cell
     - 12.75
     - 16.92
     - 80.6

The drawn diffusion adds 6 % to d_min at ss_1v14_m40c (3 % at tt, 7.13 ns
against 6.90 ns), because the schematic netlist gives no drain and source
areas and so carries no junction capacitance. The outputs' wiring adds
the rest, 4.4 ns for 35.9 fF of which 9.8 fF lies between the outputs,
about 0.096 ns per fF when that coupling is counted twice. At that rate
the second sizing, whose d_min at ss_1v14_m40c is 8.13 ns with its
junctions, can take about 4 fF of output wiring within the 8.5 ns of the
budget, not the 30 fF that plan 1.3 allows. Meeting the budget with 30 fF
of wiring needs d_min at ss_1v14_m40c cut from about 11 ns to 8.5 ns, about
1.3 times the current at a fixed load, beyond the 45 uA limit, together
with more varactor for d_max at sf_1v14_85c. The line range budget on the
extracted cell is therefore out of reach for this sizing within the
current limit, after the three cells above; it needs a sizing that counts
the drawn diffusion and the wiring from the start.

The mismatch Monte Carlo of section 7 was run on the extracted cell at its
tt lock point of 1.031 V (40 samples, seeds 1000 to 1039,
``tincap.characterise mc``, run folder ``xmc``, 2026-12-26, 36 minutes on
three shared cores). It reads a stage sigma of 11.39 ps and a worst
adjacent spacing of 42.3 ps at 3 sigma (40.6 ps rising, 44.0 ps falling,
from the samples' table), within 45 ps, against 53.5 ps on the schematic
at 0.5424 V. Near VDD the varactors sit near their low-capacitance end,
where a threshold offset moves their capacitance less. The second
calculation from the stage sigma gives 35.8 ps, 15 % under the samples'
figure (1 % on the schematic), so the extracted samples' worst spacing has
a longer tail than eight independent stages of one sigma; the samples'
figure is the one reported. The line delay's sigma is 175 ps at the fixed
VCTRL. At the lock point's K_DL of -1.36 ns/V, 3 sigma of it (525 ps) needs
0.39 V of VCTRL, more than the 0.17 V left below VDD, so a slow sample of
this line would not lock at tt. Both figures belong to a lock point that
misses the line range budget and the current limit, so they do not
sign off the spacing budget.

4. Benches and methods
======================

The line bench (``benches/delay_line.sp``) drives a ten-cell line: D0 from
an ideal 100 MHz reference with 100 ps edges, D1 to D8, and D9 as a live
load on TAP8. Each cell takes its input crossed, so odd taps are inverted.
Every tap side carries 10 fF, the stated load of one detector-input copy,
and D9's outputs carry the same. The cells take VBN and VBP from ideal
sources set to the levels of ``tincap_bias`` at the corner, found by an
operating point of the bias cell in the same deck, because the filtered
lines settle over tens of microseconds once the cells switch. On the live
lines the line fails the tap-spacing row at ff_1v26_m40c (pending
``case:bias_ripple``), so the mismatch figures of sections 3.2 and 7 hold
for ideal lines only. The operating point starts every tap at the level the
reference sets at time zero (DR-1).

Every point runs six periods at three conditions: a 50 % reference, and
45 % and 55 % references with 2 fF more on every P output (DR-17).
``tincap.waves`` reads the waveforms. The line delay is TAP8 - TAP0 of the
rising edge launched at TAP0 four periods before the end of the run (after
two periods in the usual run of six), and the stage delays at odd and even
taps are compared for the rising and the falling edge. The drift is the
line delay of the next period's rising edge less that of the traced one; it
is not a rule, but a line that still settles reads tens of ps or more, and
its run is then made longer (``--periods``, make variable ``PERIODS``),
which moves the traced edge later by the same number of periods. Over the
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

5. Results on the schematic
===========================

5.1 Line range
--------------

The table below gives, per locked corner, the line delay at VDD (d_min) and
at the pump floor of 0.2 V (d_max), the lock point narrowed to 10 mV, K_DL
there and the current per cell at lock. The figures come from the stage
study's run of ``c9_chosen`` (``studies/stage_study.py --variants c9_chosen
--corners tt,ss_1v14_85c,ss_1v14_m40c,ff_1v26_m40c --points 5 --lock-tol
0.01 --skip-jitter``, 50 % reference, 2026-12-26), whose netlists are the
drawn cell's.

.. list-table::
   :header-rows: 1

   * - Corner
     - d_min (ns)
     - d_max (ns)
     - Lock VCTRL (V)
     - K_DL (ns/V)
     - Current at lock (uA)
   * - tt
     - 6.90
     - 13.43
     - 0.542
     - -8.70
     - 44.3
   * - ss_1v14_85c
     - 6.90
     - 11.51
     - 0.353
     - -9.08
     - 39.4
   * - ss_1v14_m40c
     - 7.68
     - 12.40
     - 0.441
     - -7.99
     - 33.6
   * - ff_1v26_m40c (runs of 12 periods)
     - 7.38
     - 15.60
     - 0.797
     - -8.59
     - 47.4
   * - ff_1v14_85c (crossing)
     - 6.45
     - 13.41
     - 0.567
     - -9.77
     - 51.1
   * - ss_1v14_85c_rclow (crossing)
     - 6.90
     - 11.56
     - 0.355
     - -9.16
     - 39.3
   * - sf_1v14_85c
     - 6.73
     - 10.95
     - 0.299
     - -8.88
     - 41.2
   * - sf_1v14_m40c
     - 7.72
     - 12.04
     - 0.423
     - -7.35
     - 34.3
   * - sf_1v26_m40c
     - 7.66
     - 12.59
     - 0.515
     - -6.27
     - 39.9
   * - fs_1v14_85c
     - 6.57
     - 13.55
     - 0.599
     - -9.94
     - 49.6
   * - fs_1v14_m40c
     - 7.18
     - 15.18
     - 0.687
     - -10.05
     - 40.1
   * - fs_1v26_m40c
     - 7.23
     - 15.77
     - 0.804
     - -9.54
     - 46.3

The rows below the first three come from ``tincap.characterise line`` at
nine levels and three conditions with the lock bracket narrowed to 10 mV
(run folders ``sweep_ff12``, ``sweep_cross`` and ``sweep_skewed``,
2026-12-26). At ff_1v26_m40c the line still settles near the floor within
a run of six periods: the edge traced after two periods read 15.87 ns with
a drift of -119 ps over the next period, and a run of twelve periods
(``--periods 12``, the traced edge after eight) reads 15.60 ns with a drift
of -1.8 ps. The other corners read drifts of at most 2 ps at the floor in
runs of six periods, except fs_1v14_m40c (-31 ps) and fs_1v26_m40c
(-107 ps), whose d_max are therefore read some 0.1 ns to 0.3 ns long.

Every locked corner meets the line range budget of plan 1.4: d_min at both
slow corners is at most 0.85 T, d_max lies between 1.1 T and 1.8 T, the
fast corner's d_max of 15.60 ns lies between 1.15 T and the lesser of 1.6 T
and 0.9 T / r (r = 0.536, section 8), and the delay falls monotonically
from the floor to VDD. The current at the tt lock point is 44.3 uA against
45 uA. Every crossing and skewed corner has a lock point and falls
monotonically, with d_min at most 0.85 T at the sf and fs corners, but
sf_1v14_85c's d_max of 10.95 ns lies 0.05 ns under 1.1 T, so the line range
budget is missed there. The lock points run from 0.299 V (sf_1v14_85c) to
0.804 V (fs_1v26_m40c). One line run of this cell costs about 1.6 CPU s per
simulated ns on the schematic (61 ns, about 100 s; 121 ns, about 200 s),
and a corner of the sweep about 2,300 CPU s to 3,300 CPU s (5,500 CPU s at
twelve periods), so the full sweep of twelve corners takes about
35,000 CPU s, 80 minutes on 8 cores and about 5 hours on 2.

5.2 Rules of the cell
---------------------

The worst figure of each rule over every condition from the floor up
(50 % reference, and 45 % and 55 % with 2 fF more on every P output) is given
below: tt and the slow corners from the sweep of four levels of the first
sweep (``tincap.characterise line --reuse`` on its run folders) and the
stage study, the other corners from the sweeps of section 5.1 (nine levels,
three conditions; ff_1v26_m40c in runs of twelve periods), all of
2026-12-26.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail gap (% VDD)
     - Crossing (% VDD)
     - Odd-even (ps)
     - Edges lost
     - Tail margin n / p (mV)
   * - tt
     - 8.1
     - +6.5
     - 6.5
     - 0
     - 104 / 146
   * - ss_1v14_85c
     - 3.6
     - +7.7
     - 6.8
     - 0
     - -9 / 66
   * - ss_1v14_m40c
     - 5.6
     - -11.3
     - 11.0
     - 0
     - 65 / 84
   * - ff_1v26_m40c
     - 19.7 (0.35 V); none at 0.2 V
     - +7.6
     - 16.9 (75 at 0.35 V, 45 %)
     - 14 (0.2 V, 45 % and 55 %)
     - 226 / 216
   * - ff_1v14_85c
     - 9.4
     - +9.9
     - 8.8
     - 0
     - 42 / 67
   * - ss_1v14_85c_rclow
     - 3.6
     - +8.3
     - 7.7
     - 0
     - -9 / 62
   * - sf_1v14_85c
     - 3.2
     - -7.1
     - 4.2
     - 0
     - 42 / 71
   * - sf_1v14_m40c
     - 5.8
     - -14.2
     - 9.8
     - 0
     - 107 / 71
   * - sf_1v26_m40c
     - 8.7
     - -11.8
     - 5.9
     - 0
     - 205 / 155
   * - fs_1v14_85c
     - 9.2
     - +12.8
     - 17.2
     - 0
     - -13 / 26
   * - fs_1v14_m40c
     - 20.2
     - +10.2
     - 10.8
     - 0
     - 73 / 128
   * - fs_1v26_m40c
     - 13.5 (0.35 V); none at 0.2 V
     - +9.5
     - 18.7
     - 14 (0.2 V, 45 % and 55 %)
     - 172 / 199

The odd-even column is the nominal reference's, which the rule judges; with
the 45 % and 55 % references and 2 fF of imbalance it is larger, up to
27 ps at sf_1v14_m40c and 75 ps at ff_1v26_m40c at 0.35 V.

No edge is lost at tt, the slow corners, the crossings and the sf corners
from the floor up. At ff_1v26_m40c and fs_1v26_m40c, the two fast-n corners
at 1.26 V and -40 C, the line at the floor of 0.2 V passes no edge with the
45 % and 55 % references and 2 fF more on every P output: each stage
shortens the narrower half period, which vanishes before TAP8, while the
50 % reference passes (ff_1v26_m40c 15.60 ns). At 0.35 V both lines pass
every edge, but their outputs come only within 19.7 % and 13.5 % of the
rails. The one crossing that the first sweep found missing at
ff_1v26_m40c at 0.2 V with the 50 % reference was a line still settling in
its run of six periods (a tap's edge drifted out of the judged window, the
listed miss of ``tests/test_waves.py``); in the run of twelve periods none
is missing.

Five rules are therefore not met on the schematic. The outputs settle
within 5 % of their rails at the locked corners from 0.45 V up, but at the
floor with the 45 % and 55 % references the gap is 8.1 % at tt and 5.6 % at
ss_1v14_m40c, and at the fast-n corners it is 9 % to 20 % near the floor.
The crossing lies 6 % to 14 % of VDD from VDD/2 against 2.5 %, high at the
fs corners and low at the sf corners, and odd and even stage delays differ
by 4.2 ps (sf_1v14_85c, the only corner within 5 ps) to 18.7 ps against
5 ps. Both follow the varactors' capacitance step, whose place in the
output swing moves with VCTRL, so no fixed ratio of n to p current holds
the crossing at VDD/2 over the whole range (section 9). The n tail leaves
saturation by up to 9 mV at ss_1v14_85c and ss_1v14_85c_rclow and 13 mV at
fs_1v14_85c, because the 4.4 um n pair needs about 0.2 V of overdrive at
100 uA there; section 9.3 gives the attempts on it.

6. Jitter of the line
=====================

The open line (D0 to D9, 10 fF per tap side, ideal reference) runs at each
corner's lock point with the device sources of every cell and both bias
lines' sources (``tincap.jitter size``, then ``tincap.jitter line --configs
bias``, NT = 10 ps, runs of 2026-12-26). Each figure is the RMS of the TAP8
edges with each edge's mean over the seeds removed, with its 95 % interval
from the chi-square law.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock VCTRL (V)
     - Seeds (edges)
     - Jitter (ps)
     - 95 % interval (ps)
     - Hand, tails only (ps)
   * - tt
     - 0.5424
     - 8 (64)
     - 2.93
     - 2.47 to 3.59
     - 2.40
   * - ss_1v14_m40c
     - 0.4415
     - 8 (64)
     - 3.35
     - 2.83 to 4.11
     - 2.32
   * - ss_1v14_85c
     - 0.3527
     - 5 (40)
     - 2.89
     - 2.32 to 3.82
     - 2.53
   * - ff_1v26_m40c
     - 0.7971
     - 5 (40)
     - 2.93
     - 2.36 to 3.88
     - 2.27

The line's share is 3.0 ps. It is met at tt (2.93 ps), ss_1v14_85c
(2.89 ps) and ff_1v26_m40c (2.93 ps) and missed at ss_1v14_m40c (3.35 ps,
1.12 times the share); every interval spans 3.0 ps, so no figure is decided
against the share at this count of edges. The runs at ss_1v14_85c and
ff_1v26_m40c (run folder ``j5``, 2026-12-26) are the tool's own five seeds
each and cost 11.8 and 14.4 CPU s per simulated ns, about 1,000 s to
1,400 s a seed with the machine shared by eight to ten runs. The hand figure takes each
output to slew on its tail's current for tau = T/8 and moves its crossing by
sqrt(S tau / 2) / I (``tincap.jitter.hand_line_jitter``); it counts the
tails only, and the split runs of section 9.1 put the tails at about 60 % of
the variance, the pairs at about 20 % and the keepers at about 17 %.

At ss_1v14_m40c the cell runs colder and at less current (33.6 uA at lock),
but its thresholds are higher, so each pair device limits the current over a
longer part of its input edge. Scaled at the same delay, the figure falls as
one over the square root of the current, so the cell would meet the share
at ss_1v14_m40c at about 55 uA per cell at the tt lock point,
beyond the 50.5 uA that the 600 uA row allows with 95 uA for the
pump, detector and bias (plan 1.3). The current budget is not raised here.

The crossings and the skewed corners were run the same way, five seeds
(40 edges) each at each corner's lock point of section 5.1, with sources
sized there (``tincap.jitter size``, then ``tincap.jitter line --configs
bias --seeds 5``, run folders ``cross``, ``skewed``, ``skewed2`` and
``skewed3``, 2026-12-26). The table below gives them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock VCTRL (V)
     - Jitter (ps)
     - 95 % interval (ps)
     - Hand, tails only (ps)
     - CPU s per ns
   * - ff_1v14_85c (crossing)
     - 0.5670
     - 2.72
     - 2.19 to 3.60
     - 2.51
     - 12.9
   * - ss_1v14_85c_rclow (crossing)
     - 0.3551
     - 2.87
     - 2.31 to 3.80
     - 2.53
     - 10.4
   * - sf_1v14_85c
     - 0.2988
     - 3.13
     - 2.52 to 4.15
     - 2.57
     - 19.6
   * - sf_1v14_m40c
     - 0.4232
     - 3.15
     - 2.53 to 4.17
     - 2.37
     - 16.8
   * - sf_1v26_m40c
     - 0.5153
     - 3.22
     - 2.59 to 4.27
     - 2.33
     - 22.7
   * - fs_1v14_85c
     - 0.5994
     - 2.38
     - 1.91 to 3.14
     - 2.48
     - 11.7
   * - fs_1v14_m40c
     - 0.6869
     - 2.66
     - 2.14 to 3.52
     - 2.24
     - 23.0
   * - fs_1v26_m40c
     - 0.8037
     - 2.86
     - 2.30 to 3.79
     - 2.23
     - 21.9

The share is met at the crossings and the fs corners and missed at the
three sf corners, by 4 % to 7 % (3.13 ps to 3.22 ps), where the n devices
are slow, as at ss_1v14_m40c. Every interval spans 3.0 ps, so none of
these is decided against the share at 40 edges. The sf corners read 1.2
to 1.4 times the hand figure of the tails alone, and the fs corners 1.0 to
1.3 times. The hand figure leaves out the pairs and keepers, whose part was
split out at tt only (section 9.1). One seed cost 1,100 s to 2,300 CPU s
(10.4 to 23.0 CPU s per simulated ns) with ten to fourteen runs sharing the
eight cores, and the eight corners took about 70,000 CPU s, about 2.4 h on
8 cores and 10 h on 2. A first run of the skewed corners stopped with the
previous session after fs_1v14_85c's five seeds, and fs_1v14_85c's figure
is that run's. The other skewed corners were run again in full by the same
command (``skewed2``, and ``skewed3`` for fs_1v14_m40c, whose duplicate
runs in ``skewed2`` were stopped).

At tt and ss_1v14_m40c, seeds 101 to 105 of each corner are the tool's own
runs; seeds 106 to 108 were started by a shell loop from the same deck
(``run.sp`` of seed 101, as the deck does not depend
on the seed) in a process-id namespace as process SEED, as the tool does,
and ``tincap.jitter summary`` read all eight back. The bias lines' sources
are part of every figure above; their own share is given below.

The two candidates were ranked on 64 edges at tt and ss_1v14_m40c: the
chosen cell against ``c10_npair_5p5`` (section 9.3: n pair 5.5/0.5 and
9.2 um varactor units, the variant that holds the n tail saturated at
ss_1v14_85c), each with device and bias-line sources at its own lock points
and sources sized by ``tincap.jitter size`` on its own netlists
(``studies/stage_study.py --variants c10_npair_5p5 --seeds 8 --configs
bias``, run folder ``tails_study``, 2026-12-26).

.. list-table::
   :header-rows: 1

   * - Candidate
     - uA at the tt lock point
     - tt (ps, 64 edges)
     - ss_1v14_m40c (ps, 64 edges)
   * - ``c9_chosen``
     - 44.3
     - 2.93 (2.47 to 3.59)
     - 3.35 (2.83 to 4.11)
   * - ``c10_npair_5p5``
     - 45.4
     - 3.08 (2.60 to 3.77)
     - 3.75 (3.16 to 4.60)

The chosen cell reads less at both corners, 5 % at tt and 11 % at
ss_1v14_m40c, at less current, but the intervals overlap, so 64 edges do
not tell the two apart. The wider n pair, which switches with less
overdrive, was expected to shorten the phase in which the pair limits the
current (section 9.1); it did not lower the figures, and its split runs
were not made, so the cause is not known. ``c10_npair_5p5`` also draws
45.4 uA at the tt lock point, over the 45 uA limit. The chosen cell stays
``c9_chosen``; the n tail's margin at ss_1v14_85c stays open (section 9.3).
The rebuilt scaled cell (variant ``scaled``, 45.6 uA) read 3.32 ps (2.67 to
4.39) at ss_1v14_m40c over five seeds and is over the current limit too.

The bias lines alone (``tincap.jitter line --configs lines``, both lines'
sources and no device source, five seeds at tt, run folder
``jsplit_lines``, 2026-12-26) read 0.18 ps (0.15 to 0.24) at TAP8, within
their 0.5 ps share (plan 1.7); the first sizing read 0.29 ps to 0.33 ps.
The run cost 11.3 CPU s per simulated ns.

7. Mismatch of the line
=======================

``tincap.characterise mc`` ran the line bench at tt and the tt lock point
(VCTRL 0.5424 V) with the kit's mismatch switch on, 40 samples with the
fixed seeds 1000 to 1039 (run of 2026-12-26, about 120 CPU s a sample, 17
minutes on three cores). Each sample gives the rising and the falling edge
launched at TAP0. The stage error is each stage delay less the sample's mean
stage delay, since lock holds the mean at T/8.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rising edge
     - Falling edge
     - Both
   * - Stage error sigma, stages 2 to 8 (ps)
     - 14.0 to 16.4
     - 14.3 to 18.9
     - 16.87
   * - Worst spacing per sample, mean (ps)
     - 27.2
     - 30.6
     - 28.9
   * - Worst spacing per sample, sigma (ps)
     - 7.6
     - 8.4
     -
   * - Worst spacing, mean + 3 sigma (ps)
     - 49.9
     - 55.9
     - 53.46
   * - Largest worst spacing of the 40 samples (ps)
     - 47.0
     - 49.6
     -
   * - Line delay TAP8 - TAP0, sigma (ps)
     - 211
     - 193
     - 202

The worst adjacent spacing at 3 sigma is 53.5 ps against the 45 ps that
this issue allows the line under the 60 ps row, so the spacing budget is not
met. As a second calculation, ``tincap.characterise.worst_spacing`` draws
20,000 lines of eight independent stage errors of the measured 16.87 ps
with their mean removed and gives 53.1 ps, within 1 % of the samples'
figure; the samples therefore behave as independent stages of one sigma.
Meeting 45 ps needs a stage sigma of about 14.2 ps, 0.84 times the
present one.

The estimate made before this run (58 ps, from the first sizing's 20.8 ps
stage sigma, 19.8 ps of it from its varactors, and the area law on the
1.29 times larger varactor units) was 9 % high: the stronger tails and
wider pairs of the second sizing match better as well.

With the varactors' mismatch alone (``tincap.characterise mc --varactors
--samples 20``, the same seeds 1000 to 1019, run folder ``mc_var``,
2026-12-26, 17 minutes on two cores) the stage sigma is 15.57 ps, against
17.00 ps over the same 20 seeds with every device's mismatch, so the
varactors carry 84 % of the variance and the transistors about 6.8 ps. The
line delay's sigma falls from 202 ps to 40 ps: most of its spread comes
from the transistors that all stages share through the bias lines, which
lock takes up. A stage sigma of 14.2 ps needs the varactors' part at about
12.5 ps, which by the area law takes 1.55 times their area. At the same
delay that is nearly 1.55 times the load on each tail (the varactors are
most of it), and the current per cell would have to rise nearly in
proportion, far beyond the 45 uA limit; within the
limit the varactor size has about 3 % of freedom (section 9.2). The
spacing budget is therefore out of reach for this stage on the schematic
within the current limit, on the evidence of two sizings and this split.

The third attempt scaled every width and both tails' unit counts of the
chosen cell by 1.6 (variant ``c13_scaled_1p6``, section 9), so that each
device's area grows 1.6 times. Its tt lock point is 0.4693 V at 72.4 uA
per cell (``studies/stage_study.py --variants c13_scaled_1p6 --corners tt
--skip-jitter``, run folder ``mc3``), lower than the chosen cell's because
the 10 fF tap load and the wiring-free outputs do not scale. The same
Monte Carlo at that point (40 samples, seeds 1000 to 1039, run folder
``mc3/mc``, 2026-12-26, 60 minutes on three shared cores) reads a stage
sigma of 15.20 ps and a worst spacing of 49.9 ps at 3 sigma (48.9 ps rising,
51.2 ps falling, from the samples' table), and the second calculation from
the stage sigma gives 47.8 ps. The area law had given 13.3 ps and 42 ps.
The stage sigma fell only 10 %, against 21 % by the law, because the
scaled cell locks lower on the varactors' curve, where a threshold offset
moves their capacitance more. So 1.6 times the current and area does not
reach 45 ps either, and the spacing budget stands unmet at 53.5 ps within
the current limit after three attempts.
The spread of the line delay at a fixed VCTRL (202 ps) is taken up by lock,
which moves VCTRL by about 23 mV at K_DL = -8.70 ns/V, inside the tt
bracket. The line's share of static phase error under mismatch (second
review, case 3) needs the DLL's taps bench and is not part of this run.

8. Tail fault
=============

``make tail-fault`` applies a fault patch to a copy of the sources and
sweeps its schematic line at ff_1v26_m40c, nominal condition, with the
unchanged line swept beside it. ``tests/faults/tail_width.patch`` draws the
n tail and keeper tail units at 2 um instead of 1 um and the p tail units
at 4 um instead of 2 um; ``tests/faults/tail_width_n.patch`` doubles the n
tail and keeper tail alone. The unchanged line at the fast corner still
settles near the floor in a run of six periods (drift -119 ps at 0.2 V,
section 4), so the ratios below come from runs of twelve periods: the
faulty copies built as ``make tail-fault`` builds them and swept with
``tincap.characterise line --periods 12`` (nine levels, 10 mV lock
tolerance, run folder ``fault12``), divided by the unchanged line's sweep
of twelve periods (section 5.1) with ``tincap.characterise ratio``
(2026-12-26).

.. list-table::
   :header-rows: 1

   * - Fault
     - d_max (ns)
     - d_min (ns)
     - r at the floor
     - r at VDD
     - Lock at ff_1v26_m40c
   * - none
     - 15.60
     - 7.38
     - 1
     - 1
     - locks at 0.797 V
   * - both tails doubled
     - 8.36
     - 3.61
     - 0.536
     - 0.489
     - none: d_max below T
   * - n tail alone doubled
     - 10.80
     - 4.94
     - 0.692
     - 0.669
     - locks at 0.316 V

Runs of six periods gave the same faulty delays (8.36 ns and 10.80 ns,
``make tail-fault``, 2026-12-26), since the faster faulty lines settle
within the run, against 15.87 ns for the unchanged line, so r read 0.527
and 0.680 there.

With both tails doubled the faulty line's longest delay lies below T, so a
DLL carrying the fault cannot lock and the fault is caught, and r = 0.536
is within the rule's 0.65. The fast corner's ceiling 0.9 T / r is then
16.8 ns, above 1.6 T, so 16 ns binds.

With the n tail alone doubled r is 0.692, above the rule's 0.65, and the
faulty line still reaches T (its longest delay is 10.80 ns), so a DLL with
this fault would lock at ff_1v26_m40c, near 0.32 V, and the fault would not
be caught by lock. The cause is the complementary stage itself: each output
is pulled by the n pair from the n tail and pushed by the p pair from the p
tail, so the slewing current is shared and doubling one side cannot halve
the delay. A hand estimate with the delay inversely proportional to the sum
of the two tail currents (100 uA n, 65 uA p) gives 165 / 265 = 0.62; the
measured 0.69 is higher because the n side's doubled current also moves the
crossing and the varactors' operating range. On the first sizing the n tail
alone gave r = 0.693. Bringing r with one tail alone below 0.65 would need
one side to carry most of the slewing, as in the current-mode stage of the
first attempt; the design is not changed for the fault's sake, and the row
stands in ``signoff/pending``. Taken with this r, the fast corner's ceiling
0.9 T / r of plan 1.4 would be 13.0 ns, and the line's 15.60 ns would
exceed it; with the both-tails r it is met.

9. Stage study and recorded attempts
====================================

The first recorded attempt is the current-mode cell of the datasheet
"First tincap_delay_cell: current-mode stage", the second the first sizing
of this stage (datasheet "tincap_delay_cell, first sizing of the
complementary stage"), which read 4.09 ps to 4.82 ps
of line jitter at 29.6 uA per cell. The second sizing was found with
``studies/stage_study.py`` on copies of the parameter sets
(``studies/stage_variants.py``), on the schematic, in the order given below.
Every variant below was built and run by the project's own line bench and
jitter method; none is an exploratory deck.

9.1 Where the noise comes from
------------------------------

The plan's scaled cell (strong tails of 1 um x 1.5 um n units and
2 um x 1.5 um p units, every width of the first cell times 1.455 with the
pairs widened to 5.8 um) was rebuilt as variant ``scaled`` and run with
each group's sources alone at tt, on the same netlist and time grid (the
others silent), from this session's run folders. The tails' run is the
tool's own deck. The pairs', keepers' and every device's runs were made
while the tool's sense form was being mended (DR-33): they read each switch
source's current through a current-controlled copy into a resistor, which
gives the same source value, and they are pointers rather than the tool's
figures. The figures below are TAP8 jitter in ps with 95 % intervals.

.. list-table::
   :header-rows: 1

   * - Sources at tt (``scaled``, 45.6 uA at lock)
     - Seeds
     - Jitter (ps)
   * - tails (n tail, keeper tail, p tail)
     - 5
     - 2.13 (1.71 to 2.81)
   * - pairs (n and p input pairs)
     - 5
     - 1.26 (1.01 to 1.67)
   * - keepers (n and p keeper devices)
     - 2
     - 1.13 (16 edges, no interval)
   * - every device
     - 4
     - 2.93 (24 degrees)

The tails carry about 60 % of the variance, the pairs about 20 % and the
keepers about 17 %. The hand figure from the tails alone (each output slews
on its tail for tau = T/8, so its crossing moves by sqrt(S tau / 2) / I,
and the differential crossing takes the mean of both outputs) gives 2.50 ps
for the tails, 1.17 times their simulated 2.13 ps: part of each edge is
carried by the pair before the tail saturates, which the hand figure gives
to the tail.

Note how the pairs' share arises. Between edges the tail node sits at VSS,
because the conducting pair device ties it to the low output. When the
input rises, the device that turns on limits the current until its gate
has risen by its overdrive and by the tail's saturation voltage, so over
that part of the edge the pair device, not the tail, sets the current and
its noise reaches the output unsuppressed. A low gm / I tail has the longer
saturation voltage and so lengthens that phase. The same phase makes each
output edge depend on the shape of the input edge: the ideal reference at
D0 starts an alternation of odd and even stage delays that decays by only
0.6 to 0.75 per stage, and with 5.8 um pairs it read 54 ps.

The chosen cell was split the same way at its tt lock point (0.5424 V) with
the tool's own configurations, five seeds each (``tincap.jitter line
--configs tails``, ``pairs`` and ``lines``, run folders ``jsplit_tails``,
``jsplit_pairs`` and ``jsplit_lines``, 2026-12-26, about 11.5 CPU s per
simulated ns each):

.. list-table::
   :header-rows: 1

   * - Sources at tt (``c9_chosen``, 44.3 uA at lock)
     - Seeds
     - Jitter (ps)
     - Share of the variance of 2.93 ps
   * - tails (n tail, keeper tail, p tail)
     - 5
     - 2.17 (1.74 to 2.87)
     - 55 %
   * - pairs (n and p input pairs)
     - 5
     - 1.01 (0.81 to 1.34)
     - 12 %
   * - bias lines
     - 5
     - 0.18 (0.15 to 0.24)
     - 0.4 %
   * - every device and both bias lines
     - 8
     - 2.93 (2.47 to 3.59)
     - 100 %

The keepers were not run alone; by difference they and any cross terms
carry the remaining third. The hand figure from the tails alone is 2.40 ps,
1.11 times their simulated 2.17 ps, as on the scaled cell (1.17 times).
The pairs' share fell from about 20 % on the scaled cell with 5.8 um pairs
to 12 % with the 4.4 um and 5.4 um pairs. That runs against the overdrive
argument above, which expects a narrower pair to limit the current for
longer; with the higher figures of the wider n pair of ``c10_npair_5p5``
(section 6), the pairs' noise seems to grow with their width, which was not
studied further.

9.2 Variants
------------

Each variant below was swept at tt and ss_1v14_m40c from the floor to VDD
at the 50 % reference with ``tincap.characterise line`` on its own built
netlists. ``scaled`` and ``b1_n90_p55`` ran nine levels and take the lock point by
interpolation; ``scaled_pairs2`` and the ``c`` variants ran four to seven
levels with the lock bracket narrowed to 10 mV or 50 mV (the quick runs).
The table gives the lock VCTRL, the current per cell at lock, the least
tail margins (n, p), the worst crossing level, the worst odd-even difference
and d_min and d_max, at tt and then at ss_1v14_m40c. The run column names
the run folder of this session, which is not committed.

.. list-table::
   :header-rows: 1
   :widths: 16 10 9 9 11 10 10 12 13

   * - Variant
     - Corner
     - Lock (V)
     - uA at lock
     - Tail margin n / p (mV)
     - Crossing (% VDD)
     - Odd-even (ps)
     - d_min / d_max (ns)
     - Run
   * - ``scaled``
     - tt
     - 0.657
     - 45.6
     - 171 / 90
     - +14.2
     - 53.7
     - 7.97 / 14.77
     - scaled
   * - ``scaled``
     - ss_1v14_m40c
     - 0.592
     - 33.9
     - 129 / 49
     - +11.3
     - 36.8
     - 8.63 / 13.58
     - scaled
   * - ``b1_n90_p55``
     - tt
     - 0.773
     - 40.9
     - 137 / 169
     - +5.7
     - 32.9
     - 8.58 / 15.78
     - b1
   * - ``b1_n90_p55``
     - ss_1v14_m40c
     - 0.779
     - 29.6
     - 88 / 102
     - -12.5
     - 35.1
     - 9.57 / 14.63
     - b1
   * - ``scaled_pairs2``
     - tt
     - 0.535
     - 36.3
     - 59 / -43
     - +18.0
     - 13.0
     - 6.08 / 14.61
     - study/scaled_pairs2
   * - ``scaled_pairs2``
     - ss_1v14_m40c
     - 0.455
     - 27.3
     - 24 / -50
     - +13.0
     - 3.7
     - 6.85 / 13.50
     - study/scaled_pairs2
   * - ``c1_pairs_2_4``
     - tt
     - 0.518
     - 39.2
     - 55 / 29
     - +19.2
     - 19.4
     - 5.93 / 14.09
     - quick/c1_pairs_2_4
   * - ``c1_pairs_2_4``
     - ss_1v14_m40c
     - 0.414
     - 30.2
     - 30 / 16
     - +16.3
     - 9.8
     - 6.56 / 12.82
     - quick/c1_pairs_2_4
   * - ``c2_n90_p60``
     - tt
     - 0.552
     - 36.2
     - 21 / 80
     - +13.5
     - 5.6
     - 6.30 / 14.45
     - quick/c2_n90_p60
   * - ``c2_n90_p60``
     - ss_1v14_m40c
     - 0.455
     - 27.7
     - 3 / 53
     - +11.9
     - 10.0
     - 7.06 / 13.34
     - quick/c2_n90_p60
   * - ``c3_n90_p60_k3``
     - tt
     - 0.608
     - 36.6
     - 29 / 101
     - +10.7
     - 2.1
     - 6.63 / 15.21
     - quick/c3_n90_p60_k3
   * - ``c3_n90_p60_k3``
     - ss_1v14_m40c
     - 0.498
     - 28.0
     - 8 / 60
     - +10.3
     - 11.0
     - 7.35 / 13.87
     - quick/c3_n90_p60_k3
   * - ``c5_mid_pairs``
     - tt
     - 0.629
     - 41.7
     - 114 / 128
     - +9.1
     - 9.3
     - 7.26 / 14.78
     - quick/c5_mid_pairs
   * - ``c5_mid_pairs``
     - ss_1v14_m40c
     - 0.524
     - 31.7
     - 76 / 76
     - -8.6
     - 7.4
     - 7.99 / 13.48
     - quick/c5_mid_pairs
   * - ``c8_mid_centred``
     - tt
     - 0.559
     - 44.3
     - 107 / 146
     - +6.6
     - 6.7
     - 6.97 / 13.65
     - final_study/c8_mid_centred
   * - ``c8_mid_centred``
     - ss_1v14_m40c
     - 0.458
     - 33.6
     - 71 / 85
     - -10.8
     - 11.0
     - 7.75 / 12.59
     - final_study/c8_mid_centred
   * - ``c9_chosen``
     - tt
     - 0.542
     - 44.3
     - 106 / 146
     - +6.5
     - 6.5
     - 6.90 / 13.43
     - final_study/c9_chosen
   * - ``c9_chosen``
     - ss_1v14_m40c
     - 0.441
     - 33.6
     - 71 / 85
     - -10.7
     - 11.0
     - 7.68 / 12.40
     - final_study/c9_chosen
   * - ``c13_scaled_1p6``
     - tt
     - 0.469
     - 72.4
     - 100 / 144
     - +7.2
     - 4.1
     - 6.32 / 12.78
     - mc3

The variants' edits are the following.

* ``scaled``: the plan's scaled cell as rebuilt: strong tails, 16 n and 32 p tail units, 3 keeper-tail units, pairs 5.8 um, keepers 0.73 and 0.61 um, varactor units 10.9 um.
* ``b1_n90_p55``: scaled with 18 n and 22 p tail units and one keeper-tail unit.
* ``scaled_pairs2``: scaled with 2 um n and p pairs.
* ``c1_pairs_2_4``: scaled with a 2 um n pair and a 4 um p pair.
* ``c2_n90_p60``: c1 with 18 n, 24 p tail units, one keeper-tail unit.
* ``c3_n90_p60_k3``: c2 with three keeper-tail units.
* ``c5_mid_pairs``: pairs 4 um and 5 um, 18 n, 26 p, three keeper-tail units.
* ``c8_mid_centred``: c5 scaled by 1.09 with 20 n and 26 p tail units, 10 um varactor units.
* ``c9_chosen``: c8 with 9.7 um varactor units.
* ``c13_scaled_1p6``: c9 with every width and both tails' unit counts times 1.6 (32 n, 5 keeper-tail and 42 p tail units), the third attempt at the spacing budget (section 7); run at tt only.

The first step, narrower pairs, cut the alternation: with 2 um pairs
(``scaled_pairs2``) the worst odd-even difference fell from 54 ps to 13 ps
at tt, because the pairs' gate-drain capacitance couples less of the input
edge into the output and their gate load is smaller. It left the p tail out
of saturation (down to -50 mV), since a 2 um p pair needs more overdrive at
80 uA. A 4 um p pair (``c1_pairs_2_4``) restored the p tail but crossed 19 % of VDD
high. Shifting current from the p tail to the n tail (``b1_n90_p55`` on the wide
pairs, ``c2_n90_p60`` on the narrow ones) lowered the crossing, and three keeper-tail
units (``c3_n90_p60_k3``) brought the odd-even difference at tt to 2.1 ps, but the
2 um n pair then left the n tail with 8 mV at ss_1v14_m40c. Pairs of 4 um
(n) and 5 um (p) with the same currents and keeper (``c5_mid_pairs``) keep both tails
saturated by more than 70 mV at both corners, cross within 9.1 % of VDD and
hold the odd-even difference under 9.3 ps, at 41.7 uA.

The hand estimate of each step, from the split runs above, is that the
pairs' share scales with the time in which the pair device limits the
current, which grows with the pair's overdrive and the tail's saturation
voltage, and the tails' share with N_n / I_n + N_p / I_p. Moving from equal
tails of 80 uA to 100 uA (n) and 65 uA (p) changes the tails' sum by
under 2 %, so the current split is chosen for the crossing, not for noise.

``c5_mid_pairs`` was then scaled to 45 uA. Its widths and currents times 1.09
(``c7_mid_45ua``, varactor units 11.9 um) read 45.3 uA at the tt lock point
and 17.32 ns at the fast corner's floor, over both limits. With the p tail
back at 26 units and 10 um varactor units (``c8_mid_centred``) it read
44.3 uA and 16.17 ns. With 9.7 um units (``c9_chosen``) the fast corner's
floor reads 15.87 ns and ss_1v14_85c's 11.51 ns, inside the window of
11 ns to 16 ns, and ``c9_chosen`` is the drawn cell. The window is narrow:
the delay at the fast corner's floor is 1.38 times that at ss_1v14_85c's,
against 1.45 allowed, so the varactor size has about 3 % of freedom.

Degeneration of the n tail and a native n tail were not run in this study.
The split runs put the tails at about 60 % of the rebuilt scaled cell's
variance at tt, and a degenerated tail at a = 0.35 (N from 14.5 /V to about
9.7 /V by the law of plan 1.3) would take about 20 % off the tails' variance,
about 0.2 ps off a 2.9 ps line, while the n tail of the chosen cell has no
headroom to spare at ss_1v14_85c (section 5.2).

9.3 The n tail's margin at ss_1v14_85c
--------------------------------------

The chosen cell's n tail sits 7 mV (lock point) to 9 mV (worst level) below
Vdsat at ss_1v14_85c. The tail node is the n pair's gate level less its
gate-source voltage, so a pair of larger W/L raises it by the fall of its
overdrive. By the square law at 50 uA a side (u Cox about 250 uA/V2) the
overdrive is 0.21 V at 4.4/0.5, 0.19 V at 5.5/0.5, 0.18 V at 4.4/0.35 and
0.17 V at 6.6/0.5, so the tail node should rise by about 20 mV, 30 mV and
36 mV. The wider pairs add 1.1 um2 and 2.2 um2 of gate a side, about 6 fF
and 12 fF, and their varactor units were shortened by 0.5 um and 1.0 um
(8 fF and 17 fF a side at the varactors' top capacitance) to keep the fast
corner's longest delay under its ceiling. Three variants of ``c9_chosen``
were run by ``studies/stage_study.py --corners ss_1v14_85c,ff_1v26_m40c
--skip-jitter`` (run folder ``tails_study``, 2026-12-26), seven levels and
the lock bracket narrowed to 10 mV, 50 % reference, runs of six periods.

.. list-table::
   :header-rows: 1
   :widths: 18 14 9 10 12 10 10 12

   * - Variant
     - Corner
     - Lock (V)
     - uA at lock
     - Tail margin n / p (mV)
     - Crossing (% VDD)
     - Odd-even (ps)
     - d_min / d_max (ns)
   * - ``c9_chosen``
     - ss_1v14_85c
     - 0.353
     - 39.4
     - -7 / 66
     - +7.7
     - 6.8
     - 6.90 / 11.51
   * - ``c9_chosen``
     - ff_1v26_m40c
     - 0.797
     - 47.4
     - 237 / 237
     - +6.1
     - 13.2
     - 7.38 / 15.87
   * - ``c10_npair_5p5`` (n pair 5.5/0.5, varactor units 9.2 um)
     - ss_1v14_85c
     - 0.360
     - 40.7
     - 19 / 72
     - +5.8
     - 8.2
     - 7.23 / 11.44
   * - ``c10_npair_5p5``
     - ff_1v26_m40c
     - 0.838
     - 48.4
     - 259 / 236
     - +6.0
     - 13.4
     - 7.92 / 15.91
   * - ``c11_npair_l035`` (n pair 4.4/0.35)
     - ss_1v14_85c
     - 0.262
     - 39.8
     - -9 / 64
     - +7.5
     - 5.5
     - 6.05 / 10.64
   * - ``c11_npair_l035``
     - ff_1v26_m40c
     - 0.704
     - 48.2
     - 235 / 229
     - +8.3
     - 10.3
     - 6.56 / 15.05
   * - ``c12_npair_6p6`` (n pair 6.6/0.5, varactor units 8.7 um)
     - ss_1v14_85c
     - 0.380
     - 41.7
     - 38 / 74
     - -5.8
     - 8.6
     - 7.61 / 11.47
   * - ``c12_npair_6p6``
     - ff_1v26_m40c
     - 0.888
     - 49.2
     - 276 / 241
     - +4.9
     - 21.2
     - 8.48 / 15.96

The wider pairs raise the n tail's margin by 26 mV (5.5 um) and 45 mV
(6.6 um), a little more than the hand estimate's 20 mV and 36 mV. The
shorter pair raises it by nothing (its least margin falls by 2 mV), against
the estimate's 30 mV: the square law with one u Cox for both lengths does
not describe the kit's lvt nfet at 0.35 um (the cause was not studied), and
its line is too fast at ss_1v14_85c (d_max 10.64 ns, under 11 ns). The
6.6 um pair doubles the fast corner's odd-even difference (21.2 ps), as the
wide pairs of section 9.2 did. ``c10_npair_5p5`` meets the tails rule at
ss_1v14_85c by 19 mV with the other figures near the chosen cell's. It is
the second candidate of the 64-edge ranking (section 6), and its full sweep,
mismatch and tail-fault runs were not made in this issue.

10. Status against the plan
===========================

The table below gives each rule of plan 1.3 and each budget of plan 1.4 for
the second sizing on the schematic. Every unmet or unmeasured item stands in
``signoff/pending`` with its figure and reason.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rule or budget
     - Second sizing (schematic)
   * - d_min at the slow corners (ss, sf, fs) at most 0.85 T
     - met (6.57 ns to 7.72 ns)
   * - d_max at every corner from 1.1 T to below 1.8 T
     - met at every corner but sf_1v14_85c (11.51 ns to 15.77 ns); not met
       there (10.95 ns)
   * - d_max at ff_1v26_m40c from 1.15 T to the lesser of 1.6 T and 0.9 T / r
     - met (15.60 ns against 16 ns, r = 0.536, runs of twelve periods)
   * - d_min < T < d_max, monotonic from the floor
     - met at every corner of the sweep
   * - outputs within 5 % of the rail, 45 % to 55 % reference, 2 fF
     - not met near the floor (8.1 % at tt, 5.6 % at ss_1v14_m40c, up to
       20 % at the fs corners and ff_1v26_m40c); met from 0.45 V up at the
       locked corners
   * - no edge lost from the floor to VDD
     - not met at ff_1v26_m40c and fs_1v26_m40c at 0.2 V with the 45 % and
       55 % references; met elsewhere
   * - crossing within 5 % of VDD/2
     - not met (6.1 % to 14.2 % of VDD)
   * - odd-even at most 5 ps
     - not met (6.5 ps to 18.7 ps; 4.2 ps at sf_1v14_85c only)
   * - at most 45 uA per cell at tt at the lock point
     - met (44.3 uA)
   * - tails saturated through the crossing
     - not met at ss_1v14_85c, ss_1v14_85c_rclow (n tail -9 mV) and
       fs_1v14_85c (-13 mV); three n-pair attempts (section 9.3)
   * - tail-fault ratio at most 0.65
     - met with both tails doubled (0.536); not met with the n tail alone
       (0.692)
   * - line jitter within 3.0 ps (plan 1.7)
     - met at tt (2.93 ps, 8 seeds), ss_1v14_85c (2.89 ps) and ff_1v26_m40c
       (2.93 ps, 5 seeds each), the crossings and the fs corners (section 6);
       not met at ss_1v14_m40c (3.35 ps, 8 seeds) and the three sf corners
       (3.13 ps to 3.22 ps, 5 seeds each)
   * - bias lines within 0.5 ps (plan 1.7)
     - met at tt (0.18 ps, 5 seeds); other corners not run alone
   * - worst adjacent spacing at 3 sigma at most 45 ps
     - not met (53.5 ps, 40 samples at tt)
   * - drawn cell at most 1,200 um2, wiring at most 30 fF per output
     - wiring met (27.6 fF and 27.5 fF, section 3), OUTP within 2 fF of OUTN
       met (0.1 fF); area not met (4,723 um2)
