* =============================================================================
* cp.spice  fully-differential replica-matched charge pump
* =============================================================================

.subckt cp up upb dn dnb en0 en1 en2 en3 en4 en5 en6 en7 hold preset outp outn
+ ibias_cp ibias_amp vcm vdd vss

* -----------------------------------------------------------------------------
* Steering gate levels
* -----------------------------------------------------------------------------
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

* -----------------------------------------------------------------------------
* Reference diodes
* -----------------------------------------------------------------------------
* The PMOS diode is eight 1-fin copies of a slice source at the source's own
* density, so its offset is averaged over eight devices. NDS copies the
* saturated switch, so each source sees the reference's drain voltage.
NDP1 ref_p      ibias_cp   vdd    vdd  pmos_lvt l=40n nfin=1
NDP2 ref_p      ibias_cp   vdd    vdd  pmos_lvt l=40n nfin=1
NDP3 ref_p      ibias_cp   vdd    vdd  pmos_lvt l=40n nfin=1
NDP4 ref_p      ibias_cp   vdd    vdd  pmos_lvt l=40n nfin=1
NDP5 ref_p      ibias_cp   vdd    vdd  pmos_lvt l=40n nfin=1
NDP6 ref_p      ibias_cp   vdd    vdd  pmos_lvt l=40n nfin=1
NDP7 ref_p      ibias_cp   vdd    vdd  pmos_lvt l=40n nfin=1
NDP8 ref_p      ibias_cp   vdd    vdd  pmos_lvt l=40n nfin=1
NDS  ibias_cp   vgl_p      ref_p  vdd  pmos_lvt l=20n nfin=8
NDA  ibias_amp  ibias_amp  vss    vss  nmos_lvt l=20n nfin=4

* -----------------------------------------------------------------------------
* Mode control
* -----------------------------------------------------------------------------
* iso is high while the filter is joined to the pump, in normal running and
* in preset. It drives 320 fins of isolation gates.
NHI1 holdb    hold     vss    vss  nmos_lvt l=20n nfin=2
NHI2 holdb    hold     vdd    vdd  pmos_lvt l=20n nfin=2
NPI1 presetb  preset   vss    vss  nmos_lvt l=20n nfin=2
NPI2 presetb  preset   vdd    vdd  pmos_lvt l=20n nfin=2
NIS1 iso      hold     vdd    vdd  pmos_lvt l=20n nfin=2
NIS2 iso      presetb  vdd    vdd  pmos_lvt l=20n nfin=2
NIS3 iso      hold     iso_m  vss  nmos_lvt l=20n nfin=2
NIS4 iso_m    presetb  vss    vss  nmos_lvt l=20n nfin=2
NIB1 iso_b    iso      vss    vss  nmos_lvt l=20n nfin=4
NIB2 iso_b    iso      vdd    vdd  pmos_lvt l=20n nfin=4

