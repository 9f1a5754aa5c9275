v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p_d lab=d}
C {ipin.sym} -300 -380 0 0 {name=p_clk lab=clk}
C {ipin.sym} -300 -360 0 0 {name=p_clkb lab=clkb}
C {opin.sym} 900 -340 0 0 {name=p_q lab=q}
C {iopin.sym} 900 -320 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 900 -300 0 0 {name=p_vss lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=2 m=1 comment="two fins pass a bit within half an 8 GHz cycle at ss"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/pfet.sym} 120 0 0 0 {name=N2 model=pmos_lvt l=21n nfin=2 m=1 comment="as N1"}
C {lab_pin.sym} 140 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 140 30 0 0 {name=l7 lab=d}
C {lab_pin.sym} 140 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 240 0 0 0 {name=N3 model=nmos_lvt l=21n nfin=1 m=1 comment="one fin, loads x lightly"}
C {lab_pin.sym} 260 -30 0 0 {name=l9 lab=xb}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 260 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l12 lab=vss}
C {asap7/pfet.sym} 360 0 0 0 {name=N4 model=pmos_lvt l=21n nfin=1 m=1 comment="as N3"}
C {lab_pin.sym} 380 -30 0 0 {name=l13 lab=xb}
C {lab_pin.sym} 340 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 380 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=vdd}
C {asap7/nfet.sym} 480 0 0 0 {name=N5 model=nmos_lvt l=21n nfin=1 m=1 comment="one fin drives two latch inputs"}
C {lab_pin.sym} 500 -30 0 0 {name=l17 lab=q}
C {lab_pin.sym} 460 0 0 0 {name=l18 lab=xb}
C {lab_pin.sym} 500 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} 600 0 0 0 {name=N6 model=pmos_lvt l=21n nfin=1 m=1 comment="as N5"}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=q}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}
C {asap7/nfet.sym} 0 160 0 0 {name=N7 model=nmos_lvt l=21n nfin=1 m=1 comment="one fin holds x, no speed needed"}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=x}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=q}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=vss}
C {asap7/pfet.sym} 120 160 0 0 {name=N8 model=pmos_lvt l=21n nfin=1 m=1 comment="as N7"}
C {lab_pin.sym} 140 130 0 0 {name=l29 lab=x}
C {lab_pin.sym} 100 160 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 140 190 0 0 {name=l31 lab=q}
C {lab_pin.sym} 140 160 0 0 {name=l32 lab=vdd}
C {capa.sym} 0 700 0 0 {name=C1 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 670 0 0 {name=l33 lab=x}
C {lab_pin.sym} 0 730 0 0 {name=l34 lab=vss}
C {capa.sym} 120 700 0 0 {name=C2 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 120 670 0 0 {name=l35 lab=xb}
C {lab_pin.sym} 120 730 0 0 {name=l36 lab=vss}
C {capa.sym} 240 700 0 0 {name=C3 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 240 670 0 0 {name=l37 lab=q}
C {lab_pin.sym} 240 730 0 0 {name=l38 lab=vss}
