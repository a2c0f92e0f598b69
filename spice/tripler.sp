* tripler.sp
*----------------------------------------------------------------------------
* Self-mixing frequency tripler, top level
*----------------------------------------------------------------------------
.subckt tripler inp inn outp outn en vcc gnd

*------------------------------------------------------------ blocks
xbias   ibuf idbl iquad iout vcc gnd en on                bias
xin     inp inn lop lon ibuf vcc gnd                      inbuf
xdbl    lop lon col vfeed idbl vcc gnd                    doubler
xquad   lop lon s1 s2 ct qp qn trapp trapn iquad vcc gnd on quad
xout    qp qn outp outn vfo iout vcc gnd on               outbuf

*------------------------------------------------------------ transformer
* The doubler's 2f current flows in the primary. The secondary's halves
* feed the quad's two emitter pairs in antiphase, and its centre tap
* carries the quad's own tail current. The primary is kept at 0.4 nH, because
* at 0.6 nH its swing put the doubler's VCE at 1.64 V in the fast cold corner.
xxfmr   col vfeed s1 ct s2   xfmr  lp=0.4n ls=0.6n f0=18e9

*------------------------------------------------------------ quad load
* The two trap coils and the quad's 0.39 pF resonate at f across the load,
* and above f the trap is the main inductance of the 27 GHz tank. One coil
* on each side keeps the load symmetric, so that 2f stays common-mode.
xlqp    qp vcc    coil  l=3n     f0=27e9
xlqn    qn vcc    coil  l=3n     f0=27e9
xltrapp qp trapp  coil  l=0.4n   f0=9e9
xltrapn qn trapn  coil  l=0.4n   f0=9e9

*------------------------------------------------------------ output tank
* The coils are fed from vfo, which the output buffer holds below vcc by its
* own tail current.
xlop    outp vfo  coil  l=0.5n  f0=27e9
xlon    outn vfo  coil  l=0.5n  f0=27e9

*------------------------------------------------------------ wire loads
* Routes between the blocks at the top level, which is not drawn. The
* doubler's and the quad's own wiring comes from their extracted layouts,
* so these estimates stand only for the wires that join the cells.
cwlop   lop   gnd  15f
cwlon   lon   gnd  15f
cwcol   col   gnd  10f
cws1    s1    gnd  10f
cws2    s2    gnd  10f
cwct    ct    gnd  5f
cwqp    qp    gnd  10f
cwqn    qn    gnd  10f
cwop    outp  gnd  10f
cwon    outn  gnd  10f
cwbuf   ibuf  gnd  20f
cwdbl   idbl  gnd  20f
cwquad  iquad gnd  20f
cwout   iout  gnd  20f

.ends tripler
