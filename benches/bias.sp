Tail bias cell: levels, current and bias-line filter corner
* ----------------------------------------------------------------------------
* bias.sp   tincap_bias under ten delay cells' tail load
* ----------------------------------------------------------------------------

* ============================================================================
* Settings
* ============================================================================

.param ibias = 10u
.param vctrl = 0.45

* ============================================================================
* Circuit
* ============================================================================

* The ac stimulus rides on IBIAS; each line's corner is where its level
* falls 3 dB below the reference node's.
* The bias cell and IBIAS draw from their own source.
vdd    vdd   0 {vdd}
vbsup  bsup  0 {vdd}
vvctrl vctrl 0 {vctrl}
ibias  bsup  ibias dc {ibias} ac 1u
xbias  ibias vbn vbp bsup 0 tincap_bias

vhigh  high 0 {vdd}
xd0 high 0 a0p a0n vctrl vbn vbp vdd 0 tincap_delay_cell
xd1 a0n a0p a1p a1n vctrl vbn vbp vdd 0 tincap_delay_cell
xd2 a1n a1p a2p a2n vctrl vbn vbp vdd 0 tincap_delay_cell
xd3 a2n a2p a3p a3n vctrl vbn vbp vdd 0 tincap_delay_cell
xd4 a3n a3p a4p a4n vctrl vbn vbp vdd 0 tincap_delay_cell
xd5 a4n a4p a5p a5n vctrl vbn vbp vdd 0 tincap_delay_cell
xd6 a5n a5p a6p a6n vctrl vbn vbp vdd 0 tincap_delay_cell
xd7 a6n a6p a7p a7n vctrl vbn vbp vdd 0 tincap_delay_cell
xd8 a7n a7p a8p a8n vctrl vbn vbp vdd 0 tincap_delay_cell
xd9 a8n a8p a9p a9n vctrl vbn vbp vdd 0 tincap_delay_cell

* Every output starts at the level its input sets (DR-1, as in the line bench)
.nodeset v(a0p)={vdd} v(a0n)=0 v(a1p)=0 v(a1n)={vdd} v(a2p)={vdd} v(a2n)=0
+ v(a3p)=0 v(a3n)={vdd} v(a4p)={vdd} v(a4n)=0 v(a5p)=0 v(a5n)={vdd}
+ v(a6p)={vdd} v(a6n)=0 v(a7p)=0 v(a7n)={vdd} v(a8p)={vdd} v(a8n)=0
+ v(a9p)=0 v(a9n)={vdd}

* ============================================================================
* Measurement
* ============================================================================

.control
set num_threads=1
op
let vbn_v   = v(vbn)
let vbp_v   = v(vbp)
let vsg_p_v = v(bsup) - v(vbp)
let bias_ua = -i(vbsup) * 1e6
let dvn_mv  = (v(vbn) - v(ibias)) * 1e3
let dvp_mv  = (v(vbp) - v(xbias.pref)) * 1e3
print vbn_v vsg_p_v bias_ua dvn_mv dvp_mv
ac dec 20 0.01 1g
let hn = vdb(vbn) - vdb(ibias)
let hp = vdb(vbp) - vdb(ibias)
meas ac fc_n_hz when hn=-3 fall=1
meas ac fc_p_hz when hp=-3 fall=1
* probes: save
* probes: write
rusage all
.endc

.end
