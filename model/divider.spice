* =============================================================================
* divider.spice  behavioural divide-by-N on an XSPICE counter
* =============================================================================

.subckt divider_model ring div params: ndiv=16 count=0
.model div_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model div_count d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count={count}
+                       rise_delay=1p fall_delay=1p freq_in_load=1e-15)
* Keep the output edge short. The detector bridge takes the edge at the first
* time point past mid-rail, and a long ramp lets that point wander by picoseconds.
.model div_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+                         t_rise=1p t_fall=1p)

Ain    [ring]  [ring_d] div_adc
Acount ring_d  div_d    div_count
Aout   [div_d] [div]    div_dac

* Step bound on the output ramp
Nguard div div 0 div_guard
.model div_guard stepguard (vdd={vdd} step=0.2p)
.ends divider_model
