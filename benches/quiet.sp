* quiet.sp -- idle tripler ringing down after current kicks
*----------------------------------------------------------------------------
* Idle stability from current kicks
*----------------------------------------------------------------------------
.include spice/passives.sp
.include spice/tripler.sp

*------------------------------------------------------------ kick timing
* Each kick is a 1 mA trapezoid of 40 ps, 4 ns after the one before.
.param ik    = 1m
.param edge  = 15p
.param top   = 10p
.param gap   = 4n
.param first = 0.5n
.param t2    = {first+gap}
.param t3    = {first+2*gap}
.param t4    = {first+3*gap}

* The core kick is held off in the first run and the RF kicks in the
* second, by alterparam.
.param ikc   = 0

*------------------------------------------------------------ supply
vsup    vsup 0     {vdd}
rsup    vsup vcc   0.1

*------------------------------------------------------------ input
* The sources sit at 0 V behind their 50 ohm.
vinp    sp   0     0
vinn    sn   0     0
rinp    sp   inp   50
rinn    sn   inn   50

*------------------------------------------------------------ load
rload   outp outn  100

xdut    inp inn outp outn vcc vcc 0   tripler

*------------------------------------------------------------ kicks
* The sources reach top-level nets of the tripler by their flattened names.
* One source of each kick flows through a 0 V source, whose current marks
* the kick in the data. The differential kicks push into one side and pull
* from the other.
ikcmp   0        kcmp     pwl(0 0 {first} 0 {first+edge} {ik} {first+edge+top} {ik} {first+2*edge+top} 0)
ikcmn   0        xdut.qn  pwl(0 0 {first} 0 {first+edge} {ik} {first+edge+top} {ik} {first+2*edge+top} 0)
vmcmp   kcmp     xdut.qp  0

ikdiff  kdiff    xdut.qp  pwl(0 0 {t2} 0 {t2+edge} {ik} {t2+edge+top} {ik} {t2+2*edge+top} 0)
vmdiff  xdut.qn  kdiff    0

ikcol   0        kcol     pwl(0 0 {t3} 0 {t3+edge} {ik} {t3+edge+top} {ik} {t3+2*edge+top} 0)
vmcol   kcol     xdut.col 0

ikout   kout     outp     pwl(0 0 {t4} 0 {t4+edge} {ik} {t4+edge+top} {ik} {t4+2*edge+top} 0)
vmout   outn     kout     0

* The core kick goes into the output line, which is the mirror gate that
* feeds Q1 and the loop's slowest node. A kick into vb is taken up by Q1's
* diode within picoseconds and hardly reaches the loop.
ikcore  0        kcore    pwl(0 0 {first} 0 {first+edge} {ikc} {first+edge+top} {ikc} {first+2*edge+top} 0)
vmcore  kcore    xdut.xbias.pout 0

.options method=gear reltol=1e-4

.control
save v(outp) v(outn) v(xdut.qp) v(xdut.qn) v(xdut.col)
+ i(vmcmp) i(vmdiff) i(vmcol) i(vmout)

* The run goes on one spacing past the last kick, for its late window.
tran 1p 16.5n 0 1p
rusage trantime tranpoints

*------------------------------------------------------------ data
let out       = v(outp) - v(outn)
let quad_cm   = (v(xdut.qp) + v(xdut.qn)) / 2
let quad_diff = v(xdut.qp) - v(xdut.qn)
let col       = v(xdut.col)
let kick_cm   = i(vmcmp)
let kick_diff = i(vmdiff)
let kick_col  = i(vmcol)
let kick_out  = i(vmout)
set wr_singlescale
set wr_vecnames
wrdata quiet.dat out quad_cm quad_diff col kick_cm kick_diff kick_col kick_out

*------------------------------------------------------------ core kick
* The core settles over nanoseconds, so its kick gets a longer run of its
* own at a coarser step.
alterparam ik  = 0
alterparam ikc = 1m
reset
save @q.xdut.xbias.xq1.qnpn13g2[ic] i(vmcore)
tran 5p 30.5n 0 5p
rusage trantime tranpoints
let core      = @q.xdut.xbias.xq1.qnpn13g2[ic]
let kick_core = i(vmcore)
wrdata quiet_core.dat core kick_core
.endc
.end
