* wake.sp -- bias and block currents after en rises
*----------------------------------------------------------------------------
* Wake from the powered-down state, input on and input absent
*----------------------------------------------------------------------------
.include spice/passives.sp
.include spice/tripler.sp

.param fin   = 9e9
.param ampl  = 0.4472
.param enlow = 0.7
.param tedge = 1n

*------------------------------------------------------------ supply
vsup    vsup 0     {vdd}
rsup    vsup vcc   0.1

*------------------------------------------------------------ enable
* en rises from 0.3 vdd to 0.7 vdd in 100 ps at tedge. enlow is 0.7 for
* the reference runs, which hold en high throughout.
ven     en   0     dc {enlow*vdd} pwl(0 {enlow*vdd} {tedge} {enlow*vdd} {tedge+100p} {0.7*vdd})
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
* runs near 1.2 ps a step and rejects a quarter of the points. trtol 70
* loosens that control only, and the steps grow to about 2.5 ps at tt
* (startup), which moved no settling figure by more than 0.05 percentage
* points at tt, slow_cold or fast_hot.
.options method=gear reltol=1e-4 trtol=70

.control
* reset clears the save list, so it is set again before every run
set probes = ( v(fmark) v(emark) @q.xdut.xbias.xq1.qnpn13g2[ic] @n.xdut.xbias.xmp_ibuf.nsg13_hv_pmos[ids] @n.xdut.xbias.xmp_idbl.nsg13_hv_pmos[ids] @n.xdut.xbias.xmp_iquad.nsg13_hv_pmos[ids] @n.xdut.xbias.xmp_iout.nsg13_hv_pmos[ids] @n.xdut.xin.xmsp.nsg13_lv_nmos[ids] @n.xdut.xin.xmsn.nsg13_lv_nmos[ids] @q.xdut.xdbl.xqr.qnpn13g2[ic] @q.xdut.xdbl.xq1.qnpn13g2[ic] @q.xdut.xdbl.xq2.qnpn13g2[ic] i(l.xdut.xxfmr.ls1) i(l.xdut.xxfmr.ls2) @n.xdut.xout.xmt1.nsg13_lv_nmos[ids] @n.xdut.xout.xmt2.nsg13_lv_nmos[ids] )
* terminals of every sg13_lv device, for the rating figure of lv_post
set lvnodes = ( v(vcc) v(xdut.xbias.pcore) v(xdut.xbias.p3) v(xdut.xbias.nref) v(xdut.xbias.ncopy) v(xdut.ibuf) v(xdut.lop) v(xdut.lon) v(xdut.iquad) v(xdut.ct) v(xdut.iout) v(xdut.xout.e1) v(xdut.xout.e2) )
set wr_singlescale
set wr_vecnames
save $probes $lvnodes

*------------------------------------------------------------ reference
* The operating point with en high, as in the startup bench. The quad's
* tail is the current that the secondary halves carry into the centre tap.
op
let rcore = @q.xdut.xbias.xq1.qnpn13g2[ic]
let rbuf  = abs(@n.xdut.xbias.xmp_ibuf.nsg13_hv_pmos[ids])
let rdbl  = abs(@n.xdut.xbias.xmp_idbl.nsg13_hv_pmos[ids])
let rquad = abs(@n.xdut.xbias.xmp_iquad.nsg13_hv_pmos[ids])
let rout  = abs(@n.xdut.xbias.xmp_iout.nsg13_hv_pmos[ids])
let rsp   = @n.xdut.xin.xmsp.nsg13_lv_nmos[ids]
let rsn   = @n.xdut.xin.xmsn.nsg13_lv_nmos[ids]
let rrep  = @q.xdut.xdbl.xqr.qnpn13g2[ic]
let rpair = @q.xdut.xdbl.xq1.qnpn13g2[ic] + @q.xdut.xdbl.xq2.qnpn13g2[ic]
let rtq   = (i(l.xdut.xxfmr.ls1) - i(l.xdut.xxfmr.ls2))
let rto   = @n.xdut.xout.xmt1.nsg13_lv_nmos[ids] + @n.xdut.xout.xmt2.nsg13_lv_nmos[ids]

*------------------------------------------------------------ reference, input on
* The driven state reached from the on-state with en high, read over its
* last 10 ns, because the drive moves some currents off their DC values.
* The means hold within 0.05 % after 15 ns, so the run stops at 25 ns.
tran 4p 25n 0 4p
rusage trantime tranpoints
let fin       = v(fmark)
let edge      = v(emark)
let i_core    = @q.xdut.xbias.xq1.qnpn13g2[ic]
let i_buf     = abs(@n.xdut.xbias.xmp_ibuf.nsg13_hv_pmos[ids])
let i_dbl     = abs(@n.xdut.xbias.xmp_idbl.nsg13_hv_pmos[ids])
let i_quad    = abs(@n.xdut.xbias.xmp_iquad.nsg13_hv_pmos[ids])
let i_out     = abs(@n.xdut.xbias.xmp_iout.nsg13_hv_pmos[ids])
let i_sinkp   = @n.xdut.xin.xmsp.nsg13_lv_nmos[ids]
let i_sinkn   = @n.xdut.xin.xmsn.nsg13_lv_nmos[ids]
let i_replica = @q.xdut.xdbl.xqr.qnpn13g2[ic]
let i_tailq   = (i(l.xdut.xxfmr.ls1) - i(l.xdut.xxfmr.ls2))
let i_tailo   = @n.xdut.xout.xmt1.nsg13_lv_nmos[ids] + @n.xdut.xout.xmt2.nsg13_lv_nmos[ids]
wrdata wake_ref.dat fin i_core i_buf i_dbl i_quad i_out i_sinkp i_sinkn i_replica i_tailq i_tailo
rusage trantime tranpoints

