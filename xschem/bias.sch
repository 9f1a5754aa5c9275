v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -400 0 0 {name=p1 lab=vbn_ctle}
C {opin.sym} -400 -360 0 0 {name=p2 lab=vbn_pi}
C {opin.sym} -400 -320 0 0 {name=p3 lab=vbn_pk}
C {opin.sym} -400 -280 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=en}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {asap7/nfet.sym} 0 -400 0 0 {name=N1 model=nmos_lvt l=21n nfin=2 m=1
comment="enable inverter, light load"}
T {enable inverter, light load} -60 -355 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -400 0 1 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 -600 0 0 {name=N2 model=pmos_lvt l=21n nfin=2 m=1
comment="enable inverter, light load"}
T {enable inverter, light load} -60 -555 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -630 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -600 0 1 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -570 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -600 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 300 -600 0 0 {name=N3 model=pmos_lvt l=21n nfin=8 m=1
comment="under 1% of the reference resistor"}
T {under 1% of the reference resistor} 240 -555 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -630 0 0 {name=l9 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 280 -600 0 1 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 -570 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -600 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 600 -600 0 0 {name=N7 model=pmos_lvt l=21n nfin=1 m=1
comment="turns the mirror off when disabled"}
T {turns the mirror off when disabled} 540 -555 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -630 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 -600 0 1 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 -570 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -600 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {res.sym} 300 -400 0 0 {name=R1 value="\{21k*rscale\}" m=1
comment="22 uA reference"}
T {22 uA reference} 240 -355 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -430 0 0 {name=l17 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 300 -370 0 0 {name=l18 sig_type=std_logic lab=nref}
C {asap7/nfet.sym} 300 -200 0 0 {name=N4 model=nmos_lvt l=21n nfin=40 m=1
comment="0.5 uA per fin, vgs flat over corners"}
T {0.5 uA per fin, vgs flat over corners} 240 -155 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 0 {name=l19 sig_type=std_logic lab=nref}
C {lab_pin.sym} 280 -200 0 1 {name=l20 sig_type=std_logic lab=nref}
C {lab_pin.sym} 320 -170 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 600 -200 0 0 {name=N5 model=nmos_lvt l=21n nfin=40 m=1
comment="matches N4"}
T {matches N4} 540 -155 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -230 0 0 {name=l23 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 -200 0 1 {name=l24 sig_type=std_logic lab=nref}
C {lab_pin.sym} 620 -170 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 600 -400 0 0 {name=N6 model=pmos_lvt l=21n nfin=4 m=1
comment="5 uA per fin for low vdsat"}
T {5 uA per fin for low vdsat} 540 -355 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -430 0 0 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 -400 0 1 {name=l28 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -370 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -400 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 900 -400 0 0 {name=N8 model=pmos_lvt l=21n nfin=8 m=1
comment="40 uA, twice the reference"}
T {40 uA, twice the reference} 840 -355 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -430 0 0 {name=l31 sig_type=std_logic lab=vbn_ctle}
C {lab_pin.sym} 880 -400 0 1 {name=l32 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 -370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -400 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 900 -200 0 0 {name=N9 model=nmos_lvt l=21n nfin=2 m=1
comment="20 uA per fin convention"}
T {20 uA per fin convention} 840 -155 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -230 0 0 {name=l35 sig_type=std_logic lab=vbn_ctle}
C {lab_pin.sym} 880 -200 0 1 {name=l36 sig_type=std_logic lab=vbn_ctle}
C {lab_pin.sym} 920 -170 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l38 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1200 -400 0 0 {name=N10 model=pmos_lvt l=21n nfin=8 m=1
comment="40 uA, twice the reference"}
T {40 uA, twice the reference} 1140 -355 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -430 0 0 {name=l39 sig_type=std_logic lab=vbn_pi}
C {lab_pin.sym} 1180 -400 0 1 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 -370 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -400 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1200 -200 0 0 {name=N11 model=nmos_lvt l=21n nfin=2 m=1
comment="20 uA per fin convention"}
T {20 uA per fin convention} 1140 -155 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l43 sig_type=std_logic lab=vbn_pi}
C {lab_pin.sym} 1180 -200 0 1 {name=l44 sig_type=std_logic lab=vbn_pi}
C {lab_pin.sym} 1220 -170 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l46 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1500 -400 0 0 {name=N12 model=pmos_lvt l=21n nfin=4 m=1
comment="20 uA, equal to the reference"}
T {20 uA, equal to the reference} 1440 -355 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -430 0 0 {name=l47 sig_type=std_logic lab=vbn_pk}
C {lab_pin.sym} 1480 -400 0 1 {name=l48 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1520 -370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -400 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1500 -200 0 0 {name=N13 model=nmos_lvt l=21n nfin=1 m=1
comment="20 uA per fin convention"}
T {20 uA per fin convention} 1440 -155 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -230 0 0 {name=l51 sig_type=std_logic lab=vbn_pk}
C {lab_pin.sym} 1480 -200 0 1 {name=l52 sig_type=std_logic lab=vbn_pk}
C {lab_pin.sym} 1520 -170 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -200 0 0 {name=l54 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1800 -400 0 0 {name=N14 model=pmos_lvt l=21n nfin=2 m=1
comment="10 uA, half the reference"}
T {10 uA, half the reference} 1740 -355 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -430 0 0 {name=l55 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1780 -400 0 1 {name=l56 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 -370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -400 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1800 -200 0 0 {name=N15 model=nmos_lvt l=21n nfin=2 m=1
comment="5 uA per fin, vref flattest over corners"}
T {5 uA per fin, vref flattest over corners} 1740 -155 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -230 0 0 {name=l59 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1780 -200 0 1 {name=l60 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1820 -170 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 0 0 {name=l62 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 900 0 0 0 {name=N16 model=nmos_lvt l=21n nfin=1 m=1
comment="off-state pulldown"}
T {off-state pulldown} 840 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l63 sig_type=std_logic lab=vbn_ctle}
C {lab_pin.sym} 880 0 0 1 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 30 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l66 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1200 0 0 0 {name=N17 model=nmos_lvt l=21n nfin=1 m=1
comment="off-state pulldown"}
T {off-state pulldown} 1140 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l67 sig_type=std_logic lab=vbn_pi}
C {lab_pin.sym} 1180 0 0 1 {name=l68 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 30 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l70 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1500 0 0 0 {name=N18 model=nmos_lvt l=21n nfin=1 m=1
comment="off-state pulldown"}
T {off-state pulldown} 1440 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l71 sig_type=std_logic lab=vbn_pk}
C {lab_pin.sym} 1480 0 0 1 {name=l72 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 30 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l74 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 300 0 0 0 {name=N19 model=nmos_lvt l=21n nfin=1 m=1
comment="off-state pulldown"}
T {off-state pulldown} 240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l75 sig_type=std_logic lab=nref}
C {lab_pin.sym} 280 0 0 1 {name=l76 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 30 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 2100 0 0 0 {name=C1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l79 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2100 30 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 2300 0 0 0 {name=C2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l81 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 2300 30 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 2500 0 0 0 {name=C3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l83 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2500 30 0 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 2700 0 0 0 {name=C4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l85 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2700 30 0 0 {name=l86 sig_type=std_logic lab=vss}
