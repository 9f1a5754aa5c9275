vsupply vdd 0 {vdd}
vdeser vdd_deser 0 {vdd}

* clocks through a two-stage buffer
* Cslicer stands for the two slicers and the wire on each clock, which set
* 20-80% edges of about 12 ps. It sits ahead of the sense source, so the
* charge measured is the deserialiser's own.
.param tclock=20p
vck_source ck_source 0 pulse(0 {vdd} {tclock} 10p 10p 52.5p 125p)
vckb_source ckb_source 0 pulse({vdd} 0 {tclock} 10p 10p 52.5p 125p)
Nck1 ck_middle ck_source 0 0 nmos_lvt l=21n nfin=4
Nck2 ck_middle ck_source vdd vdd pmos_lvt l=21n nfin=4
Nck3 ck_drive ck_middle 0 0 nmos_lvt l=21n nfin=16
Nck4 ck_drive ck_middle vdd vdd pmos_lvt l=21n nfin=16
Cslicer1 ck_drive 0 {10f*cscale}
vck_sense ck_drive ck 0
Nckb1 ckb_middle ckb_source 0 0 nmos_lvt l=21n nfin=4
Nckb2 ckb_middle ckb_source vdd vdd pmos_lvt l=21n nfin=4
Nckb3 ckb_drive ckb_middle 0 0 nmos_lvt l=21n nfin=16
Nckb4 ckb_drive ckb_middle vdd vdd pmos_lvt l=21n nfin=16
Cslicer2 ckb_drive 0 {10f*cscale}
vckb_sense ckb_drive ckb 0
Cck1 ck_middle 0 {cwire*cscale}
Cck2 ckb_middle 0 {cwire*cscale}

