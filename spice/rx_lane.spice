* receiver slice: front end, clock path and deserialiser, one supply pin per energy group
.subckt rx_lane padp padn ip in qp qn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 si sq d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck2g en
+ vdd_term vdd_bias vdd_ctle vdd_slc vdd_pi vdd_ckb vdd_des vss
xafe padp padn ck ckb deven dodd eeven eodd vbn_pi vbn_pk vref en vdd_term vdd_bias vdd_ctle vdd_slc vss rx_afe
xclk ip in qp qn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 si sq vbn_pi ck ckb vdd_pi vdd_ckb vss rx_clk
xdes deven dodd eeven eodd ck ckb d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck2g vdd_des vss rx_deser

cw1 ck vss {cwire*cscale}
cw2 ckb vss {cwire*cscale}
cw3 deven vss {cwire*cscale}
cw4 dodd vss {cwire*cscale}
cw5 eeven vss {cwire*cscale}
cw6 eodd vss {cwire*cscale}
cw7 vbn_pi vss {cwire*cscale}
cw8 vbn_pk vss {cwire*cscale}
cw9 vref vss {cwire*cscale}
.ends rx_lane
