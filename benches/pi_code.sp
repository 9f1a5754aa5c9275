* interpolator at one code, loaded by the clock buffer
vpi vdd_pi 0 {vdd}
vckb vdd_ckb 0 {vdd}
vaux vdd_aux 0 {vdd}

* bias reference, 20 uA per fin at tt
rbias vdd_aux vbn {2470*rscale}
nbias vbn vbn 0 0 nmos_lvt l=21n nfin=4

* bench clocks, 0.1 V per side around 0.6 V behind 50 ohm, q lags i
vbclk_ip bclk_ip 0 sin(0.6 0.1 8e+09 0 0 0)
rbclk_ip bclk_ip ip 50
vbclk_in bclk_in 0 sin(0.6 0.1 8e+09 0 0 180)
rbclk_in bclk_in in 50
vbclk_qp bclk_qp 0 sin(0.6 0.1 8e+09 0 0 -90)
rbclk_qp bclk_qp qp 50
vbclk_qn bclk_qn 0 sin(0.6 0.1 8e+09 0 0 90)
rbclk_qn bclk_qn qn 50

* code 8: units 0 to 7 on q, both signs positive
vhi hi 0 {vdd}
vlo lo 0 0
xpi ip in qp qn hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo outp outn vbn vdd_pi 0 pi
cwp outp 0 {cwire*cscale}
cwn outn 0 {cwire*cscale}
xbuf outp outn ck ckb vdd_ckb 0 clkbuf
cck ck 0 {15f*cscale}
cckb ckb 0 {15f*cscale}

.tran 1p 4n
.meas tran swing_vppd pp par('v(outp)-v(outn)') from=3n to=4n
.meas tran outp_min min v(outp) from=3n to=4n
.meas tran power_pi_mw avg par('-1000*vdd*i(vpi)') from=3n to=4n
.meas tran t_i when v(ip)=v(in) rise=25
.meas tran t_out when v(outp)=v(outn) rise=25
.meas tran delay_ps param='t_out > t_i ? 1e12*(t_out-t_i) : 1e12*(t_out-t_i)+125'
.end
