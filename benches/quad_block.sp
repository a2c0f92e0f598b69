* quad_block.sp -- quad third harmonic for a 2f drive into the primary
*----------------------------------------------------------------------------
* Quad with its input buffer, transformer, load, trap and output buffer
*----------------------------------------------------------------------------
.include spice/passives.sp
.include build/sub/bias.spice
.include build/sub/inbuf.spice
.include build/sub/outbuf.spice

.param ampl    = 0.4472
.param r_drive = 1k
.param v_drive = 3.0

*------------------------------------------------------------ supply
vsup    vsup 0     {vdd}
rsup    vsup vcc   0.1

*------------------------------------------------------------ bias
* An npn diode stands in for the doubler's replica on idbl.
xbias   ibuf idbl iquad iout vcc 0 vcc on          bias
xl_idbl idbl idbl 0 0                              npn13G2 Nx=1

*------------------------------------------------------------ input
* Each side is 0.4472 V peak open-circuit behind 50 ohm, in antiphase.
vinp    sp   0     sin(0  {ampl} {fin})
vinn    sn   0     sin(0 {-ampl} {fin})
rinp    sp   inp   50
rinn    sn   inn   50
xin     inp inn ep en ibuf vcc 0                   inbuf

*------------------------------------------------------------ 2f drive
* The doubler is replaced by a sine at 2f behind 1 kohm, about ten times the
* primary's impedance, which puts close to 3 mA peak into the primary. Its
* far end is grounded, as the doubler's bypassed feed is at 2f.
v2f     drv  0     sin(0 {v_drive} {2*fin})
r2f     drv  col   {r_drive}
xxfmr   col  0 s1 ct s2                            xfmr lp=0.4n ls=0.6n f0=18e9

*------------------------------------------------------------ quad
vm1     s1   e1    0
vm2     s2   e2    0
xquad   ep en e1 e2 ct qp qn trapp trapn iquad vcc 0 on quad

*------------------------------------------------------------ load and output buffer
xlqp    qp   vcc   coil l=3n   f0=27e9
xlqn    qn   vcc   coil l=3n   f0=27e9
xltrapp qp   trapp coil l=0.4n f0=9e9
xltrapn qn   trapn coil l=0.4n f0=9e9
xout    qp qn outp outn vfo iout vcc 0 on          outbuf
xlop    outp vfo   coil l=0.5n f0=27e9
xlon    outn vfo   coil l=0.5n f0=27e9
rload   outp outn  100

*------------------------------------------------------------ wire loads
* Routing to the neighbours, as the top level estimates it
cwep    ep   0     15f
cwen    en   0     15f
cws1    s1   0     10f
cws2    s2   0     10f
cwct    ct   0     5f
cwqp    qp   0     10f
cwqn    qn   0     10f
cwop    outp 0     10f
cwon    outn 0     10f
cwbuf   ibuf  0    20f
cwdbl   idbl  0    20f
cwquad  iquad 0    20f
cwout   iout  0    20f

* carries the input frequency into the control block
vfin    fmark 0    {fin}

.options method=gear reltol=1e-4

.control
save v(qp) v(qn) i(v2f) i(vm1) i(vm2) v(fmark)

* Nine input periods from 5 ns, after the base coupling has settled
tran 0.25p 6.112n 5n 0.5p
linearize
let fin    = v(fmark)[0]
let last   = length(time) - 1
if time[last] < 6.11n
  echo quad_block: transient stopped early
  quit 1
end

*------------------------------------------------------------ projections
* Each amplitude is taken over the first nine input periods of the window.
* ngspice has no sum(), so means over the whole window are divided by the
* share of samples inside.
let inside = time le (time[0] + 9 / fin)
let share  = mean(inside)
let w3     = 2 * pi * 3 * fin * time
let w2     = 2 * pi * 2 * fin * time
let vd     = (v(qp) - v(qn)) * inside
let c3     = 2 * mean(vd * cos(w3)) / share
let s3     = 2 * mean(vd * sin(w3)) / share
let ip     = -i(v2f) * inside
let cp     = 2 * mean(ip * cos(w2)) / share
let sp     = 2 * mean(ip * sin(w2)) / share
let i1     = i(vm1) * inside
let c1     = 2 * mean(i1 * cos(w2)) / share
let s1     = 2 * mean(i1 * sin(w2)) / share
let i2     = i(vm2) * inside
let c2     = 2 * mean(i2 * cos(w2)) / share
let s2     = 2 * mean(i2 * sin(w2)) / share
let pairs    = vector(2)
let pairs[0] = sqrt(c1^2 + s1^2)
let pairs[1] = sqrt(c2^2 + s2^2)

let third_peak_v   = sqrt(c3^2 + s3^2)
let primary_2f_ma  = 1000 * sqrt(cp^2 + sp^2)
let emitter_2f_ma  = 1000 * vecmin(pairs)
echo "third_peak_v = $&third_peak_v"
echo "primary_2f_ma = $&primary_2f_ma"
echo "emitter_2f_ma = $&emitter_2f_ma"
.endc

.end
