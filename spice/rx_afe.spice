* analog front end: termination, bias, ctle and the four slicers
.subckt rx_afe padp padn ck ckb deven dodd eeven eodd vbn_pi vbn_pk vref en vdd_term vdd_bias vdd_ctle vdd_slc vss
xterm padp padn vdd_term vss rx_term
xbias vbn_ctle vbn_pi vbn_pk vref en vdd_bias vss bias
xctle padp padn outp outn vbn_ctle vdd_ctle vss ctle

* data threshold at the ctle output common mode
rmidp outp mid {20k*rscale}
rmidn outn mid {20k*rscale}
cmid mid vss {100f*cscale}

* data slicers, then error slicers until the ladder drives their threshold
xsde outp outn mid mid ck deven devenb vdd_slc vss slicer
xsdo outp outn mid mid ckb dodd doddb vdd_slc vss slicer
xsee outp outn mid mid ck eeven eevenb vdd_slc vss slicer
xseo outp outn mid mid ckb eodd eoddb vdd_slc vss slicer

cw1 outp vss {cwire*cscale}
cw2 outn vss {cwire*cscale}
cw3 mid vss {cwire*cscale}
cw4 vbn_ctle vss {cwire*cscale}
cw5 devenb vss {cwire*cscale}
cw6 doddb vss {cwire*cscale}
cw7 eevenb vss {cwire*cscale}
cw8 eoddb vss {cwire*cscale}
.ends rx_afe
