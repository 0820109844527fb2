One n switch with its drain held and its drain-current source
* ----------------------------------------------------------------------------
* switch_run.sp   sense current of one switch under a strong trnoise source
* ----------------------------------------------------------------------------

* ============================================================================
* Settings
* ============================================================================

* The case's source row sets NA to 1.5 times the switch's current at the
* crossing, so its gain NA u / I0 passes one within a few hundred steps. The
* drain is held, so the device's own current does not move.
.param vinp = 0.8
.param nt   = 10p
.param run  = 20n

.csparam step = {nt}
.csparam span = {run}

* ============================================================================
* Circuit
* ============================================================================

vdd   vdd  0 {vdd}
vinp  inp  0 {vinp}
vhold outn 0 {vdd}
xdut  inp  0 0 outn 0 0 0 vdd 0 tincap_delay_cell

* ============================================================================
* Measurement
* ============================================================================

.control
set num_threads=1
let tfinal = span + step / 2
op
let device_ua = i(v.xdut.vsz_npair_inp) * 1e6
print device_ua
tran $&step $&tfinal 0 $&step
let sense = i(v.xdut.vsz_npair_inp) * 1e6
let sense_max_ua = vecmax(sense)
let sense_min_ua = vecmin(sense)
let sim_ns = tfinal * 1e9
print sense_max_ua sense_min_ua sim_ns
rusage all
.endc

.end
