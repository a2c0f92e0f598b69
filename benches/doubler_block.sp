* doubler_block.sp -- doubler 2f current into the transformer primary
*----------------------------------------------------------------------------
* Doubler between its input buffer and the quad-loaded transformer
*----------------------------------------------------------------------------
.include spice/passives.sp
.include build/sub/bias.spice
.include build/sub/inbuf.spice

*------------------------------------------------------------ supply
vsup    vsup 0     {vdd}
rsup    vsup vcc   0.1

*------------------------------------------------------------ input
* Each side is 0.4472 V peak open-circuit behind 50 ohm, in antiphase,
* which is 0 dBm available from the differential source.
vinp    sp   0     sin(0  0.4472 {fin})
vinn    sn   0     sin(0 -0.4472 {fin})
rinp    sp   inp   50
rinn    sn   inn   50

*------------------------------------------------------------ blocks
xbias   ibuf idbl iquad iout vcc 0 vcc on                 bias
xin     inp inn ep en ibuf vcc 0                          inbuf
xdbl    ep en col vfeed idbl vcc 0                        doubler
xquad   ep en s1 s2 ct qp qn trapp trapn iquad vcc 0 on quad

* The output buffer's bias diode stands in for that buffer.
xmout   iout iout 0 0 sg13_lv_nmos w=7u l=0.2u ng=2 as=2.1p ad=1.05p ps=15.2u pd=7.6u

*------------------------------------------------------------ primary
vprim   col  pin   0
xxfmr   pin  vfeed s1 ct s2   xfmr  lp=0.4n ls=0.6n f0=18e9

*------------------------------------------------------------ quad load
xlqp    qp   vcc   coil  l=3n    f0=27e9
xlqn    qn   vcc   coil  l=3n    f0=27e9
xltrapp qp   trapp coil  l=0.4n f0=9e9
xltrapn qn   trapn coil  l=0.4n f0=9e9

*------------------------------------------------------------ wire loads
* Routing estimates from the top level. Those on col and idbl are left
* out, because the doubler's own wiring comes from its extraction.
cwep    ep    0  15f
cwen    en    0  15f
cws1    s1    0  10f
cws2    s2    0  10f
cwct    ct    0  5f
cwqp    qp    0  10f
cwqn    qn    0  10f
cwbuf   ibuf  0  20f
cwquad  iquad 0  20f
cwout   iout  0  20f

* carries the input frequency into the control section
vfin    fmark 0    {fin}

.options method=gear reltol=1e-4

.control
save i(vprim) v(fmark)

* 4 ns settles the base bias (R1 Cp is 1 ns), and the 2 ns window holds
* whole periods at 8.5, 9 and 9.5 GHz.
tran 0.5p 6n 0 0.5p

*------------------------------------------------------------ 2f amplitude
let fin    = v(fmark)[0]
let iprim  = i(vprim)
let icos   = iprim * cos(4 * pi * fin * time)
let isin   = iprim * sin(4 * pi * fin * time)
meas tran prim_cos  integ icos  from=4n to=6n
meas tran prim_sin  integ isin  from=4n to=6n
meas tran prim_mean avg   iprim from=4n to=6n

let i2f_ma    = 1e3 * sqrt(prim_cos^2 + prim_sin^2) / 1n
let idc_ma    = 1e3 * prim_mean
print i2f_ma
print idc_ma
.endc
.end
