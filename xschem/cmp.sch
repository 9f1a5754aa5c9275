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
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=2 m=1
comment="local clock inverter"}
T {local clock inverter} -60 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=21n nfin=4 m=1
comment="local clock inverter"}
T {local clock inverter} 240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=21n nfin=16 m=1
comment="input pair tail"}
T {input pair tail} 540 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=ta}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=21n nfin=16 m=1
comment="threshold pair tail, same as N3"}
T {threshold pair tail, same as N3} 840 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=tb}
C {lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1200 0 0 0 {name=N5 model=pmos_lvt l=21n nfin=64 m=1
comment="pmos, the holds and taps sit below 0.35 V"}
T {pmos, the holds and taps sit below 0.35 V} 1140 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1500 0 0 0 {name=N6 model=pmos_lvt l=21n nfin=64 m=1
comment="same as N5"}
T {same as N5} 1440 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 1480 0 0 1 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=21n nfin=64 m=1
comment="same as N5"}
T {same as N5} -60 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=thn}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 300 200 0 0 {name=N8 model=pmos_lvt l=21n nfin=64 m=1
comment="same as N5"}
T {same as N5} 240 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 200 0 1 {name=l30 sig_type=std_logic lab=thp}
C {lab_pin.sym} 320 230 0 0 {name=l31 sig_type=std_logic lab=tb}
C {lab_pin.sym} 320 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 600 200 0 0 {name=N9 model=pmos_lvt l=21n nfin=16 m=1
comment="latch, as the slicer's"}
T {latch, as the slicer's} 540 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l33 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 200 0 1 {name=l34 sig_type=std_logic lab=rn}
C {lab_pin.sym} 620 230 0 0 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 900 200 0 0 {name=N10 model=pmos_lvt l=21n nfin=16 m=1
comment="same as N9"}
T {same as N9} 840 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l37 sig_type=std_logic lab=rn}
C {lab_pin.sym} 880 200 0 1 {name=l38 sig_type=std_logic lab=sn}
C {lab_pin.sym} 920 230 0 0 {name=l39 sig_type=std_logic lab=y}
C {lab_pin.sym} 920 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1200 200 0 0 {name=N11 model=nmos_lvt l=21n nfin=8 m=1
comment="latch pull-down, small offset share"}
T {latch pull-down, small offset share} 1140 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l41 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1180 200 0 1 {name=l42 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1220 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1500 200 0 0 {name=N12 model=nmos_lvt l=21n nfin=8 m=1
comment="same as N11"}
T {same as N11} 1440 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 170 0 0 {name=l45 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1480 200 0 1 {name=l46 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1520 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 400 0 0 {name=N13 model=nmos_lvt l=21n nfin=4 m=1
comment="precharge low while clk is low"}
T {precharge low while clk is low} -60 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 400 0 1 {name=l50 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 300 400 0 0 {name=N14 model=nmos_lvt l=21n nfin=4 m=1
comment="same as N13"}
T {same as N13} 240 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 370 0 0 {name=l53 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 400 0 1 {name=l54 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 600 400 0 0 {name=N15 model=nmos_lvt l=21n nfin=8 m=1
comment="clears x, no memory between decisions"}
T {clears x, no memory between decisions} 540 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 370 0 0 {name=l57 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 400 0 1 {name=l58 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 900 400 0 0 {name=N16 model=nmos_lvt l=21n nfin=8 m=1
comment="same as N15"}
T {same as N15} 840 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 370 0 0 {name=l61 sig_type=std_logic lab=y}
C {lab_pin.sym} 880 400 0 1 {name=l62 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 920 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1200 400 0 0 {name=N17 model=pmos_lvt l=21n nfin=4 m=1
comment="nor latch"}
T {nor latch} 1140 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 0 {name=l65 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1180 400 0 1 {name=l66 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1220 430 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1500 400 0 0 {name=N18 model=pmos_lvt l=21n nfin=4 m=1
comment="nor latch"}
T {nor latch} 1440 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 370 0 0 {name=l69 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1480 400 0 1 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 430 0 0 {name=l71 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1520 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 600 0 0 {name=N19 model=nmos_lvt l=21n nfin=2 m=1
comment="nor latch"}
T {nor latch} -60 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 600 0 1 {name=l74 sig_type=std_logic lab=rn}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 300 600 0 0 {name=N20 model=nmos_lvt l=21n nfin=2 m=1
comment="nor latch"}
T {nor latch} 240 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 570 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 600 0 1 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 630 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l80 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 600 600 0 0 {name=N21 model=pmos_lvt l=21n nfin=4 m=1
comment="nor latch"}
T {nor latch} 540 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 570 0 0 {name=l81 sig_type=std_logic lab=qc}
C {lab_pin.sym} 580 600 0 1 {name=l82 sig_type=std_logic lab=sn}
C {lab_pin.sym} 620 630 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 900 600 0 0 {name=N22 model=pmos_lvt l=21n nfin=4 m=1
comment="nor latch"}
T {nor latch} 840 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 570 0 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 600 0 1 {name=l86 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 630 0 0 {name=l87 sig_type=std_logic lab=qc}
C {lab_pin.sym} 920 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1200 600 0 0 {name=N23 model=nmos_lvt l=21n nfin=2 m=1
comment="nor latch"}
T {nor latch} 1140 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l89 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 600 0 1 {name=l90 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1220 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l92 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1500 600 0 0 {name=N24 model=nmos_lvt l=21n nfin=2 m=1
comment="nor latch"}
T {nor latch} 1440 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 570 0 0 {name=l93 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 600 0 1 {name=l94 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 630 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 0 1200 0 0 {name=CW1 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1170 0 1 {name=l97 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 0 1230 0 1 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 160 1200 0 0 {name=CW2 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 160 1170 0 1 {name=l99 sig_type=std_logic lab=ta}
C {lab_pin.sym} 160 1230 0 1 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 320 1200 0 0 {name=CW3 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1170 0 1 {name=l101 sig_type=std_logic lab=tb}
C {lab_pin.sym} 320 1230 0 1 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 480 1200 0 0 {name=CW4 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1170 0 1 {name=l103 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 1230 0 1 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 640 1200 0 0 {name=CW5 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 640 1170 0 1 {name=l105 sig_type=std_logic lab=y}
C {lab_pin.sym} 640 1230 0 1 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 800 1200 0 0 {name=CW6 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1170 0 1 {name=l107 sig_type=std_logic lab=sn}
C {lab_pin.sym} 800 1230 0 1 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 960 1200 0 0 {name=CW7 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 960 1170 0 1 {name=l109 sig_type=std_logic lab=rn}
C {lab_pin.sym} 960 1230 0 1 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1200 0 0 {name=CW8 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 1170 0 1 {name=l111 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1120 1230 0 1 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 1280 1200 0 0 {name=CW9 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 1170 0 1 {name=l113 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1280 1230 0 1 {name=l114 sig_type=std_logic lab=vss}
