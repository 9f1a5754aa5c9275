* slicer decisions, clock-to-q and power at 8 GHz
.param cmdata=0.45 cmerr=0.5

* supplies
vdd vdd 0 {vdd}
vsupdata vdddata 0 {vdd}
vsuperr vdderr 0 {vdd}

* clock chain
vclk ckin 0 pwl(0 0 40p 0 50p {vdd} 102.5p {vdd} 112.5p 0 165p 0) r=40p
Nck1n ckb ckin 0 0 nmos_lvt l=21n nfin=2
Nck1p ckb ckin vdd vdd pmos_lvt l=21n nfin=3
Nck2n ck ckb 0 0 nmos_lvt l=21n nfin=4
Nck2p ck ckb vdd vdd pmos_lvt l=21n nfin=6
cckb ckb 0 {cwire*cscale}
cck ck 0 {cwire*cscale}
vmckdata ck ckdata 0
vmckerr ck ckerr 0

* input sources
vdatap srcdp 0 pwl(0 {cmdata+0.05} 103p {cmdata+0.05} 118p {cmdata-0.05} 228p {cmdata-0.05} 243p {cmdata+0.0025}
+ 353p {cmdata+0.0025} 368p {cmdata-0.0025} 478p {cmdata-0.0025} 493p {cmdata-0.05} 603p
+ {cmdata-0.05} 618p {cmdata+0.05} 728p {cmdata+0.05} 743p {cmdata-0.0025} 853p {cmdata-0.0025}
+ 868p {cmdata+0.0025} 978p {cmdata+0.0025} 993p {cmdata+0.05} 1103p {cmdata+0.05} 1118p
+ {cmdata-0.05} 1228p {cmdata-0.05} 1243p {cmdata+0.0025} 1353p {cmdata+0.0025} 1368p
+ {cmdata-0.0025} 1478p {cmdata-0.0025} 1493p {cmdata-0.05} 1603p {cmdata-0.05} 1618p
+ {cmdata+0.05} 1728p {cmdata+0.05} 1743p {cmdata-0.0025} 1853p {cmdata-0.0025} 1868p
+ {cmdata+0.0025})
vdatan srcdn 0 pwl(0 {cmdata-0.05} 103p {cmdata-0.05} 118p {cmdata+0.05} 228p {cmdata+0.05} 243p {cmdata-0.0025}
+ 353p {cmdata-0.0025} 368p {cmdata+0.0025} 478p {cmdata+0.0025} 493p {cmdata+0.05} 603p
+ {cmdata+0.05} 618p {cmdata-0.05} 728p {cmdata-0.05} 743p {cmdata+0.0025} 853p {cmdata+0.0025}
+ 868p {cmdata-0.0025} 978p {cmdata-0.0025} 993p {cmdata-0.05} 1103p {cmdata-0.05} 1118p
+ {cmdata+0.05} 1228p {cmdata+0.05} 1243p {cmdata-0.0025} 1353p {cmdata-0.0025} 1368p
+ {cmdata+0.0025} 1478p {cmdata+0.0025} 1493p {cmdata+0.05} 1603p {cmdata+0.05} 1618p
+ {cmdata-0.05} 1728p {cmdata-0.05} 1743p {cmdata+0.0025} 1853p {cmdata+0.0025} 1868p
+ {cmdata-0.0025})
verrp srcep 0 pwl(0 {cmerr+0.09} 103p {cmerr+0.09} 118p {cmerr+0.07} 228p {cmerr+0.07} 243p {cmerr+0.0825} 353p
+ {cmerr+0.0825} 368p {cmerr+0.0775} 478p {cmerr+0.0775} 493p {cmerr+0.07} 603p {cmerr+0.07} 618p
+ {cmerr+0.09} 728p {cmerr+0.09} 743p {cmerr+0.0775} 853p {cmerr+0.0775} 868p {cmerr+0.0825} 978p
+ {cmerr+0.0825} 993p {cmerr-0.13} 1103p {cmerr-0.13} 1118p {cmerr-0.15} 1228p {cmerr-0.15} 1243p
+ {cmerr-0.1375} 1353p {cmerr-0.1375} 1368p {cmerr-0.1425} 1478p {cmerr-0.1425} 1493p {cmerr-0.15}
+ 1603p {cmerr-0.15} 1618p {cmerr-0.13} 1728p {cmerr-0.13} 1743p {cmerr-0.1425} 1853p
+ {cmerr-0.1425} 1868p {cmerr-0.1375})
verrn srcen 0 pwl(0 {cmerr-0.09} 103p {cmerr-0.09} 118p {cmerr-0.07} 228p {cmerr-0.07} 243p {cmerr-0.0825} 353p
+ {cmerr-0.0825} 368p {cmerr-0.0775} 478p {cmerr-0.0775} 493p {cmerr-0.07} 603p {cmerr-0.07} 618p
+ {cmerr-0.09} 728p {cmerr-0.09} 743p {cmerr-0.0775} 853p {cmerr-0.0775} 868p {cmerr-0.0825} 978p
+ {cmerr-0.0825} 993p {cmerr+0.13} 1103p {cmerr+0.13} 1118p {cmerr+0.15} 1228p {cmerr+0.15} 1243p
+ {cmerr+0.1375} 1353p {cmerr+0.1375} 1368p {cmerr+0.1425} 1478p {cmerr+0.1425} 1493p {cmerr+0.15}
+ 1603p {cmerr+0.15} 1618p {cmerr+0.13} 1728p {cmerr+0.13} 1743p {cmerr+0.1425} 1853p
+ {cmerr+0.1425} 1868p {cmerr+0.1375})
vthp srctp 0 pwl(0 {cmerr+0.08} 978p {cmerr+0.08} 993p {cmerr-0.14})
vthn srctn 0 pwl(0 {cmerr-0.08} 978p {cmerr-0.08} 993p {cmerr+0.14})
vmid srcmid 0 {cmdata}

