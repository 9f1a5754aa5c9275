* deserialiser words for each start state of the two dividers
.include deser_stimulus.sp
.include ../spice/rx_deser.spice

* start4 and start2 are the starting levels of c4 and c2. The clocks start
* with ck low, so the 4 GHz divider's slave is transparent at time zero, and
* the 2 GHz divider's slave is transparent only when c4 starts low.
.param start4=0 start2=0
.ic v(xdut.xdivide4.m)={start4*vdd} v(xdut.xdivide4.s)={(1-start4)*vdd}
.ic v(xdut.xdivide2.s)={(1-start2)*vdd} v(xdut.xdivide2.m)={start4 ? (1-start2)*vdd : start2*vdd}

.tran 0.5p 4n 0 1p

.control
set wr_vecnames
set wr_singlescale
alterparam start4=0
alterparam start2=0
reset
run
wrdata deser_start_00.txt v(vdd_deser) v(ck) v(deven) v(dodd) v(eeven) v(eodd) v(ck2g) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)

alterparam start4=1
alterparam start2=0
reset
run
wrdata deser_start_10.txt v(vdd_deser) v(ck) v(deven) v(dodd) v(eeven) v(eodd) v(ck2g) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)

alterparam start4=0
alterparam start2=1
reset
run
wrdata deser_start_01.txt v(vdd_deser) v(ck) v(deven) v(dodd) v(eeven) v(eodd) v(ck2g) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)

alterparam start4=1
alterparam start2=1
reset
run
wrdata deser_start_11.txt v(vdd_deser) v(ck) v(deven) v(dodd) v(eeven) v(eodd) v(ck2g) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)
.endc

.end
