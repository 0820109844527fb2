# Tincap

Tincap is a Python library of capacitor-centred layout primitives for the
SkyWater SKY130 process, and a 100 MHz delay-locked loop to be built only from
them. The cells are drawn from YAML parameter sets on the project's own
grid-and-template layer, and every view is made by `make`.

## 1 Cells

The cells built so far are listed below. Ports are in the order of the
netlist, the LEF and the symbol.

| Cell                   | Generator     | Ports                                   | Contents |
|------------------------|---------------|-----------------------------------------|----------|
| `tincap_varbank`       | varactor_bank | OUTP OUTN VCTRL VSS                     | cap_var_lvt units W = 9.7 um, L = 0.5 um in two groups in one row (ABBA), one ring of dummy units, one nwell on VCTRL, ptap guard ring on VSS |
| `tincap_mim_cc`        | mim_array     | TOP BOTA BOTB VSS                       | 16 cap_mim_m3_1 units of 5 um x 5 um, 12 on BOTA around 4 on BOTB, one ring of dummy units with both plates on VSS, common top plate, ptap guard ring on VSS |
| `tincap_mirror_n`      | mirror        | IN OUT VSS                              | lvt nfet mirror 1:2, W = 2 um, L = 0.5 um units, dummy ring, ptap ring |
| `tincap_mirror_p`      | mirror        | IN OUT VDD                              | lvt pfet mirror 1:2, W = 2 um, L = 0.5 um units, dummy ring, ntap ring in its nwell |
| `tincap_pair_n`        | mos_pair      | INP OUTN TAIL INN OUTP VSS              | lvt nfet differential pair, ABBA over BAAB, dummy ring, ptap ring |
| `tincap_pair_p`        | mos_pair      | INP OUTN TAIL INN OUTP VDD              | lvt pfet differential pair W = 4 um, L = 0.35 um, ABBA over BAAB, dummy ring, ntap ring in its nwell |
| `tincap_pair_nvt`      | mos_pair      | INP OUTN TAIL INN OUTP VSS              | native nfet_03v3_nvt pair, two fingers per unit, thick-oxide, native and lvid markers over the whole array |
| `tincap_cross_p`       | cross_pair    | OUTP OUTN VDD                           | lvt pfet cross-coupled pair, dummy ring, ntap ring in its nwell |
| `tincap_delay_ntail`   | mos_array     | VBN KN TN VSS                           | delay-cell n tail (20 units) and keeper tail (3 units), lvt nfet W = 1 um, L = 1.5 um in one row, dummy ring, ptap ring |
| `tincap_delay_npair`   | mos_pair      | INP OUTN TN INN OUTP VSS                | delay-cell lvt nfet pair, W = 4.4 um, L = 0.5 um, ABBA in one row ending on TN, dummy ring, ptap ring |
| `tincap_delay_nkeeper` | cross_pair    | OUTP OUTN KN VSS                        | delay-cell n keeper, lvt nfet W = 0.8 um, L = 0.35 um, sources on the keeper tail KN, ABBA in one row ending on KN |
| `tincap_delay_pkeeper` | cross_pair    | OUTP OUTN VDD                           | delay-cell p keeper, lvt pfet W = 0.66 um, L = 0.35 um, ABBA in one row ending on VDD, ntap ring in its nwell |
| `tincap_delay_ppair`   | mos_pair      | INP OUTN TP INN OUTP VDD                | delay-cell lvt pfet pair, W = 5.4 um, L = 0.35 um, ABBA in one row ending on TP, dummy ring, ntap ring in its nwell |
| `tincap_delay_ptail`   | mos_array     | VBP TP VDD                              | delay-cell p tail, 26 lvt pfet units W = 2 um, L = 1.5 um in two rows of 13 ending on VDD, dummy ring, ntap ring in its nwell |
| `tincap_delay_cell`    | delay_cell    | INP INN OUTP OUTN VCTRL VBN VBP VDD VSS | complementary current-steering stage: the six arrays above and two `tincap_varbank`, the nfets and banks in one ptap ring, the pfets in one nwell under one ntap ring |
| `tincap_bias_nref`     | mirror        | IBIAS PREF VSS                          | n tail reference: two diode units on IBIAS and two units sinking the p reference, lvt nfet W = 1 um, L = 1.5 um |
| `tincap_bias_pref`     | mos_array     | PREF VDD                                | p tail reference: four lvt pfet diode units W = 2 um, L = 1.5 um |
| `tincap_bias_nfilter`  | mos_array     | VSS VBN IBIAS VDD                       | n bias line series resistor, lvt pfet W = 0.42 um, L = 4 um in triode (gate on VSS), ntap ring in its nwell |
| `tincap_bias_pfilter`  | mos_array     | VDD VBP PREF VSS                        | p bias line series resistor, lvt nfet W = 0.42 um, L = 4 um in triode (gate on VDD), ptap ring |
| `tincap_bias_ncap`     | mim_array     | VSS VBN                                 | n bias line capacitor, four cap_mim_m3_1 units of 4 um x 4 um in one row, top plate on VSS |
| `tincap_bias_pcap`     | mim_array     | VDD VBP VSS                             | p bias line capacitor, four cap_mim_m3_1 units of 4 um x 4 um in one row, top plate on VDD |
| `tincap_bias`          | bias          | IBIAS VBN VBP VDD VSS                   | the six bias arrays above: the n reference and p filter in one ptap ring, the p reference and n filter in one nwell under one ntap ring, the two MiM arrays beside them, each in its own ptap ring |