* ctle output impedance and load
rdatap srcdp inpdata {300*rscale}
rdatan srcdn inndata {300*rscale}
cdatap inpdata 0 {30f*cscale}
cdatan inndata 0 {30f*cscale}
rmid srcmid thdata {300*rscale}
cmid thdata 0 {30f*cscale}
rerrp srcep inperr {300*rscale}
rerrn srcen innerr {300*rscale}
cerrp inperr 0 {30f*cscale}
cerrn innerr 0 {30f*cscale}
rthp srctp thperr {300*rscale}
rthn srctn thnerr {300*rscale}
cthp thperr 0 {30f*cscale}
cthn thnerr 0 {30f*cscale}

xdata inpdata inndata thdata thdata ckdata qdata qbdata vdddata 0 slicer
xerr inperr innerr thperr thnerr ckerr qerr qberr vdderr 0 slicer

* deserialiser latch inputs
* the 0.75 fF of wire brings each output load to the 1 fF of a latch input
Nldqn yqdata qdata 0 0 nmos_lvt l=21n nfin=2
Nldqp yqdata qdata vdd vdd pmos_lvt l=21n nfin=2
Nldqbn yqbdata qbdata 0 0 nmos_lvt l=21n nfin=2
Nldqbp yqbdata qbdata vdd vdd pmos_lvt l=21n nfin=2
Nleqn yqerr qerr 0 0 nmos_lvt l=21n nfin=2
Nleqp yqerr qerr vdd vdd pmos_lvt l=21n nfin=2
Nleqbn yqberr qberr 0 0 nmos_lvt l=21n nfin=2
Nleqbp yqberr qberr vdd vdd pmos_lvt l=21n nfin=2
cwqdata qdata 0 {0.75f*cscale}
cwqbdata qbdata 0 {0.75f*cscale}
cwqerr qerr 0 {0.75f*cscale}
cwqberr qberr 0 {0.75f*cscale}

* start the output latches from a known state
.nodeset v(qdata)=0 v(qbdata)={vdd} v(qerr)=0 v(qberr)={vdd}

.tran 0.5p 2.1n

