cp_current  pump charge per pulse at five differential levels
* =============================================================================
* cp_current.sp  pump charge per pulse into the loop filter
* =============================================================================

.param width=500p
.param cmic={0.4955*vdd}

* Stimulus
* Pulse widths are taken at half swing, so each flat top is one edge shorter.
vdd    vdd    0  {vdd}
vupin  upin   0  pulse(0 {vdd} 3n 20p 20p {width-20p} 100n)
vdnin  dnin   0  pulse(0 {vdd} 8n 20p 20p {width-20p} 100n)

* Pump, bias and filter at one differential level
.subckt stage upin dnin cpp cpn inp inn vdd
xiu1 0 vdd upin upb INVx2_ASAP7_75t_L
xiu2 0 vdd upb  up  INVx2_ASAP7_75t_L
xid1 0 vdd dnin dnb INVx2_ASAP7_75t_L
xid2 0 vdd dnb  dn  INVx2_ASAP7_75t_L
xbias vdd ibias_cp ibias_amp ibias_v2i vcm vdd 0 bias
NV2I ibias_v2i ibias_v2i vdd vdd pmos_lvt l=40n nfin=4
xcp up upb dn dnb vdd vdd vdd vdd vdd vdd vdd vdd 0 0 cpp cpn ibias_cp ibias_amp vcm vdd 0 cp
xlpf inp inn vp vn 0 lpf
.ends

xneg2  upin dnin cpp_neg2 cpn_neg2 inp_neg2 inn_neg2 vdd stage
xneg1  upin dnin cpp_neg1 cpn_neg1 inp_neg1 inn_neg1 vdd stage
xzero  upin dnin cpp_zero cpn_zero inp_zero inn_zero vdd stage
xpos1  upin dnin cpp_pos1 cpn_pos1 inp_pos1 inn_pos1 vdd stage
xpos2  upin dnin cpp_pos2 cpn_pos2 inp_pos2 inn_pos2 vdd stage

* Ammeters into the filters
vmp_neg2 cpp_neg2 inp_neg2 0
vmn_neg2 cpn_neg2 inn_neg2 0
vmp_neg1 cpp_neg1 inp_neg1 0
vmn_neg1 cpn_neg1 inn_neg1 0
vmp_zero cpp_zero inp_zero 0
vmn_zero cpn_zero inn_zero 0
vmp_pos1 cpp_pos1 inp_pos1 0
vmn_pos1 cpn_pos1 inn_pos1 0
vmp_pos2 cpp_pos2 inp_pos2 0
vmn_pos2 cpn_pos2 inn_pos2 0

* Differential presets from -0.2 to +0.2 V
.ic v(inp_neg2)={cmic-0.10} v(xneg2.xlpf.zp)={cmic-0.10} v(xneg2.vp)={cmic-0.10}
.ic v(inn_neg2)={cmic+0.10} v(xneg2.xlpf.zn)={cmic+0.10} v(xneg2.vn)={cmic+0.10}
.ic v(inp_neg1)={cmic-0.05} v(xneg1.xlpf.zp)={cmic-0.05} v(xneg1.vp)={cmic-0.05}
.ic v(inn_neg1)={cmic+0.05} v(xneg1.xlpf.zn)={cmic+0.05} v(xneg1.vn)={cmic+0.05}
.ic v(inp_zero)={cmic+0.00} v(xzero.xlpf.zp)={cmic+0.00} v(xzero.vp)={cmic+0.00}
.ic v(inn_zero)={cmic-0.00} v(xzero.xlpf.zn)={cmic-0.00} v(xzero.vn)={cmic-0.00}
.ic v(inp_pos1)={cmic+0.05} v(xpos1.xlpf.zp)={cmic+0.05} v(xpos1.vp)={cmic+0.05}
.ic v(inn_pos1)={cmic-0.05} v(xpos1.xlpf.zn)={cmic-0.05} v(xpos1.vn)={cmic-0.05}
.ic v(inp_pos2)={cmic+0.10} v(xpos2.xlpf.zp)={cmic+0.10} v(xpos2.vp)={cmic+0.10}
.ic v(inn_pos2)={cmic-0.10} v(xpos2.xlpf.zn)={cmic-0.10} v(xpos2.vn)={cmic-0.10}

.option method=trap
.tran 1p 11n

* Charge per pulse
* The differential current drops the common-mode feedback current, which
* still settles from the preset during the run.
.control
run
foreach level neg2 neg1 zero pos1 pos2
  let dif = (i(vmp_$level) - i(vmn_$level))/2
  let com = (i(vmp_$level) + i(vmn_$level))/2
  meas tran base avg dif from=1n to=2.8n
  meas tran cmbase avg com from=1n to=2.8n
  meas tran qup integ dif from=2.9n to=6.4n
  meas tran qdn integ dif from=7.9n to=10.9n
  meas tran pup integ i(vmp_$level) from=2.9n to=6.4n
  meas tran nup integ i(vmn_$level) from=2.9n to=6.4n
  meas tran pdn integ i(vmp_$level) from=7.9n to=10.9n
  meas tran ndn integ i(vmn_$level) from=7.9n to=10.9n
  meas tran vpos avg v(inp_$level) from=1n to=2.8n
  meas tran vneg avg v(inn_$level) from=1n to=2.8n
  let icp_up_$level = (qup - base*3.5e-9)/500e-12
  let icp_dn_$level = -(qdn - base*3e-9)/500e-12
  let match_pct_$level = 200*(icp_up_$level - icp_dn_$level)/(icp_up_$level + icp_dn_$level)
  let up_outp_$level = (pup - cmbase*3.5e-9)/500e-12
  let up_outn_$level = -(nup - cmbase*3.5e-9)/500e-12
  let dn_outp_$level = -(pdn - cmbase*3e-9)/500e-12
  let dn_outn_$level = (ndn - cmbase*3e-9)/500e-12
  let vdiff_$level = vpos - vneg
  let vcm_out_$level = (vpos + vneg)/2
  print icp_up_$level icp_dn_$level match_pct_$level up_outp_$level up_outn_$level dn_outp_$level dn_outn_$level vdiff_$level vcm_out_$level
end
.endc
.end
