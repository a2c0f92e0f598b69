v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch
PTAT bias with start-up and output mirror} -1400 -820 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1400 -680 0 0 {name=p1 lab=ibuf}
C {devices/iopin.sym} -1400 -650 0 0 {name=p2 lab=idbl}
C {devices/iopin.sym} -1400 -620 0 0 {name=p3 lab=iquad}
C {devices/iopin.sym} -1400 -590 0 0 {name=p4 lab=iout}
C {devices/iopin.sym} -1400 -560 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -1400 -530 0 0 {name=p6 lab=gnd}
C {devices/iopin.sym} -1400 -500 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -1400 -470 0 0 {name=p8 lab=on}
T {PTAT core} -1300 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 0 {name=MP1
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u
}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l1 lab=vcc}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l2 lab=pcore}
C {devices/lab_pin.sym} -180 -370 0 1 {name=l3 lab=pcore}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l4 lab=vcc}
T {core diode, 2 x 4u/0.45u
15 uA at about 1.9 uA/um keeps
Q2 out of saturation at slow_cold} -240 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MP2
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u
}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 lab=vcc}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=pcore}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 lab=vb}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=vcc}
T {core mirror, equal to MP1} 160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1300 -100 0 0 {name=Q2A
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -1280 -130 0 1 {name=l9 lab=pcore}
C {devices/lab_pin.sym} -1320 -100 0 0 {name=l10 lab=vb}
C {devices/lab_pin.sym} -1280 -70 0 1 {name=l11 lab=e2}
C {devices/lab_pin.sym} -1280 -100 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -1160 -100 0 0 {name=Q2B
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -1140 -130 0 1 {name=l13 lab=pcore}
C {devices/lab_pin.sym} -1180 -100 0 0 {name=l14 lab=vb}
C {devices/lab_pin.sym} -1140 -70 0 1 {name=l15 lab=e2}
C {devices/lab_pin.sym} -1140 -100 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -1020 -100 0 0 {name=Q2C
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -1000 -130 0 1 {name=l17 lab=pcore}
C {devices/lab_pin.sym} -1040 -100 0 0 {name=l18 lab=vb}
C {devices/lab_pin.sym} -1000 -70 0 1 {name=l19 lab=e2}
C {devices/lab_pin.sym} -1000 -100 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -880 -100 0 0 {name=Q2D
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -860 -130 0 1 {name=l21 lab=pcore}
C {devices/lab_pin.sym} -900 -100 0 0 {name=l22 lab=vb}
C {devices/lab_pin.sym} -860 -70 0 1 {name=l23 lab=e2}
C {devices/lab_pin.sym} -860 -100 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -740 -100 0 0 {name=Q2E
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -720 -130 0 1 {name=l25 lab=pcore}
C {devices/lab_pin.sym} -760 -100 0 0 {name=l26 lab=vb}
C {devices/lab_pin.sym} -720 -70 0 1 {name=l27 lab=e2}
C {devices/lab_pin.sym} -720 -100 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -600 -100 0 0 {name=Q2F
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l29 lab=pcore}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l30 lab=vb}
C {devices/lab_pin.sym} -580 -70 0 1 {name=l31 lab=e2}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -460 -100 0 0 {name=Q2G
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -440 -130 0 1 {name=l33 lab=pcore}
C {devices/lab_pin.sym} -480 -100 0 0 {name=l34 lab=vb}
C {devices/lab_pin.sym} -440 -70 0 1 {name=l35 lab=e2}
C {devices/lab_pin.sym} -440 -100 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -320 -100 0 0 {name=Q2H
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -300 -130 0 1 {name=l37 lab=pcore}
C {devices/lab_pin.sym} -340 -100 0 0 {name=l38 lab=vb}
C {devices/lab_pin.sym} -300 -70 0 1 {name=l39 lab=e2}
C {devices/lab_pin.sym} -300 -100 0 1 {name=l40 lab=gnd}
T {Q2A to Q2H: eight unit emitters against Q1 (1:8),
VT ln 8 = 54 mV across R1 at tt} -1300 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l41 lab=vb}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l42 lab=vb}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l43 lab=gnd}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l44 lab=gnd}
T {Q1: unit emitter, diode} 160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 120 0 0 {name=R1
w=1u
l=13.85u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -1000 90 0 1 {name=l45 lab=e2}
C {devices/lab_pin.sym} -1000 150 0 1 {name=l46 lab=gnd}
T {R1: about 3.6 kohm, 15 uA core
length trimmed for 200 uA on ibuf at tt} -960 100 0 0 0.2 0.2 {}
T {output mirror} 500 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 560 -100 0 0 {name=QRA
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l47 lab=pout}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l48 lab=vb}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l49 lab=gnd}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l50 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 -100 0 0 {name=QRB
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l51 lab=pout}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l52 lab=vb}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l53 lab=gnd}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l54 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 -100 0 0 {name=QRC
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l55 lab=pout}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l56 lab=vb}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l57 lab=gnd}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l58 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 980 -100 0 0 {name=QRD
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l59 lab=pout}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l60 lab=vb}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l61 lab=gnd}
C {devices/lab_pin.sym} 1000 -100 0 1 {name=l62 lab=gnd}
T {QRA to QRD: four units copy Q1,
60 uA into MP_ref} 520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP_ref
l=0.4u
w=13.2u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.64p ad=1.98p ps=20u pd=15u
}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l63 lab=vcc}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l64 lab=pout}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l65 lab=pout}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l66 lab=vcc}
T {reference diode, 6 x 2.2u/0.4u
10 uA per finger, short L and
high density keep pout fast} 560 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MP_ibuf
l=0.4u
w=44u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.26p ad=6.6p ps=55u pd=50u
}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l67 lab=vcc}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l68 lab=pout}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l69 lab=ibuf}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l70 lab=vcc}
T {20 fingers, 200 uA} 960 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MP_idbl
l=0.4u
w=22u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.96p ad=3.3p ps=30u pd=25u
}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l71 lab=vcc}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l72 lab=pout}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l73 lab=idbl}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l74 lab=vcc}
T {10 fingers, 100 uA} 1260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MP_iquad
l=0.4u
w=44u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.26p ad=6.6p ps=55u pd=50u
}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l75 lab=vcc}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l76 lab=pout}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l77 lab=iquad}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l78 lab=vcc}
T {20 fingers, 200 uA} 1560 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=MP_iout
l=0.4u
w=88u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.86p ad=13.2p ps=105u pd=100u
}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l79 lab=vcc}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l80 lab=pout}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l81 lab=iout}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l82 lab=vcc}
T {40 fingers, 400 uA} 1860 -340 0 0 0.2 0.2 {}
T {start-up} 1400 -180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -100 0 0 {name=MP_sense
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u
}
C {devices/lab_pin.sym} 1470 -130 0 1 {name=l83 lab=vcc}
C {devices/lab_pin.sym} 1430 -100 0 0 {name=l84 lab=pout}
C {devices/lab_pin.sym} 1470 -70 0 1 {name=l85 lab=sense}
C {devices/lab_pin.sym} 1470 -100 0 1 {name=l86 lab=vcc}
T {copy of the output line,
4u against MN_sink, trips at
33 to 45 percent of final current} 1410 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 200 0 0 {name=MN_sink
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u
}
C {devices/lab_pin.sym} 1470 170 0 1 {name=l87 lab=sense}
C {devices/lab_pin.sym} 1430 200 0 0 {name=l88 lab=vcc}
C {devices/lab_pin.sym} 1470 230 0 1 {name=l89 lab=gnd}
C {devices/lab_pin.sym} 1470 200 0 1 {name=l90 lab=gnd}
T {weak sink, about 7 uA,
holds sense low while
the outputs are off} 1410 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1850 -100 0 0 {name=MP_kick
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u
}
C {devices/lab_pin.sym} 1870 -130 0 1 {name=l91 lab=vcc}
C {devices/lab_pin.sym} 1830 -100 0 0 {name=l92 lab=sense}
C {devices/lab_pin.sym} 1870 -70 0 1 {name=l93 lab=vb}
C {devices/lab_pin.sym} 1870 -100 0 1 {name=l94 lab=vcc}
T {feeds vb while sense is low,
the QR bank then pulls pout down,
below 1 nA at the operating point} 1810 -40 0 0 0.2 0.2 {}
T {enable buffer} 2200 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -400 0 0 {name=MI1P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} 2270 -430 0 1 {name=l200 lab=vcc}
C {devices/lab_pin.sym} 2230 -400 0 0 {name=l201 lab=en}
C {devices/lab_pin.sym} 2270 -370 0 1 {name=l202 lab=enb}
C {devices/lab_pin.sym} 2270 -400 0 1 {name=l203 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 -250 0 0 {name=MI1N
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u
}
C {devices/lab_pin.sym} 2270 -280 0 1 {name=l204 lab=enb}
C {devices/lab_pin.sym} 2230 -250 0 0 {name=l205 lab=en}
C {devices/lab_pin.sym} 2270 -220 0 1 {name=l206 lab=gnd}
C {devices/lab_pin.sym} 2270 -250 0 1 {name=l207 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2550 -400 0 0 {name=MI2P
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u
}
C {devices/lab_pin.sym} 2570 -430 0 1 {name=l208 lab=vcc}
C {devices/lab_pin.sym} 2530 -400 0 0 {name=l209 lab=enb}
C {devices/lab_pin.sym} 2570 -370 0 1 {name=l210 lab=on}
C {devices/lab_pin.sym} 2570 -400 0 1 {name=l211 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 -250 0 0 {name=MI2N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} 2570 -280 0 1 {name=l212 lab=on}
C {devices/lab_pin.sym} 2530 -250 0 0 {name=l213 lab=enb}
C {devices/lab_pin.sym} 2570 -220 0 1 {name=l214 lab=gnd}
C {devices/lab_pin.sym} 2570 -250 0 1 {name=l215 lab=gnd}