In the varactor bank the gates (c0) carry OUTP and OUTN, the well contacts
(c1) carry VCTRL, and the dummy gates are tied to VCTRL. The tap columns
between the gates are contacted on li1 along their length and reach met1
only at the VCTRL strap of each row, which keeps met1 of VCTRL off the
gates' sides. The output lines span only the gate buses of the active row.
In the MiM array each unit's bottom plate drops through via2 to a met1 track
of its own group, so the groups are routed apart down to met2 buses at the
bottom edge. The top plates are joined on met4 and leave through the top
edge.

A transistor array is drawn in rows on shared diffusion. Each row of the
padded pattern is one strip of diffusion, its units are gate fingers, and
neighbouring units share the source/drain column between them. Every unit is
turned so that the column it shares carries a net of both, and where two
neighbours have no net in common the strip is cut (a 0.27 um gap). The cuts
are the same in every row, dummy rows included, and are mirrored about the
array's centre, so the fingers keep one common-centroid grid. Each finger
has its gate head below, with the gate buses under it, and its columns
reach met2 buses that run over the diffusion, or above it where the row is
too narrow for them. A row carries buses only for the nets of its own
fingers, so a dummy row has just its supply bus, and a supply bus reaches in
from the frame only as far as the supply columns of its half of the row. The
two drains of a pair or keeper never take neighbouring buses, and a source
line runs between their drain lines and gate lines. Dummy gates
sit on the supply, and so does every dummy column except the one that a
row-end dummy shares with the active unit beside it. That dummy therefore
joins its neighbour's net as an off device (gate and source on the supply),
and the netlist carries it. The row plan turns the units for the fewest cuts.
A set with `row_ends: source` turns them so that every row ends on a unit's
source or the supply, cutting where it must, so that no row-end dummy joins
a drain (the delay cell's pairs and keepers, whose drains are the outputs,
and its p tail, whose rows of 13 would otherwise end on TP). In such a set a
cut with the drains of two nets on either side is 1.0 um wide, to keep the
two outputs' drains apart. A set with `form: islands` keeps the first form,
in which every unit is its own island and every dummy terminal is on the
supply.

