* deserialiser words, supply power and clock load from the operating point start
.include deser_stimulus.sp
.include ../spice/rx_deser.spice

.tran 0.5p 7n 0 1p

.control
set wr_vecnames
set wr_singlescale
run

* supply power over eight words
meas tran deser_current avg i(vdeser) from=2n to=6n
meas tran deser_supply avg v(vdd_deser) from=2n to=6n
let power_uw = -deser_current*deser_supply*1e6
print power_uw

* clock input capacitance from the charge of one rising edge
meas tran ck_charge integ i(vck_sense) from=3000p to=3080p
meas tran ckb_charge integ i(vckb_sense) from=3062p to=3142p
let ck_load_ff = ck_charge/deser_supply*1e15
let ckb_load_ff = ckb_charge/deser_supply*1e15
print ck_load_ff ckb_load_ff

wrdata deser_words.txt v(vdd_deser) v(ck) v(deven) v(dodd) v(eeven) v(eodd) v(ck2g) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)
.endc

.end
