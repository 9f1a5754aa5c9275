* analog front end: termination, bias, ctle, the four slicers and the training path
.subckt rx_afe padp padn ck ckb deven dodd eeven eodd vbn_pi vbn_pk vref en
+ pk_en pk_rst pk_pol pk_rng0 pk_rng1 pk_ref pk_dbl pk_refck ck1g pk_q
+ rd0 rd1 rd2 rd3 rd4 rd5 th0 th1 th2 th3 th4 th5 rf0 rf1 rf2 rf3
+ vdd_term vdd_bias vdd_ctle vdd_slc vdd_pk vss
xterm padp padn vdd_term vss rx_term
xbias vbn_ctle vbn_pi vbn_pk vref en vdd_bias vss bias
xctle padp padn outp outn vbn_ctle vdd_ctle vss ctle

* data threshold at the ctle output common mode
rmidp outp mid {20k*rscale}
rmidn outn mid {20k*rscale}
cmid mid vss {100f*cscale}

* data slicers on mid, error slicers on the ladder's threshold tap
xsde outp outn mid mid ck deven devenb vdd_slc vss slicer
xsdo outp outn mid mid ckb dodd doddb vdd_slc vss slicer
xsee outp outn thp thn ck eeven eevenb vdd_slc vss slicer
xseo outp outn thp thn ckb eodd eoddb vdd_slc vss slicer

* training path
xpk outp outn pk_ref pk_dbl pk_pol pk_rng0 pk_rng1 pk_rst pk_en vbn_pk ck ckb pk_refck rfp rfn rfm holdp holdn vdd_pk vss pkdet
xcmp holdp holdn rdp rdn ck1g pk_q pk_qb vdd_pk vss cmp
xlad rd0 rd1 rd2 rd3 rd4 rd5 th0 th1 th2 th3 th4 th5 rf0 rf1 rf2 rf3 vref rdp rdn thp thn rfp rfn rfm mid vdd_pk vss ladder

cw1 outp vss {cwire*cscale}
cw2 outn vss {cwire*cscale}
cw3 mid vss {cwire*cscale}
cw4 vbn_ctle vss {cwire*cscale}
cw5 devenb vss {cwire*cscale}
cw6 doddb vss {cwire*cscale}
cw7 eevenb vss {cwire*cscale}
cw8 eoddb vss {cwire*cscale}
cw9 thp vss {cwire*cscale}
cw10 thn vss {cwire*cscale}
cw11 holdp vss {cwire*cscale}
cw12 holdn vss {cwire*cscale}
cw13 rdp vss {cwire*cscale}
cw14 rdn vss {cwire*cscale}
cw15 pk_qb vss {cwire*cscale}
cw16 rfp vss {cwire*cscale}
cw17 rfn vss {cwire*cscale}
cw18 rfm vss {cwire*cscale}
.ends rx_afe
