* slicer at 8 GHz behind the ctle's output resistance: clock-to-q, power and kickback
.param cm=0.51

* supplies
vdd vdd 0 {vdd}
vslc vslc 0 {vdd}

* clock chain
vclk ckin 0 pwl(0 0 85p 0 95p {vdd} 152.5p {vdd} 162.5p 0 210p 0) r=85p
Nck1n ckb ckin 0 0 nmos_lvt l=21n nfin=2 asej='2*2.145e-16' adej='2*2.145e-16' psej='2*79n' pdej='2*79n'
Nck1p ckb ckin vdd vdd pmos_lvt l=21n nfin=3 asej='3*2.145e-16' adej='3*2.145e-16' psej='3*79n' pdej='3*79n'
Nck2n ck ckb 0 0 nmos_lvt l=21n nfin=4 asej='4*2.145e-16' adej='4*2.145e-16' psej='4*79n' pdej='4*79n'
Nck2p ck ckb vdd vdd pmos_lvt l=21n nfin=6 asej='6*2.145e-16' adej='6*2.145e-16' psej='6*79n' pdej='6*79n'
cckb ckb 0 {cwire*cscale}
cck ck 0 {cwire*cscale}

* symbols of +-100 and +-5 mV, changed at each falling clock edge
vsrcp srcp 0 pwl(0 {cm+0.05} 162.5p {cm+0.05} 167.5p {cm-0.05} 287.5p {cm-0.05} 292.5p {cm+0.05}
+ 412.5p {cm+0.05} 417.5p {cm-0.05} 537.5p {cm-0.05} 542.5p {cm+0.0025} 662.5p {cm+0.0025} 667.5p
+ {cm-0.0025} 787.5p {cm-0.0025} 792.5p {cm+0.0025} 912.5p {cm+0.0025} 917.5p {cm-0.0025} 1037.5p
+ {cm-0.0025} 1042.5p {cm+0.0025} 1162.5p {cm+0.0025} 1167.5p {cm-0.0025} 1287.5p {cm-0.0025} 1292.5p
+ {cm+0.0025} 1412.5p {cm+0.0025} 1417.5p {cm-0.0025} 1537.5p {cm-0.0025} 1542.5p {cm-0.05} 1662.5p
+ {cm-0.05} 1667.5p {cm+0.05} 1787.5p {cm+0.05} 1792.5p {cm-0.05} 1912.5p {cm-0.05} 1917.5p
+ {cm+0.05})
vsrcn srcn 0 pwl(0 {cm-0.05} 162.5p {cm-0.05} 167.5p {cm+0.05} 287.5p {cm+0.05} 292.5p {cm-0.05}
+ 412.5p {cm-0.05} 417.5p {cm+0.05} 537.5p {cm+0.05} 542.5p {cm-0.0025} 662.5p {cm-0.0025} 667.5p
+ {cm+0.0025} 787.5p {cm+0.0025} 792.5p {cm-0.0025} 912.5p {cm-0.0025} 917.5p {cm+0.0025} 1037.5p
+ {cm+0.0025} 1042.5p {cm-0.0025} 1162.5p {cm-0.0025} 1167.5p {cm+0.0025} 1287.5p {cm+0.0025} 1292.5p
+ {cm-0.0025} 1412.5p {cm-0.0025} 1417.5p {cm+0.0025} 1537.5p {cm+0.0025} 1542.5p {cm+0.05} 1662.5p
+ {cm+0.05} 1667.5p {cm-0.05} 1787.5p {cm-0.05} 1792.5p {cm+0.05} 1912.5p {cm+0.05} 1917.5p
+ {cm-0.05})

* ctle output resistance and the data threshold sensed from it
rsrcp srcp inp {190*rscale}
rsrcn srcn inn {190*rscale}
rmidp inp mid {20k*rscale}
rmidn inn mid {20k*rscale}
cmid mid 0 {100f*cscale}
xdut inp inn mid mid ck q qb vslc 0 slicer

* deserialiser latch inputs
xload1 q ck ckb l1 vdd 0 latch
xload2 q ckb ck l2 vdd 0 latch
cq q 0 {cwire*cscale}
cqb qb 0 {cwire*cscale}

.ic v(q)=0 v(qb)={vdd}
.tran 1p 2100p

