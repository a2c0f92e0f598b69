* pd.sp -- supply current with en low
*----------------------------------------------------------------------------
* Powered-down supply current, en falling and en low through a supply ramp
*----------------------------------------------------------------------------
.include spice/passives.sp
.include spice/tripler.sp

.param fin     = 9e9
.param ampl    = 0.4472
.param vzero   = {vdd}
.param enstart = 0.7
.param enfrom  = 0.7
.param tedge   = 1n

*------------------------------------------------------------ supply
* vzero holds the supply at vdd while en falls, and is set to 0 for the
* ramp, which starts from zero on every node (uic).
vsup    vsup 0     dc {vdd} pwl(0 {vzero} 10n {vdd})
rsup    vsup vcc   0.1

*------------------------------------------------------------ enable
* en falls from 0.7 vdd to 0.3 vdd in 100 ps at tedge. For the ramp it
* rises with the supply and stays at 0.3 of it.
ven     en   0     dc {enstart*vdd} pwl(0 {enstart*vdd} {tedge} {enfrom*vdd} {tedge+100p} {0.3*vdd})
vedge   emark 0    {tedge}

*------------------------------------------------------------ input
vinp    sp   0     sin(0  {ampl} {fin})
vinn    sn   0     sin(0 {-ampl} {fin})
rinp    sp   inp   50
rinn    sn   inn   50

*------------------------------------------------------------ load
rload   outp outn  100

xdut    inp inn outp outn en vcc 0   tripler

vfin    fmark 0    {fin}

*------------------------------------------------------------ on-state guess
.nodeset v(xdut.xbias.vb)=0.8 v(xdut.xbias.pcore)={vdd-0.7} v(xdut.xbias.pout)={vdd-0.7}

* At reltol 1e-4 the truncation-error control alone holds the input-on
* run near 2.5 ps a step. trtol 70 loosens that control only, and the
* steps grow to about 7 ps at tt, which moved pd_ua by at most 0.64
* percent at tt, slow_cold and fast_hot.
.options method=gear reltol=1e-4 trtol=70

.control
set probes = ( v(fmark) v(emark) v(en) v(vcc) i(vsup) )
set wr_singlescale
set wr_vecnames

*------------------------------------------------------------ en falls, input on
* Once en has fallen the circuit only follows the input, so 20 ps steps
* (about six a period) hold the mean over whole periods.
save $probes
tran 20p 101n 0 20p
let fin  = v(fmark)
let edge = v(emark)
let ven  = v(en)
let vcc  = v(vcc)
let isup = -i(vsup)
wrdata pd_on.dat fin edge ven vcc isup
rusage trantime tranpoints

*------------------------------------------------------------ en falls, input absent
alterparam ampl = 0
reset
save $probes
tran 100p 101n 0 100p
let fin  = v(fmark)
let edge = v(emark)
let ven  = v(en)
let vcc  = v(vcc)
let isup = -i(vsup)
wrdata pd_off.dat fin edge ven vcc isup
rusage trantime tranpoints

*------------------------------------------------------------ supply ramp, en low
alterparam vzero = 0
alterparam enstart = 0
alterparam enfrom = 0.3
alterparam tedge = 10n
reset
save $probes
tran 100p 110n 0 100p uic
let fin  = v(fmark)
let edge = v(emark)
let ven  = v(en)
let vcc  = v(vcc)
let isup = -i(vsup)
wrdata pd_ramp.dat fin edge ven vcc isup
rusage trantime tranpoints
.endc
.end
