* ctle ac response from the pads with the whole front end as load

* clocks held low give the smallest slicer input capacitance, and ck_level={vdd} gives the largest
.param ck_level=0

* supplies
vterm vdd_term 0 {vdd}
vctle vdd_ctle 0 {vdd}
vbias vdd_bias 0 {vdd}
vslc vdd_slc 0 {vdd}
vpk vdd_pk 0 {vdd}
ven en 0 {vdd}
vck ck 0 {ck_level}
vckb ckb 0 {ck_level}
vlo lo 0 0

* bench source, 50 ohm per side, off-chip coupling
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp linep 50
rsn srcn linen 50
ccp linep padp 100n
ccn linen padn 100n

* the pads at the termination's divider, where source stepping does not always find them
.nodeset v(padp)={vdd*15/17.5} v(padn)={vdd*15/17.5}

* front end as trained, detector disabled and comparator held
xafe padp padn ck ckb deven dodd eeven eodd vbn_pi vbn_pk vref en
+ lo lo lo lo lo lo lo lo lo pk_q lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ vdd_term vdd_bias vdd_ctle vdd_slc vdd_pk 0 rx_afe
cload_pk_q pk_q 0 {1f*cscale}

.control
op
let cm_out_v = (v(xafe.outp) + v(xafe.outn)) / 2
let mid_v = v(xafe.mid)
let ctle_power_mw = -i(vctle) * v(vdd_ctle) * 1e3
let bias_power_mw = -i(vbias) * v(vdd_bias) * 1e3
let vbn_ctle_v = v(xafe.vbn_ctle)
let vref_v = v(vref)
print cm_out_v mid_v ctle_power_mw bias_power_mw vbn_ctle_v vref_v

ac dec 40 1e7 2e10
let gain = db((v(xafe.outp) - v(xafe.outn)) / (v(padp) - v(padn)))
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