* clock-to-q
.meas tran tq5 trig v(ck) val='vdd/2' rise=6 targ v(q) val='vdd/2' td=705p fall=1
.meas tran tq6 trig v(ck) val='vdd/2' rise=7 targ v(q) val='vdd/2' td=830p rise=1
.meas tran tq7 trig v(ck) val='vdd/2' rise=8 targ v(q) val='vdd/2' td=955p fall=1
.meas tran tq8 trig v(ck) val='vdd/2' rise=9 targ v(q) val='vdd/2' td=1080p rise=1
.meas tran tq9 trig v(ck) val='vdd/2' rise=10 targ v(q) val='vdd/2' td=1205p fall=1
.meas tran tq10 trig v(ck) val='vdd/2' rise=11 targ v(q) val='vdd/2' td=1330p rise=1
.meas tran tq11 trig v(ck) val='vdd/2' rise=12 targ v(q) val='vdd/2' td=1455p fall=1
.meas tran tq1 trig v(ck) val='vdd/2' rise=2 targ v(q) val='vdd/2' td=205p fall=1
.meas tran tq2 trig v(ck) val='vdd/2' rise=3 targ v(q) val='vdd/2' td=330p rise=1
.meas tran tq3 trig v(ck) val='vdd/2' rise=4 targ v(q) val='vdd/2' td=455p fall=1
.meas tran tq13 trig v(ck) val='vdd/2' rise=14 targ v(q) val='vdd/2' td=1705p rise=1
.meas tran tq14 trig v(ck) val='vdd/2' rise=15 targ v(q) val='vdd/2' td=1830p fall=1
.meas tran tq15 trig v(ck) val='vdd/2' rise=16 targ v(q) val='vdd/2' td=1955p rise=1
.meas tran tcq_5mv_ps param='1e12*max(max(max(max(max(max(tq5,tq6),tq7),tq8),tq9),tq10),tq11)'
.meas tran tcq_100mv_ps param='1e12*max(max(max(max(max(tq1,tq2),tq3),tq13),tq14),tq15)'

* power over the whole pattern
.meas tran islc avg i(vslc) from=100p to=2095p
.meas tran power_uw param='-1e6*vdd*islc'

* kickback: input differential minus the source's while the slicer evaluates, small symbols
.meas tran kp5 max par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=720p to=780p
.meas tran kn5 min par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=720p to=780p
.meas tran kc5 max par('abs((v(inp)+v(inn))/2-cm)') from=720p to=780p
.meas tran kp6 max par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=845p to=905p
.meas tran kn6 min par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=845p to=905p
.meas tran kc6 max par('abs((v(inp)+v(inn))/2-cm)') from=845p to=905p
.meas tran kp7 max par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=970p to=1030p
.meas tran kn7 min par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=970p to=1030p
.meas tran kc7 max par('abs((v(inp)+v(inn))/2-cm)') from=970p to=1030p
.meas tran kp8 max par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=1095p to=1155p
.meas tran kn8 min par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=1095p to=1155p
.meas tran kc8 max par('abs((v(inp)+v(inn))/2-cm)') from=1095p to=1155p
.meas tran kp9 max par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=1220p to=1280p
.meas tran kn9 min par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=1220p to=1280p
.meas tran kc9 max par('abs((v(inp)+v(inn))/2-cm)') from=1220p to=1280p
.meas tran kp10 max par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=1345p to=1405p
.meas tran kn10 min par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=1345p to=1405p
.meas tran kc10 max par('abs((v(inp)+v(inn))/2-cm)') from=1345p to=1405p
.meas tran kp11 max par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=1470p to=1530p
.meas tran kn11 min par('(v(inp)-v(inn))-(v(srcp)-v(srcn))') from=1470p to=1530p
.meas tran kc11 max par('abs((v(inp)+v(inn))/2-cm)') from=1470p to=1530p
.meas tran kick_mv param='1e3*max(max(max(max(max(max(max(kp5,-kn5),max(kp6,-kn6)),max(kp7,-kn7)),max(kp8,-kn8)),max(kp9,-kn9)),max(kp10,-kn10)),max(kp11,-kn11))'
.meas tran kick_cm_mv param='1e3*max(max(max(max(max(max(kc5,kc6),kc7),kc8),kc9),kc10),kc11)'
.end
