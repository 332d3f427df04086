* =============================================================================
* pump.spice  behavioural differential charge pump
* =============================================================================

.subckt pump_model up dn outp outn vss params: icp=100u mismatch=0
* Gated sources
* UP and DN swing 0 to vdd, so each source is scaled by 1/vdd. UP moves
* charge from outn to outp and DN moves it back, so the common mode holds.
Gup  outn outp up vss {icp*(1+mismatch/2)/vdd}
Gdn  outp outn dn vss {icp*(1-mismatch/2)/vdd}

* Step bound on the gate ramps
Nguard up dn vss pump_guard
.model pump_guard stepguard (vdd={vdd} step=0.5p)
.ends pump_model
