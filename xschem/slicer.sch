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
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=160 m=1
comment="160 fins, since the preamplifier pairs set the offset"}
T {160 fins, since the preamplifier pairs set the offset} -60 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ptaila}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=160 m=1
comment="same as N1"}
T {same as N1} 200 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=ap}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=ptailb}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=21n nfin=160 m=1
comment="pair B, thn against inn, same as N1 for unit weight"}
T {pair B, thn against inn, same as N1 for unit weight} 460 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=an}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=thn}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=ptailb}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=21n nfin=160 m=1
comment="pair A, thp against inp, same as N1 for unit weight"}
T {pair A, thp against inp, same as N1 for unit weight} 720 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=ap}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=thp}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=ptaila}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1040 0 0 0 {name=N5 model=nmos_lvt l=21n nfin=32 m=1
comment="32 fins, wider kicks the preamplifier into the next decision"}
T {32 fins, wider kicks the preamplifier into the next decision} 980 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1300 0 0 0 {name=N6 model=nmos_lvt l=21n nfin=96 m=1
comment="96 fins hold the StrongARM share near 2 mV at ss"}
T {96 fins hold the StrongARM share near 2 mV at ss} 1240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 200 0 0 {name=N7 model=nmos_lvt l=21n nfin=96 m=1
comment="same as N6"}
T {same as N6} -60 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 260 200 0 0 {name=N8 model=nmos_lvt l=21n nfin=16 m=1
comment="latch, wider slows regeneration at ss"}
T {latch, wider slows regeneration at ss} 200 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 170 0 0 {name=l29 sig_type=std_logic lab=sn}
C {lab_pin.sym} 240 200 0 1 {name=l30 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 230 0 0 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 520 200 0 0 {name=N9 model=nmos_lvt l=21n nfin=16 m=1
comment="same as N8"}
T {same as N8} 460 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=rn}
C {lab_pin.sym} 500 200 0 1 {name=l34 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 780 200 0 0 {name=N10 model=pmos_lvt l=21n nfin=8 m=1
comment="latch pull-up, small offset share"}
T {latch pull-up, small offset share} 720 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 170 0 0 {name=l37 sig_type=std_logic lab=sn}
C {lab_pin.sym} 760 200 0 1 {name=l38 sig_type=std_logic lab=rn}
C {lab_pin.sym} 800 230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1040 200 0 0 {name=N11 model=pmos_lvt l=21n nfin=8 m=1
comment="same as N10"}
T {same as N10} 980 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 170 0 0 {name=l41 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1020 200 0 1 {name=l42 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 230 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1300 200 0 0 {name=N12 model=pmos_lvt l=21n nfin=6 m=1
comment="resets sn within the low half period at ss"}
T {resets sn within the low half period at ss} 1240 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 170 0 0 {name=l45 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1280 200 0 1 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 230 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt l=21n nfin=6 m=1
comment="same as N12"}
T {same as N12} -60 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 400 0 1 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 260 400 0 0 {name=N14 model=pmos_lvt l=21n nfin=24 m=1
comment="x back to vdd at ss through the 96-fin inputs"}
T {x back to vdd at ss through the 96-fin inputs} 200 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 370 0 0 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 400 0 1 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 430 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 520 400 0 0 {name=N15 model=pmos_lvt l=21n nfin=24 m=1
comment="same as N14"}
T {same as N14} 460 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 370 0 0 {name=l57 sig_type=std_logic lab=y}
C {lab_pin.sym} 500 400 0 1 {name=l58 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 430 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 780 400 0 0 {name=N16 model=pmos_lvt l=21n nfin=4 m=1
comment="sets q into the deserialiser latch in one stage"}
T {sets q into the deserialiser latch in one stage} 720 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 370 0 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 760 400 0 1 {name=l62 sig_type=std_logic lab=sn}
C {lab_pin.sym} 800 430 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1040 400 0 0 {name=N17 model=pmos_lvt l=21n nfin=2 m=1
comment="holds q only"}
T {holds q only} 980 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 370 0 0 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 400 0 1 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 430 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1300 400 0 0 {name=N18 model=nmos_lvt l=21n nfin=4 m=1
comment="stacked pull-down, late input on top"}
T {stacked pull-down, late input on top} 1240 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 370 0 0 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 400 0 1 {name=l70 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 430 0 0 {name=l71 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1320 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 600 0 0 {name=N19 model=nmos_lvt l=21n nfin=4 m=1
comment="same as N18"}
T {same as N18} -60 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=setb}
C {lab_pin.sym} -20 600 0 1 {name=l74 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 260 600 0 0 {name=N20 model=pmos_lvt l=21n nfin=4 m=1
comment="same as N16"}
T {same as N16} 200 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 570 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 240 600 0 1 {name=l78 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 630 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 520 600 0 0 {name=N21 model=pmos_lvt l=21n nfin=2 m=1
comment="same as N17"}
T {same as N17} 460 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 570 0 0 {name=l81 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 600 0 1 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 630 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 780 600 0 0 {name=N22 model=nmos_lvt l=21n nfin=4 m=1
comment="same as N18"}
T {same as N18} 720 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 570 0 0 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 760 600 0 1 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 630 0 0 {name=l87 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 800 600 0 0 {name=l88 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1040 600 0 0 {name=N23 model=nmos_lvt l=21n nfin=4 m=1
comment="same as N18"}
T {same as N18} 980 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 570 0 0 {name=l89 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1020 600 0 1 {name=l90 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1060 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l92 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1300 600 0 0 {name=N24 model=nmos_lvt l=21n nfin=4 m=1
comment="bias diode, 20 uA at tt"}
T {bias diode, 20 uA at tt} 1240 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 570 0 0 {name=l93 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1280 600 0 1 {name=l94 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1320 630 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l96 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 800 0 0 {name=N25 model=nmos_lvt l=21n nfin=32 m=1
comment="8 times N24, so the tail current ignores the threshold"}
T {8 times N24, so the tail current ignores the threshold} -60 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=ptaila}
C {lab_pin.sym} -20 800 0 1 {name=l98 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 260 800 0 0 {name=N26 model=nmos_lvt l=21n nfin=32 m=1
comment="same as N25"}
T {same as N25} 200 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 770 0 0 {name=l101 sig_type=std_logic lab=ptailb}
C {lab_pin.sym} 240 800 0 1 {name=l102 sig_type=std_logic lab=vb}
C {lab_pin.sym} 280 830 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l104 sig_type=std_logic lab=vss}
C {res.sym} 0 900 0 0 {name=R1 value="\{1100*rscale\}" m=1
comment="0.15 V drop keeps pair A saturated at the top threshold code at ss"}
T {0.15 V drop keeps pair A saturated at the top threshold code at ss} -60 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 870 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 930 0 1 {name=l106 sig_type=std_logic lab=an}
C {res.sym} 260 900 0 0 {name=R2 value="\{1100*rscale\}" m=1
comment="same as R1"}
T {same as R1} 200 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 870 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 930 0 1 {name=l108 sig_type=std_logic lab=ap}
C {res.sym} 520 900 0 0 {name=R3 value="\{21000*rscale\}" m=1
comment="diode current from vdd, so no bias port"}
T {diode current from vdd, so no bias port} 460 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 870 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 930 0 1 {name=l110 sig_type=std_logic lab=vb}
C {capa.sym} 780 900 0 0 {name=C1 m=1 value="\{1.8f*cscale\}" footprint=1206 device=capacitor
comment="cancels most of the pair's Cgd Miller load on the CTLE"}
T {cancels most of the pair's Cgd Miller load on the CTLE} 720 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 870 0 1 {name=l111 sig_type=std_logic lab=inp}
C {lab_pin.sym} 780 930 0 1 {name=l112 sig_type=std_logic lab=ap}
C {capa.sym} 1040 900 0 0 {name=C2 m=1 value="\{1.8f*cscale\}" footprint=1206 device=capacitor
comment="same as C1"}
T {same as C1} 980 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 870 0 1 {name=l113 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1040 930 0 1 {name=l114 sig_type=std_logic lab=an}
C {capa.sym} 0 1100 0 0 {name=C3 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1070 0 1 {name=l115 sig_type=std_logic lab=an}
C {lab_pin.sym} 0 1130 0 1 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 160 1100 0 0 {name=C4 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 160 1070 0 1 {name=l117 sig_type=std_logic lab=ap}
C {lab_pin.sym} 160 1130 0 1 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 320 1100 0 0 {name=C5 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1070 0 1 {name=l119 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 1130 0 1 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 480 1100 0 0 {name=C6 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1070 0 1 {name=l121 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 1130 0 1 {name=l122 sig_type=std_logic lab=vss}
C {capa.sym} 640 1100 0 0 {name=C7 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 640 1070 0 1 {name=l123 sig_type=std_logic lab=y}
C {lab_pin.sym} 640 1130 0 1 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 800 1100 0 0 {name=C8 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1070 0 1 {name=l125 sig_type=std_logic lab=sn}
C {lab_pin.sym} 800 1130 0 1 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 960 1100 0 0 {name=C9 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 960 1070 0 1 {name=l127 sig_type=std_logic lab=rn}
C {lab_pin.sym} 960 1130 0 1 {name=l128 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1100 0 0 {name=C10 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 1070 0 1 {name=l129 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1120 1130 0 1 {name=l130 sig_type=std_logic lab=vss}
C {capa.sym} 1280 1100 0 0 {name=C11 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 1070 0 1 {name=l131 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1280 1130 0 1 {name=l132 sig_type=std_logic lab=vss}
C {capa.sym} 1440 1100 0 0 {name=C12 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 1070 0 1 {name=l133 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1440 1130 0 1 {name=l134 sig_type=std_logic lab=vss}
C {capa.sym} 1600 1100 0 0 {name=C13 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 1070 0 1 {name=l135 sig_type=std_logic lab=ptaila}
C {lab_pin.sym} 1600 1130 0 1 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 1760 1100 0 0 {name=C14 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 1070 0 1 {name=l137 sig_type=std_logic lab=ptailb}
C {lab_pin.sym} 1760 1130 0 1 {name=l138 sig_type=std_logic lab=vss}
