Delay cell noise at its balanced operating point
* ----------------------------------------------------------------------------
* delay_noise.sp   delay-cell output noise, impedance and noise factor
* ----------------------------------------------------------------------------

* ============================================================================
* Settings
* ============================================================================

* vctrl is set per run to the corner's lock point.
.param vctrl  = 0.6
.param ibias  = 10u
.param ctap   = 10f

* ============================================================================
* Supplies and bias
* ============================================================================

vdd    vdd    0 {vdd}
vdut   vdut   0 {vdd}
vvctrl vctrl  0 {vctrl}
ibias  vdd    vbn {ibias}
xref   vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5

* ============================================================================
* Balanced point
* ============================================================================

* A replica cell with each output fed back to the opposite input settles
* where its inputs equal its outputs: the balanced point of a line. Its
* output level sets the common mode of the cell under test.
xrep repn repp repp repn vctrl vbn vdd 0 tincap_delay_cell
ecm  cm   0 repp 0 1

* ============================================================================
* Cell under test and its load
* ============================================================================

* The input source is the noise analysis reference; INN mirrors INP about the
* common mode. The cell under test carries what a tap carries in the line:
* the next cell's input and one detector-copy load per side.
vinp inp cm dc 0 ac 1
einn inn cm inp cm -1
xdut inp  inn  outp outn vctrl vbn vdut 0 tincap_delay_cell
xnxt outp outn nxtp nxtn vctrl vbn vdd  0 tincap_delay_cell
ctp  outp 0 {ctap}
ctn  outn 0 {ctap}

* Differential test current for the output impedance, off in the noise run
iz   outp outn dc 0 ac 0

* Starting point of the varactor nodes (DR-1)
.option noopiter
.nodeset v(repp)={vdd - 0.3} v(repn)={vdd - 0.3} v(outp)={vdd - 0.3}
+ v(outn)={vdd - 0.3} v(nxtp)={vdd - 0.3} v(nxtn)={vdd - 0.3}

* ============================================================================
* Measurement
* ============================================================================

* The bench prints the raw figures; tincap.characterise derives C_L per side
* (twice the differential capacitance of the output pole), the noise factor
* F against 2kT/C_L and the jitter per stage from them.
.control
set num_threads=1

op
let vcm_v   = v(repp)
let voff_mv = (v(outp) - v(outn)) * 1e3
let cell_ua = -i(vdut) * 1e6
print vcm_v voff_mv cell_ua

noise v(outp,outn) vinp dec 20 1e3 1e11
setplot noise2
let vn_uv = onoise_total * 1e6
print vn_uv

* density well below the output pole, one point at 1 MHz
noise v(outp,outn) vinp lin 1 1e6 1e6
setplot noise3
let sv_nv = onoise_spectrum * 1e9
print sv_nv

alter vinp acmag=0
alter iz acmag=1
ac dec 40 1e3 1e11
let zd = mag(v(outp) - v(outn))
meas ac r_diff find zd at=1e3
let zpole = r_diff / sqrt(2)
meas ac f_pole when zd=zpole fall=1
let rdiff_k   = r_diff / 1e3
let fpole_mhz = f_pole / 1e6
print rdiff_k fpole_mhz
rusage all
.endc

.end
