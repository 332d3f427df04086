* =============================================================================
* ring.spice  four-stage pseudo-differential ring with phase taps
* =============================================================================

* Each tap is two repeated 2-fin inverters on its stage node, so its delay
* averages two offsets. Transistor taps in place of kit cells also keep the
* kit's extracted resistor networks, which stop ff runs at 2.5 ps steps, out
* of the ring.
.subckt ring_tap in out vdd vss
Npa  out in vdd vdd pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,1,1)}
Npb  out in vdd vdd pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,1,1)}
Nna  out in vss vss nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,1,1)}
Nnb  out in vss vss nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,1,1)}
.ends ring_tap

.subckt ring starve_p starve_n b0 b1 b2 b3 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* -----------------------------------------------------------------------------
* Delay stages
* -----------------------------------------------------------------------------
* The last stage returns crossed, so the four stages make eight phases.
Xstage0  s3n s3p  s0p s0n  starve_p starve_n b0 b1 b2 b3 vdd vss ring_stage
Xstage1  s0p s0n  s1p s1n  starve_p starve_n b0 b1 b2 b3 vdd vss ring_stage
Xstage2  s1p s1n  s2p s2n  starve_p starve_n b0 b1 b2 b3 vdd vss ring_stage
Xstage3  s2p s2n  s3p s3n  starve_p starve_n b0 b1 b2 b3 vdd vss ring_stage

* -----------------------------------------------------------------------------
* Standby hold
* -----------------------------------------------------------------------------
* With run low every node is held in the state the ring reaches when it stops,
* so only stage 0 disagrees with its input and a single edge starts the ring.
* The holds must beat the latches only, because the V-to-I removes the starve
* current in standby at the same time. Through the wake the V-to-I runs with
* run low, and the ring runs (signoff/pending, dr19_dr23_ring_hold).
Nrunbp   runb run  vdd vdd pmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,1,1)}
Nrunbn   runb run  vss vss nmos_lvt l=20n nfin=2  delvtrand={mismatch*agauss(0,1,1)}
Nhold0p  s0p run  vdd vdd pmos_lvt l=20n nfin=8   delvtrand={mismatch*agauss(0,1,1)}
Nhold0n  s0n runb vss vss nmos_lvt l=20n nfin=8   delvtrand={mismatch*agauss(0,1,1)}
Nhold1p  s1p runb vss vss nmos_lvt l=20n nfin=8   delvtrand={mismatch*agauss(0,1,1)}
Nhold1n  s1n run  vdd vdd pmos_lvt l=20n nfin=8   delvtrand={mismatch*agauss(0,1,1)}
Nhold2p  s2p run  vdd vdd pmos_lvt l=20n nfin=8   delvtrand={mismatch*agauss(0,1,1)}
Nhold2n  s2n runb vss vss nmos_lvt l=20n nfin=8   delvtrand={mismatch*agauss(0,1,1)}
Nhold3p  s3p runb vss vss nmos_lvt l=20n nfin=8   delvtrand={mismatch*agauss(0,1,1)}
Nhold3n  s3n run  vdd vdd pmos_lvt l=20n nfin=8   delvtrand={mismatch*agauss(0,1,1)}

* -----------------------------------------------------------------------------
* Phase taps
* -----------------------------------------------------------------------------
Xtap0  s0n ph0 vdd vss ring_tap
Xtap1  s1p ph1 vdd vss ring_tap
Xtap2  s2n ph2 vdd vss ring_tap
Xtap3  s3p ph3 vdd vss ring_tap
Xtap4  s0p ph4 vdd vss ring_tap
Xtap5  s1n ph5 vdd vss ring_tap
Xtap6  s2p ph6 vdd vss ring_tap
Xtap7  s3n ph7 vdd vss ring_tap

* -----------------------------------------------------------------------------
* Dummy tap loads
* -----------------------------------------------------------------------------
* The top hangs the real div2 on ph0 and the real output gates on the even
* taps. Every other tap gets the same cells as dummies, so all eight taps see
* one load. The dummy gates are enabled, as the real ones are in lock.
Xdiv1   ph1 run dq1 dqb1 vdd vss div2
Xdiv2   ph2 run dq2 dqb2 vdd vss div2
Xdiv3   ph3 run dq3 dqb3 vdd vss div2
Xdiv4   ph4 run dq4 dqb4 vdd vss div2
Xdiv5   ph5 run dq5 dqb5 vdd vss div2
Xdiv6   ph6 run dq6 dqb6 vdd vss div2
Xdiv7   ph7 run dq7 dqb7 vdd vss div2
Xgate1  ph1 vdd dg1 vdd vss outgate
Xgate3  ph3 vdd dg3 vdd vss outgate
Xgate5  ph5 vdd dg5 vdd vss outgate
Xgate7  ph7 vdd dg7 vdd vss outgate

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cws0p   s0p   vss  {cwire*cap_scale}
Cws0n   s0n   vss  {cwire*cap_scale}
Cws1p   s1p   vss  {cwire*cap_scale}
Cws1n   s1n   vss  {cwire*cap_scale}
Cws2p   s2p   vss  {cwire*cap_scale}
Cws2n   s2n   vss  {cwire*cap_scale}
Cws3p   s3p   vss  {cwire*cap_scale}
Cws3n   s3n   vss  {cwire*cap_scale}
Cwrunb  runb  vss  {cwire*cap_scale}
Cwph0   ph0   vss  {cwire*cap_scale}
Cwph1   ph1   vss  {cwire*cap_scale}
Cwph2   ph2   vss  {cwire*cap_scale}
Cwph3   ph3   vss  {cwire*cap_scale}
Cwph4   ph4   vss  {cwire*cap_scale}
Cwph5   ph5   vss  {cwire*cap_scale}
Cwph6   ph6   vss  {cwire*cap_scale}
Cwph7   ph7   vss  {cwire*cap_scale}
Cwdq1   dq1   vss  {cwire*cap_scale}
Cwdq2   dq2   vss  {cwire*cap_scale}
Cwdq3   dq3   vss  {cwire*cap_scale}
Cwdq4   dq4   vss  {cwire*cap_scale}
Cwdq5   dq5   vss  {cwire*cap_scale}
Cwdq6   dq6   vss  {cwire*cap_scale}
Cwdq7   dq7   vss  {cwire*cap_scale}
Cwdqb1  dqb1  vss  {cwire*cap_scale}
Cwdqb2  dqb2  vss  {cwire*cap_scale}
Cwdqb3  dqb3  vss  {cwire*cap_scale}
Cwdqb4  dqb4  vss  {cwire*cap_scale}
Cwdqb5  dqb5  vss  {cwire*cap_scale}
Cwdqb6  dqb6  vss  {cwire*cap_scale}
Cwdqb7  dqb7  vss  {cwire*cap_scale}
Cwdg1   dg1   vss  {cwire*cap_scale}
Cwdg3   dg3   vss  {cwire*cap_scale}
Cwdg5   dg5   vss  {cwire*cap_scale}
Cwdg7   dg7   vss  {cwire*cap_scale}

.ends ring
