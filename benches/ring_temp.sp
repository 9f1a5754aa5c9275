* eleven-stage ring oscillator, each stage loaded by the next
.subckt ringinv a y vdd vss
N1 y a vss vss nmos_lvt l=21n nfin=2
N2 y a vdd vdd pmos_lvt l=21n nfin=2
C1 y vss {cwire*cscale}
.ends ringinv

x1 n1 n2 vdd 0 ringinv
x2 n2 n3 vdd 0 ringinv
x3 n3 n4 vdd 0 ringinv
x4 n4 n5 vdd 0 ringinv
x5 n5 n6 vdd 0 ringinv
x6 n6 n7 vdd 0 ringinv
x7 n7 n8 vdd 0 ringinv
x8 n8 n9 vdd 0 ringinv
x9 n9 n10 vdd 0 ringinv
x10 n10 n11 vdd 0 ringinv
x11 n11 n1 vdd 0 ringinv
vdd vdd 0 {vdd}
.ic v(n1)=0 v(n2)={vdd} v(n3)=0 v(n4)={vdd} v(n5)=0 v(n6)={vdd}
.tran 0.2p 600p uic
.meas tran period_ps trig v(n1) val={vdd/2} rise=3 targ v(n1) val={vdd/2} rise=5
.end
