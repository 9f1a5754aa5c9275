.subckt rx_deser deven dodd eeven eodd ck ckb d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck2g vdd vss

* odd streams retimed to the rising edge of ck
xretime_data dodd ck ckb do vdd vss latch
xretime_error eodd ck ckb eo vdd vss latch

* clock dividers
* both toggle on the falling edge of their input, so every sampling edge sits
* mid-bit for streams that change after the rising edge
xdivide4 ckb ck c4 c4b c4lead vdd vss div2
xdivide2 c4b c4 c2 c2b c2lead vdd vss div2

* first 1:2 at 4 GHz
xdata_even_am deven c4b c4 de_am vdd vss latch
xdata_even_a de_am c4 c4b de_a vdd vss latch
xdata_even_b deven c4 c4b de_b vdd vss latch
xdata_odd_am do c4b c4 do_am vdd vss latch
xdata_odd_a do_am c4 c4b do_a vdd vss latch
xdata_odd_b do c4 c4b do_b vdd vss latch
xerror_even_am eeven c4b c4 ee_am vdd vss latch
xerror_even_a ee_am c4 c4b ee_a vdd vss latch
xerror_even_b eeven c4 c4b ee_b vdd vss latch
xerror_odd_am eo c4b c4 eo_am vdd vss latch
xerror_odd_a eo_am c4 c4b eo_a vdd vss latch
xerror_odd_b eo c4 c4b eo_b vdd vss latch

* second 1:2 at 2 GHz, data
xd0_master do_a c2b c2 do_am2 vdd vss latch
xd0 do_am2 c2 c2b d0 vdd vss latch
xd1_master de_a c2b c2 de_am2 vdd vss latch
xd1 de_am2 c2 c2b d1 vdd vss latch
xd2_master do_b c2b c2 do_bm2 vdd vss latch
xd2 do_bm2 c2 c2b d2 vdd vss latch
xd3_master de_b c2b c2 de_bm2 vdd vss latch
xd3 de_bm2 c2 c2b d3 vdd vss latch
xd4 do_a c2 c2b d4 vdd vss latch
xd5 de_a c2 c2b d5 vdd vss latch
xd6 do_b c2 c2b d6 vdd vss latch
xd7 de_b c2 c2b d7 vdd vss latch

* second 1:2 at 2 GHz, error
xe0_master eo_a c2b c2 eo_am2 vdd vss latch
xe0 eo_am2 c2 c2b e0 vdd vss latch
xe1_master ee_a c2b c2 ee_am2 vdd vss latch
xe1 ee_am2 c2 c2b e1 vdd vss latch
xe2_master eo_b c2b c2 eo_bm2 vdd vss latch
xe2 eo_bm2 c2 c2b e2 vdd vss latch
xe3_master ee_b c2b c2 ee_bm2 vdd vss latch
xe3 ee_bm2 c2 c2b e3 vdd vss latch
xe4 eo_a c2 c2b e4 vdd vss latch
xe5 ee_a c2 c2b e5 vdd vss latch
xe6 eo_b c2 c2b e6 vdd vss latch
xe7 ee_b c2 c2b e7 vdd vss latch

* word clock
* taken from the 2 GHz divider's master, which leads c2 by 125 ps, so the
* rising edge of ck2g falls in the middle of the window where all 16 bits hold
xword_clock c2lead ck2g vdd vss deser_inv

* wire load
C1 do vss {cwire*cscale}
C2 eo vss {cwire*cscale}
C3 c4 vss {cwire*cscale}
C4 c4b vss {cwire*cscale}
C5 c4lead vss {cwire*cscale}
C6 c2 vss {cwire*cscale}
C7 c2b vss {cwire*cscale}
C8 c2lead vss {cwire*cscale}
C9 de_am vss {cwire*cscale}
C10 de_a vss {cwire*cscale}
C11 de_b vss {cwire*cscale}
C12 do_am vss {cwire*cscale}
C13 do_a vss {cwire*cscale}
C14 do_b vss {cwire*cscale}
C15 ee_am vss {cwire*cscale}
C16 ee_a vss {cwire*cscale}
C17 ee_b vss {cwire*cscale}
C18 eo_am vss {cwire*cscale}
C19 eo_a vss {cwire*cscale}
C20 eo_b vss {cwire*cscale}
C21 do_am2 vss {cwire*cscale}
C22 de_am2 vss {cwire*cscale}
C23 do_bm2 vss {cwire*cscale}
C24 de_bm2 vss {cwire*cscale}
C25 eo_am2 vss {cwire*cscale}
C26 ee_am2 vss {cwire*cscale}
C27 eo_bm2 vss {cwire*cscale}
C28 ee_bm2 vss {cwire*cscale}
C29 d0 vss {cwire*cscale}
C30 d1 vss {cwire*cscale}
C31 d2 vss {cwire*cscale}
C32 d3 vss {cwire*cscale}
C33 d4 vss {cwire*cscale}
C34 d5 vss {cwire*cscale}
C35 d6 vss {cwire*cscale}
C36 d7 vss {cwire*cscale}
C37 e0 vss {cwire*cscale}
C38 e1 vss {cwire*cscale}
C39 e2 vss {cwire*cscale}
C40 e3 vss {cwire*cscale}
C41 e4 vss {cwire*cscale}
C42 e5 vss {cwire*cscale}
C43 e6 vss {cwire*cscale}
C44 e7 vss {cwire*cscale}
C45 ck2g vss {cwire*cscale}

.ends rx_deser
