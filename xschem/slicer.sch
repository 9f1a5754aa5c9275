v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=thp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=thn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -200 0 0 {name=p6 lab=q}
C {opin.sym} -400 -160 0 0 {name=p7 lab=qb}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=12 m=1
comment="small tail keeps the input pair near weak inversion for gain, fast enough at ss"}
T {small tail keeps the input pair near weak inversion for gain, fast enough at ss} -60 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=100 m=1
comment="100 fins for offset, at the 5 fF input budget"}
T {100 fins for offset, at the 5 fF input budget} 200 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=21n nfin=100 m=1
comment="same as N2"}
T {same as N2} 460 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=21n nfin=100 m=1
comment="same as N2 so the threshold has unit weight"}
T {same as N2 so the threshold has unit weight} 720 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=thn}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1040 0 0 0 {name=N5 model=nmos_lvt l=21n nfin=100 m=1
comment="same as N4"}
T {same as N4} 980 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=thp}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1300 0 0 0 {name=N6 model=nmos_lvt l=21n nfin=16 m=1
comment="latch, larger raises its offset share"}
T {latch, larger raises its offset share} 1240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=x}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 200 0 0 {name=N7 model=nmos_lvt l=21n nfin=16 m=1
comment="same as N6"}
T {same as N6} -60 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 260 200 0 0 {name=N8 model=pmos_lvt l=21n nfin=8 m=1
comment="latch pull-up, small offset share"}
T {latch pull-up, small offset share} 200 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 170 0 0 {name=l29 sig_type=std_logic lab=sn}
C {lab_pin.sym} 240 200 0 1 {name=l30 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 520 200 0 0 {name=N9 model=pmos_lvt l=21n nfin=8 m=1
comment="same as N8"}
T {same as N8} 460 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=rn}
C {lab_pin.sym} 500 200 0 1 {name=l34 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 780 200 0 0 {name=N10 model=pmos_lvt l=21n nfin=4 m=1
comment="resets sn within the low half period at ss"}
T {resets sn within the low half period at ss} 720 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 170 0 0 {name=l37 sig_type=std_logic lab=sn}
C {lab_pin.sym} 760 200 0 1 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1040 200 0 0 {name=N11 model=pmos_lvt l=21n nfin=4 m=1
comment="same as N10"}
T {same as N10} 980 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 170 0 0 {name=l41 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1020 200 0 1 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 230 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1300 200 0 0 {name=N12 model=pmos_lvt l=21n nfin=8 m=1
comment="x back to vdd at ss, 4 fins left memory"}
T {x back to vdd at ss, 4 fins left memory} 1240 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 170 0 0 {name=l45 sig_type=std_logic lab=x}
C {lab_pin.sym} 1280 200 0 1 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 230 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt l=21n nfin=8 m=1
comment="same as N12"}
T {same as N12} -60 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 400 0 1 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 260 400 0 0 {name=N14 model=pmos_lvt l=21n nfin=4 m=1
comment="sets q into the deserialiser latch in one stage"}
T {sets q into the deserialiser latch in one stage} 200 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 370 0 0 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 240 400 0 1 {name=l54 sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 430 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 520 400 0 0 {name=N15 model=pmos_lvt l=21n nfin=2 m=1
comment="holds q only"}
T {holds q only} 460 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 370 0 0 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 400 0 1 {name=l58 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 430 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 780 400 0 0 {name=N16 model=nmos_lvt l=21n nfin=4 m=1
comment="stacked pull-down, late input on top"}
T {stacked pull-down, late input on top} 720 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 370 0 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 760 400 0 1 {name=l62 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 430 0 0 {name=l63 sig_type=std_logic lab=setb}
C {lab_pin.sym} 800 400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1040 400 0 0 {name=N17 model=nmos_lvt l=21n nfin=4 m=1
comment="same as N16"}
T {same as N16} 980 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 370 0 0 {name=l65 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1020 400 0 1 {name=l66 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1300 400 0 0 {name=N18 model=pmos_lvt l=21n nfin=4 m=1
comment="same as N14"}
T {same as N14} 1240 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 370 0 0 {name=l69 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 400 0 1 {name=l70 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1320 430 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 0 600 0 0 {name=N19 model=pmos_lvt l=21n nfin=2 m=1
comment="same as N15"}
T {same as N15} -60 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 600 0 1 {name=l74 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 260 600 0 0 {name=N20 model=nmos_lvt l=21n nfin=4 m=1
comment="same as N16"}
T {same as N16} 200 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 570 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 240 600 0 1 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 630 0 0 {name=l79 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 280 600 0 0 {name=l80 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 520 600 0 0 {name=N21 model=nmos_lvt l=21n nfin=4 m=1
comment="same as N16"}
T {same as N16} 460 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 570 0 0 {name=l81 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 500 600 0 1 {name=l82 sig_type=std_logic lab=rn}
C {lab_pin.sym} 540 630 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 0 1000 0 0 {name=C1 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 0 970 0 1 {name=l85 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 1030 0 1 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 160 1000 0 0 {name=C2 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 160 970 0 1 {name=l87 sig_type=std_logic lab=x}
C {lab_pin.sym} 160 1030 0 1 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 320 1000 0 0 {name=C3 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 320 970 0 1 {name=l89 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 1030 0 1 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 480 1000 0 0 {name=C4 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 480 970 0 1 {name=l91 sig_type=std_logic lab=sn}
C {lab_pin.sym} 480 1030 0 1 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 640 1000 0 0 {name=C5 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 640 970 0 1 {name=l93 sig_type=std_logic lab=rn}
C {lab_pin.sym} 640 1030 0 1 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 800 1000 0 0 {name=C6 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 800 970 0 1 {name=l95 sig_type=std_logic lab=setb}
C {lab_pin.sym} 800 1030 0 1 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 960 1000 0 0 {name=C7 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 960 970 0 1 {name=l97 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 960 1030 0 1 {name=l98 sig_type=std_logic lab=vss}
