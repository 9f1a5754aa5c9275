v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=padp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=padn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{50*rscale\}" m=1
comment="half of 100 ohm differential"}
T {half of 100 ohm differential} -60 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=padp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {res.sym} 200 0 0 0 {name=R2 value="\{50*rscale\}" m=1
comment="half of 100 ohm differential"}
T {half of 100 ohm differential} 140 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=padn}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=vcm}
C {capa.sym} 0 200 0 0 {name=C1 value="\{200f*cscale\}" m=1
comment="pad and ESD"}
T {pad and ESD} -60 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=padp}
C {lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {capa.sym} 200 200 0 0 {name=C2 value="\{200f*cscale\}" m=1
comment="pad and ESD"}
T {pad and ESD} 140 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 170 0 0 {name=l7 sig_type=std_logic lab=padn}
C {lab_pin.sym} 200 230 0 0 {name=l8 sig_type=std_logic lab=vss}
C {res.sym} 400 0 0 0 {name=R3 value="\{2.5k*rscale\}" m=1
comment="common mode 0.857 vdd, 40 uA"}
T {common mode 0.857 vdd, 40 uA} 340 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {res.sym} 400 200 0 0 {name=R4 value="\{15k*rscale\}" m=1
comment="common mode 0.857 vdd, 40 uA"}
T {common mode 0.857 vdd, 40 uA} 340 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 170 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 230 0 0 {name=l12 sig_type=std_logic lab=vss}
C {capa.sym} 600 0 0 0 {name=C3 value="\{2p*cscale\}" m=1
comment="holds vcm against even-mode pickup"}
T {holds vcm against even-mode pickup} 540 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {capa.sym} 600 200 0 0 {name=C4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 170 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 600 230 0 0 {name=l16 sig_type=std_logic lab=vss}
