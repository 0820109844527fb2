Delay cell tail headroom, switched and balanced
* ----------------------------------------------------------------------------
* delay_stack.sp   tail device Vds margin of the delay cell
* ----------------------------------------------------------------------------

* Runs on the schematic netlist: the tail node and the tail device are read
* by their schematic names (TAIL, Xtail_16), which extraction does not keep.

* ============================================================================
* Settings
* ============================================================================

.param vctrl = 0.6
.param ibias = 10u
.param ctap  = 10f

* ============================================================================
* Supplies and bias
* ============================================================================

vdd    vdd   0 {vdd}
vvctrl vctrl 0 {vctrl}
ibias  vdd   vbn {ibias}
xref   vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5

* ============================================================================
* Switched: a cell driven by a cell, as in the line
* ============================================================================

* D0 is held switched by a static CMOS level; D1 passes its levels on to D2,
* whose inputs then sit at a cell's own high and low output levels.
vinp inp 0 {vdd}
vinn inn 0 0
xd0 inp  inn  a0p a0n vctrl vbn vdd 0 tincap_delay_cell
xd1 a0p  a0n  a1p a1n vctrl vbn vdd 0 tincap_delay_cell
xd2 a1p  a1n  a2p a2n vctrl vbn vdd 0 tincap_delay_cell
xd3 a2p  a2n  a3p a3n vctrl vbn vdd 0 tincap_delay_cell

* ============================================================================
* Balanced: a cell with each output fed back to the opposite input
* ============================================================================

xbal baln balp balp baln vctrl vbn vdd 0 tincap_delay_cell

* Starting point of the varactor nodes (DR-1)
.option noopiter
.nodeset v(a0p)={vdd - 0.3} v(a0n)={vdd - 0.3} v(a1p)={vdd - 0.3}
+ v(a1n)={vdd - 0.3} v(a2p)={vdd - 0.3} v(a2n)={vdd - 0.3}
+ v(a3p)={vdd - 0.3} v(a3n)={vdd - 0.3}
+ v(balp)={vdd - 0.3} v(baln)={vdd - 0.3}

* ============================================================================
* Measurement
* ============================================================================

* Margin is Vds - Vdsat of one active tail unit; it must stay positive.
.control
set num_threads=1
op
let sw_vds    = @m.xd2.xtail_16.msky130_fd_pr__nfet_01v8_lvt[vds]
let sw_vdsat  = @m.xd2.xtail_16.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bal_vds   = @m.xbal.xtail_16.msky130_fd_pr__nfet_01v8_lvt[vds]
let bal_vdsat = @m.xbal.xtail_16.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sw_margin_mv  = (sw_vds - sw_vdsat) * 1e3
let bal_margin_mv = (bal_vds - bal_vdsat) * 1e3
let in_high_v = v(a1p)
let in_low_v  = v(a1n)
let vcm_v     = v(balp)
print in_high_v in_low_v vcm_v
print sw_margin_mv bal_margin_mv
rusage all
.endc

.end
