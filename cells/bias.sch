v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch
PTAT bias with start-up, output mirror and enable} -1400 -820 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1400 -680 0 0 {name=p1 lab=ibuf}
C {devices/iopin.sym} -1400 -650 0 0 {name=p2 lab=idbl}
C {devices/iopin.sym} -1400 -620 0 0 {name=p3 lab=iquad}
C {devices/iopin.sym} -1400 -590 0 0 {name=p4 lab=iout}
C {devices/iopin.sym} -1400 -560 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -1400 -530 0 0 {name=p6 lab=gnd}
C {devices/iopin.sym} -1400 -500 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -1400 -470 0 0 {name=p8 lab=on}
T {PTAT core} -1300 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=MP1
l=1.1u
w=1.55u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.465p ad=0.465p ps=3.7u pd=3.7u
}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l1 lab=vcc}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l2 lab=pcore}
C {devices/lab_pin.sym} -180 -370 0 1 {name=l3 lab=pcore}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l4 lab=vcc}
T {core diode, 17 uA at about 12 uA per square,
strong inversion keeps Q2 out of saturation
and the copy to MP3 within 1 percent,
worst 1.0 V} -240 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP3
l=1.1u
w=7.75u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.395p ad=1.395p ps=11.1u pd=11.1u
}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 lab=vcc}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=pcore}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 lab=p3}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=vcc}
T {five units of MP1, about 66 uA into the NMOS copy,
worst 1.02 V (p3 is held at vcc when off)} 160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=MS3
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=3p ps=31.8u pd=21.2u
}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l9 lab=p3}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l11 lab=nref}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l12 lab=vcc}
T {run switch, under 50 mV drop,
keeps vcc off MP3 when powered down} 460 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1300 -100 0 0 {name=Q2A
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -1280 -130 0 1 {name=l13 lab=pcore}
C {devices/lab_pin.sym} -1320 -100 0 0 {name=l14 lab=vb}
C {devices/lab_pin.sym} -1280 -70 0 1 {name=l15 lab=e2}
C {devices/lab_pin.sym} -1280 -100 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -1160 -100 0 0 {name=Q2B
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -1140 -130 0 1 {name=l17 lab=pcore}
C {devices/lab_pin.sym} -1180 -100 0 0 {name=l18 lab=vb}
C {devices/lab_pin.sym} -1140 -70 0 1 {name=l19 lab=e2}
C {devices/lab_pin.sym} -1140 -100 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -1020 -100 0 0 {name=Q2C
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -1000 -130 0 1 {name=l21 lab=pcore}
C {devices/lab_pin.sym} -1040 -100 0 0 {name=l22 lab=vb}
C {devices/lab_pin.sym} -1000 -70 0 1 {name=l23 lab=e2}
C {devices/lab_pin.sym} -1000 -100 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -880 -100 0 0 {name=Q2D
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -860 -130 0 1 {name=l25 lab=pcore}
C {devices/lab_pin.sym} -900 -100 0 0 {name=l26 lab=vb}
C {devices/lab_pin.sym} -860 -70 0 1 {name=l27 lab=e2}
C {devices/lab_pin.sym} -860 -100 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -740 -100 0 0 {name=Q2E
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -720 -130 0 1 {name=l29 lab=pcore}
C {devices/lab_pin.sym} -760 -100 0 0 {name=l30 lab=vb}
C {devices/lab_pin.sym} -720 -70 0 1 {name=l31 lab=e2}
C {devices/lab_pin.sym} -720 -100 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -600 -100 0 0 {name=Q2F
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l33 lab=pcore}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l34 lab=vb}
C {devices/lab_pin.sym} -580 -70 0 1 {name=l35 lab=e2}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -460 -100 0 0 {name=Q2G
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -440 -130 0 1 {name=l37 lab=pcore}
C {devices/lab_pin.sym} -480 -100 0 0 {name=l38 lab=vb}
C {devices/lab_pin.sym} -440 -70 0 1 {name=l39 lab=e2}
C {devices/lab_pin.sym} -440 -100 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -320 -100 0 0 {name=Q2H
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -300 -130 0 1 {name=l41 lab=pcore}
C {devices/lab_pin.sym} -340 -100 0 0 {name=l42 lab=vb}
C {devices/lab_pin.sym} -300 -70 0 1 {name=l43 lab=e2}
C {devices/lab_pin.sym} -300 -100 0 1 {name=l44 lab=gnd}
T {Q2A to Q2H: eight unit emitters against Q1 (1:8), and Q1 carries
about 9.5 times their current, so VT ln 76 = 112 mV across R1 at tt} -1300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l45 lab=vb}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l46 lab=vb}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l47 lab=gnd}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l48 lab=gnd}
T {Q1: unit emitter, diode,
fed from the output line by MP2} 160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 140 0 0 {name=R1
w=2u
l=55u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -1000 110 0 1 {name=l49 lab=e2}
C {devices/lab_pin.sym} -1000 170 0 1 {name=l50 lab=gnd}
T {R1: about 6.7 kohm, length trimmed
for 200 uA on ibuf at tt} -960 120 0 0 0.2 0.2 {}
T {NMOS copy} 500 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MN_ref
l=3.2u
w=3.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.96p ad=0.48p ps=7.6u pd=3.8u
}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l51 lab=nref}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l52 lab=nref}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l53 lab=gnd}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l54 lab=gnd}
T {copy diode, long channel for
0.6 percent against MN_copy, worst 1.04 V} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN_copy
l=3.2u
w=4.8u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.96p ad=0.96p ps=7.6u pd=7.6u
}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l55 lab=ncopy}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l56 lab=nref}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l57 lab=gnd}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l58 lab=gnd}
T {1.5 times MN_ref, 100 uA into MP_ref,
worst 1.04 V (VGS, ss, 1.575 V, 85 C)} 760 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MS_copy
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u
}
C {devices/lab_pin.sym} 820 120 0 1 {name=l59 lab=pout}
C {devices/lab_pin.sym} 780 150 0 0 {name=l60 lab=on}
C {devices/lab_pin.sym} 820 180 0 1 {name=l61 lab=ncopy}
C {devices/lab_pin.sym} 820 150 0 1 {name=l62 lab=gnd}
T {run switch, keeps vcc off MN_copy
when powered down} 760 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 150 0 0 {name=C_copy model=cap_cmim spiceprefix=X m=1 w=10u l=10u}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l1060 lab=ncopy}
C {devices/lab_pin.sym} 1100 180 0 0 {name=l1061 lab=gnd}
T {0.15 pF, holds ncopy at the level that MS_copy
leaves as it turns on, until MN_copy conducts} 1140 130 0 0 0.2 0.2 {}
T {output mirror} 1000 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MP_ref
l=0.7u
w=29.5u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.31p ad=5.31p ps=37.2u pd=37.2u
}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l63 lab=vcc}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l64 lab=pout}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l65 lab=pout}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l66 lab=vcc}
T {reference diode, 5 units of 20 uA,
L = 0.7u against the kit's length spread} 960 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MP2
l=0.7u
w=47.2u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.85p ad=7.08p ps=62u pd=49.6u
}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l67 lab=vcc}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l68 lab=pout}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l69 lab=vb}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l70 lab=vcc}
T {8 units, 160 uA into Q1} 1260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MP_ibuf
l=0.7u
w=59u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.62p ad=8.85p ps=74.4u pd=62u
}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l71 lab=vcc}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l72 lab=pout}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l73 lab=ibuf}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l74 lab=vcc}
T {10 units, 200 uA} 1560 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=MP_idbl
l=0.7u
w=29.5u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.31p ad=5.31p ps=37.2u pd=37.2u
}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l75 lab=vcc}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l76 lab=pout}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l77 lab=idbl}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l78 lab=vcc}
T {5 units, 100 uA} 1860 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -400 0 0 {name=MP_iquad
l=0.7u
w=59u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.62p ad=8.85p ps=74.4u pd=62u
}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l79 lab=vcc}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l80 lab=pout}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l81 lab=iquad}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l82 lab=vcc}
T {10 units, 200 uA} 2160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -400 0 0 {name=MP_iout
l=0.7u
w=118u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=19.47p ad=17.7p ps=136.4u pd=124u
}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l83 lab=vcc}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l84 lab=pout}
C {devices/lab_pin.sym} 2520 -370 0 1 {name=l85 lab=iout}
C {devices/lab_pin.sym} 2520 -400 0 1 {name=l86 lab=vcc}
T {20 units, 400 uA} 2460 -340 0 0 0.2 0.2 {}
T {start-up} 1000 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MP_sense
l=0.7u
w=5.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.77p ad=1.77p ps=12.4u pd=12.4u
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l87 lab=vcc}
C {devices/lab_pin.sym} 980 200 0 0 {name=l88 lab=pout}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l89 lab=sense}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l90 lab=vcc}
T {one output unit, trips at 35 to 45
percent of final current} 960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 450 0 0 {name=MN_sink
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u
}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l91 lab=sense}
C {devices/lab_pin.sym} 980 450 0 0 {name=l92 lab=on}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l93 lab=gnd}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l94 lab=gnd}
T {weak sink, about 7 uA, holds sense low
while the outputs are off} 960 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MP_kick
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u
}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l95 lab=on}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l96 lab=sense}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l97 lab=vb}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l98 lab=vcc}
T {feeds vb while sense is low,
below 1 nA at the operating point} 1260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 450 0 0 {name=MP_kref
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u
}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l99 lab=on}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l100 lab=sense}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l101 lab=nref}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l102 lab=vcc}
T {charges the copy gates, about
100 uA while sense is low} 1260 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MP_pull
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l103 lab=on}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l104 lab=sense}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l105 lab=kick}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l106 lab=vcc}
T {raises kick while sense is low} 1560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 450 0 0 {name=MN_kick
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u
}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l107 lab=kick}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l108 lab=vcc}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l109 lab=gnd}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l110 lab=gnd}
T {weak sink, holds kick low
once sense is high} 1560 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 450 0 0 {name=MN_kcore
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u
}
C {devices/lab_pin.sym} 1920 420 0 1 {name=l111 lab=pcore}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l112 lab=kick}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l113 lab=gnd}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l114 lab=gnd}
T {pulls the core diode from vcc,
about 15 uA while kick is high} 1860 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 0 {name=MN_pull
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u
}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l115 lab=pout}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l116 lab=kick}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l117 lab=gnd}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l118 lab=gnd}
T {pulls the output line down from vcc,
its 1.2 pF slews in 3 ns} 1860 260 0 0 0.2 0.2 {}
T {power-down} -1300 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 400 0 0 {name=MH_pcore
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} -1280 370 0 1 {name=l119 lab=vcc}
C {devices/lab_pin.sym} -1320 400 0 0 {name=l120 lab=on}
C {devices/lab_pin.sym} -1280 430 0 1 {name=l121 lab=pcore}
C {devices/lab_pin.sym} -1280 400 0 1 {name=l122 lab=vcc}
T {holds pcore at vcc} -1340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 400 0 0 {name=MH_p3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} -980 370 0 1 {name=l123 lab=vcc}
C {devices/lab_pin.sym} -1020 400 0 0 {name=l124 lab=on}
C {devices/lab_pin.sym} -980 430 0 1 {name=l125 lab=p3}
C {devices/lab_pin.sym} -980 400 0 1 {name=l126 lab=vcc}
T {holds p3 at vcc} -1040 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 400 0 0 {name=MH_pout
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} -680 370 0 1 {name=l127 lab=vcc}
C {devices/lab_pin.sym} -720 400 0 0 {name=l128 lab=on}
C {devices/lab_pin.sym} -680 430 0 1 {name=l129 lab=pout}
C {devices/lab_pin.sym} -680 400 0 1 {name=l130 lab=vcc}
T {holds pout at vcc} -740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 700 0 0 {name=MH_sense
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} -1280 670 0 1 {name=l131 lab=sense}
C {devices/lab_pin.sym} -1320 700 0 0 {name=l132 lab=enb}
C {devices/lab_pin.sym} -1280 730 0 1 {name=l133 lab=gnd}
C {devices/lab_pin.sym} -1280 700 0 1 {name=l134 lab=gnd}
T {holds sense at gnd} -1340 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 700 0 0 {name=MH_nref
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} -980 670 0 1 {name=l135 lab=nref}
C {devices/lab_pin.sym} -1020 700 0 0 {name=l136 lab=enb}
C {devices/lab_pin.sym} -980 730 0 1 {name=l137 lab=gnd}
C {devices/lab_pin.sym} -980 700 0 1 {name=l138 lab=gnd}
T {holds nref at gnd} -1040 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 700 0 0 {name=MH_ibuf
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} -680 670 0 1 {name=l139 lab=ibuf}
C {devices/lab_pin.sym} -720 700 0 0 {name=l140 lab=enb}
C {devices/lab_pin.sym} -680 730 0 1 {name=l141 lab=gnd}
C {devices/lab_pin.sym} -680 700 0 1 {name=l142 lab=gnd}
T {holds ibuf at gnd} -740 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 700 0 0 {name=MH_idbl
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} -380 670 0 1 {name=l143 lab=idbl}
C {devices/lab_pin.sym} -420 700 0 0 {name=l144 lab=enb}
C {devices/lab_pin.sym} -380 730 0 1 {name=l145 lab=gnd}
C {devices/lab_pin.sym} -380 700 0 1 {name=l146 lab=gnd}
T {holds idbl at gnd} -440 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 700 0 0 {name=MH_iquad
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} -80 670 0 1 {name=l147 lab=iquad}
C {devices/lab_pin.sym} -120 700 0 0 {name=l148 lab=enb}
C {devices/lab_pin.sym} -80 730 0 1 {name=l149 lab=gnd}
C {devices/lab_pin.sym} -80 700 0 1 {name=l150 lab=gnd}
T {holds iquad at gnd} -140 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=MH_iout
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} 220 670 0 1 {name=l151 lab=iout}
C {devices/lab_pin.sym} 180 700 0 0 {name=l152 lab=enb}
C {devices/lab_pin.sym} 220 730 0 1 {name=l153 lab=gnd}
C {devices/lab_pin.sym} 220 700 0 1 {name=l154 lab=gnd}
T {holds iout at gnd} 160 760 0 0 0.2 0.2 {}
T {enable buffer} 2300 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -400 0 0 {name=MI1P
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u
}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l155 lab=vcc}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l156 lab=en}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l157 lab=enb0}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l158 lab=vcc}
T {long and narrow: the only pull-up of enb0, so a low
pulse on en shorter than 2 ns never reaches MI2;
under 30 nA with en at 0.7 vcc, fast_hot} 2260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -150 0 0 {name=MI1N
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l159 lab=enb0}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l160 lab=en}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l161 lab=gnd}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l162 lab=gnd}
T {pulls enb0 down in 0.6 ns with en at 0.7 vcc, slow_cold;
trips above 0.35 vcc, 0.1 uA with en at 0.3 vcc, fast_hot} 2260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -400 0 0 {name=MI2P
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u
}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l163 lab=vcc}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l164 lab=enb0}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l165 lab=ena}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l166 lab=vcc}
T {small, loads enb0 lightly} 2560 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -150 0 0 {name=MI2N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} 2620 -180 0 1 {name=l167 lab=ena}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l168 lab=enb0}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l169 lab=gnd}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l170 lab=gnd}
T {} 2560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -400 0 0 {name=MI3P
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u
}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l171 lab=vcc}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l172 lab=ena}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l173 lab=enb}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l174 lab=vcc}
T {drives the switch gates on enb} 2860 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -150 0 0 {name=MI3N
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.5p ad=1.5p ps=10.6u pd=10.6u
}
C {devices/lab_pin.sym} 2920 -180 0 1 {name=l175 lab=enb}
C {devices/lab_pin.sym} 2880 -150 0 0 {name=l176 lab=ena}
C {devices/lab_pin.sym} 2920 -120 0 1 {name=l177 lab=gnd}
C {devices/lab_pin.sym} 2920 -150 0 1 {name=l178 lab=gnd}
T {} 2860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -400 0 0 {name=MI4P
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=6p ps=61.8u pd=41.2u
}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l179 lab=vcc}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l180 lab=enb}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l181 lab=on}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l182 lab=vcc}
T {drives on, 1 pF in under 2 ns} 3160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -150 0 0 {name=MI4N
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=3p ps=41.2u pd=20.6u
}
C {devices/lab_pin.sym} 3220 -180 0 1 {name=l183 lab=on}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l184 lab=enb}
C {devices/lab_pin.sym} 3220 -120 0 1 {name=l185 lab=gnd}
C {devices/lab_pin.sym} 3220 -150 0 1 {name=l186 lab=gnd}
T {} 3160 -90 0 0 0.2 0.2 {}
T {doubler boost} 2300 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 250 0 0 {name=MW_chg
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u
}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l1001 lab=vcc}
C {devices/lab_pin.sym} 2280 250 0 0 {name=l1002 lab=enb}
C {devices/lab_pin.sym} 2320 280 0 1 {name=l1003 lab=wdrv}
C {devices/lab_pin.sym} 2320 250 0 1 {name=l1004 lab=vcc}
T {opens the window with enb;
wide, so that RW sets its time} 2260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 250 0 0 {name=MW_p
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u
}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l1005 lab=vcc}
C {devices/lab_pin.sym} 2680 250 0 0 {name=l1006 lab=wramp}
C {devices/lab_pin.sym} 2720 280 0 1 {name=l1007 lab=window}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l1008 lab=vcc}
T {weak, so that the hv threshold of MW_n
ends the window, later at slow corners;
off once wramp is at vcc} 2660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 250 0 0 {name=MG_pw
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u
}
C {devices/lab_pin.sym} 3120 220 0 1 {name=l1009 lab=vcc}
C {devices/lab_pin.sym} 3080 250 0 0 {name=l1010 lab=window}
C {devices/lab_pin.sym} 3120 280 0 1 {name=l1011 lab=boostb}
C {devices/lab_pin.sym} 3120 250 0 1 {name=l1012 lab=vcc}
T {NAND of window and on,
releases MB in 0.6 ns} 3060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 250 0 0 {name=MG_pon
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u
}
C {devices/lab_pin.sym} 3520 220 0 1 {name=l1013 lab=vcc}
C {devices/lab_pin.sym} 3480 250 0 0 {name=l1014 lab=on}
C {devices/lab_pin.sym} 3520 280 0 1 {name=l1015 lab=boostb}
C {devices/lab_pin.sym} 3520 250 0 1 {name=l1016 lab=vcc}
T {keeps MB off while powered down} 3460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 250 0 0 {name=MB
l=0.45u
w=14u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.2p ad=4.2p ps=28.6u pd=28.6u
}
C {devices/lab_pin.sym} 3920 220 0 1 {name=l1017 lab=vcc}
C {devices/lab_pin.sym} 3880 250 0 0 {name=l1018 lab=boostb}
C {devices/lab_pin.sym} 3920 280 0 1 {name=l1019 lab=idbl}
C {devices/lab_pin.sym} 3920 250 0 1 {name=l1020 lab=vcc}
T {boost into idbl, 250 uA (3.4 idbl) at slow_cold,
480 uA at fast_hot; 0.1 nA when off, fast_hot} 3860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 250 0 0 {name=MB_ibuf
l=0.45u
w=14u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.2p ad=4.2p ps=28.6u pd=28.6u
}
C {devices/lab_pin.sym} 4220 220 0 1 {name=l1062 lab=vcc}
C {devices/lab_pin.sym} 4180 250 0 0 {name=l1063 lab=boostb}
C {devices/lab_pin.sym} 4220 280 0 1 {name=l1064 lab=ibuf}
C {devices/lab_pin.sym} 4220 250 0 1 {name=l1065 lab=vcc}
T {boost into ibuf, 260 uA at slow_cold to 490 uA
at fast_hot, so that the input buffer's sinks
hold lop and lon as the doubler's bases rise} 4160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 550 0 0 {name=RW
w=0.5u
l=40u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2300 520 0 1 {name=l1021 lab=wdrv}
C {devices/lab_pin.sym} 2300 580 0 1 {name=l1022 lab=wramp}
T {20 kohm; with CW the boost ends 12.7 ns after
en rises at slow_cold, 9.1 at tt and 6.7 at fast_hot,
once the step that the input buffer puts on
the doubler's bases as it wakes is made up} 2340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 550 0 0 {name=MW_n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} 2720 520 0 1 {name=l1023 lab=window}
C {devices/lab_pin.sym} 2680 550 0 0 {name=l1024 lab=wramp}
C {devices/lab_pin.sym} 2720 580 0 1 {name=l1025 lab=gnd}
C {devices/lab_pin.sym} 2720 550 0 1 {name=l1026 lab=gnd}
T {ends the window at its threshold,
near 0.6 of vcc at slow_cold} 2660 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 550 0 0 {name=MG_nw
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u
}
C {devices/lab_pin.sym} 3120 520 0 1 {name=l1027 lab=boostb}
C {devices/lab_pin.sym} 3080 550 0 0 {name=l1028 lab=window}
C {devices/lab_pin.sym} 3120 580 0 1 {name=l1029 lab=gstack}
C {devices/lab_pin.sym} 3120 550 0 1 {name=l1030 lab=gnd}
T {NAND stack, turns MB on
within 0.8 ns of on} 3060 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 850 0 0 {name=CW model=cap_cmim spiceprefix=X m=1 w=16u l=16u}
C {devices/lab_pin.sym} 2300 820 0 0 {name=l1031 lab=wramp}
C {devices/lab_pin.sym} 2300 880 0 0 {name=l1032 lab=gnd}
T {0.39 pF} 2340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 850 0 0 {name=MW_rst
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u
}
C {devices/lab_pin.sym} 2720 820 0 1 {name=l1033 lab=wramp}
C {devices/lab_pin.sym} 2680 850 0 0 {name=l1034 lab=enb}
C {devices/lab_pin.sym} 2720 880 0 1 {name=l1035 lab=gnd}
C {devices/lab_pin.sym} 2720 850 0 1 {name=l1036 lab=gnd}
T {clears the window while powered down} 2660 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 850 0 0 {name=MG_non
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u
}
C {devices/lab_pin.sym} 3120 820 0 1 {name=l1037 lab=gstack}
C {devices/lab_pin.sym} 3080 850 0 0 {name=l1038 lab=on}
C {devices/lab_pin.sym} 3120 880 0 1 {name=l1039 lab=gnd}
C {devices/lab_pin.sym} 3120 850 0 1 {name=l1040 lab=gnd}
T {as MG_nw} 3060 910 0 0 0.2 0.2 {}
