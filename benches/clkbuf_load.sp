* clock buffer edges, duty and power into a lumped clock load
.param cload=15f
vpi vdd_pi 0 {vdd}
vckb vdd_ckb 0 {vdd}
vaux vdd_aux 0 {vdd}

rbias vdd_aux vbn {2470*rscale}
nbias vbn vbn 0 0 nmos_lvt l=21n nfin=4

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
cck ck 0 {cload*cscale}
cckb ckb 0 {cload*cscale}

.tran 1p 4n
.meas tran t20r when v(ck)='0.2*vdd' td=3n rise=1
.meas tran t80r when v(ck)='0.8*vdd' td=3n rise=1
.meas tran t80f when v(ck)='0.8*vdd' td=3n fall=1
.meas tran t20f when v(ck)='0.2*vdd' td=3n fall=1
.meas tran t50r when v(ck)='0.5*vdd' td=3n rise=1
.meas tran t50r2 when v(ck)='0.5*vdd' td=3n rise=2
.meas tran t50f when v(ck)='0.5*vdd' td=3n fall=1
.meas tran tb50f when v(ckb)='0.5*vdd' td=3n fall=1

* the window can open inside an edge, so each difference is taken modulo the period
.meas tran period_ps param='1e12*(t50r2-t50r)'
.meas tran rise_ps param='t80r > t20r ? 1e12*(t80r-t20r) : 1e12*(t80r-t20r)+period_ps'
.meas tran fall_ps param='t20f > t80f ? 1e12*(t20f-t80f) : 1e12*(t20f-t80f)+period_ps'
.meas tran duty_pct param='t50f > t50r ? 100e12*(t50f-t50r)/period_ps : 100e12*(t50f-t50r)/period_ps+100'
.meas tran ck_ckb_skew_ps param='1e12*(tb50f-t50r)'
.meas tran power_ckb_mw avg par('-1000*vdd*i(vckb)') from=3n to=4n
.end
