Delay cell output noise at its balanced point
* ----------------------------------------------------------------------------
* delay_noise.sp   output-referred noise, impedance and pole of one cell
* ----------------------------------------------------------------------------

* ============================================================================
* Settings
* ============================================================================

* vctrl is the corner's lock point.
.param vctrl  = 0.524
.param ibias  = 10u
.param ctap   = 10f

* ============================================================================
* Supplies and bias
* ============================================================================

* The cells take VBN and VBP from sources set to the bias cell's own levels
* at this corner, as in the line bench.
vdd    vdd    0 {vdd}
vvctrl vctrl  0 {vctrl}
ibias  vdd    ibias {ibias}
xbias  ibias bias_n bias_p vdd 0 tincap_bias
vvbn   vbn    0 0.6
vvbp   vbp    0 {vdd - 0.75}

* ============================================================================
* Balanced point
* ============================================================================

* A replica cell with each output fed back to the opposite input settles
* where its inputs equal its outputs: the balanced point of a line. Its
* output level sets the common mode of the cell under test.
xrep repn repp repp repn vctrl vbn vbp vdd 0 tincap_delay_cell
ecm  cm   0 repp 0 1

* ============================================================================
* Cell under test and its load
* ============================================================================

* The input source is the noise analysis reference; INN mirrors INP about the
* common mode. The cell under test carries what a tap carries in the line:
* the next cell's input and one stated load per side.
vinp inp cm dc 0 ac 1
einn inn cm inp cm -1
xdut inp  inn  outp outn vctrl vbn vbp vdd 0 tincap_delay_cell
xnxt outp outn nxtp nxtn vctrl vbn vbp vdd 0 tincap_delay_cell
ctp  outp 0 {ctap}
ctn  outn 0 {ctap}

* Differential test current for the output impedance, off in the noise run
iz   outp outn dc 0 ac 0

* Starting point of the varactor nodes (DR-1)
.nodeset v(repp)={vdd / 2} v(repn)={vdd / 2} v(outp)={vdd / 2} v(outn)={vdd / 2}
+ v(nxtp)={vdd / 2} v(nxtn)={vdd / 2}

* ============================================================================
* Measurement
* ============================================================================

* The bench prints the raw figures; tincap.jitter derives C_L per side
* (twice the differential capacitance of the output pole), the noise factor
* F against 2kT/C_L and the output-referred jitter from them.
.control
set num_threads=1
op
let level_n = v(bias_n)
let level_p = v(bias_p)
set held_n = "$&level_n"
set held_p = "$&level_p"
alter vvbn dc = $held_n
alter vvbp dc = $held_p
op
let vcm_v   = v(repp)
let voff_mv = (v(outp) - v(outn)) * 1e3
print vcm_v voff_mv

noise v(outp,outn) vinp dec 20 1e3 1e11
print onoise_total
let vn_uv = onoise_total * 1e6
print vn_uv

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
