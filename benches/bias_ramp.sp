* bias_ramp.sp
*------------------------------------------------------------------------------
* Bias start-up from a 1 ms supply ramp
*------------------------------------------------------------------------------

*------------------------------------------------------------ supply
* The DC value sets the reference operating point and the ramp drives the
* transient.
vsup      vsup     0        dc {vdd} pwl(0 0 1m {vdd})
rsup      vsup     vcc      1

xbias     ibuf idbl iquad iout vcc 0 vcc on bias

*------------------------------------------------------------ loads
vm_ibuf   ibuf     n_ibuf   0
vm_idbl   idbl     n_idbl   0
vm_iquad  iquad    n_iquad  0
vm_iout   iout     n_iout   0
xl_ibuf   n_ibuf   n_ibuf   0 0 sg13_lv_nmos w=6u  l=0.5u ng=2 as=1.8p ad=0.9p ps=12.6u pd=6.3u
xl_iquad  n_iquad  n_iquad  0 0 sg13_lv_nmos w=6u  l=0.5u ng=2 as=1.8p ad=0.9p ps=12.6u pd=6.3u
xl_iout   n_iout   n_iout   0 0 sg13_lv_nmos w=12u l=0.5u ng=4 as=2.7p ad=1.8p ps=16.2u pd=10.8u
xl_idbl   n_idbl   n_idbl   0 0 npn13G2 Nx=1

*------------------------------------------------------------ on-state guess
.nodeset v(xbias.vb)=0.8 v(xbias.pcore)={vdd-0.85} v(xbias.pout)={vdd-1.0} v(xbias.nref)=0.75
.nodeset v(ibuf)=0.6 v(iquad)=0.6 v(iout)=0.6 v(idbl)=0.8

.options method=gear reltol=1e-4
.save i(vm_ibuf) i(vm_idbl) i(vm_iquad) i(vm_iout)

.control

* reference
op
let ref_ibuf  = i(vm_ibuf)
let ref_idbl  = i(vm_idbl)
let ref_iquad = i(vm_iquad)
let ref_iout  = i(vm_iout)
let refs      = vector(4)
let refs[0]   = ref_ibuf
let refs[1]   = ref_idbl
let refs[2]   = ref_iquad
let refs[3]   = ref_iout
if vecmin(refs) < 1u
  echo bias_ramp: reference operating point carries no output current
  quit 1
end
set ref_ibuf  = "$&ref_ibuf"
set ref_idbl  = "$&ref_idbl"
set ref_iquad = "$&ref_iquad"
set ref_iout  = "$&ref_iout"

* ramp from the off state
* The transient starts from its operating point at 0 V of supply, where the
* off state is the only solution, so the nodesets cannot start the core.
* Starting with uic instead stopped at the first point at ff, 1.425 V, 85 C.
reset
tran 0.5u 1.002m 0 1u
rusage trantime tranpoints
let last     = length(time) - 1
if time[last] < 1.0019m
  echo bias_ramp: transient stopped early
  quit 1
end
let ratio    = vector(4)
let ratio[0] = i(vm_ibuf)[last]  / $ref_ibuf
let ratio[1] = i(vm_idbl)[last]  / $ref_idbl
let ratio[2] = i(vm_iquad)[last] / $ref_iquad
let ratio[3] = i(vm_iout)[last]  / $ref_iout
let error_pct = 100 * vecmax(abs(ratio - 1))
if vecmin(ratio) < 0.5
  let error_pct = 100
end
echo "slow_start_pct = $&error_pct"
.endc

.end
