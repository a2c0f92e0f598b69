v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {doubler.sch
Push-push doubler with replica bias and primary feed} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -390 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=col}
C {devices/iopin.sym} -400 -330 0 0 {name=p4 lab=vfeed}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -400 -270 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -400 -240 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp model=cap_cmim spiceprefix=X m=1 w=18u l=18u}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=b1}
T {0.5 pF, 35 ohm at 9 GHz against the 2 kohm base feed} 60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=Cn model=cap_cmim spiceprefix=X m=1 w=18u l=18u}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l4 sig_type=std_logic lab=b2}
T {as Cp} 580 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Qr model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {replica, 100 uA sets the idle bias of the pair} 1100 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=3.6u}
C {devices/lab_pin.sym} 0 170 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 230 0 0 {name=l10 sig_type=std_logic lab=b1}
T {2 kohm, 1 ns with Cp so the bias settles fast} 60 155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R2 model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=3.6u}
C {devices/lab_pin.sym} 520 170 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 230 0 0 {name=l12 sig_type=std_logic lab=b2}
T {as R1} 580 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l13 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l14 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {3x replica, about 5 mA for the pair under drive} 1100 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {as Q1} 60 355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=Rf model=rppd spiceprefix=X body=gnd b=0 m=1 w=10u l=3.6u}
C {devices/lab_pin.sym} 520 370 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 520 430 0 0 {name=l22 sig_type=std_logic lab=vfeed}
T {100 ohm drops the collectors so VCE peaks under 1.6 V at fast_hot} 580 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=Cf model=cap_cmim spiceprefix=X m=1 w=36u l=36u}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l23 sig_type=std_logic lab=vfeed}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {2 pF returns the 2f current of the primary} 1100 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Ct model=cap_cmim spiceprefix=X m=1 w=12.2u l=12.2u}
C {devices/lab_pin.sym} 0 570 0 0 {name=l25 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 0 630 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {225 fF tunes the 0.4 nH primary, which sets the phase of the 2f current at the quad so that its lower sideband at f is near its smallest} 60 555 0 0 0.2 0.2 {}