.meas tran qdata0 find v(qdata) when v(ckdata)='vdd/2' rise=2
.meas tran qdata1 find v(qdata) when v(ckdata)='vdd/2' rise=3
.meas tran qdata2 find v(qdata) when v(ckdata)='vdd/2' rise=4
.meas tran qdata3 find v(qdata) when v(ckdata)='vdd/2' rise=5
.meas tran qdata4 find v(qdata) when v(ckdata)='vdd/2' rise=6
.meas tran qdata5 find v(qdata) when v(ckdata)='vdd/2' rise=7
.meas tran qdata6 find v(qdata) when v(ckdata)='vdd/2' rise=8
.meas tran qdata7 find v(qdata) when v(ckdata)='vdd/2' rise=9
.meas tran qdata8 find v(qdata) when v(ckdata)='vdd/2' rise=10
.meas tran qdata9 find v(qdata) when v(ckdata)='vdd/2' rise=11
.meas tran qdata10 find v(qdata) when v(ckdata)='vdd/2' rise=12
.meas tran qdata11 find v(qdata) when v(ckdata)='vdd/2' rise=13
.meas tran qdata12 find v(qdata) when v(ckdata)='vdd/2' rise=14
.meas tran qdata13 find v(qdata) when v(ckdata)='vdd/2' rise=15
.meas tran qdata14 find v(qdata) when v(ckdata)='vdd/2' rise=16
.meas tran qdata15 find v(qdata) when v(ckdata)='vdd/2' rise=17
.meas tran qerr0 find v(qerr) when v(ckerr)='vdd/2' rise=2
.meas tran qerr1 find v(qerr) when v(ckerr)='vdd/2' rise=3
.meas tran qerr2 find v(qerr) when v(ckerr)='vdd/2' rise=4
.meas tran qerr3 find v(qerr) when v(ckerr)='vdd/2' rise=5
.meas tran qerr4 find v(qerr) when v(ckerr)='vdd/2' rise=6
.meas tran qerr5 find v(qerr) when v(ckerr)='vdd/2' rise=7
.meas tran qerr6 find v(qerr) when v(ckerr)='vdd/2' rise=8
.meas tran qerr7 find v(qerr) when v(ckerr)='vdd/2' rise=9
.meas tran qerr8 find v(qerr) when v(ckerr)='vdd/2' rise=10
.meas tran qerr9 find v(qerr) when v(ckerr)='vdd/2' rise=11
.meas tran qerr10 find v(qerr) when v(ckerr)='vdd/2' rise=12
.meas tran qerr11 find v(qerr) when v(ckerr)='vdd/2' rise=13
.meas tran qerr12 find v(qerr) when v(ckerr)='vdd/2' rise=14
.meas tran qerr13 find v(qerr) when v(ckerr)='vdd/2' rise=15
.meas tran qerr14 find v(qerr) when v(ckerr)='vdd/2' rise=16
.meas tran qerr15 find v(qerr) when v(ckerr)='vdd/2' rise=17
.meas tran wrong_decisions param='(qdata0<vdd/2)+(qdata1>vdd/2)+(qdata2<vdd/2)+(qdata3>vdd/2)+(qdata4>vdd/2)+(qdata5<vdd/2)+(qdata6>vdd/2)+(qdata7<vdd/2)+(qdata8<vdd/2)+(qdata9>vdd/2)+(qdata10<vdd/2)+(qdata11>vdd/2)+(qdata12>vdd/2)+(qdata13<vdd/2)+(qdata14>vdd/2)+(qdata15<vdd/2)+(qerr0<vdd/2)+(qerr1>vdd/2)+(qerr2<vdd/2)+(qerr3>vdd/2)+(qerr4>vdd/2)+(qerr5<vdd/2)+(qerr6>vdd/2)+(qerr7<vdd/2)+(qerr8<vdd/2)+(qerr9>vdd/2)+(qerr10<vdd/2)+(qerr11>vdd/2)+(qerr12>vdd/2)+(qerr13<vdd/2)+(qerr14>vdd/2)+(qerr15<vdd/2)'
.meas tran data_plus5 param='qdata10>vdd/2'
.meas tran data_minus5 param='qdata11>vdd/2'
.meas tran err_plus160_plus5 param='qerr2>vdd/2'
.meas tran err_plus160_minus5 param='qerr3>vdd/2'
.meas tran err_minus280_plus5 param='qerr10>vdd/2'
.meas tran err_minus280_minus5 param='qerr11>vdd/2'

