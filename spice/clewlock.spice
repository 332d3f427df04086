* =============================================================================
* clewlock.spice  clewlock analog top, control ports brought out
* =============================================================================

.subckt clewlock ref_clk band0 band1 band2 band3 m0 m1 m2 run hold preset pfd_clear restart
+ en0 en1 en2 en3 en4 en5 en6 en7 bias_en v2i_en gate_en0 gate_en1 gate_en2 gate_en3
+ clk0 clk90 clk180 clk270 div_out slip dn_out vdd vss

* Reference input
xrefa vss vdd ref_clk ref_n INVx2_ASAP7_75t_L
xrefb vss vdd ref_n ref INVx2_ASAP7_75t_L

* Detector, pump and filter
xpfd ref div pfd_clear up upb dn dnb vdd vss pfd
xcp up upb dn dnb en0 en1 en2 en3 en4 en5 en6 en7 hold preset cpp cpn ibias_cp ibias_amp vcm vdd vss cp
xlpf cpp cpn vp vn vss lpf
xbias bias_en ibias_cp ibias_amp ibias_v2i vcm vdd vss bias

* Phase window and DN for the logic
xlock up dn ref pfd_clear slip vdd vss lockdet
xdna vss vdd dn dn_n INVx1_ASAP7_75t_L
xdnb vss vdd dn_n dn_out INVx1_ASAP7_75t_L

* Oscillator
xv2i vp vn v2i_en ibias_v2i starve_p starve_n vdd vss v2i
xring starve_p starve_n band0 band1 band2 band3 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring

* Divider, N = 2M
xdiv2 ph0 run half half_b vdd vss div2
xcount half m0 m1 m2 restart div vdd vss counter
xdivout vss vdd div div_out_n INVx1_ASAP7_75t_L
xdivoutb vss vdd div_out_n div_out INVx1_ASAP7_75t_L

* Gated quadrature outputs
xgate0 ph0 gate_en0 gated0 vdd vss outgate
xgate1 ph2 gate_en1 gated1 vdd vss outgate
xgate2 ph4 gate_en2 gated2 vdd vss outgate
xgate3 ph6 gate_en3 gated3 vdd vss outgate
xbuf0 gated0 clk0 vdd vss outbuf
xbuf1 gated1 clk90 vdd vss outbuf
xbuf2 gated2 clk180 vdd vss outbuf
xbuf3 gated3 clk270 vdd vss outbuf

* Estimated wire loads
cw_ref_n     ref_n     vss {cwire*cap_scale}
cw_ref       ref       vss {cwire*cap_scale}
cw_div       div       vss {cwire*cap_scale}
cw_up        up        vss {cwire*cap_scale}
cw_upb       upb       vss {cwire*cap_scale}
cw_dn        dn        vss {cwire*cap_scale}
cw_dnb       dnb       vss {cwire*cap_scale}
cw_dn_n      dn_n      vss {cwire*cap_scale}
cw_cpp       cpp       vss {cwire*cap_scale}
cw_cpn       cpn       vss {cwire*cap_scale}
cw_vp        vp        vss {cwire*cap_scale}
cw_vn        vn        vss {cwire*cap_scale}
cw_ibias_cp  ibias_cp  vss {cwire*cap_scale}
cw_ibias_amp ibias_amp vss {cwire*cap_scale}
cw_ibias_v2i ibias_v2i vss {cwire*cap_scale}
cw_vcm       vcm       vss {cwire*cap_scale}
cw_starve_p  starve_p  vss {cwire*cap_scale}
cw_starve_n  starve_n  vss {cwire*cap_scale}
cw_ph0       ph0       vss {cwire*cap_scale}
cw_ph1       ph1       vss {cwire*cap_scale}
cw_ph2       ph2       vss {cwire*cap_scale}
cw_ph3       ph3       vss {cwire*cap_scale}
cw_ph4       ph4       vss {cwire*cap_scale}
cw_ph5       ph5       vss {cwire*cap_scale}
cw_ph6       ph6       vss {cwire*cap_scale}
cw_ph7       ph7       vss {cwire*cap_scale}
cw_half      half      vss {cwire*cap_scale}
cw_half_b    half_b    vss {cwire*cap_scale}
cw_div_out_n div_out_n vss {cwire*cap_scale}
cw_gated0    gated0    vss {cwire*cap_scale}
cw_gated1    gated1    vss {cwire*cap_scale}
cw_gated2    gated2    vss {cwire*cap_scale}
cw_gated3    gated3    vss {cwire*cap_scale}
.ends clewlock
