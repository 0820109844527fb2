Eight-cell delay line at one VCTRL
* ----------------------------------------------------------------------------
* delay_line.sp   eight-cell line delay, swing and current
* ----------------------------------------------------------------------------

* ============================================================================
* Settings
* ============================================================================

* vctrl is set per run. ctap is the stated load on every tap side, one
* detector input copy.
.param vctrl  = 0.6
.param tper   = 10n
.param ibias  = 10u
.param ctap   = 10f
.param tedge  = 100p
.param tstart = 1n

.csparam period = {tper}
.csparam vstop  = {vctrl}
.csparam vsup   = {vdd}
.csparam begin  = {tstart}

* ============================================================================
* Supplies and bias
* ============================================================================

* D1 to D8 draw from their own source, so the per-cell current excludes D0
* and D9. The tail reference is one unit of the tail device at IBIAS.
vdd    vdd    0 {vdd}
vline  vline  0 {vdd}
vvctrl vctrl  0 {vctrl}
ibias  vdd    vbn {ibias}
xref   vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5

* ============================================================================
* Reference
* ============================================================================

vrefp refp 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2 - tedge} {tper})
vrefn refn 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {tper/2 - tedge} {tper})

* ============================================================================
* Line
* ============================================================================

* Each cell takes its input crossed, so a rising output edge of one cell is
* a falling one of the next. Any difference between the rise and fall delays
* of a cell (unequal OUTP and OUTN loading) then cancels in pairs instead of
* narrowing the pulse along the line. Odd taps are inverted.

xd0 refp  refn  tap0p tap0n vctrl vbn vdd   0 tincap_delay_cell
xd1 tap0n tap0p tap1p tap1n vctrl vbn vline 0 tincap_delay_cell
xd2 tap1n tap1p tap2p tap2n vctrl vbn vline 0 tincap_delay_cell
xd3 tap2n tap2p tap3p tap3n vctrl vbn vline 0 tincap_delay_cell
xd4 tap3n tap3p tap4p tap4n vctrl vbn vline 0 tincap_delay_cell
xd5 tap4n tap4p tap5p tap5n vctrl vbn vline 0 tincap_delay_cell
xd6 tap5n tap5p tap6p tap6n vctrl vbn vline 0 tincap_delay_cell
xd7 tap6n tap6p tap7p tap7n vctrl vbn vline 0 tincap_delay_cell
xd8 tap7n tap7p tap8p tap8n vctrl vbn vline 0 tincap_delay_cell
xd9 tap8n tap8p end9p end9n vctrl vbn vdd   0 tincap_delay_cell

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

* Starting point of the varactor nodes (DR-1). The plain Newton step from
* zero drives the varactor charge expression out of range, so the operating
* point starts with gmin stepping.
.option noopiter
.nodeset v(tap0p)={vdd - 0.3} v(tap0n)={vdd - 0.3}
+ v(tap1p)={vdd - 0.3} v(tap1n)={vdd - 0.3} v(tap2p)={vdd - 0.3} v(tap2n)={vdd - 0.3}
+ v(tap3p)={vdd - 0.3} v(tap3n)={vdd - 0.3} v(tap4p)={vdd - 0.3} v(tap4n)={vdd - 0.3}
+ v(tap5p)={vdd - 0.3} v(tap5n)={vdd - 0.3} v(tap6p)={vdd - 0.3} v(tap6n)={vdd - 0.3}
+ v(tap7p)={vdd - 0.3} v(tap7n)={vdd - 0.3} v(tap8p)={vdd - 0.3} v(tap8n)={vdd - 0.3}
+ v(end9p)={vdd - 0.3} v(end9n)={vdd - 0.3} v(vctrl)={vctrl}

* ============================================================================
* Measurement
* ============================================================================

* The measured edge is the third rising crossing of P - N at TAP0, so two
* full reference periods have passed through the line first; at long delays
* the first pulse after the start does not reach TAP8. The run ends about
* 2.5 periods after that edge, so a longer line delay reads as no edge. Each tap's edge is the
* first rising crossing after the previous tap's, so the edges pair up even
* when the line holds more than one period. The step is held to tmax so
* that the crossings stay sharp.
.control
set num_threads=1

let tfinal = begin + 4.8 * period
let tmax   = 20e-12
tran 5p $&tfinal 0 $&tmax

let d0 = v(tap0p) - v(tap0n)
let d1 = v(tap1n) - v(tap1p)
let d2 = v(tap2p) - v(tap2n)
let d3 = v(tap3n) - v(tap3p)
let d4 = v(tap4p) - v(tap4n)
let d5 = v(tap5n) - v(tap5p)
let d6 = v(tap6p) - v(tap6n)
let d7 = v(tap7n) - v(tap7p)
let d8 = v(tap8p) - v(tap8n)
meas tran t_tap0 when d0=0 rise=3
meas tran t_tap1 when d1=0 rise=1 td=$&t_tap0
meas tran t_tap2 when d2=0 rise=1 td=$&t_tap1
meas tran t_tap3 when d3=0 rise=1 td=$&t_tap2
meas tran t_tap4 when d4=0 rise=1 td=$&t_tap3
meas tran t_tap5 when d5=0 rise=1 td=$&t_tap4
meas tran t_tap6 when d6=0 rise=1 td=$&t_tap5
meas tran t_tap7 when d7=0 rise=1 td=$&t_tap6
meas tran t_tap8 when d8=0 rise=1 td=$&t_tap7
let line_delay_ns = (t_tap8 - t_tap0) * 1e9
let stage_delay_ns = line_delay_ns / 8

* first and last stage of the line; they differ where the swing decays
let first_stage_ns = (t_tap1 - t_tap0) * 1e9
let last_stage_ns  = (t_tap8 - t_tap7) * 1e9

* swing and current over the period that follows the measured TAP0 edge
let t_from = t_tap0
let t_to   = t_tap0 + period
meas tran v4p_max max v(tap4p) from=$&t_from to=$&t_to
meas tran v4p_min min v(tap4p) from=$&t_from to=$&t_to
meas tran i_line  avg i(vline) from=$&t_from to=$&t_to
let swing_v    = v4p_max - v4p_min
let cell_ua    = -i_line / 8 * 1e6
let vctrl_v    = vstop
let vdd_v      = vsup

print vdd_v vctrl_v
print line_delay_ns stage_delay_ns swing_v cell_ua
print first_stage_ns last_stage_ns
rusage all
.endc

.end
