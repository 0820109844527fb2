trnoise current into a resistor and capacitor
* ----------------------------------------------------------------------------
* trnoise_rc.sp   voltage variance of a known trnoise current on an RC
* ----------------------------------------------------------------------------

* ============================================================================
* Settings
* ============================================================================

* A white trnoise current of rms na and step nt has a one-sided density of
* 2 na^2 nt; on r parallel to c its voltage variance is that density times
* r^2 over the RC's noise bandwidth 1 / (4 r c). tincap.jitter runs the
* white part with c at 0.1p and 1.25p (corners of 1.6 GHz and 127 MHz),
* and the run spans 1600 time constants or more. With alpha 1 and amplitude
* namp the source's 1/f part has a density of namp^2 / (pi f), read far
* below the corner of the deck as written (160 MHz).
.param na    = 1u
.param nt    = 10p
.param alpha = 0
.param namp  = 0
.param r     = 1k
.param c     = 1p
.param run   = 2u

.csparam span = {run}
.csparam step = {nt}
.csparam expected = {2 * na * na * nt * r / (4 * c)}

* ============================================================================
* Circuit
* ============================================================================

* The current is a transconductance of 1 S on a trnoise voltage, the form
* of the cells' tail sources.
vnz  nz 0 trnoise({na} {nt} {alpha} {namp})
gnz  0 n nz 0 1
rl   n 0 {r} noisy=0
cl   n 0 {c}

* ============================================================================
* Measurement
* ============================================================================

* The run stops between two trnoise breakpoints; tincap.jitter reads the
* variance from rc.dat after the first 20 time constants.
.control
set num_threads=1
let tfinal = span + step / 2
tran $&step $&tfinal 0 $&step
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata rc.dat v(n)
let sim_ns = tfinal * 1e9
let expected_v2 = expected
print sim_ns expected_v2
rusage all
.endc

.end
