v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad.sch
Double-balanced switching quad with its tuned load} -400 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -660 0 0 {name=p1 lab=lop}
C {devices/iopin.sym} -400 -630 0 0 {name=p2 lab=lon}
C {devices/iopin.sym} -400 -600 0 0 {name=p3 lab=ea}
C {devices/iopin.sym} -400 -570 0 0 {name=p4 lab=eb}
C {devices/iopin.sym} -400 -540 0 0 {name=p5 lab=ct}
C {devices/iopin.sym} -400 -510 0 0 {name=p6 lab=outp}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -400 -450 0 0 {name=p8 lab=trapp}
C {devices/iopin.sym} -400 -420 0 0 {name=p9 lab=trapn}
C {devices/iopin.sym} -400 -390 0 0 {name=p10 lab=ibias}
C {devices/iopin.sym} -400 -360 0 0 {name=p11 lab=vcc}
C {devices/iopin.sym} -400 -330 0 0 {name=p12 lab=gnd}
C {devices/iopin.sym} -400 -300 0 0 {name=p13 lab=on}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp model=cap_cmim spiceprefix=X m=1 w=25u l=25u}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bp}
T {0.94 pF, 2 ns with the base feed} 60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=Cn model=cap_cmim spiceprefix=X m=1 w=25u l=25u}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l3 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 520 30 0 0 {name=l4 sig_type=std_logic lab=bn}
T {as Cp} 580 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=Rb1 model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=4u}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l6 sig_type=std_logic lab=vbq}
T {2.2 kohm, half of vcc plus VBE at the base bias} 1100 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Qb model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l10 sig_type=std_logic lab=gnd}
T {VBE-tracking base bias keeps the tail sink in saturation} 60 155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=Rb2 model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=4u}
C {devices/lab_pin.sym} 520 170 0 0 {name=l11 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 520 230 0 0 {name=l12 sig_type=std_logic lab=xs}
T {2.2 kohm, as Rb1} 580 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=Cb model=cap_cmim spiceprefix=X m=1 w=20u l=20u}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l13 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {0.6 pF, holds the base bias at f} 1100 155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rp model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=4u}
C {devices/lab_pin.sym} 0 370 0 0 {name=l15 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 0 430 0 0 {name=l16 sig_type=std_logic lab=bp}
T {2.2 kohm base feed} 60 355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=Rn model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=4u}
C {devices/lab_pin.sym} 520 370 0 0 {name=l17 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 520 430 0 0 {name=l18 sig_type=std_logic lab=bn}
T {as Rp} 580 355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l20 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l21 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {pair a, 1 mA each at idle, 2 mA peak} 1100 355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 20 600 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {pair a} 60 555 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 600 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 540 570 0 1 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 600 0 0 {name=l28 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 540 630 0 1 {name=l29 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 540 600 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {pair b, collectors crossed} 580 555 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l31 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l32 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l33 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {pair b} 1100 555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RLp model=rppd spiceprefix=X body=gnd b=0 m=1 w=4u l=2.81u}
C {devices/lab_pin.sym} 0 770 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 830 0 0 {name=l36 sig_type=std_logic lab=outp}
T {200 ohm sets the loaded Q of the 27 GHz tank near 3} 60 755 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=RLn model=rppd spiceprefix=X body=gnd b=0 m=1 w=4u l=2.81u}
C {devices/lab_pin.sym} 520 770 0 0 {name=l37 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 520 830 0 0 {name=l38 sig_type=std_logic lab=outn}
T {as RLp} 580 755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=Ctp model=cap_cmim spiceprefix=X m=1 w=1.35u l=1.35u}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l40 sig_type=std_logic lab=outn}
T {tank half, 3 fF, trims the tank centre on the extracted wiring} 1100 755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 800 0 0 {name=Ctn model=cap_cmim spiceprefix=X m=1 w=1.35u l=1.35u}
C {devices/lab_pin.sym} 1560 770 0 0 {name=l51 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1560 830 0 0 {name=l52 sig_type=std_logic lab=outp}
T {as Ctp, bottom plate on outp so that both outputs see the same} 1620 755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Ctrp model=cap_cmim spiceprefix=X m=1 w=11.4u l=11.4u}
C {devices/lab_pin.sym} 0 970 0 0 {name=l41 sig_type=std_logic lab=trapp}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l42 sig_type=std_logic lab=trapn}
T {trap half, 0.19 pF; the pair resonates the two 0.4 nH trap coils at 9 GHz} 60 955 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Ctrn model=cap_cmim spiceprefix=X m=1 w=11.4u l=11.4u}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l53 sig_type=std_logic lab=trapn}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l54 sig_type=std_logic lab=trapp}
T {as Ctrp, plates the other way round} 60 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=Md model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=6u l=0.25u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.8p ad=0.9p ps=13.2u pd=6.6u}
C {devices/lab_pin.sym} 540 970 0 1 {name=l43 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l44 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l45 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {200 uA at 0.57 V, worst 1.0 V} 580 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=Mt model=sg13_lv_nmos spiceprefix=X ng=24 m=1 w=120u l=0.25u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=19.5p ad=18p ps=137.8u pd=127.2u}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l47 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l48 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l49 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l50 sig_type=std_logic lab=gnd}
T {20x for a 4 mA tail, worst 0.6 V running and 1.15 V powered down
(ss, 1.575 V, 85 C)} 1100 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1200 0 0 {name=Ms model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=40u l=0.45u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.6u pd=43.0u}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l55 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l56 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {opens the base string when powered down, where xs rises to vcc; about 100 ohm, 7 mV on vbq} 580 1155 0 0 0.2 0.2 {}