* slicer outputs
* the sources change teven and todd after the start of each bit, which puts
* the driver outputs 40 ps after the clock edge that the slicer evaluates on
.param teven=72p todd=137p
vdeven deven_source 0 pwl(
+ 0 {vdd} 375p {vdd} 385p 0 500p 0 510p {vdd} 750p {vdd} 760p 0 875p 0 885p {vdd} 1125p {vdd} 1135p 0
+ 1375p 0 1385p {vdd} 1500p {vdd} 1510p 0 1750p 0 1760p {vdd} 1875p {vdd} 1885p 0 2000p 0 2010p {vdd}
+ 2125p {vdd} 2135p 0 2375p 0 2385p {vdd} 2500p {vdd} 2510p 0 3000p 0 3010p {vdd} 3125p {vdd} 3135p 0
+ 3375p 0 3385p {vdd} 3750p {vdd} 3760p 0 4000p 0 4010p {vdd} 4125p {vdd} 4135p 0 4250p 0 4260p {vdd}
+ 4500p {vdd} 4510p 0 4625p 0 4635p {vdd} 4750p {vdd} 4760p 0 5125p 0 5135p {vdd} 5250p {vdd} 5260p 0
+ 5625p 0 5635p {vdd} 5875p {vdd} 5885p 0 6125p 0 6135p {vdd} 6375p {vdd} 6385p 0 6500p 0 6510p {vdd}

+ 6625p {vdd} 6635p 0 6750p 0 6760p {vdd} 6875p {vdd} 6885p 0) td={teven}
vdodd dodd_source 0 pwl(
+ 0 {vdd} 750p {vdd} 760p 0 875p 0 885p {vdd} 1500p {vdd} 1510p 0 1750p 0 1760p {vdd}
+ 2250p {vdd} 2260p 0 2375p 0 2385p {vdd} 2500p {vdd} 2510p 0 2625p 0 2635p {vdd} 3000p {vdd} 3010p 0
+ 3500p 0 3510p {vdd} 3750p {vdd} 3760p 0 3875p 0 3885p {vdd} 4250p {vdd} 4260p 0 4375p 0 4385p {vdd}
+ 4500p {vdd} 4510p 0 4750p 0 4760p {vdd} 5000p {vdd} 5010p 0 5375p 0 5385p {vdd} 5500p {vdd} 5510p 0
+ 5625p 0 5635p {vdd} 5750p {vdd} 5760p 0 5875p 0 5885p {vdd} 6125p {vdd} 6135p 0 6750p 0 6760p {vdd}

+ 6875p {vdd} 6885p 0) td={todd}
veeven eeven_source 0 pwl(
+ 0 {vdd} 125p {vdd} 135p 0 250p 0 260p {vdd} 500p {vdd} 510p 0 625p 0 635p {vdd} 750p {vdd} 760p 0
+ 1125p 0 1135p {vdd} 1250p {vdd} 1260p 0 1625p 0 1635p {vdd} 1875p {vdd} 1885p 0 2125p 0 2135p {vdd}
+ 2375p {vdd} 2385p 0 2500p 0 2510p {vdd} 2625p {vdd} 2635p 0 2750p 0 2760p {vdd} 2875p {vdd} 2885p 0
+ 3000p 0 3010p {vdd} 3125p {vdd} 3135p 0 4000p 0 4010p {vdd} 4750p {vdd} 4760p 0 4875p 0 4885p {vdd}
+ 5500p {vdd} 5510p 0 5750p 0 5760p {vdd} 6250p {vdd} 6260p 0 6375p 0 6385p {vdd} 6500p {vdd} 6510p 0

+ 6625p 0 6635p {vdd}) td={teven}
veodd eodd_source 0 pwl(
+ 0 {vdd} 250p {vdd} 260p 0 375p 0 385p {vdd} 500p {vdd} 510p 0 750p 0 760p {vdd} 1000p {vdd} 1010p 0
+ 1375p 0 1385p {vdd} 1500p {vdd} 1510p 0 1625p 0 1635p {vdd} 1750p {vdd} 1760p 0 1875p 0 1885p {vdd}
+ 2125p {vdd} 2135p 0 2750p 0 2760p {vdd} 2875p {vdd} 2885p 0 3000p 0 3010p {vdd} 3500p {vdd} 3510p 0
+ 3875p 0 3885p {vdd} 4250p {vdd} 4260p 0 4375p 0 4385p {vdd} 4625p {vdd} 4635p 0 4750p 0 4760p {vdd}
+ 5000p {vdd} 5010p 0 5250p 0 5260p {vdd} 5375p {vdd} 5385p 0 5625p 0 5635p {vdd} 5750p {vdd} 5760p 0
+ 5875p 0 5885p {vdd} 6000p {vdd} 6010p 0 6250p 0 6260p {vdd} 6375p {vdd} 6385p 0 6875p 0 6885p {vdd}) td={todd}
Nde1 deven deven_source 0 0 nmos_lvt l=21n nfin=2
Nde2 deven deven_source vdd vdd pmos_lvt l=21n nfin=2
Ndo1 dodd dodd_source 0 0 nmos_lvt l=21n nfin=2
Ndo2 dodd dodd_source vdd vdd pmos_lvt l=21n nfin=2
Nee1 eeven eeven_source 0 0 nmos_lvt l=21n nfin=2
Nee2 eeven eeven_source vdd vdd pmos_lvt l=21n nfin=2
Neo1 eodd eodd_source 0 0 nmos_lvt l=21n nfin=2
Neo2 eodd eodd_source vdd vdd pmos_lvt l=21n nfin=2

* device under test and the logic's input load
xdut deven dodd eeven eodd ck ckb d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck2g vdd_deser 0 rx_deser
Cload0 d0 0 {1f*cscale}
Cload1 d1 0 {1f*cscale}
Cload2 d2 0 {1f*cscale}
Cload3 d3 0 {1f*cscale}
Cload4 d4 0 {1f*cscale}
Cload5 d5 0 {1f*cscale}
Cload6 d6 0 {1f*cscale}
Cload7 d7 0 {1f*cscale}
Cload8 e0 0 {1f*cscale}
Cload9 e1 0 {1f*cscale}
Cload10 e2 0 {1f*cscale}
Cload11 e3 0 {1f*cscale}
Cload12 e4 0 {1f*cscale}
Cload13 e5 0 {1f*cscale}
Cload14 e6 0 {1f*cscale}
Cload15 e7 0 {1f*cscale}
Cload16 ck2g 0 {10f*cscale}
