v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf.sch
Degenerated differential output buffer} -400 -580 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=vload}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=vcc}
C {devices/iopin.sym} -400 -270 0 0 {name=p8 lab=gnd}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=on}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp model=cap_cmim spiceprefix=X m=1 w=7u l=7u}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bp}
T {74 fF against the 0.1 pF base keeps the drive in the linear range} 60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=Cn model=cap_cmim spiceprefix=X m=1 w=7u l=7u}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l4 sig_type=std_logic lab=bn}
T {as Cp} 580 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=Rb1 model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=4u}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l6 sig_type=std_logic lab=vbo}
T {2.2 kohm from vcc to the base bias} 1100 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Qb model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l10 sig_type=std_logic lab=gnd}
T {VBE-tracking base bias keeps the tail sinks in saturation} 60 155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=Rb2 model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=5.7u}
C {devices/lab_pin.sym} 520 170 0 0 {name=l11 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 520 230 0 0 {name=l12 sig_type=std_logic lab=sw}
T {3.0 kohm, with Ms's 150 ohm puts the base bias near 1.2 V} 580 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=Cb model=cap_cmim spiceprefix=X m=1 w=20u l=20u}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l13 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {0.6 pF base bias decoupling} 1100 155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rp model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=4u}
C {devices/lab_pin.sym} 0 370 0 0 {name=l15 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 0 430 0 0 {name=l16 sig_type=std_logic lab=bp}
T {2.2 kohm base feed} 60 355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=Rn model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=4u}
C {devices/lab_pin.sym} 520 370 0 0 {name=l17 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 520 430 0 0 {name=l18 sig_type=std_logic lab=bn}
T {as Rp} 580 355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l19 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l20 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l21 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {7.5 mA at tt, under 1 mA an emitter} 1100 355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 20 570 0 1 {name=l23 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {as Q1} 60 555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=Rd model=rppd spiceprefix=X body=gnd b=0 m=1 w=4u l=0.65u}
C {devices/lab_pin.sym} 520 570 0 0 {name=l27 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 520 630 0 0 {name=l28 sig_type=std_logic lab=e2}
T {60 ohm degeneration keeps 2(3f)-5f mixing out of the band} 580 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=Md model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=7u l=0.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.1p ad=1.05p ps=15.2u pd=7.6u}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l29 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {400 uA at tt, worst 1.0 V} 1100 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mt1 model=sg13_lv_nmos spiceprefix=X ng=30 m=1 w=150u l=0.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=24p ad=22.5p ps=169.6u pd=159u}
C {devices/lab_pin.sym} 20 770 0 1 {name=l33 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {21x, so the tail stays above 10 mA at slow_cold, worst 1.21 V at wake (ss, 1.575 V, -20 C)} 60 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=Mt2 model=sg13_lv_nmos spiceprefix=X ng=30 m=1 w=150u l=0.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=24p ad=22.5p ps=169.6u pd=159u}
C {devices/lab_pin.sym} 540 770 0 1 {name=l37 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 500 800 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 830 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 540 800 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {as Mt1} 580 755 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 800 0 0 {name=Rf model=rppd spiceprefix=X body=gnd b=0 m=1 w=40u l=2.6u}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l41 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l42 sig_type=std_logic lab=vload}
T {19 ohm drops the load coils' feed with the PTAT tail, so VCE stays under 1.6 V both hot and at fast cold high supply} 1100 755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Cd model=cap_cmim spiceprefix=X m=1 w=60u l=60u}
C {devices/lab_pin.sym} 0 970 0 0 {name=l43 sig_type=std_logic lab=vload}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {5.4 pF returns the load coils' common-mode current} 60 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=Ms model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=20u l=0.45u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.5p ad=3p ps=31.8u pd=21.2u}
C {devices/lab_pin.sym} 540 970 0 1 {name=l45 sig_type=std_logic lab=sw}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l46 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {opens the base string with on low, 18 mV at tt, hv because sw floats to 1.28 V} 580 955 0 0 0.2 0.2 {}
