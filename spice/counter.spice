* =============================================================================
* counter.spice  modulus counter, M = 4 to 8, TSPC state
* =============================================================================

* m2..m0 hold M - 1. The count c runs 0 to M - 1 and clears on its terminal
* count, and div is set once c reaches j = floor(M/2) - 1, so div is low for
* floor(M/2) clk cycles and high for the rest.

.subckt counter clk m0 m1 m2 restart div vdd vss

* ----------------------------------------------------------------------------
* Clock buffer and state
* ----------------------------------------------------------------------------
xclk     vss vdd clk ck                     BUFx4_ASAP7_75t_L
xc0      ck  n0   c0   c0b   vdd vss        tspc_dff
xc1      ck  n1   c1   c1b   vdd vss        tspc_dff
xc2      ck  n2   c2   c2b   vdd vss        tspc_dff
xdiv     ck  ndiv divq divqb vdd vss        tspc_dff
xout     vss vdd divq div                   BUFx2_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Terminal count and restart
* ----------------------------------------------------------------------------
xeq0     vss vdd c0 m0 eq0                  XNOR2xp5_ASAP7_75t_L
xeq1     vss vdd c1 m1 eq1                  XNOR2xp5_ASAP7_75t_L
xeq2     vss vdd c2 m2 eq2                  XNOR2xp5_ASAP7_75t_L
xtc      vss vdd eq0 eq1 eq2 tc             AND3x1_ASAP7_75t_L
xgo      vss vdd tc restart go              NOR2xp33_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Next count, cleared while go is low
* ----------------------------------------------------------------------------
xn0      vss vdd go c0b n0                  AND2x2_ASAP7_75t_L
xt1      vss vdd c1 c0 t1                   XOR2xp5_ASAP7_75t_L
xn1      vss vdd go t1 n1                   AND2x2_ASAP7_75t_L
xc01     vss vdd c1 c0 c01                  AND2x2_ASAP7_75t_L
xt2      vss vdd c2 c01 t2                  XOR2xp5_ASAP7_75t_L
xn2      vss vdd go t2 n2                   AND2x2_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Output threshold, c >= j
* ----------------------------------------------------------------------------
* The modulus decode is static. j1 is set for M = 4 and 5, and j3b is low
* for M = 8 only, so ge = c2 | c1 & (c0 | j3b) | c0 & j1.
xj1a     vss vdd m2 m1 j1a                  XOR2xp5_ASAP7_75t_L
xj1b     vss vdd m1 m0 j1b                  XNOR2xp5_ASAP7_75t_L
xj1      vss vdd j1b j1a j1                 AND2x2_ASAP7_75t_L
xj3b     vss vdd m2 m1 m0 j3b               NAND3xp33_ASAP7_75t_L
xge1     vss vdd j3b c0 ge1                 OR2x2_ASAP7_75t_L
xge2     vss vdd c1 ge1 c2 ge2              AO21x1_ASAP7_75t_L
xge      vss vdd c0 j1 ge2 ge               AO21x1_ASAP7_75t_L
xnd      vss vdd go ge ndiv                 AND2x2_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cw_ck    ck      vss {cwire*cap_scale}
cw_n0    n0      vss {cwire*cap_scale}
cw_n1    n1      vss {cwire*cap_scale}
cw_n2    n2      vss {cwire*cap_scale}
cw_ndiv  ndiv    vss {cwire*cap_scale}
cw_c0    c0      vss {cwire*cap_scale}
cw_c0b   c0b     vss {cwire*cap_scale}
cw_c1    c1      vss {cwire*cap_scale}
cw_c1b   c1b     vss {cwire*cap_scale}
cw_c2    c2      vss {cwire*cap_scale}
cw_c2b   c2b     vss {cwire*cap_scale}
cw_divq  divq    vss {cwire*cap_scale}
cw_divqb divqb   vss {cwire*cap_scale}
cw_eq0   eq0     vss {cwire*cap_scale}
cw_eq1   eq1     vss {cwire*cap_scale}
cw_eq2   eq2     vss {cwire*cap_scale}
cw_tc    tc      vss {cwire*cap_scale}
cw_go    go      vss {cwire*cap_scale}
cw_t1    t1      vss {cwire*cap_scale}
cw_c01   c01     vss {cwire*cap_scale}
cw_t2    t2      vss {cwire*cap_scale}
cw_ge1   ge1     vss {cwire*cap_scale}
cw_ge2   ge2     vss {cwire*cap_scale}
cw_ge    ge      vss {cwire*cap_scale}
cw_j1a   j1a     vss {cwire*cap_scale}
cw_j1b   j1b     vss {cwire*cap_scale}
cw_j1    j1      vss {cwire*cap_scale}
cw_j3b   j3b     vss {cwire*cap_scale}

.ends counter
