v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {res.sym} 0 -200 0 0 {name=R1 value="\{190*rscale\}" m=1
comment="0.18 V drop at 0.96 mA for 0.52 V output"}
T {0.18 V drop at 0.96 mA for 0.52 V output} -60 -155 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=outp}
C {res.sym} 300 -200 0 0 {name=R2 value="\{190*rscale\}" m=1
comment="0.18 V drop at 0.96 mA for 0.52 V output"}
T {0.18 V drop at 0.96 mA for 0.52 V output} 240 -155 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -170 0 0 {name=l4 sig_type=std_logic lab=outn}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=10 m=20
comment="5 uA per fin for gm/Id near 10"}
T {5 uA per fin for gm/Id near 10} -60 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 1 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=10 m=20
comment="5 uA per fin for gm/Id near 10"}
T {5 uA per fin for gm/Id near 10} 240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 0 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=sn}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 200 0 0 {name=N3 model=nmos_lvt l=21n nfin=9 m=6
comment="1 mA tail, mirrors vbn at 20 uA per fin"}
T {1 mA tail, mirrors vbn at 20 uA per fin} -60 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 200 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 300 200 0 0 {name=N4 model=nmos_lvt l=21n nfin=9 m=6
comment="1 mA tail, mirrors vbn at 20 uA per fin"}
T {1 mA tail, mirrors vbn at 20 uA per fin} 240 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l17 sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 200 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {res.sym} 600 0 0 0 {name=R3 value="\{275*rscale\}" m=1
comment="centres 8 GHz boost at 6.5 dB on slicer load"}
T {centres 8 GHz boost at 6.5 dB on slicer load} 540 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -30 0 0 {name=l21 sig_type=std_logic lab=sp}
C {lab_pin.sym} 600 30 0 0 {name=l22 sig_type=std_logic lab=sn}
C {capa.sym} 800 0 0 0 {name=C1 value="\{330f*cscale\}" m=1
comment="zero near 1.75 GHz"}
T {zero near 1.75 GHz} 740 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -30 0 0 {name=l23 sig_type=std_logic lab=sp}
C {lab_pin.sym} 800 30 0 0 {name=l24 sig_type=std_logic lab=sn}
C {capa.sym} 600 200 0 0 {name=C2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 170 0 0 {name=l25 sig_type=std_logic lab=sp}
C {lab_pin.sym} 600 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 800 200 0 0 {name=C3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 170 0 0 {name=l27 sig_type=std_logic lab=sn}
C {lab_pin.sym} 800 230 0 0 {name=l28 sig_type=std_logic lab=vss}
