* bias_dc.sp -- bias block outputs against supply and temperature
*------------------------------------------------------------------------------
* Bias block alone, DC, outputs into block-like diodes
*------------------------------------------------------------------------------

*------------------------------------------------------------ supply
vsup      vcc      0        dc {vdd}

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

.control
* Half of each output's value at tt (ibuf, idbl, iquad, iout). A dead
* core's leakage passes both figures, so an output below it fails the run.
* Each analysis opens a new plot, so results are carried in variables.
set floor = ( 100u 50u 100u 200u )
set dead  = 0

*------------------------------------------------------------ supply sweep
* 21 points, so that point 10 is 1.5 V exactly.
save i(vm_ibuf) i(vm_idbl) i(vm_iquad) i(vm_iout)
dc vsup 1.425 1.575 7.5m
let mid  = 10
let line = vector(4)
let low  = vector(4)
let out  = i(vm_ibuf)
let line[0] = (vecmax(out) - vecmin(out)) / out[mid]
let low[0]  = vecmin(out) / $floor[1]
let out  = i(vm_idbl)
let line[1] = (vecmax(out) - vecmin(out)) / out[mid]
let low[1]  = vecmin(out) / $floor[2]
let out  = i(vm_iquad)
let line[2] = (vecmax(out) - vecmin(out)) / out[mid]
let low[2]  = vecmin(out) / $floor[3]
let out  = i(vm_iout)
let line[3] = (vecmax(out) - vecmin(out)) / out[mid]
let low[3]  = vecmin(out) / $floor[4]
if vecmin(low) < 1
  set dead = 1
end
let line_pct  = 100 * vecmax(line)
set line_pct  = "$&line_pct"
let ibuf_mid  = 1e6 * i(vm_ibuf)[mid]
let idbl_mid  = 1e6 * i(vm_idbl)[mid]
let iquad_mid = 1e6 * i(vm_iquad)[mid]
let iout_mid  = 1e6 * i(vm_iout)[mid]
echo "ibuf_ua  = $&ibuf_mid"
echo "idbl_ua  = $&idbl_mid"
echo "iquad_ua = $&iquad_mid"
echo "iout_ua  = $&iout_mid"

*------------------------------------------------------------ temperature ends
* option temp sets the temperature of the operating points that follow.
alter vsup dc = 1.5
option temp = -20
op
let core = 1e6 * @q.xbias.xq1.qnpn13g2[ic]
set core_cold = "$&core"
let low    = vector(4)
let low[0] = i(vm_ibuf)  / $floor[1]
let low[1] = i(vm_idbl)  / $floor[2]
let low[2] = i(vm_iquad) / $floor[3]
let low[3] = i(vm_iout)  / $floor[4]
if vecmin(low) < 1
  set dead = 1
end

option temp = 85
op
let core = 1e6 * @q.xbias.xq1.qnpn13g2[ic]
set core_hot = "$&core"
let low    = vector(4)
let low[0] = i(vm_ibuf)  / $floor[1]
let low[1] = i(vm_idbl)  / $floor[2]
let low[2] = i(vm_iquad) / $floor[3]
let low[3] = i(vm_iout)  / $floor[4]
if vecmin(low) < 1
  set dead = 1
end

*------------------------------------------------------------ figures
let line_pct   = $line_pct
let ptat_ratio = $core_hot / $core_cold
echo "core_cold_ua = $core_cold"
echo "core_hot_ua  = $core_hot"
if $dead > 0
  echo bias_dc: an output is below half of its typical value
  let line_pct   = 100
  let ptat_ratio = 0
end
echo "line_pct = $&line_pct"
echo "ptat_ratio = $&ptat_ratio"
.endc

.end
