* wrdata example for the reader tests
.param rscale=1 cscale=1
.subckt afe in out
r1 in outp {1k*rscale}
c1 outp 0 {10f*cscale}
r2 outp out {1k*rscale}
c2 out 0 {10f*cscale}
.ends afe
vctle a 0 pulse(0 0.7 10p 15p 15p 40p 100p)
xafe a outn afe
.tran 10p 40p
.control
set wr_singlescale
set wr_vecnames
run
wrdata wrdata_rc.txt v(a) v(xafe.outp) v(outn) i(vctle)
.endc
.end
