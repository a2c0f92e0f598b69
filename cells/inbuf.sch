v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inbuf.sch
Input termination and emitter followers} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -390 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=ep}
C {devices/iopin.sym} -400 -330 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -400 -270 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -400 -240 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp model=cap_cmim spiceprefix=X m=1 w=36u l=36u}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bp}
T {2 pF keeps the coupling under 9 ohm at 8.5 GHz} 60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=Cn model=cap_cmim spiceprefix=X m=1 w=36u l=36u}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l4 sig_type=std_logic lab=bn}
T {2 pF, as Cp} 580 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=Rp model=rppd spiceprefix=X body=gnd b=0 m=1 w=10u l=1.65u}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l5 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l6 sig_type=std_logic lab=vcc}
T {50 ohm termination to vcc, which also biases the base} 1100 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rn model=rppd spiceprefix=X body=gnd b=0 m=1 w=10u l=1.65u}
C {devices/lab_pin.sym} 0 170 0 0 {name=l7 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 0 230 0 0 {name=l8 sig_type=std_logic lab=vcc}
T {50 ohm, as Rp} 60 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 200 0 0 {name=Qp model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 540 170 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 500 200 0 0 {name=l10 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 540 230 0 1 {name=l11 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 540 200 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {3 mA at 1.5 mA an emitter, near peak fT} 580 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 200 0 0 {name=Qn model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l14 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {as Qp} 1100 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Md model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=6u l=0.25u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.8p ad=0.9p ps=13.2u pd=6.6u}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {200 uA at 0.57 V, worst 1.0 V} 60 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=Msp model=sg13_lv_nmos spiceprefix=X ng=18 m=1 w=90u l=0.25u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=15p ad=13.5p ps=106u pd=95.4u}
C {devices/lab_pin.sym} 540 370 0 1 {name=l21 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 500 400 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 430 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 540 400 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {15x for a 3 mA sink, worst 1.15 V powered down
and at wake, input driven (ss, 1.575 V, 85 C)} 580 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=Msn model=sg13_lv_nmos spiceprefix=X ng=18 m=1 w=90u l=0.25u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=15p ad=13.5p ps=106u pd=95.4u}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l25 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {as Msp} 1100 355 0 0 0.2 0.2 {}
