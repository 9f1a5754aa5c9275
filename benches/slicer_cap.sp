* slicer input capacitance per side, with the clock running and with it held
.param cm=0.5 step=0.02 ramp=500p

vdd vdd 0 {vdd}
vlow clklow 0 0
vhigh clkhigh 0 pwl(0 0 50p 0 60p {vdd})
vplus plus 0 {cm+0.05}
vminus minus 0 {cm-0.05}
vmid mid 0 {cm}

* clock chain
vclk ckin 0 pwl(0 0 40p 0 50p {vdd} 102.5p {vdd} 112.5p 0 165p 0) r=40p
Nck1n ckb ckin 0 0 nmos_lvt l=21n nfin=2
Nck1p ckb ckin vdd vdd pmos_lvt l=21n nfin=3
Nck2n ck ckb 0 0 nmos_lvt l=21n nfin=4
Nck2p ck ckb vdd vdd pmos_lvt l=21n nfin=6
cckb ckb 0 {cwire*cscale}
cck ck 0 {cwire*cscale}

* ramp on the pin under test and a reference without it
vrrun srcrun 0 pwl(0 {cm+0.05} 400p {cm+0.05} {400p+ramp} {cm+0.05+step})
rrun srcrun inrun {300*rscale}
xrun inrun minus mid mid ck qrun qbrun vdd 0 slicer
vrref srcref 0 {cm+0.05}
rref srcref inref {300*rscale}
xref inref minus mid mid ck qref qbref vdd 0 slicer

* clock held low and held high
vrpre srcpre 0 pwl(0 {cm+0.05} 400p {cm+0.05} {400p+ramp} {cm+0.05+step})
rpre srcpre inpre {300*rscale}
xpre inpre minus mid mid clklow qpre qbpre vdd 0 slicer
vreval srceval 0 pwl(0 {cm+0.05} 400p {cm+0.05} {400p+ramp} {cm+0.05+step})
reval srceval ineval {300*rscale}
xeval ineval minus mid mid clkhigh qeval qbeval vdd 0 slicer

* charge drawn beyond the reference
* these two elements only integrate a measured current, so they are not scaled by the corner
bcharge 0 charge i='i(vrref)-i(vrrun)'
ccharge charge 0 1f
rcharge charge 0 1e12

.tran 0.5p 1450p

.meas tran ipre avg i(vrpre) from=450p to=850p
.meas tran ieval avg i(vreval) from=450p to=850p
.meas tran charge_avg avg v(charge) from=1300p to=1425p
.meas tran cin_ff param='1e15*1f*charge_avg/step'
.meas tran cin_precharge_ff param='-1e15*ipre*ramp/step'
.meas tran cin_evaluate_ff param='-1e15*ieval*ramp/step'