The delay cell is drawn as two well regions (`tincap.floorplan`). The n
tail, the n pair, the n keeper and the two varactor banks sit in one p-well
region under one ptap ring, and the p keeper, the p pair and the p tail in
one nwell under one ntap ring above it. The n tail runs along the bottom
edge, the pairs face each other at the centre line with the keepers beside
them, a bank sits on either side of the n pair, the left one mirrored, and
the p tail, in two rows, sits beside the p pair. For
this the block draws its arrays again for a shared ring. A transistor array
is then framed by met1 on its supply, with contacted tap on the frame's left
and right sides, because the latch-up rules need a tap within 15 um of every
device, and a bank is drawn without a ring. Each net is joined from array to
array line by line: the nearest lines of a net are carried on in met3 to
one height and crossed by a met4 strap, and lines closer than a via pitch are
joined by one met3 block. The cell measures 4,723 um2, and its outputs carry
27.6 fF (OUTP) and 27.5 fF (OUTN) of extracted wiring, 5.9 fF of it between
them (delay-cell datasheet, section 3, with the layout attempts).

The bias cell is drawn in the same way. The n reference and the p filter
sit in one p-well region under one ptap ring, and the p reference and the
n filter in one nwell under one ntap ring above it. Each filter's gate line,
which is on the far rail, is carried in met3 to the other region's ring. The
two MiM arrays are stacked beside the regions, each in its own ptap ring tied
on met1 to the ptap ring of the n region, and their plate buses and the p
capacitor's top plate are carried out to met3 lines, so that every net is
joined line to line. The cell measures 3,308 um2 (delay-cell datasheet,
section 2.1).

Every transistor array of `params/` is drawn in the row form, and every one
passes `make check` and the drc, lvs, pex and lef checks of `signoff run` in
it. No set asks for islands. The areas of both forms are listed below (the
island form built from copies of the same sets with `form: islands`).

| Cell                   | Cuts per row | Islands (um2) | Rows (um2) | Beside the row-end dummies |
|------------------------|--------------|---------------|------------|----------------------------|
| `tincap_mirror_n`      | 2            | 206.1         | 159.1      | VSS                        |
| `tincap_mirror_p`      | 2            | 226.1         | 177.1      | VDD                        |
| `tincap_pair_n`        | 0            | 302.5         | 211.7      | OUTN, OUTP                 |
| `tincap_pair_p`        | 0            | 448.1         | 318.9      | OUTN, OUTP                 |
| `tincap_pair_nvt`      | 0            | 411.5         | 320.7      | TAIL                       |
| `tincap_cross_p`       | 0            | 264.7         | 175.5      | OUTN, OUTP                 |
| `tincap_delay_ntail`   | 6            | 773.8         | 570.6      | VSS                        |
| `tincap_delay_npair`   | 2            | 345.9         | 305.6      | TN                         |
| `tincap_delay_nkeeper` | 2            | 163.6         | 141.3      | KN                         |
| `tincap_delay_pkeeper` | 2            | 160.9         | 133.8      | VDD                        |
| `tincap_delay_ppair`   | 2            | 413.4         | 353.8      | TP                         |
| `tincap_delay_ptail`   | 2            | 781.7         | 569.3      | VDD                        |
| `tincap_bias_nref`     | 0            | 199.5         | 160.0      | IBIAS, PREF                |
| `tincap_bias_pref`     | 0            | 284.7         | 218.0      | VDD                        |
| `tincap_bias_nfilter`  | 0            | 210.0         | 190.3      | IBIAS, VBN                 |
| `tincap_bias_pfilter`  | 0            | 189.2         | 170.9      | PREF, VBP                  |
| `tincap_delay_cell`    | -            | 5,873.8       | 4,723.3    | -                          |
| `tincap_bias`          | -            | 3,613.2       | 3,307.6    | -                          |

The island forms of the delay pairs and keepers are built without their
`row_ends` key, which only a row-form array takes. In the delay cell the
row-end dummy fingers beside the pairs and the n keeper are off devices on
TN, TP and KN (two each), and none sits on OUTP or OUTN. The delay-cell
datasheet's figures were measured on the island form's netlist.

### 1.1 Parameter sets

