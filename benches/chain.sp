* chain.sp -- tripler at 0 dBm differential input into 100 ohm
*----------------------------------------------------------------------------
* Whole chain at one input frequency
*----------------------------------------------------------------------------
.include spice/passives.sp
.include spice/tripler.sp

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

*------------------------------------------------------------ load
rload   outp outn  100

xdut    inp inn outp outn vcc vcc 0   tripler

* carries the input frequency into the data file
vfin    fmark 0    {fin}

.options method=gear reltol=1e-4

.control
save v(outp) v(outn) v(vsup) i(vsup) v(fmark) v(vcc)
+ v(xdut.lop) v(xdut.lon) v(xdut.col) v(xdut.idbl)
+ v(xdut.qp) v(xdut.qn) v(xdut.s1) v(xdut.s2)
+ v(xdut.xquad.vbq) v(xdut.xquad.xb)
+ v(xdut.xout.e1) v(xdut.xout.e2) v(xdut.xout.vbo) v(xdut.xout.xb)
+ v(xdut.xin.bp) v(xdut.xin.bn) v(xdut.xdbl.b1) v(xdut.xdbl.b2)
+ v(xdut.xquad.bp) v(xdut.xquad.bn) v(xdut.xout.bp) v(xdut.xout.bn)
+ v(xdut.xbias.vb) v(xdut.xbias.pcore) v(xdut.xbias.pout) v(xdut.xbias.e2)

* window B ends by 9.12 ns at the lowest input frequency
tran 0.5p 9.3n 0 0.5p
rusage trantime tranpoints

*------------------------------------------------------------ data
let vout     = v(outp) - v(outn)
let isup     = -i(vsup)
let vsup     = v(vsup)
let fin      = v(fmark)
let vce_inp  = v(vcc) - v(xdut.lop)
let vce_inn  = v(vcc) - v(xdut.lon)
let vce_dbl  = v(xdut.col)
let vce_rep  = v(xdut.idbl)
let vce_q1   = v(xdut.qp) - v(xdut.s1)
let vce_q2   = v(xdut.qn) - v(xdut.s1)
let vce_q3   = v(xdut.qn) - v(xdut.s2)
let vce_q4   = v(xdut.qp) - v(xdut.s2)
let vce_qb   = v(xdut.xquad.vbq) - v(xdut.xquad.xb)
let vce_o1   = v(outn) - v(xdut.xout.e1)
let vce_o2   = v(outp) - v(xdut.xout.e2)
let vce_ob   = v(xdut.xout.vbo) - v(xdut.xout.xb)
let vce_core = v(xdut.xbias.pcore) - v(xdut.xbias.e2)

* forward base-collector voltage; diode-connected devices sit at zero
let vbc_inp  = v(xdut.xin.bp) - v(vcc)
let vbc_inn  = v(xdut.xin.bn) - v(vcc)
let vbc_dbl1 = v(xdut.xdbl.b1) - v(xdut.col)
let vbc_dbl2 = v(xdut.xdbl.b2) - v(xdut.col)
let vbc_q1   = v(xdut.xquad.bp) - v(xdut.qp)
let vbc_q2   = v(xdut.xquad.bn) - v(xdut.qn)
let vbc_q3   = v(xdut.xquad.bp) - v(xdut.qn)
let vbc_q4   = v(xdut.xquad.bn) - v(xdut.qp)
let vbc_o1   = v(xdut.xout.bp) - v(outn)
let vbc_o2   = v(xdut.xout.bn) - v(outp)
let vbc_core = v(xdut.xbias.vb) - v(xdut.xbias.pcore)
set wr_singlescale
set wr_vecnames
wrdata chain.dat vout isup vsup fin vce_inp vce_inn vce_dbl vce_rep vce_q1 vce_q2 vce_q3 vce_q4 vce_qb vce_o1 vce_o2 vce_ob vce_core
+ vbc_inp vbc_inn vbc_dbl1 vbc_dbl2 vbc_q1 vbc_q2 vbc_q3 vbc_q4 vbc_o1 vbc_o2 vbc_core
.endc
.end
