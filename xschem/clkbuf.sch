v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -520 0 0 {name=p3 lab=ck}
C {opin.sym} -800 -480 0 0 {name=p4 lab=ckb}
C {iopin.sym} -800 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -400 0 0 {name=p6 lab=vss}
C {capa.sym} 0 0 0 0 {name=C1 value="\{40f*cscale\}" m=1 footprint=1206 device="ceramic capacitor"
comment="ac coupling, corner far below 8 GHz"}
T {ac coupling, corner far below 8 GHz} 20 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ap}
C {res.sym} 200 0 0 0 {name=R1 value="\{20k*rscale\}" m=1 footprint=1206 device=resistor
comment="sets the dc point at the trip point"}
T {sets the dc point at the trip point} 220 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=bp}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=ap}
C {asap7/pfet.sym} 400 0 0 0 {name=N1 model=pmos_lvt l=21n nfin=2 m=1
comment="self-biased at its own trip point"}
T {self-biased at its own trip point} 340 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=bp}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=ap}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=2 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=bp}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=21n nfin=3 m=1
comment="gain stage, fan-out 3"}
T {gain stage, fan-out 3} 740 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=cp}
C {lab_pin.sym} 780 0 0 1 {name=l14 sig_type=std_logic lab=bp}
C {lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1000 0 0 0 {name=N4 model=nmos_lvt l=21n nfin=3 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=cp}
C {lab_pin.sym} 980 0 0 1 {name=l18 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1020 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1200 0 0 0 {name=N5 model=pmos_lvt l=21n nfin=8 m=1
comment="predriver, fan-out 3"}
T {predriver, fan-out 3} 1140 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1180 0 0 1 {name=l22 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1400 0 0 0 {name=N6 model=nmos_lvt l=21n nfin=8 m=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l25 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1380 0 0 1 {name=l26 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1420 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1600 0 0 0 {name=N7 model=pmos_lvt l=21n nfin=24 m=1
comment="15 fF slicer clock load, 15 ps edges"}
T {15 fF slicer clock load, 15 ps edges} 1540 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l29 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1580 0 0 1 {name=l30 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1620 30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1800 0 0 0 {name=N8 model=nmos_lvt l=21n nfin=24 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l33 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1780 0 0 1 {name=l34 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1820 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 0 400 0 0 {name=C2 value="\{40f*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 370 0 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 430 0 0 {name=l38 sig_type=std_logic lab=an}
C {res.sym} 200 400 0 0 {name=R2 value="\{20k*rscale\}" m=1 footprint=1206 device=resistor}
C {lab_pin.sym} 200 370 0 0 {name=l39 sig_type=std_logic lab=bn}
C {lab_pin.sym} 200 430 0 0 {name=l40 sig_type=std_logic lab=an}
C {asap7/pfet.sym} 400 400 0 0 {name=N9 model=pmos_lvt l=21n nfin=2 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l41 sig_type=std_logic lab=bn}
C {lab_pin.sym} 380 400 0 1 {name=l42 sig_type=std_logic lab=an}
C {lab_pin.sym} 420 430 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 600 400 0 0 {name=N10 model=nmos_lvt l=21n nfin=2 m=1}
C {lab_pin.sym} 620 370 0 0 {name=l45 sig_type=std_logic lab=bn}
C {lab_pin.sym} 580 400 0 1 {name=l46 sig_type=std_logic lab=an}
C {lab_pin.sym} 620 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 800 400 0 0 {name=N11 model=pmos_lvt l=21n nfin=3 m=1}
C {lab_pin.sym} 820 370 0 0 {name=l49 sig_type=std_logic lab=cn}
C {lab_pin.sym} 780 400 0 1 {name=l50 sig_type=std_logic lab=bn}
C {lab_pin.sym} 820 430 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1000 400 0 0 {name=N12 model=nmos_lvt l=21n nfin=3 m=1}
C {lab_pin.sym} 1020 370 0 0 {name=l53 sig_type=std_logic lab=cn}
C {lab_pin.sym} 980 400 0 1 {name=l54 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1200 400 0 0 {name=N13 model=pmos_lvt l=21n nfin=8 m=1}
C {lab_pin.sym} 1220 370 0 0 {name=l57 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1180 400 0 1 {name=l58 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1220 430 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1400 400 0 0 {name=N14 model=nmos_lvt l=21n nfin=8 m=1}
C {lab_pin.sym} 1420 370 0 0 {name=l61 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1380 400 0 1 {name=l62 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1420 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1600 400 0 0 {name=N15 model=pmos_lvt l=21n nfin=24 m=1}
C {lab_pin.sym} 1620 370 0 0 {name=l65 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1580 400 0 1 {name=l66 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1620 430 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1800 400 0 0 {name=N16 model=nmos_lvt l=21n nfin=24 m=1}
C {lab_pin.sym} 1820 370 0 0 {name=l69 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1780 400 0 1 {name=l70 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1820 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 900 0 0 {name=N17 model=pmos_lvt l=21n nfin=1 m=1
comment="1 fin, a stronger pair latches the chains"}
T {1 fin, a stronger pair latches the chains} -60 945 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 870 0 0 {name=l73 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 900 0 1 {name=l74 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 930 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 200 900 0 0 {name=N18 model=nmos_lvt l=21n nfin=1 m=1}
C {lab_pin.sym} 220 870 0 0 {name=l77 sig_type=std_logic lab=cn}
C {lab_pin.sym} 180 900 0 1 {name=l78 sig_type=std_logic lab=cp}
C {lab_pin.sym} 220 930 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l80 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 400 900 0 0 {name=N19 model=pmos_lvt l=21n nfin=1 m=1}
C {lab_pin.sym} 420 870 0 0 {name=l81 sig_type=std_logic lab=cp}
C {lab_pin.sym} 380 900 0 1 {name=l82 sig_type=std_logic lab=cn}
C {lab_pin.sym} 420 930 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 600 900 0 0 {name=N20 model=nmos_lvt l=21n nfin=1 m=1}
C {lab_pin.sym} 620 870 0 0 {name=l85 sig_type=std_logic lab=cp}
C {lab_pin.sym} 580 900 0 1 {name=l86 sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 930 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 2200 0 0 0 {name=C3 value="\{cwire*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -30 0 0 {name=l89 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2200 30 0 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 2360 0 0 0 {name=C4 value="\{cwire*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2360 -30 0 0 {name=l91 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2360 30 0 0 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 2520 0 0 0 {name=C5 value="\{cwire*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2520 -30 0 0 {name=l93 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2520 30 0 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 2680 0 0 0 {name=C6 value="\{cwire*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2680 -30 0 0 {name=l95 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2680 30 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 2840 0 0 0 {name=C7 value="\{cwire*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2840 -30 0 0 {name=l97 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2840 30 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 3000 0 0 0 {name=C8 value="\{cwire*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 -30 0 0 {name=l99 sig_type=std_logic lab=an}
C {lab_pin.sym} 3000 30 0 0 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 3160 0 0 0 {name=C9 value="\{cwire*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3160 -30 0 0 {name=l101 sig_type=std_logic lab=bn}
C {lab_pin.sym} 3160 30 0 0 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 3320 0 0 0 {name=C10 value="\{cwire*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3320 -30 0 0 {name=l103 sig_type=std_logic lab=cn}
C {lab_pin.sym} 3320 30 0 0 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 3480 0 0 0 {name=C11 value="\{cwire*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3480 -30 0 0 {name=l105 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3480 30 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 3640 0 0 0 {name=C12 value="\{cwire*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3640 -30 0 0 {name=l107 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 3640 30 0 0 {name=l108 sig_type=std_logic lab=vss}
