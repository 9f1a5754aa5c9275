* ctle ac response from the pads into four slicers and their threshold sense

* clocks held low give the smallest slicer input capacitance, and ck_level={vdd} gives the largest
.param ck_level=0

* supplies
vterm vdd_term 0 {vdd}
vctle vdd_ctle 0 {vdd}
vbias vdd_bias 0 {vdd}
vslc vdd_slc 0 {vdd}
ven en 0 {vdd}
vck ck 0 {ck_level}
vckb ckb 0 {ck_level}

* bench source, 50 ohm per side, off-chip coupling
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp linep 50
rsn srcn linen 50
ccp linep padp 100n
ccn linen padn 100n

* front end
xterm padp padn vdd_term 0 rx_term
xctle padp padn outp outn vbn_ctle vdd_ctle 0 ctle
xbias vbn_ctle vbn_pi vbn_pk vref en vdd_bias 0 bias

* threshold sense at the output common mode
rmidp outp mid {20k*rscale}
rmidn outn mid {20k*rscale}
cmid mid 0 {100f*cscale}

* data and error slicers
xsde outp outn mid mid ck deven devenb vdd_slc 0 slicer
xsdo outp outn mid mid ckb dodd doddb vdd_slc 0 slicer
xsee outp outn mid mid ck eeven eevenb vdd_slc 0 slicer
xseo outp outn mid mid ckb eodd eoddb vdd_slc 0 slicer

* wire loads
cw1 outp 0 {cwire*cscale}
cw2 outn 0 {cwire*cscale}
cw3 mid 0 {cwire*cscale}
cw4 vbn_ctle 0 {cwire*cscale}
cw5 devenb 0 {cwire*cscale}
cw6 doddb 0 {cwire*cscale}
cw7 eevenb 0 {cwire*cscale}
cw8 eoddb 0 {cwire*cscale}

.control
op
let cm_out_v = (v(outp) + v(outn)) / 2
let ctle_power_mw = -i(vctle) * v(vdd_ctle) * 1e3
let bias_power_mw = -i(vbias) * v(vdd_bias) * 1e3
let vbn_ctle_v = v(vbn_ctle)
let vref_v = v(vref)
print cm_out_v ctle_power_mw bias_power_mw vbn_ctle_v vref_v

ac dec 40 1e7 2e10
let gain = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
let reflection = 2 * (v(padp) - v(padn)) / (v(srcp) - v(srcn)) - 1
let loss = -db(reflection)
meas ac dc_gain_db find gain at=1e7
meas ac gain_8g_db find gain at=8e9
meas ac rl_db find loss at=8e9
meas ac rl_min_db min loss from=1e8 to=8e9
let boost_db = gain_8g_db - dc_gain_db
print boost_db
.endc
.end
