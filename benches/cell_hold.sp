Delay cell held at its crossing point
* ----------------------------------------------------------------------------
* cell_hold.sp   one delay cell with its ports held at the levels of a crossing
* ----------------------------------------------------------------------------

* ============================================================================
* Settings
* ============================================================================

* vinp, vinn and vcross are the cell's input and output levels at the instant
* its outputs cross in the line (tincap.jitter reads them from a line run);
* vctrl is the corner's lock point. The analysis lines take the place of the
* probe markers: an operating point, a .noise run or a transient.
.param vctrl  = 0.524
.param vinp   = 1.2
.param vinn   = 0
.param vcross = 0.6
.param ibias  = 10u
.param rload  = 5k

.csparam vcross = {vcross}
.csparam rload  = {rload}

* ============================================================================
* Supplies and bias
* ============================================================================

* The cell takes VBN and VBP from sources set to the bias cell's own levels
* at this corner, as in the line bench.
vdd    vdd    0 {vdd}
vvctrl vctrl  0 {vctrl}
ibias  vdd    ibias {ibias}
xbias  ibias bias_n bias_p vdd 0 tincap_bias
vvbn   vbn    0 0.6
vvbp   vbp    0 {vdd - 0.75}

* ============================================================================
* Cell and its held ports
* ============================================================================

* Each output is held at the crossing level through a known load: rload to
* a source that the control part sets, after a first operating point, to the
* crossing level less the drop of the output's own current across the load.
* The load's conductance is well above the keepers' transconductance, and
* with the outputs' capacitance it band-limits their noise far inside
* 1/(2 NT).
vinp  inp  0 dc {vinp} ac 1
vinn  inn  0 {vinn}
vhp   hp   0 {vcross}
vhn   hn   0 {vcross}
vsp   hp   lp 0
vsn   hn   ln 0
rlp   lp   outp {rload} noisy=0
rln   ln   outn {rload} noisy=0
xdut  inp inn outp outn vctrl vbn vbp vdd 0 tincap_delay_cell

* ============================================================================
* Measurement
* ============================================================================

.control
set num_threads=1
op
let level_n = v(bias_n)
let level_p = v(bias_p)
set held_n = "$&level_n"
set held_p = "$&level_p"
alter vvbn dc = $held_n
alter vvbp dc = $held_p
alter rlp resistance = 1e-3
alter rln resistance = 1e-3
op
let ip_ua = i(vsp) * 1e6
let in_ua = i(vsn) * 1e6
print ip_ua in_ua
let shift_p = vcross + i(vsp) * rload
let shift_n = vcross + i(vsn) * rload
set held_hp = "$&shift_p"
set held_hn = "$&shift_n"
alter rlp resistance = $&rload
alter rln resistance = $&rload
alter vhp dc = $held_hp
alter vhn dc = $held_hn
op
let vbn_v = $held_n
let vbp_v = $held_p
let outp_v = v(outp)
let outn_v = v(outn)
print vbn_v vbp_v outp_v outn_v
* probes: save
* probes: write
rusage all
.endc

.end