* Slice enables, dropped in hold
* With its enable low a slice ties its PMOS gates to vdd and its NMOS gates to
* vss and lets go of gate_p and gate_n, so the servo level is kept.
NEI0 enb0  en0   vss    vss  nmos_lvt l=20n nfin=1
NEJ0 enb0  en0   vdd    vdd  pmos_lvt l=20n nfin=1
NEK0 sen0  enb0  vss    vss  nmos_lvt l=20n nfin=1
NEL0 sen0  hold  vss    vss  nmos_lvt l=20n nfin=1
NEM0 senm0 enb0  vdd    vdd  pmos_lvt l=20n nfin=1
NEN0 sen0  hold  senm0  vdd  pmos_lvt l=20n nfin=1
NEI1 enb1  en1   vss    vss  nmos_lvt l=20n nfin=1
NEJ1 enb1  en1   vdd    vdd  pmos_lvt l=20n nfin=1
NEK1 sen1  enb1  vss    vss  nmos_lvt l=20n nfin=1
NEL1 sen1  hold  vss    vss  nmos_lvt l=20n nfin=1
NEM1 senm1 enb1  vdd    vdd  pmos_lvt l=20n nfin=1
NEN1 sen1  hold  senm1  vdd  pmos_lvt l=20n nfin=1
NEI2 enb2  en2   vss    vss  nmos_lvt l=20n nfin=1
NEJ2 enb2  en2   vdd    vdd  pmos_lvt l=20n nfin=1
NEK2 sen2  enb2  vss    vss  nmos_lvt l=20n nfin=1
NEL2 sen2  hold  vss    vss  nmos_lvt l=20n nfin=1
NEM2 senm2 enb2  vdd    vdd  pmos_lvt l=20n nfin=1
NEN2 sen2  hold  senm2  vdd  pmos_lvt l=20n nfin=1
NEI3 enb3  en3   vss    vss  nmos_lvt l=20n nfin=1
NEJ3 enb3  en3   vdd    vdd  pmos_lvt l=20n nfin=1
NEK3 sen3  enb3  vss    vss  nmos_lvt l=20n nfin=1
NEL3 sen3  hold  vss    vss  nmos_lvt l=20n nfin=1
NEM3 senm3 enb3  vdd    vdd  pmos_lvt l=20n nfin=1
NEN3 sen3  hold  senm3  vdd  pmos_lvt l=20n nfin=1
NEI4 enb4  en4   vss    vss  nmos_lvt l=20n nfin=1
NEJ4 enb4  en4   vdd    vdd  pmos_lvt l=20n nfin=1
NEK4 sen4  enb4  vss    vss  nmos_lvt l=20n nfin=1
NEL4 sen4  hold  vss    vss  nmos_lvt l=20n nfin=1
NEM4 senm4 enb4  vdd    vdd  pmos_lvt l=20n nfin=1
NEN4 sen4  hold  senm4  vdd  pmos_lvt l=20n nfin=1
NEI5 enb5  en5   vss    vss  nmos_lvt l=20n nfin=1
NEJ5 enb5  en5   vdd    vdd  pmos_lvt l=20n nfin=1
NEK5 sen5  enb5  vss    vss  nmos_lvt l=20n nfin=1
NEL5 sen5  hold  vss    vss  nmos_lvt l=20n nfin=1
NEM5 senm5 enb5  vdd    vdd  pmos_lvt l=20n nfin=1
NEN5 sen5  hold  senm5  vdd  pmos_lvt l=20n nfin=1
NEI6 enb6  en6   vss    vss  nmos_lvt l=20n nfin=1
NEJ6 enb6  en6   vdd    vdd  pmos_lvt l=20n nfin=1
NEK6 sen6  enb6  vss    vss  nmos_lvt l=20n nfin=1
NEL6 sen6  hold  vss    vss  nmos_lvt l=20n nfin=1
NEM6 senm6 enb6  vdd    vdd  pmos_lvt l=20n nfin=1
NEN6 sen6  hold  senm6  vdd  pmos_lvt l=20n nfin=1
NEI7 enb7  en7   vss    vss  nmos_lvt l=20n nfin=1
NEJ7 enb7  en7   vdd    vdd  pmos_lvt l=20n nfin=1
NEK7 sen7  enb7  vss    vss  nmos_lvt l=20n nfin=1
NEL7 sen7  hold  vss    vss  nmos_lvt l=20n nfin=1
NEM7 senm7 enb7  vdd    vdd  pmos_lvt l=20n nfin=1
NEN7 sen7  hold  senm7  vdd  pmos_lvt l=20n nfin=1

* -----------------------------------------------------------------------------
* Drivers and slices
* -----------------------------------------------------------------------------
xdrvp up upb dn dnb vgh_p vgl_p sw0 sw1 sw2 sw3 vdd vss cp_driver
xdrvn up upb dn dnb vgh_n vgl_n sw4 sw5 sw6 sw7 vdd vss cp_driver

xs0 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sen0 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs1 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sen1 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs2 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sen2 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs3 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sen3 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs4 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sen4 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs5 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sen5 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs6 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sen6 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice
xs7 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sen7 pump_p pump_n dump_p dump_n ibias_cp gate_p gate_n copy_p copy_n vgl_p vgh_n vdd vss cp_slice

* -----------------------------------------------------------------------------
* Dump buffers, replica servos, common-mode feedback
* -----------------------------------------------------------------------------
xbufp outp dump_p ibias_amp vdd vss cp_buffer
xbufn outn dump_n ibias_amp vdd vss cp_buffer
CDP   dump_p  vss  {2p*cap_scale}
CDN   dump_n  vss  {2p*cap_scale}

xrepp copy_p outp gate_p ibias_amp hold holdb vdd vss cp_replica
xrepn copy_n outn gate_n ibias_amp hold holdb vdd vss cp_replica

* The return enters on the pump side of the isolation, so hold cuts it from
* the filter twice.
xcmfb dump_p dump_n vcm pump_p pump_n ibias_amp hold holdb vdd vss cp_cmfb

* -----------------------------------------------------------------------------
* Isolation
* -----------------------------------------------------------------------------
* Each series gate is 80 fins to keep the drop near 10 mV at 100 uA, since
* NMOS and PMOS both see only 0.35 V of drive at mid-rail. While isolated,
* the middle node is held at the filter's level by the dump buffer.
NS1P pump_p  iso    mid_p   vss  nmos_lvt l=20n nfin=80
NS1Q pump_p  iso_b  mid_p   vdd  pmos_lvt l=20n nfin=80
NS2P mid_p   iso    outp    vss  nmos_lvt l=20n nfin=80
NS2Q mid_p   iso_b  outp    vdd  pmos_lvt l=20n nfin=80
NS3P mid_p   iso_b  dump_p  vss  nmos_lvt l=20n nfin=2
NS3Q mid_p   iso    dump_p  vdd  pmos_lvt l=20n nfin=2
NS1N pump_n  iso    mid_n   vss  nmos_lvt l=20n nfin=80
NS1M pump_n  iso_b  mid_n   vdd  pmos_lvt l=20n nfin=80
NS2N mid_n   iso    outn    vss  nmos_lvt l=20n nfin=80
NS2M mid_n   iso_b  outn    vdd  pmos_lvt l=20n nfin=80
NS3N mid_n   iso_b  dump_n  vss  nmos_lvt l=20n nfin=2
NS3M mid_n   iso    dump_n  vdd  pmos_lvt l=20n nfin=2

