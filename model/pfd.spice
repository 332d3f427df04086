* =============================================================================
* pfd.spice  behavioural tri-state detector on XSPICE flops
* =============================================================================

.subckt pfd_model ref div up dn params: ton=70p
* Logic threshold
* The threshold sits just under mid-rail because the reference PWL has a
* corner exactly at mid-rail, so its edge is taken on that time point.
.model pfd_adc adc_bridge(in_low={0.4995*vdd} in_high={0.4995*vdd} rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+                         t_rise=10p t_fall=10p)
.model pfd_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
+                   data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
.model pfd_one d_pullup(load=1e-15)
.model pfd_zero d_pulldown(load=1e-15)
.model pfd_and d_and(rise_delay=1p fall_delay=1p input_load=1e-15)
* The reset on-time is the one long delay of the detector.
.model pfd_hold d_buffer(rise_delay={ton} fall_delay=1p input_load=1e-15)

* Inputs
Aref_in  [ref div] [ref_d div_d] pfd_adc
Aone     one  pfd_one
Azero    zero pfd_zero

* Flops and reset
Aup      one ref_d zero reset up_d up_b pfd_dff
Adn      one div_d zero reset dn_d dn_b pfd_dff
Aboth    [up_d dn_d] both pfd_and
Areset   both reset pfd_hold

* Outputs
Aout     [up_d dn_d] [up dn] pfd_dac
.ends pfd_model
