* clock buffer edges, duty and power into the lane's clock load
vpi vdd_pi 0 {vdd}
vckb vdd_ckb 0 {vdd}
vslc vdd_slc 0 {vdd}
vdes vdd_des 0 {vdd}
vterm vdd_term 0 {vdd}
vctle vdd_ctle 0 {vdd}
vbias vdd_bias 0 {vdd}
vpk vdd_pk 0 {vdd}

vbclk_ip bclk_ip 0 sin(0.6 0.1 8e+09 0 0 0)
rbclk_ip bclk_ip ip 50
vbclk_in bclk_in 0 sin(0.6 0.1 8e+09 0 0 180)
rbclk_in bclk_in in 50
vbclk_qp bclk_qp 0 sin(0.6 0.1 8e+09 0 0 -90)
rbclk_qp bclk_qp qp 50
vbclk_qn bclk_qn 0 sin(0.6 0.1 8e+09 0 0 90)
rbclk_qn bclk_qn qn 50

* the interpolator drives the buffer at code 0
vlo lo 0 0
xpi ip in qp qn lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo outp outn vbn vdd_pi 0 pi
cwp outp 0 {cwire*cscale}
cwn outn 0 {cwire*cscale}
xbuf outp outn ck ckb vdd_ckb 0 clkbuf

* front end on an idle line, as trained, with its four slicers and the detector's gates on ck and ckb
xafe padp padn ck ckb deven dodd eeven eodd vbn vbn_pk vref vdd_bias
+ lo lo lo lo lo lo lo lo lo pk_q lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ vdd_term vdd_bias vdd_ctle vdd_slc vdd_pk 0 rx_afe
cload_pk_q pk_q 0 {1f*cscale}

* retiming latches and the first divider
xretime_data dodd ck ckb do vdd_des 0 latch
xretime_error eodd ck ckb eo vdd_des 0 latch
xdivide4 ckb ck c4 c4b c4lead vdd_des 0 div2

cw1 ck 0 {cwire*cscale}
cw2 ckb 0 {cwire*cscale}
cw3 deven 0 {cwire*cscale}
cw4 eeven 0 {cwire*cscale}
cw5 dodd 0 {cwire*cscale}
cw6 eodd 0 {cwire*cscale}
cw7 do 0 {cwire*cscale}
cw8 eo 0 {cwire*cscale}
cw9 c4 0 {cwire*cscale}
cw10 c4b 0 {cwire*cscale}
cw11 c4lead 0 {cwire*cscale}
cw12 vbn 0 {cwire*cscale}

* start from opposite rails, as the lane does
.ic v(ck)=0 v(ckb)={vdd}
.tran 0.5p 4n

.meas tran t20r when v(ck)='0.2*vdd' td=3n rise=1
.meas tran t80r when v(ck)='0.8*vdd' td=3n rise=1
.meas tran t80f when v(ck)='0.8*vdd' td=3n fall=1
.meas tran t20f when v(ck)='0.2*vdd' td=3n fall=1
.meas tran t50r when v(ck)='0.5*vdd' td=3n rise=1
.meas tran t50r2 when v(ck)='0.5*vdd' td=3n rise=2
.meas tran t50f when v(ck)='0.5*vdd' td=3n fall=1
.meas tran tb20r when v(ckb)='0.2*vdd' td=3n rise=1
.meas tran tb80r when v(ckb)='0.8*vdd' td=3n rise=1
.meas tran tb80f when v(ckb)='0.8*vdd' td=3n fall=1
.meas tran tb20f when v(ckb)='0.2*vdd' td=3n fall=1
.meas tran tb50r when v(ckb)='0.5*vdd' td=3n rise=1
.meas tran tb50f when v(ckb)='0.5*vdd' td=3n fall=1

* the window can open inside an edge, so each difference is taken modulo the period
.meas tran period_ps param='1e12*(t50r2-t50r)'
.meas tran rise_ps param='t80r > t20r ? 1e12*(t80r-t20r) : 1e12*(t80r-t20r)+period_ps'
.meas tran fall_ps param='t20f > t80f ? 1e12*(t20f-t80f) : 1e12*(t20f-t80f)+period_ps'
.meas tran ckb_rise_ps param='tb80r > tb20r ? 1e12*(tb80r-tb20r) : 1e12*(tb80r-tb20r)+period_ps'
.meas tran ckb_fall_ps param='tb20f > tb80f ? 1e12*(tb20f-tb80f) : 1e12*(tb20f-tb80f)+period_ps'
.meas tran duty_pct param='t50f > t50r ? 100e12*(t50f-t50r)/period_ps : 100e12*(t50f-t50r)/period_ps+100'
.meas tran ckb_duty_pct param='tb50f > tb50r ? 100e12*(tb50f-tb50r)/period_ps : 100e12*(tb50f-tb50r)/period_ps+100'
.meas tran ck_ckb_skew_ps param='1e12*(tb50f-t50r)'
.meas tran power_ckb_mw avg par('-1000*vdd*i(vckb)') from=3n to=4n
.end
