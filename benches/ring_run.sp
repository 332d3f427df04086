ring standby entry and exit through run
* =============================================================================
* ring_run.sp  run low stops the ring, run high restarts it
* =============================================================================

.param vd=0
.param vcm={vdd/2}
.param bit0=0 bit1=1 bit2=0 bit3=0
.param tstop=2n trun=4n

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vring   vdd_ring  0  {vdd}
Vv2i    vdd_v2i   0  {vdd}
Vload   vdd_load  0  {vdd}
Vmid    mid       0  {vdd/2}

* -----------------------------------------------------------------------------
* Run, control and bias
* -----------------------------------------------------------------------------
* run is the inverted pulse, so it is high at the start and low from tstop
* to trun.
Vstandby standby 0 pulse(0 {vdd} {tstop} 25p 25p {trun-tstop-25p} 20n)
Xrundrv  0 vdd_load standby run INVx1_ASAP7_75t_L
Vctlp   ctlp  0  {vcm+vd/2}
Vctln   ctln  0  {vcm-vd/2}
Rfp     ctlp  vp   {6k*res_scale}
Rfn     ctln  vn   {6k*res_scale}
Cfp     vp    0    {0.3p*cap_scale}
Cfn     vn    0    {0.3p*cap_scale}
Vbias   vdd_bias  0  {vdd}
Xbias   vdd_bias icp iamp ibias vcm_bias vdd_bias 0 bias
Ncp     icp  icp  vdd_bias vdd_bias pmos_lvt l=40n nfin=8
Namp    iamp iamp 0 0 nmos_lvt l=20n nfin=4
Vb0     b0  0  {bit0*vdd}
Vb1     b1  0  {bit1*vdd}
Vb2     b2  0  {bit2*vdd}
Vb3     b3  0  {bit3*vdd}

* -----------------------------------------------------------------------------
* Blocks and tap loads
* -----------------------------------------------------------------------------
Xv2i   vp vn run ibias starve_p starve_n vdd_v2i 0 v2i
Xring  starve_p starve_n b0 b1 b2 b3 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring
Xdiv2   ph0 run half half_b vdd_load 0 div2
Xgate0  ph0 vdd_load g0 vdd_load 0 outgate
Xgate1  ph2 vdd_load g1 vdd_load 0 outgate
Xgate2  ph4 vdd_load g2 vdd_load 0 outgate
Xgate3  ph6 vdd_load g3 vdd_load 0 outgate

.option method=trap
.ic v(xring.s0p)=0 v(xring.s0n)={vdd}
.tran 1p 7n

* -----------------------------------------------------------------------------
* Before standby
* -----------------------------------------------------------------------------
.meas tran t_a1     when v(ph0)=v(mid) rise=3
.meas tran t_a2     when v(ph0)=v(mid) rise=6
.meas tran freq_run param='3/(t_a2-t_a1)'

* -----------------------------------------------------------------------------
* Standby
* -----------------------------------------------------------------------------
* The last whole pulse before the stop and the first after the restart are
* given as a share of the period to catch runt pulses.
.meas tran t_lastrise0 when v(ph0)=v(mid) rise=last to=3n
.meas tran t_lastfall0 when v(ph0)=v(mid) fall=last to=3n
.meas tran t_lastrise4 when v(ph4)=v(mid) rise=last to=3n
.meas tran t_lastfall4 when v(ph4)=v(mid) fall=last to=3n
.meas tran last_pulse_ph0_pct param='100*abs(t_lastrise0-t_lastfall0)*freq_run'
.meas tran last_pulse_ph4_pct param='100*abs(t_lastrise4-t_lastfall4)*freq_run'
.meas tran ph0_swing_standby pp  v(ph0)  from=3n to={trun}
.meas tran ph4_swing_standby pp  v(ph4)  from=3n to={trun}
.meas tran ph0_standby       avg v(ph0)  from=3n to={trun}
.meas tran iring_standby     avg i(vring) from=3.5n to={trun}
.meas tran iv2i_standby      avg i(vv2i)  from=3.5n to={trun}

* -----------------------------------------------------------------------------
* Restart
* -----------------------------------------------------------------------------
* ph0 is held high in standby, so its first edge after the restart falls.
.meas tran t_runrise when v(run)=v(mid) rise=1 from={trun-0.1n}
.meas tran t_f1      when v(ph0)=v(mid) fall=1 from={trun}
.meas tran t_r1      when v(ph0)=v(mid) rise=1 from={trun}
.meas tran t_f2      when v(ph0)=v(mid) fall=2 from={trun}
.meas tran t_f3      when v(ph0)=v(mid) fall=3 from={trun}
.meas tran t_f6      when v(ph0)=v(mid) fall=6 from={trun}
.meas tran restart_delay   param='t_f1-t_runrise'
.meas tran first_low_pct   param='100*(t_r1-t_f1)/(t_f2-t_f1)'
.meas tran first_period    param='t_f2-t_f1'
.meas tran freq_restart    param='3/(t_f6-t_f3)'
.end
