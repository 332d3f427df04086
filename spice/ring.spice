* =============================================================================
* ring.spice  four-stage pseudo-differential ring with phase taps
* =============================================================================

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
* current in standby at the same time.
Xrunbar  vss vdd run runb INVx1_ASAP7_75t_L
Nhold0p  s0p run  vdd vdd pmos_lvt l=20n nfin=8  $ 8 fins: overrides the latch
Nhold0n  s0n runb vss vss nmos_lvt l=20n nfin=8  $ 8 fins: overrides the latch
Nhold1p  s1p runb vss vss nmos_lvt l=20n nfin=8  $ 8 fins: overrides the latch
Nhold1n  s1n run  vdd vdd pmos_lvt l=20n nfin=8  $ 8 fins: overrides the latch
Nhold2p  s2p run  vdd vdd pmos_lvt l=20n nfin=8  $ 8 fins: overrides the latch
Nhold2n  s2n runb vss vss nmos_lvt l=20n nfin=8  $ 8 fins: overrides the latch
Nhold3p  s3p runb vss vss nmos_lvt l=20n nfin=8  $ 8 fins: overrides the latch
Nhold3n  s3n run  vdd vdd pmos_lvt l=20n nfin=8  $ 8 fins: overrides the latch

* -----------------------------------------------------------------------------
* Phase taps
* -----------------------------------------------------------------------------
* One INVx1 on every node keeps the eight loads equal.
Xtap0  vss vdd s0n ph0 INVx1_ASAP7_75t_L
Xtap1  vss vdd s1p ph1 INVx1_ASAP7_75t_L
Xtap2  vss vdd s2n ph2 INVx1_ASAP7_75t_L
Xtap3  vss vdd s3p ph3 INVx1_ASAP7_75t_L
Xtap4  vss vdd s0p ph4 INVx1_ASAP7_75t_L
Xtap5  vss vdd s1n ph5 INVx1_ASAP7_75t_L
Xtap6  vss vdd s2p ph6 INVx1_ASAP7_75t_L
Xtap7  vss vdd s3n ph7 INVx1_ASAP7_75t_L

.ends ring
