v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p_a lab=a}
C {opin.sym} 900 -380 0 0 {name=p_y lab=y}
C {iopin.sym} 900 -360 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 900 -340 0 0 {name=p_vss lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=6 m=1 comment="six fins keep 20-80% edges under 50 ps into 10 fF of logic clock load at ss"}
C {lab_pin.sym} 20 -30 0 0 {name=l113 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l114 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l116 lab=vss}
C {asap7/pfet.sym} 120 0 0 0 {name=N2 model=pmos_lvt l=21n nfin=6 m=1 comment="as N1"}
C {lab_pin.sym} 140 -30 0 0 {name=l117 lab=y}
C {lab_pin.sym} 100 0 0 0 {name=l118 lab=a}
C {lab_pin.sym} 140 30 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 140 0 0 0 {name=l120 lab=vdd}
C {capa.sym} 0 700 0 0 {name=C1 m=1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 670 0 0 {name=l121 lab=y}
C {lab_pin.sym} 0 730 0 0 {name=l122 lab=vss}
