* =============================================================================
* cp.spice  fully-differential replica-matched charge pump
* =============================================================================

.subckt cp up upb dn dnb en0 en1 en2 en3 en4 en5 en6 en7 hold outp outn
+ ibias_cp ibias_amp vcm vdd vss

* Steering gate levels
* The ladder follows vdd. It runs at 20 uA because the drivers return their
* gate charge into it, and a weaker ladder lets the levels walk at 250 MHz.
RL1  vdd    vgh_p  {5k*res_scale}
RL2  vgh_p  vgh_n  {7.5k*res_scale}
RL3  vgh_n  vgl_p  {11.5k*res_scale}
RL4  vgl_p  vgl_n  {6k*res_scale}
RL5  vgl_n  vss    {5k*res_scale}
CL1  vgh_p  vss    {2p*cap_scale}
CL2  vgh_n  vss    {2p*cap_scale}
CL3  vgl_p  vss    {2p*cap_scale}
CL4  vgl_n  vss    {2p*cap_scale}

* Reference diodes
* The PMOS diode is a copy of a slice source and its saturated switch, so
* each source sees the same drain voltage as the reference.
NDP  ref_p     ibias_cp  vdd      vdd  pmos_lvt l=40n nfin=8
NDS  ibias_cp  vgl_p     ref_p    vdd  pmos_lvt l=20n nfin=8
NDA  ibias_amp ibias_amp vss  vss  nmos_lvt l=20n nfin=4

* Drivers
xdrvp up upb dn dnb vgh_p vgl_p sw0 sw1 sw2 sw3 vdd vss cp_driver
xdrvn up upb dn dnb vgh_n vgl_n sw4 sw5 sw6 sw7 vdd vss cp_driver

* Slices
xs0 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 en0 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs1 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 en1 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs2 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 en2 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs3 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 en3 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs4 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 en4 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs5 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 en5 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs6 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 en6 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs7 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 en7 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice

* Dump buffers and replica servos
xbufp outp dump_p ibias_amp vdd vss cp_buffer
xbufn outn dump_n ibias_amp vdd vss cp_buffer
CDP  dump_p  vss  {2p*cap_scale}
CDN  dump_n  vss  {2p*cap_scale}
xrepp copy_p outp gate_p ibias_amp vdd vss cp_replica
xrepn copy_n outn gate_n ibias_amp vdd vss cp_replica

* Common-mode feedback
xcmfb dump_p dump_n vcm cmfb_p cmfb_n ibias_amp vdd vss cp_cmfb
NCP  cmfb_p  holdb  outp  vss  nmos_lvt l=20n nfin=2
NCN  cmfb_n  holdb  outn  vss  nmos_lvt l=20n nfin=2

* Hold
NHI1 holdb  hold   vss    vss  nmos_lvt l=20n nfin=2
NHI2 holdb  hold   vdd    vdd  pmos_lvt l=20n nfin=2
NHP  ibias_cp holdb vdd   vdd  pmos_lvt l=20n nfin=2
NHGP gate_p hold   vss    vss  nmos_lvt l=20n nfin=2
NHGN gate_n hold   vss    vss  nmos_lvt l=20n nfin=2

* Isolation, middle nodes held by the dump buffers
* Each series gate is 80 fins to keep the drop near 10 mV at 100 uA, since
* NMOS and PMOS both see only 0.35 V of drive at mid-rail.
NS1P pump_p holdb  mid_p  vss  nmos_lvt l=20n nfin=80
NS1Q pump_p hold   mid_p  vdd  pmos_lvt l=20n nfin=80
NS2P mid_p  holdb  outp   vss  nmos_lvt l=20n nfin=80
NS2Q mid_p  hold   outp   vdd  pmos_lvt l=20n nfin=80
NS3P mid_p  hold   dump_p vss  nmos_lvt l=20n nfin=2
NS1N pump_n holdb  mid_n  vss  nmos_lvt l=20n nfin=80
NS1M pump_n hold   mid_n  vdd  pmos_lvt l=20n nfin=80
NS2N mid_n  holdb  outn   vss  nmos_lvt l=20n nfin=80
NS2M mid_n  hold   outn   vdd  pmos_lvt l=20n nfin=80
NS3N mid_n  hold   dump_n vss  nmos_lvt l=20n nfin=2

.ends cp