* -----------------------------------------------------------------------------
* Preset
* -----------------------------------------------------------------------------
* A buffered copy of VCM is tied to both pump nodes, and through the
* isolation gates to the filter. The buffer is biased only in preset.
* 16-fin gates keep the switch well under R1, so each side's 100 pF settles
* within 1 us.
NPB1 pbias  preset   ibias_amp  vss  nmos_lvt l=20n nfin=1
NPB2 pbias  presetb  vss        vss  nmos_lvt l=20n nfin=1
xbufv vcm vpre pbias vdd vss cp_buffer
NPR1 vpre   preset   pump_p     vss  nmos_lvt l=20n nfin=16
NPR2 vpre   presetb  pump_p     vdd  pmos_lvt l=20n nfin=16
NPR3 vpre   preset   pump_n     vss  nmos_lvt l=20n nfin=16
NPR4 vpre   presetb  pump_n     vdd  pmos_lvt l=20n nfin=16

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
CW1  vgh_p    vss  {cwire*cap_scale}
CW2  vgh_n    vss  {cwire*cap_scale}
CW3  vgl_p    vss  {cwire*cap_scale}
CW4  vgl_n    vss  {cwire*cap_scale}
CW5  ref_p    vss  {cwire*cap_scale}
CW6  holdb    vss  {cwire*cap_scale}
CW7  presetb  vss  {cwire*cap_scale}
CW8  iso      vss  {cwire*cap_scale}
CW9  iso_m    vss  {cwire*cap_scale}
CW10 iso_b    vss  {cwire*cap_scale}
CW11 sw0      vss  {cwire*cap_scale}
CW12 sw1      vss  {cwire*cap_scale}
CW13 sw2      vss  {cwire*cap_scale}
CW14 sw3      vss  {cwire*cap_scale}
CW15 sw4      vss  {cwire*cap_scale}
CW16 sw5      vss  {cwire*cap_scale}
CW17 sw6      vss  {cwire*cap_scale}
CW18 sw7      vss  {cwire*cap_scale}
CW19 pump_p   vss  {cwire*cap_scale}
CW20 pump_n   vss  {cwire*cap_scale}
CW21 dump_p   vss  {cwire*cap_scale}
CW22 dump_n   vss  {cwire*cap_scale}
CW23 gate_p   vss  {cwire*cap_scale}
CW24 gate_n   vss  {cwire*cap_scale}
CW25 copy_p   vss  {cwire*cap_scale}
CW26 copy_n   vss  {cwire*cap_scale}
CW27 mid_p    vss  {cwire*cap_scale}
CW28 mid_n    vss  {cwire*cap_scale}
CW29 pbias    vss  {cwire*cap_scale}
CW30 vpre     vss  {cwire*cap_scale}
CW31 enb0     vss  {cwire*cap_scale}
CW32 enb1     vss  {cwire*cap_scale}
CW33 enb2     vss  {cwire*cap_scale}
CW34 enb3     vss  {cwire*cap_scale}
CW35 enb4     vss  {cwire*cap_scale}
CW36 enb5     vss  {cwire*cap_scale}
CW37 enb6     vss  {cwire*cap_scale}
CW38 enb7     vss  {cwire*cap_scale}
CW39 sen0     vss  {cwire*cap_scale}
CW40 sen1     vss  {cwire*cap_scale}
CW41 sen2     vss  {cwire*cap_scale}
CW42 sen3     vss  {cwire*cap_scale}
CW43 sen4     vss  {cwire*cap_scale}
CW44 sen5     vss  {cwire*cap_scale}
CW45 sen6     vss  {cwire*cap_scale}
CW46 sen7     vss  {cwire*cap_scale}
CW47 senm0    vss  {cwire*cap_scale}
CW48 senm1    vss  {cwire*cap_scale}
CW49 senm2    vss  {cwire*cap_scale}
CW50 senm3    vss  {cwire*cap_scale}
CW51 senm4    vss  {cwire*cap_scale}
CW52 senm5    vss  {cwire*cap_scale}
CW53 senm6    vss  {cwire*cap_scale}
CW54 senm7    vss  {cwire*cap_scale}

.ends cp
