* dac8 as the extraction writes it: flat, pieces of a net named NET__*, bottom plates named by their unit
* Its form follows the netlist that signoff extracts from the layout of make gds.
.subckt dac8 d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss
X0 topp__label16xt0 xr1c1_botp__a_100_200t3 cap_cmim l=8.86u w=8.86u
X1 topn__label17xt0 xr1c1_botn cap_cmim l=8.86u w=8.86u
X2 xr1c1_botp d[0] vrefp__label12xt0 vss__label18xt0 sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u pre_layout=0
X3 topp__label16xt1 xr1c2_botp__a_101_201t3 cap_cmim l=8.86u w=8.86u
X4 topn__label17xt1 xr1c2_botn cap_cmim l=8.86u w=8.86u
X5 xr1c2_botp d[4] vrefp__label12xt1 vss__label18xt1 sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u pre_layout=0
X6 topp__label16xt2 xr1c3_botp__a_102_202t3 cap_cmim l=8.86u w=8.86u
X7 topn__label17xt2 xr1c3_botn cap_cmim l=8.86u w=8.86u
X8 xr1c3_botp d[3] vrefp__label12xt2 vss__label18xt2 sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u pre_layout=0
X9 topp__label16xt3 xr1c4_botp__a_103_203t3 cap_cmim l=8.86u w=8.86u
X10 topn__label17xt3 xr1c4_botn cap_cmim l=8.86u w=8.86u
X11 xr1c4_botp d[7] vrefp__label12xt3 vss__label18xt3 sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u pre_layout=0
X12 topp__label16xt4 xr2c1_botp__a_104_204t3 cap_cmim l=8.86u w=8.86u
X13 topn__label17xt4 xr2c1_botn cap_cmim l=8.86u w=8.86u
X14 xr2c1_botp d[6] vrefp__label12xt4 vss__label18xt4 sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u pre_layout=0
X15 topp__label16xt5 xr2c2_botp__a_105_205t3 cap_cmim l=8.86u w=8.86u
X16 topn__label17xt5 xr2c2_botn cap_cmim l=8.86u w=8.86u
X17 xr2c2_botp d[2] vrefp__label12xt5 vss__label18xt5 sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u pre_layout=0
X18 topp__label16xt6 xr2c3_botp__a_106_206t3 cap_cmim l=8.86u w=8.86u
X19 topn__label17xt6 xr2c3_botn cap_cmim l=8.86u w=8.86u
X20 xr2c3_botp d[5] vrefp__label12xt6 vss__label18xt6 sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u pre_layout=0
X21 topp__label16xt7 xr2c4_botp__a_107_207t3 cap_cmim l=8.86u w=8.86u
X22 topn__label17xt7 xr2c4_botn cap_cmim l=8.86u w=8.86u
X23 xr2c4_botp d[1] vrefp__label12xt7 vss__label18xt7 sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u pre_layout=0
X24 vss__label18xt100 vss__label18xt101 cap_cmim l=8.86u w=8.86u
X25 vss__label18xt102 vss__label18xt103 cap_cmim l=8.86u w=8.86u
X26 vss__label18xt104 vss__label18xt105 cap_cmim l=8.86u w=8.86u
X27 vss__label18xt106 vss__label18xt107 cap_cmim l=8.86u w=8.86u
Rw0 topp topp__label16xt0 0.0023
Rw1 topp__label16xt0 topp__label16xt1 0.0787
Cw0 topp__label16xt0 d[3]__label3xn0 1.3e-17
.ends dac8