*------------------------------------------------------------ wake, input on
* Both wake runs start from the operating point with en low, the
* powered-down state, so no time is spent dwelling there.
alterparam enlow = 0.3
reset
save $probes $lvnodes
tran 4p 41n 0 4p
rusage trantime tranpoints
let fin       = v(fmark)
let edge      = v(emark)
let i_core    = @q.xdut.xbias.xq1.qnpn13g2[ic]
let i_buf     = abs(@n.xdut.xbias.xmp_ibuf.nsg13_hv_pmos[ids])
let i_dbl     = abs(@n.xdut.xbias.xmp_idbl.nsg13_hv_pmos[ids])
let i_quad    = abs(@n.xdut.xbias.xmp_iquad.nsg13_hv_pmos[ids])
let i_out     = abs(@n.xdut.xbias.xmp_iout.nsg13_hv_pmos[ids])
let i_sinkp   = @n.xdut.xin.xmsp.nsg13_lv_nmos[ids]
let i_sinkn   = @n.xdut.xin.xmsn.nsg13_lv_nmos[ids]
let i_replica = @q.xdut.xdbl.xqr.qnpn13g2[ic]
let i_tailq   = (i(l.xdut.xxfmr.ls1) - i(l.xdut.xxfmr.ls2))
let i_tailo   = @n.xdut.xout.xmt1.nsg13_lv_nmos[ids] + @n.xdut.xout.xmt2.nsg13_lv_nmos[ids]
wrdata wake_on.dat fin edge i_core i_buf i_dbl i_quad i_out i_sinkp i_sinkn i_replica i_tailq i_tailo
wrdata wake_lv_on.dat $lvnodes
rusage trantime tranpoints

*------------------------------------------------------------ wake, input absent
alterparam ampl = 0
reset
save $probes $lvnodes
tran 20p 41n 0 20p
rusage trantime tranpoints
let fin       = v(fmark)
let edge      = v(emark)
let i_core    = @q.xdut.xbias.xq1.qnpn13g2[ic]
let i_buf     = abs(@n.xdut.xbias.xmp_ibuf.nsg13_hv_pmos[ids])
let i_dbl     = abs(@n.xdut.xbias.xmp_idbl.nsg13_hv_pmos[ids])
let i_quad    = abs(@n.xdut.xbias.xmp_iquad.nsg13_hv_pmos[ids])
let i_out     = abs(@n.xdut.xbias.xmp_iout.nsg13_hv_pmos[ids])
let i_sinkp   = @n.xdut.xin.xmsp.nsg13_lv_nmos[ids]
let i_sinkn   = @n.xdut.xin.xmsn.nsg13_lv_nmos[ids]
let i_replica = @q.xdut.xdbl.xqr.qnpn13g2[ic]
let i_tailq   = (i(l.xdut.xxfmr.ls1) - i(l.xdut.xxfmr.ls2))
let i_tailo   = @n.xdut.xout.xmt1.nsg13_lv_nmos[ids] + @n.xdut.xout.xmt2.nsg13_lv_nmos[ids]
let i_pair    = @q.xdut.xdbl.xq1.qnpn13g2[ic] + @q.xdut.xdbl.xq2.qnpn13g2[ic]
let ref_core    = 0*time + op1.rcore
let ref_buf     = 0*time + op1.rbuf
let ref_dbl     = 0*time + op1.rdbl
let ref_quad    = 0*time + op1.rquad
let ref_out     = 0*time + op1.rout
let ref_sinkp   = 0*time + op1.rsp
let ref_sinkn   = 0*time + op1.rsn
let ref_replica = 0*time + op1.rrep
let ref_pair    = 0*time + op1.rpair
let ref_tailq   = 0*time + op1.rtq
let ref_tailo   = 0*time + op1.rto
wrdata wake_off.dat fin edge i_core ref_core i_buf ref_buf i_dbl ref_dbl i_quad ref_quad i_out ref_out i_sinkp ref_sinkp i_sinkn ref_sinkn i_replica ref_replica i_pair ref_pair i_tailq ref_tailq i_tailo ref_tailo
wrdata wake_lv_off.dat $lvnodes
rusage trantime tranpoints
.endc
.end