.meas tran tqdata10 trig v(ckdata) val='vdd/2' rise=11 targ v(qdata) val='vdd/2' td=1290p rise=1
.meas tran tqbdata10 trig v(ckdata) val='vdd/2' rise=11 targ v(qbdata) val='vdd/2' td=1290p fall=1
.meas tran tqdata11 trig v(ckdata) val='vdd/2' rise=12 targ v(qdata) val='vdd/2' td=1415p fall=1
.meas tran tqbdata11 trig v(ckdata) val='vdd/2' rise=12 targ v(qbdata) val='vdd/2' td=1415p rise=1
.meas tran tqdata14 trig v(ckdata) val='vdd/2' rise=15 targ v(qdata) val='vdd/2' td=1790p fall=1
.meas tran tqbdata14 trig v(ckdata) val='vdd/2' rise=15 targ v(qbdata) val='vdd/2' td=1790p rise=1
.meas tran tqdata15 trig v(ckdata) val='vdd/2' rise=16 targ v(qdata) val='vdd/2' td=1915p rise=1
.meas tran tqbdata15 trig v(ckdata) val='vdd/2' rise=16 targ v(qbdata) val='vdd/2' td=1915p fall=1
.meas tran tcq_5mv_ps param='1e12*max(max(max(max(max(max(max(tqdata10,tqbdata10),tqdata11),tqbdata11),tqdata14),tqbdata14),tqdata15),tqbdata15)'

.meas tran tqdata9 trig v(ckdata) val='vdd/2' rise=10 targ v(qdata) val='vdd/2' td=1165p fall=1
.meas tran tqbdata9 trig v(ckdata) val='vdd/2' rise=10 targ v(qbdata) val='vdd/2' td=1165p rise=1
.meas tran tqdata13 trig v(ckdata) val='vdd/2' rise=14 targ v(qdata) val='vdd/2' td=1665p rise=1
.meas tran tqbdata13 trig v(ckdata) val='vdd/2' rise=14 targ v(qbdata) val='vdd/2' td=1665p fall=1
.meas tran tcq_100mv_ps param='1e12*max(max(max(tqdata9,tqbdata9),tqdata13),tqbdata13)'

.meas tran tqerr10 trig v(ckerr) val='vdd/2' rise=11 targ v(qerr) val='vdd/2' td=1290p rise=1
.meas tran tqberr10 trig v(ckerr) val='vdd/2' rise=11 targ v(qberr) val='vdd/2' td=1290p fall=1
.meas tran tqerr11 trig v(ckerr) val='vdd/2' rise=12 targ v(qerr) val='vdd/2' td=1415p fall=1
.meas tran tqberr11 trig v(ckerr) val='vdd/2' rise=12 targ v(qberr) val='vdd/2' td=1415p rise=1
.meas tran tqerr14 trig v(ckerr) val='vdd/2' rise=15 targ v(qerr) val='vdd/2' td=1790p fall=1
.meas tran tqberr14 trig v(ckerr) val='vdd/2' rise=15 targ v(qberr) val='vdd/2' td=1790p rise=1
.meas tran tqerr15 trig v(ckerr) val='vdd/2' rise=16 targ v(qerr) val='vdd/2' td=1915p rise=1
.meas tran tqberr15 trig v(ckerr) val='vdd/2' rise=16 targ v(qberr) val='vdd/2' td=1915p fall=1
.meas tran tcq_err_5mv_ps param='1e12*max(max(max(max(max(max(max(tqerr10,tqberr10),tqerr11),tqberr11),tqerr14),tqberr14),tqerr15),tqberr15)'

* power while the data decision toggles
.meas tran idata avg i(vsupdata) from=1040p to=2040p
.meas tran power_uw param='-1e6*vdd*idata'

* clock pin charge and edges
.meas tran qclock integ i(vmckdata) from=1540p to=1602.5p
.meas tran cclk_ff param='1e15*qclock/vdd'
.meas tran clk_rise_ps trig v(ckdata) val='0.2*vdd' rise=13 targ v(ckdata) val='0.8*vdd' rise=13
.meas tran clk_fall_ps trig v(ckdata) val='0.8*vdd' fall=13 targ v(ckdata) val='0.2*vdd' fall=13