Each cell has one file in `params/`, named after the cell. The keys are
`cell` and `generator` (both required), `unit` (w and l in um), `fingers`,
`pattern` (rows of unit labels, top row first), `dummy_ring`, `guard_ring`
(type and width in um), `tap_pitch` (um), `nets` (label to net, with D for
the dummies) and, for a transistor array, `form` (`rows`, the default, or
`islands`) and `row_ends` (`any`, the default, or `source`, rows only). A row-form pattern holds dummies in its ring only. The capacitor arrays take a ptap ring only, because it is what
ties their substrate. A transistor array also names its `device` (nfet_01v8_lvt,
pfet_01v8_lvt or nfet_03v3_nvt), and each of its labels maps to the d, g and s
nets of its units. Absent keys take the generator's defaults.

A block names its sub-cells by cell name and has no other keys. The delay
cell names transistor arrays in `ntail`, `npair` and `ppair` (mos_pair),
`nkeeper` and `pkeeper` (cross_pair) and `ptail`, and a list of two varactor
banks in `banks`. The bias cell names `nref` (a mirror), `pref`, `nfilter`
and `pfilter`, and the MiM arrays `ncap` and `pcap`. A MiM filter capacitor
may put its top plate on its dummy net (the ring's rail), which the array
then ties to the ring. `tincap.build`
resolves the sub-cells of every block in one way, from the sets it is given,
and builds them before the blocks that place them. The block's generator
receives the drawn sub-cells and places their shapes. Its netlist writes the
transistor arrays in place (the line bench probes the tails by their names,
`Xntail_N` and `Xptail_N`) and the capacitor arrays as sub-circuits.

A set with a missing required key, an unknown key, generator or label, a
pattern that is not rectangular, or a size below the kit's rules (for example
a MiM unit under 1 um) is refused with one line naming the file and the key,
and nothing is written. So is a block whose sub-cell is not among the sets
built, is of a generator its key does not take, or places the block itself.

## 2 Set-up

`make` creates `.venv` on first use, installs the package and its
dependencies from PyPI, and builds every cell in `params/`. `make test` builds,
runs the unit tests, runs `make check`, runs `signoff run signoff/tincap.toml`
and prints `signoff/pending`. These two commands are the whole set-up on a new
machine.

The machine must carry these tools on PATH: `signoff` (the project's sign-off
command), Magic, Netgen, ngspice, KLayout and xschem, with the sky130A kit under
`$PDK_ROOT`. The last line of a `signoff run` is the verdict. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which also lists every part of the project's scope
not built yet.

## 3 Layout layer

`tincap.layout` is written on laygo2 0.6.9. Shapes, instances and routes live
in a laygo2 design in integer nanometres. The device templates
(cap_var_lvt unit, contacted tap, cap_mim_m3_1 unit, guard ring) are the
project's own generator functions in `tincap.devices`, wrapped as laygo2
user-defined templates. Units are placed on laygo2 placement grids, and the MiM
bottom plates are routed on a laygo2 routing grid (met1 tracks, met2 stubs and
buses, via1 where a route turns). laygo2 ships no SKY130 technology and its own
GDS writer needs gdspy, so the design is flattened and written through
klayout.db.

The drawing helpers that every generator shares are public parts of this
layer: `Cell.bbox`, `Cell.cut_at` (one cut with its pads) and
`tincap.devices.add_guard_ring`. Pattern helpers (`full_pattern`,
`active_labels`, `ring_net`) live with the parameter sets in `tincap.params`.
The one table from generator name to generator is `tincap.generators`, which
no generator imports, so the modules of `tincap/` form no import circle
(`tests/test_imports.py` fails on one, including an import inside a function
or through `__import__`).

