v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p_clk lab=clk}
C {ipin.sym} -300 -380 0 0 {name=p_clkb lab=clkb}
C {opin.sym} 900 -360 0 0 {name=p_q lab=q}
C {opin.sym} 900 -340 0 0 {name=p_qb lab=qb}
C {opin.sym} 900 -320 0 0 {name=p_qmb lab=qmb}
C {iopin.sym} 900 -300 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 900 -280 0 0 {name=p_vss lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=2 m=1 comment="master stack, two fins settle at 8 GHz, ss"}
C {lab_pin.sym} 20 -30 0 0 {name=l39 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l40 lab=q}
C {lab_pin.sym} 20 30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l42 lab=vss}
C {asap7/nfet.sym} 120 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=2 m=1 comment="matches N1 in the stack"}
C {lab_pin.sym} 140 -30 0 0 {name=l43 lab=m}
C {lab_pin.sym} 100 0 0 0 {name=l44 lab=clkb}
C {lab_pin.sym} 140 30 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 140 0 0 0 {name=l46 lab=vss}
C {asap7/pfet.sym} 240 0 0 0 {name=N3 model=pmos_lvt l=21n nfin=2 m=1 comment="matches N4 in the stack"}
C {lab_pin.sym} 260 -30 0 0 {name=l47 lab=m}
C {lab_pin.sym} 220 0 0 0 {name=l48 lab=clk}
C {lab_pin.sym} 260 30 0 0 {name=l49 lab=p1}
C {lab_pin.sym} 260 0 0 0 {name=l50 lab=vdd}
C {asap7/pfet.sym} 360 0 0 0 {name=N4 model=pmos_lvt l=21n nfin=2 m=1 comment="two fins, as N1"}
C {lab_pin.sym} 380 -30 0 0 {name=l51 lab=p1}
C {lab_pin.sym} 340 0 0 0 {name=l52 lab=q}
C {lab_pin.sym} 380 30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l54 lab=vdd}
C {asap7/nfet.sym} 480 0 0 0 {name=N5 model=nmos_lvt l=21n nfin=2 m=1 comment="slave stack, as the master"}
C {lab_pin.sym} 500 -30 0 0 {name=l55 lab=n2}
C {lab_pin.sym} 460 0 0 0 {name=l56 lab=m}
C {lab_pin.sym} 500 30 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l58 lab=vss}
C {asap7/nfet.sym} 600 0 0 0 {name=N6 model=nmos_lvt l=21n nfin=2 m=1 comment="matches N5 in the stack"}
C {lab_pin.sym} 620 -30 0 0 {name=l59 lab=s}
C {lab_pin.sym} 580 0 0 0 {name=l60 lab=clk}
C {lab_pin.sym} 620 30 0 0 {name=l61 lab=n2}
C {lab_pin.sym} 620 0 0 0 {name=l62 lab=vss}
C {asap7/pfet.sym} 0 160 0 0 {name=N7 model=pmos_lvt l=21n nfin=2 m=1 comment="matches N8 in the stack"}
C {lab_pin.sym} 20 130 0 0 {name=l63 lab=s}
C {lab_pin.sym} -20 160 0 0 {name=l64 lab=clkb}
C {lab_pin.sym} 20 190 0 0 {name=l65 lab=p2}
C {lab_pin.sym} 20 160 0 0 {name=l66 lab=vdd}
C {asap7/pfet.sym} 120 160 0 0 {name=N8 model=pmos_lvt l=21n nfin=2 m=1 comment="two fins, as N5"}
C {lab_pin.sym} 140 130 0 0 {name=l67 lab=p2}
C {lab_pin.sym} 100 160 0 0 {name=l68 lab=m}
C {lab_pin.sym} 140 190 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 140 160 0 0 {name=l70 lab=vdd}
C {asap7/nfet.sym} 240 160 0 0 {name=N9 model=nmos_lvt l=21n nfin=3 m=1 comment="three fins drive the clocks of up to 24 latches"}
C {lab_pin.sym} 260 130 0 0 {name=l71 lab=q}
C {lab_pin.sym} 220 160 0 0 {name=l72 lab=s}
C {lab_pin.sym} 260 190 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 260 160 0 0 {name=l74 lab=vss}
C {asap7/pfet.sym} 360 160 0 0 {name=N10 model=pmos_lvt l=21n nfin=3 m=1 comment="as N9"}
C {lab_pin.sym} 380 130 0 0 {name=l75 lab=q}
C {lab_pin.sym} 340 160 0 0 {name=l76 lab=s}
C {lab_pin.sym} 380 190 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 380 160 0 0 {name=l78 lab=vdd}
C {asap7/nfet.sym} 480 160 0 0 {name=N11 model=nmos_lvt l=21n nfin=3 m=1 comment="as N9, for the complement"}
C {lab_pin.sym} 500 130 0 0 {name=l79 lab=qb}
C {lab_pin.sym} 460 160 0 0 {name=l80 lab=q}
C {lab_pin.sym} 500 190 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 500 160 0 0 {name=l82 lab=vss}
C {asap7/pfet.sym} 600 160 0 0 {name=N12 model=pmos_lvt l=21n nfin=3 m=1 comment="as N9"}
C {lab_pin.sym} 620 130 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 580 160 0 0 {name=l84 lab=q}
C {lab_pin.sym} 620 190 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 620 160 0 0 {name=l86 lab=vdd}
C {asap7/nfet.sym} 0 320 0 0 {name=N13 model=nmos_lvt l=21n nfin=2 m=1 comment="two fins drive the word clock buffer"}
C {lab_pin.sym} 20 290 0 0 {name=l87 lab=qmb}
C {lab_pin.sym} -20 320 0 0 {name=l88 lab=m}
C {lab_pin.sym} 20 350 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l90 lab=vss}
C {asap7/pfet.sym} 120 320 0 0 {name=N14 model=pmos_lvt l=21n nfin=2 m=1 comment="as N13"}
C {lab_pin.sym} 140 290 0 0 {name=l91 lab=qmb}
C {lab_pin.sym} 100 320 0 0 {name=l92 lab=m}
C {lab_pin.sym} 140 350 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 140 320 0 0 {name=l94 lab=vdd}
C {capa.sym} 0 700 0 0 {name=C1 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 670 0 0 {name=l95 lab=n1}
C {lab_pin.sym} 0 730 0 0 {name=l96 lab=vss}
C {capa.sym} 120 700 0 0 {name=C2 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 120 670 0 0 {name=l97 lab=p1}
C {lab_pin.sym} 120 730 0 0 {name=l98 lab=vss}
C {capa.sym} 240 700 0 0 {name=C3 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 240 670 0 0 {name=l99 lab=m}
C {lab_pin.sym} 240 730 0 0 {name=l100 lab=vss}
C {capa.sym} 360 700 0 0 {name=C4 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 360 670 0 0 {name=l101 lab=n2}
C {lab_pin.sym} 360 730 0 0 {name=l102 lab=vss}
C {capa.sym} 480 700 0 0 {name=C5 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 480 670 0 0 {name=l103 lab=p2}
C {lab_pin.sym} 480 730 0 0 {name=l104 lab=vss}
C {capa.sym} 600 700 0 0 {name=C6 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 670 0 0 {name=l105 lab=s}
C {lab_pin.sym} 600 730 0 0 {name=l106 lab=vss}
C {capa.sym} 720 700 0 0 {name=C7 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 720 670 0 0 {name=l107 lab=q}
C {lab_pin.sym} 720 730 0 0 {name=l108 lab=vss}
C {capa.sym} 840 700 0 0 {name=C8 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 840 670 0 0 {name=l109 lab=qb}
C {lab_pin.sym} 840 730 0 0 {name=l110 lab=vss}
C {capa.sym} 960 700 0 0 {name=C9 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 960 670 0 0 {name=l111 lab=qmb}
C {lab_pin.sym} 960 730 0 0 {name=l112 lab=vss}
