Open delay line with trnoise sources at one VCTRL
* ----------------------------------------------------------------------------
* jitter_line.sp   TAP8 edge times of the open line under device noise
* ----------------------------------------------------------------------------

* ============================================================================
* Settings
* ============================================================================

* vctrl is the corner's lock point, and nt the trnoise step of every
* source. The reference starts half a step off the trnoise grid, so that
* none of its breakpoints falls next to one of the sources'. The cells' netlist carries the device sources (tincap.jitter
* writes it per corner); na_vbn and na_vbp size the bias lines' sources,
* zero for the device-only runs. With the cells' plain netlist and both
* amplitudes zero the deck gives the no-noise floor on the same time grid.
.param vctrl   = 0.524
.param tper    = 10n
.param ibias   = 10u
.param ctap    = 10f
.param tedge   = 100p
.param nt      = 10p
.param tstart  = {1n + nt / 2}
.param periods = 11
.param na_vbn  = 0
.param na_vbp  = 0

.csparam period = {tper}
.csparam vstop  = {vctrl}
.csparam begin  = {tstart}
.csparam count  = {periods}
.csparam step   = {nt}

* ============================================================================
* Supplies and bias
* ============================================================================

* The cells take VBN and VBP from sources set to the bias cell's own levels
* at this corner (its operating point, found first), each in series with its
* line's trnoise source.
vdd    vdd    0 {vdd}
vvctrl vctrl  0 {vctrl}
ibias  vdd    ibias {ibias}
xbias  ibias bias_n bias_p vdd 0 tincap_bias
vvbn   vbnq   0 0.6
vvbp   vbpq   0 {vdd - 0.75}
vnzbn  vbn    vbnq trnoise({na_vbn} {nt} 0 0)
vnzbp  vbp    vbpq trnoise({na_vbp} {nt} 0 0)

* ============================================================================
* Reference
* ============================================================================

vrefp refp 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5 * tper - tedge} {tper})
vrefn refn 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {0.5 * tper - tedge} {tper})

* ============================================================================
* Line
* ============================================================================

* Each cell takes its input crossed, as in the delay-line bench; D9 loads
* TAP8 as a live cell.
xd0 refp  refn  tap0p tap0n vctrl vbn vbp vdd 0 tincap_delay_cell
xd1 tap0n tap0p tap1p tap1n vctrl vbn vbp vdd 0 tincap_delay_cell
xd2 tap1n tap1p tap2p tap2n vctrl vbn vbp vdd 0 tincap_delay_cell
xd3 tap2n tap2p tap3p tap3n vctrl vbn vbp vdd 0 tincap_delay_cell
xd4 tap3n tap3p tap4p tap4n vctrl vbn vbp vdd 0 tincap_delay_cell
xd5 tap4n tap4p tap5p tap5n vctrl vbn vbp vdd 0 tincap_delay_cell
xd6 tap5n tap5p tap6p tap6n vctrl vbn vbp vdd 0 tincap_delay_cell
xd7 tap6n tap6p tap7p tap7n vctrl vbn vbp vdd 0 tincap_delay_cell
xd8 tap7n tap7p tap8p tap8n vctrl vbn vbp vdd 0 tincap_delay_cell
xd9 tap8n tap8p end9p end9n vctrl vbn vbp vdd 0 tincap_delay_cell

ct0p tap0p 0 {ctap}
ct0n tap0n 0 {ctap}
ct1p tap1p 0 {ctap}
ct1n tap1n 0 {ctap}
ct2p tap2p 0 {ctap}
ct2n tap2n 0 {ctap}
ct3p tap3p 0 {ctap}
ct3n tap3n 0 {ctap}
ct4p tap4p 0 {ctap}
ct4n tap4n 0 {ctap}
ct5p tap5p 0 {ctap}
ct5n tap5n 0 {ctap}
ct6p tap6p 0 {ctap}
ct6n tap6n 0 {ctap}
ct7p tap7p 0 {ctap}
ct7n tap7n 0 {ctap}
ct8p tap8p 0 {ctap}
ct8n tap8n 0 {ctap}
ce9p end9p 0 {ctap}
ce9n end9n 0 {ctap}

* Starting point of the operating point (DR-1), as in the delay-line bench
.nodeset v(tap0p)=0 v(tap0n)={vdd} v(tap1p)={vdd} v(tap1n)=0 v(tap2p)=0 v(tap2n)={vdd}
+ v(tap3p)={vdd} v(tap3n)=0 v(tap4p)=0 v(tap4n)={vdd} v(tap5p)={vdd} v(tap5n)=0
+ v(tap6p)=0 v(tap6n)={vdd} v(tap7p)={vdd} v(tap7n)=0 v(tap8p)=0 v(tap8n)={vdd}
+ v(end9p)={vdd} v(end9n)=0

* ============================================================================
* Measurement
* ============================================================================

* TAP8's outputs go to tap8.dat; tincap.jitter reads its rising edges. The
* step is held to the trnoise step, and the run stops between two of its
* breakpoints, as the reference's start does (a stop on one can shrink the
* last step too far).
.control
set num_threads=1
let tfinal = begin + count * period
let tmax   = step
op
let level_n = v(bias_n)
let level_p = v(bias_p)
set held_n = "$&level_n"
set held_p = "$&level_p"
alter vvbn dc = $held_n
alter vvbp dc = $held_p
save v(tap8p) v(tap8n)
tran $&tmax $&tfinal 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tap8.dat v(tap8p) v(tap8n)
let vctrl_v = vstop
let sim_ns  = tfinal * 1e9
let vbn_v   = $held_n
let vbp_v   = $held_p
let tstart_ns = begin * 1e9
let nt_ps     = step * 1e12
print vctrl_v sim_ns vbn_v vbp_v tstart_ns nt_ps
rusage all
.endc

.end
