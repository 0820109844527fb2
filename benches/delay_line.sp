Nine-cell complementary delay line at one VCTRL
* ----------------------------------------------------------------------------
* delay_line.sp   line waveforms for delay, crossings, settling and edges
* ----------------------------------------------------------------------------

* ============================================================================
* Settings
* ============================================================================

* vctrl, duty and dcap are set per run. ctap is the stated load on every tap
* side; dcap is added on every P output to unbalance the cells.
.param vctrl   = 0.6
.param tper    = 10n
.param duty    = 0.5
.param dcap    = 0
.param ibias   = 10u
.param ctap    = 10f
.param tedge   = 100p
.param tstart  = 1n
.param periods = 6

.csparam period = {tper}
.csparam vstop  = {vctrl}
.csparam vsup   = {vdd}
.csparam begin  = {tstart}
.csparam count  = {periods}

* ============================================================================
* Supplies and bias
* ============================================================================

* D1 to D8 draw from their own source, so the per-cell current excludes D0,
* D9 and the bias cell. The cells take VBN and VBP from sources set to the
* bias cell's own levels at this corner (its operating point, found first).
* Its filtered lines settle over microseconds after the line starts to
* switch, far longer than a run, so driving the cells from them would
* measure a line that is still settling.
vdd    vdd    0 {vdd}
vline  vline  0 {vdd}
vvctrl vctrl  0 {vctrl}
ibias  vdd    ibias {ibias}
xbias  ibias bias_n bias_p vdd 0 tincap_bias
vvbn   vbn    0 0.6
vvbp   vbp    0 {vdd - 0.75}

* ============================================================================
* Reference
* ============================================================================

vrefp refp 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {duty * tper - tedge} {tper})
vrefn refn 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {duty * tper - tedge} {tper})

* ============================================================================
* Line
* ============================================================================

* Each cell takes its input crossed, so odd taps are inverted. D9 loads TAP8
* as a live cell.
xd0 refp  refn  tap0p tap0n vctrl vbn vbp vdd   0 tincap_delay_cell
xd1 tap0n tap0p tap1p tap1n vctrl vbn vbp vline 0 tincap_delay_cell
xd2 tap1n tap1p tap2p tap2n vctrl vbn vbp vline 0 tincap_delay_cell
xd3 tap2n tap2p tap3p tap3n vctrl vbn vbp vline 0 tincap_delay_cell
xd4 tap3n tap3p tap4p tap4n vctrl vbn vbp vline 0 tincap_delay_cell
xd5 tap4n tap4p tap5p tap5n vctrl vbn vbp vline 0 tincap_delay_cell
xd6 tap5n tap5p tap6p tap6n vctrl vbn vbp vline 0 tincap_delay_cell
xd7 tap6n tap6p tap7p tap7n vctrl vbn vbp vline 0 tincap_delay_cell
xd8 tap7n tap7p tap8p tap8n vctrl vbn vbp vline 0 tincap_delay_cell
xd9 tap8n tap8p end9p end9n vctrl vbn vbp vdd   0 tincap_delay_cell

ct0p tap0p 0 {ctap + dcap}
ct0n tap0n 0 {ctap}
ct1p tap1p 0 {ctap + dcap}
ct1n tap1n 0 {ctap}
ct2p tap2p 0 {ctap + dcap}
ct2n tap2n 0 {ctap}
ct3p tap3p 0 {ctap + dcap}
ct3n tap3n 0 {ctap}
ct4p tap4p 0 {ctap + dcap}
ct4n tap4n 0 {ctap}
ct5p tap5p 0 {ctap + dcap}
ct5n tap5n 0 {ctap}
ct6p tap6p 0 {ctap + dcap}
ct6n tap6n 0 {ctap}
ct7p tap7p 0 {ctap + dcap}
ct7n tap7n 0 {ctap}
ct8p tap8p 0 {ctap + dcap}
ct8n tap8n 0 {ctap}
ce9p end9p 0 {ctap + dcap}
ce9n end9n 0 {ctap}

* Starting point of the operating point (DR-1). From a wrong start, the
* first Newton steps and gmin stepping drive a varactor's gate-to-well
* voltage far outside its range and its charge expression overflows cosh.
* Every tap starts at the level that the reference (low at time zero) sets.
.nodeset v(tap0p)=0 v(tap0n)={vdd} v(tap1p)={vdd} v(tap1n)=0 v(tap2p)=0 v(tap2n)={vdd}
+ v(tap3p)={vdd} v(tap3n)=0 v(tap4p)=0 v(tap4n)={vdd} v(tap5p)={vdd} v(tap5n)=0
+ v(tap6p)=0 v(tap6n)={vdd} v(tap7p)={vdd} v(tap7n)=0 v(tap8p)=0 v(tap8n)={vdd}
+ v(end9p)={vdd} v(end9n)=0

* ============================================================================
* Measurement
* ============================================================================

* The waveforms go to line.dat; tincap.waves reads the figures from them.
* The step is held to tmax so that the crossings stay sharp.
.control
set num_threads=1
let tfinal = begin + count * period
let tmax   = 20e-12
op
let level_n = v(bias_n)
let level_p = v(bias_p)
set held_n = "$&level_n"
set held_p = "$&level_p"
alter vvbn dc = $held_n
alter vvbp dc = $held_p
* probes: save
tran 5p $&tfinal 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata line.dat v(tap0p) v(tap0n) v(tap1p) v(tap1n) v(tap2p) v(tap2n) v(tap3p) v(tap3n) v(tap4p) v(tap4n) v(tap5p) v(tap5n) v(tap6p) v(tap6n) v(tap7p) v(tap7n) v(tap8p) v(tap8n) i(vline)
* probes: write
let vctrl_v = vstop
let vdd_v   = vsup
let sim_ns  = tfinal * 1e9
let vbn_v   = $held_n
let vbp_v   = $held_p
print vdd_v vctrl_v sim_ns vbn_v vbp_v
rusage all
.endc

.end
