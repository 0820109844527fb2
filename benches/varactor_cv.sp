Varactor bank C-V sweep at OUTP
* ----------------------------------------------------------------------------
* varactor_cv.sp   C-V sweep of the varactor bank
* ----------------------------------------------------------------------------

* ============================================================================
* Bias
* ============================================================================

* The outputs sit at the delay cell's common mode, VDD - 0.4 V. The hand
* check point is a fixed gate-to-well bias, VCTRL = vout - vcheck.
.param vout    = {vdd - 0.4}
.param vcheck  = 0.3
.param fmeas   = 10meg
.param npoints = 13

.csparam vsupply  = {vdd}
.csparam voutput  = {vout}
.csparam vgwcheck = {vcheck}
.csparam freq     = {fmeas}
.csparam count    = {npoints}

* ============================================================================
* Bank under test
* ============================================================================

xdut outp outn vctrl 0 tincap_varbank
vp   outp  0 dc {vout} ac 1
vn   outn  0 dc {vout}
vc   vctrl 0 dc 0

* Starting point of the varactor nodes, as DR-1 asks of every deck. The
* ports are driven by sources, and the four corners also ran clean without it.
.nodeset v(outp)={vout} v(outn)={vout} v(vctrl)=0

* ============================================================================
* Sweep
* ============================================================================

.control
set num_threads=1

* C = Im(I)/(2 pi f V) with V = 1 at OUTP, one AC point per VCTRL step
setplot const
let cv     = vector(count)
let ccheck = 0
let k      = 0
while k < count
  let vx = k * vsupply / (count - 1)
  alter vc dc = $&vx
  ac lin 1 $&freq $&freq
  let const.cv[k] = -imag(i(vp)) / (2 * pi * freq)
  destroy
  let k = k + 1
end

* hand check point
let vx = voutput - vgwcheck
alter vc dc = $&vx
ac lin 1 $&freq $&freq
let const.ccheck = -imag(i(vp)) / (2 * pi * freq)
destroy

* figures
* C falls as VCTRL rises, so Cmax is at VCTRL = 0 and Cmin at VCTRL = VDD.
* c_rising_steps counts the sweep steps where C rose instead.
let vdd_v         = vsupply
let vout_v        = voutput
let vcheck_v      = vgwcheck
let c_vctrl0_ff   = cv[0] * 1e15
let c_vctrlvdd_ff = cv[count - 1] * 1e15
let c_check_ff    = ccheck * 1e15
let cmax_cmin     = cv[0] / cv[count - 1]

let c_rising_steps = 0
let k = 1
while k < count
  if cv[k] > cv[k - 1]
    let c_rising_steps = c_rising_steps + 1
  end
  let k = k + 1
end

let cv_ff = cv * 1e15
print cv_ff
print vdd_v vout_v vcheck_v
print c_vctrl0_ff c_vctrlvdd_ff c_check_ff c_rising_steps
print cmax_cmin
.endc

.end
