* interpolator and clock buffer, with separate supplies for the two energy groups
.subckt rx_clk ip in qp qn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 si sq vbn ck ckb
+ vdd_pi vdd_ckb vss
xpi ip in qp qn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 si sq cmlp cmln vbn vdd_pi vss pi
xbuf cmlp cmln ck ckb vdd_ckb vss clkbuf

* wire between the cells
c1 cmlp vss {cwire*cscale}
c2 cmln vss {cwire*cscale}
.ends rx_clk
