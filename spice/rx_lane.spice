* receiver slice: front end, clock path and deserialiser, one supply pin per energy group
.subckt rx_lane padp padn ip in qp qn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 si sq
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck2g en
+ pk_en pk_rst pk_pol pk_rng0 pk_rng1 pk_ref pk_dbl pk_refck ck1g pk_q
+ rd0 rd1 rd2 rd3 rd4 rd5 th0 th1 th2 th3 th4 th5 rf0 rf1 rf2 rf3
+ vdd_term vdd_bias vdd_ctle vdd_slc vdd_pk vdd_pi vdd_ckb vdd_des vss
xafe padp padn ck ckb deven dodd eeven eodd vbn_pi vbn_pk vref en
+ pk_en pk_rst pk_pol pk_rng0 pk_rng1 pk_ref pk_dbl pk_refck ck1g pk_q
+ rd0 rd1 rd2 rd3 rd4 rd5 th0 th1 th2 th3 th4 th5 rf0 rf1 rf2 rf3
+ vdd_term vdd_bias vdd_ctle vdd_slc vdd_pk vss rx_afe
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