laygo2 was kept as the backend because it gave DRC-clean SKY130 cells. In the
run `signoff run signoff/tincap.toml --only drc,lvs,pex,lef` of 2026-12-25,
`tincap_mim_cc` was clean in the kit's KLayout deck and in Magic's full rules,
and matched its schematic (36 devices, 4 ports). `tincap_varbank` was clean in
the KLayout deck and in Magic's full rules except licon.16, and matched its
schematic. Magic reports licon.16 on the gate region (poly over n+ tap) of
every cap_var_lvt, which it treats as a tap. The kit's own Magic generator for
cap_var_lvt draws the same report (`tests/test_taps.py` runs it), so the item
stands in `signoff/pending` as a tool row. The contacted-tap check of
`make check` stands in for it. It requires every piece of tap outside poly to
hold a licon.

## 4 Checks on the drawn geometry

`make check` reads every built GDS before any simulation and prints one line
per cell and check. Units and nets are found in the layout itself (through
klayout.db's LayoutToNetlist). The parameter set gives only the kind of unit,
the dummy net (D in `nets`), the contact pitch and, for a block, its
sub-cells.

A transistor unit is one gate finger, its gate over diffusion together with
its share of diffusion, the part between the centres of the contact columns
on either side. A finger one of whose sides has no contact before the next
finger or the end of the diffusion cannot be read, and the check fails.
A dummy is a unit with every terminal on the dummy net: both plates of a MiM
unit, gate and well of a varactor, or gate, source and drain of a transistor
on the net that the parameter set names for D. On shared diffusion a finger
is also a dummy when its gate is on the dummy net and each of its columns is
either on the dummy net or shared with an active finger, as at a row end. A
dummy must be drawn exactly like the active units of its array, with the same
area, perimeter and outline of its gate and of its share of diffusion, so
that the edge units see the same surroundings as the inner ones. A unit with
every terminal on any other net is a short, and fails replication and
matching with the unit and the net named. In a block the units inside each
guard ring are told apart by the arrays that the block's parameter set
names. An active unit belongs to the sub-cell one of whose labels it is
drawn as (unit kind, gate outline and nets; an unlabelled net of the block
stands for a net of the set that is no label of the block). A sub-cell
named twice gives two arrays, which must lie apart in x or in y. Each array
then takes the units of its kind on its rows and columns out to its dummy
ring, so a missing dummy leaves a hole in it and a dummy drawn unlike its
units still belongs to it. Each array is checked with the dummy net of its
own sub-cell. A unit that belongs to no array, a unit drawn as a unit of two
sub-cells, an array with a part of its active units, and a block with an
array more or less than its set names cannot be checked, and fail.

| Check       | Fails when |
|-------------|------------|
| replication | a unit is shorted, or an active unit (capm, varactor gate over tap, or transistor gate over diffusion with its share of diffusion) or a dummy differs from the active units in drawn area, perimeter or outline |
| matching    | a unit is shorted, two groups' centroids differ by more than 1 nm in x or y, or the active units lack a full ring of dummy units |
| rings       | a guard ring is not one closed loop of tap around the units, its contacts lie further apart than `tap_pitch`, or it is not on VSS (ptap) or VDD (ntap); in a block a strip of tap inside a ring (a well tap) is held to the same pitch and supply |
| taps        | a piece of tap outside poly holds no licon |

A check that cannot run (no GDS, no units, an unreadable layer) fails. The
replication check also gives the ratio of two groups under an edge bias dx,
C2/C1 = sum over C2 of (L - 2dx)(W - 2dx) over the same sum for C1. Five
planted faults under `tests/faults/` are listed in the sign-off configuration
and show that these checks and the sign-off DRC catch what they guard: MiM
spacing (drc), an active MiM unit with altered periphery, MiM dummies drawn
wider than the active units, an active MiM unit with a dummy's plate tie
(each `make check`), and a ring segment left out (`make check`).
Two more patches, `tail_width.patch` (both delay-cell tails at twice their
width) and `tail_width_n.patch` (the n tail alone), are applied by
`make tail-fault`; their [[fault]] entry waits for the DLL top.
`tests/cases/dummy_cases.py` redraws one dummy or one unit of the built
varactor bank, MiM array, nfet pair and delay cell, and `tests/test_dummies.py`
runs the checks on them. It also takes away one row-end dummy finger of the
nfet pair and of the n tail, draws one with its gate a grid step longer or
its outer column a grid step further out, and strips the contacts from a
shared column; `tests/test_rows.py` requires each of these to fail and the
row form and the island form to pass. In the delay cell it takes away one
row-end dummy finger of the n pair, which shares its ptap ring with the n
tail, the n keeper and both banks, and draws another with its gate a grid
step longer; `tests/test_dummies.py` requires the first to fail matching and
the second replication, each naming `tincap_delay_npair`.

## 5 Views

`make` writes these views under `build/`, none of which is committed.

| View                 | Written by          | Notes |
|----------------------|---------------------|-------|
| `gds/CELL.gds`       | `tincap.generators` | flat, lower-left corner at the origin, ports labelled on metal |
| `spice/CELL.spice`   | `tincap.netlist`    | from the parameter set alone, sharing no code with the layout generators |
| `lef/CELL.lef`       | `tincap.lef`        | size, each pin on its own metal, obstructions over all other metal |
| `symbols/CELL.sym`   | `tincap.symbol`     | xschem box symbol, pins in the netlist's port order |

## 6 Sign-off

`signoff/tincap.toml` includes the locked specification
`signoff/tincap.limits.toml`, which is copied from the lock by
`rsync -rl --exclude pending ../shared/lock/ .` and never edited. The benches
are ngspice decks in `benches/`, run by signoff on the extracted netlists at
every corner of the specification.

## 7 Delay-cell characterisation

The delay cell and the bias cell have two decks of their own in `benches/`,
run by `tincap.characterise` with one ngspice thread per run and one run
folder per point under `build/char/`. Corners are the specification's four
and two crossings (ff at 1.14 V and 85 C with low passives, ss at 1.14 V and
85 C with low passives).

| Target                | Deck            | Netlist    | What it gives |
|-----------------------|-----------------|------------|---------------|
| `make line`           | `delay_line.sp` | extracted  | a ten-cell line (D0 to D9) on the bias cell, over VCTRL at every corner of the sweep, each point at a 50 % reference and at 45 % and 55 % with 2 fF more on every P output, with the tail headroom of D4 read on the extracted devices |
| `make line-schematic` | `delay_line.sp` | schematic  | the same before layout, with the n and p tail headroom of D4 at its output crossings |
| `make mc`             | `delay_line.sp` | schematic  | 40 fixed-seed samples at tt and `VLOCK` with the kit's mismatch switch on, and three with it off |
| `make bias`           | `bias.sp`       | schematic  | VBN, VSG of the p tails, the bias cell's current with IBIAS, and each bias line's corner frequency under ten cells |
| `make tail-fault`     | `delay_line.sp` | schematic  | the line at ff_1v26_m40c on a copy with `tests/faults/$(FAULT).patch` applied, and the ratio r of its delays to the unchanged line's |

The line bench writes its waveforms, and `tincap.waves` reads them: the
delay of an edge launched at TAP0 after two periods through all eight
stages (rising and falling), the stage delays at odd and even taps, the
crossing level of P and N, how close each output comes to its rail between
edges, the edges counted at every tap over the last three periods (lost or
extra), and the current per cell. Each tap side carries 10 fF, the stated
load of one detector-input copy. The sweep writes `points.csv`, `corners.csv`
(d_min at VDD, d_max at the pump floor `VFLOOR` = 0.2 V, the lock point, K_DL
and the current there, monotonicity, and the worst rule figures over every
condition from the floor up) and `budgets.csv` (the line range budget and the
cell's rules). The sweep runs the specification's four corners, the two
crossings and the skewed corners sf and fs at 1.14 V and 85 C, 1.14 V and
-40 C and 1.26 V and -40 C. After it, each corner's lock bracket is narrowed
by further nominal points until it is at most `LOCK_TOL` (10 mV) wide. The
fast corner's ceiling is the lesser of 1.6 T and 0.9 T / r,
with r passed as `RATIO`. `--reuse` summarises the logs of an earlier sweep
again. Each run lasts six periods unless `--periods` (make variable
`PERIODS`) asks for more; the traced edge is the one launched four periods
before the end, and `drift_ps` gives how much the next period's line delay
differs from it. At ff_1v26_m40c near the floor the line still settles in
six periods (-119 ps of drift on the second sizing), so `make tail-fault`
runs twelve (`FAULT_PERIODS`).

The benches simulate copies of the netlists without their dummy devices
(every kit device whose terminals other than its bulk sit on one net). Such a
device passes no current between two nets, and both of its nets are supplies
in every bench, so the copies behave as the full netlists. At tt one line
run took about 28 s of analysis time without the dummies, against about
170 s with them, both with seven or eight runs sharing the eight cores. `make wiring` lists the extracted capacitance of each output to
each neighbour net. With `--cell tincap_bias --nets VBN,VBP`,
`tincap.characterise wiring` lists the bias lines in the same way.

The datasheet is `doc/delay_cell.rst`. The first, current-mode cell's
datasheet is kept as `doc/delay_cell_first.rst`, and that of the first
sizing of the complementary stage as `doc/delay_cell_complementary_first.rst`.
`studies/stage_study.py` runs the variants of `studies/stage_variants.py`
(edited copies of the parameter sets) through the line sweep, the lock
narrowing and the jitter tool; `make stage-study VARIANTS=...` calls it. `doc/plot_delay.py` draws
the datasheet's plots from `points.csv`.

## 8 Jitter method

`tincap.jitter` simulates the line's jitter with ngspice `trnoise` sources
at the noisy devices of every delay cell and on both bias lines, each sized
from `.noise` at the cell's crossing point. Every run takes one ngspice
thread in its own folder under `build/char/jitter/`. ngspice seeds
`trnoise` from its process id, so a noise run with seed N is started by
`unshare` in a process-id namespace of its own as process N, which needs
root or user namespaces (`.ci/run` installs `util-linux` and `patch` when
they are missing).

| Target                | Deck                          | What it gives |
|-----------------------|-------------------------------|---------------|
| `make jitter-size`    | `delay_line.sp`, `cell_hold.sp`, `bias.sp` | the crossing levels of D4 at each `LOCKS` point, and per corner one source per device group and bias line in `size/sources.csv` |
| `make jitter-static`  | `cell_hold.sp`                | a cell held at its crossing through 5 kOhm loads: the transient variance of each output with its sources against `.noise` from 1 MHz to 50 GHz, within 20 %, at tt and ss_1v14_85c |
| `make jitter-density` | `trnoise_rc.sp`               | a known `trnoise` current into 1 kOhm and 1 pF: the variance against 2 NA^2 NT R / (4 C) with the RC at 0.1 ns and at 1.25 ns, within 5 %, and the 1/f part against NAMP^2 / (pi f), within 10 % |
| `make jitter`         | `jitter_line.sp`              | the open line (D0 to D9, 10 fF per tap side) at each lock point, `SEEDS` runs of eight TAP8 edges with the device sources, with the bias lines' added, with the bias lines' alone, and one silent run |
| `make jitter-extracted` | `jitter_line.sp`            | the same at the extracted cell's tt lock point (XLOCKS), with sources sized on the extracted netlist there |
| `make noise`          | `delay_noise.sp`              | the output-referred estimate sqrt(9) sqrt(2 k T C_L F) / I at the balanced point |

Every source has the step `NT` (10 ps, the longest step at which the
density deck holds at RC 0.1 ns). `--configs` of the line command also takes
`tails`, `pairs` and `keepers`, which keep only those groups' sources live on
the same netlist. `python -m tincap.jitter summary --out DIR` reads the figures of an earlier
line run back from its folders. CI runs the sizing at tt and ss_1v14_85c,
the static test, the density deck, the start of the line deck, and the
planted bug `tests/faults/jitter_na_double.patch` (every source at twice its
amplitude), which must fail the static test. The datasheet is
`doc/jitter.rst`.
