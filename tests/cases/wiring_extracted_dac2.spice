* dac2 as the extraction writes it: flat, pieces of a net named NET__*, with R and C
* Element 1 (xr0c0) by hand:
*   botp: 2 fF to vss, 1 fF to topp and 0.5 fF to botn are wiring, 4 fF between two botp pieces is not: 3.5 fF
*   botn: 1 fF to vss and the 0.5 fF to botp: 1.5 fF
*   vrefp bus: vrefp -100- n0 -50- n2, n0 -200- n1; element 1 on n0 (NMOS) and n2 (PMOS), element 0 on n1.
*     From n2: 150 own and 100 to n1, 250 ohm; from n0: 100 own and 100 to n1, 200 ohm. The bus adds 250 ohm.
*   vrefn bus: vrefn -100- n0 -100- n1; element 1 on n0, element 0 on n1, so it adds 100 + 100 = 200 ohm.
*   botp side: 30 ohm to the capacitor and 10 or 20 ohm to each switch; botn side: 60 and 10 ohm.
*   vrefp_ohm 250 + 50 = 300 and vrefn_ohm 200 + 40 = 240 on botp; 250 + 70 = 320 and 200 + 70 = 270 on botn.
.subckt dac2 d[0] d[1] phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss
X0 topp__label1xt0 xr0c0_botp cap_cmim l=8.86u w=8.86u
X1 topn__label2xt0 xr0c0_botn cap_cmim l=8.86u w=8.86u
X2 xr0c0_botp__a_1_1t0 xr0c0_a vrefp__label3xn0 vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
X3 vrefp__label3xn2 xr0c0_ab xr0c0_botp__a_1_1t1 vdrv sg13_hv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.4u
X4 xr0c0_botp__a_1_1t2 xr0c0_b vrefn__label4xn0 vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
X5 xr0c0_botp__a_1_1t3 xr0c0_bb vrefn__label4xn0 vdrv sg13_hv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.4u
X6 xr0c0_botp__a_1_1t4 xr0c0_p1 inp vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
X7 xr0c0_botp__a_1_1t5 xr0c0_p1b inp vdrv sg13_hv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.4u
X8 xr0c0_botn__a_2_2t0 xr0c0_a vrefn__label4xn0 vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
X9 xr0c0_botn__a_2_2t1 xr0c0_ab vrefn__label4xn0 vdrv sg13_hv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.4u
X10 xr0c0_botn__a_2_2t2 xr0c0_b vrefp__label3xn0 vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
X11 xr0c0_botn__a_2_2t3 xr0c0_bb vrefp__label3xn2 vdrv sg13_hv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.4u
X12 xr0c0_botn__a_2_2t4 xr0c0_p1 inn vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
X13 xr0c0_botn__a_2_2t5 xr0c0_p1b inn vdrv sg13_hv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.4u
X14 topp__label1xt1 xr0c1_botp cap_cmim l=8.86u w=8.86u
X15 topn__label2xt1 xr0c1_botn cap_cmim l=8.86u w=8.86u
X16 xr0c1_botp__a_3_3t0 xr0c1_a vrefp__label3xn1 vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
X17 xr0c1_botp__a_3_3t1 xr0c1_ab vrefp__label3xn1 vdrv sg13_hv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.4u
X18 xr0c1_botp__a_3_3t2 xr0c1_b vrefn__label4xn1 vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
X19 xr0c1_botp__a_3_3t3 xr0c1_bb vrefn__label4xn1 vdrv sg13_hv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.4u
X20 xr0c1_botp__a_3_3t4 xr0c1_p1 inp vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
X21 xr0c1_botp__a_3_3t5 xr0c1_p1b inp vdrv sg13_hv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.4u
X22 xr0c1_botn__a_4_4t0 xr0c1_a vrefn__label4xn1 vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
X23 xr0c1_botn__a_4_4t1 xr0c1_ab vrefn__label4xn1 vdrv sg13_hv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.4u
X24 xr0c1_botn__a_4_4t2 xr0c1_b vrefp__label3xn1 vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
X25 xr0c1_botn__a_4_4t3 xr0c1_bb vrefp__label3xn1 vdrv sg13_hv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.4u
X26 xr0c1_botn__a_4_4t4 xr0c1_p1 inn vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
X27 xr0c1_botn__a_4_4t5 xr0c1_p1b inn vdrv sg13_hv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.4u
X28 vss vss cap_cmim l=8.86u w=8.86u
Rw0 vrefp vrefp__label3xn0 100
Rw1 vrefp__label3xn0 vrefp__label3xn2 50
Rw2 vrefp__label3xn0 vrefp__label3xn1 200
Rw3 vrefn vrefn__label4xn0 100
Rw4 vrefn__label4xn0 vrefn__label4xn1 100
Rw5 xr0c0_botp xr0c0_botp__a_1_1n0 30
Rw6 xr0c0_botp__a_1_1n0 xr0c0_botp__a_1_1t0 10
Rw7 xr0c0_botp__a_1_1n0 xr0c0_botp__a_1_1t1 20
Rw8 xr0c0_botp__a_1_1n0 xr0c0_botp__a_1_1t2 10
Rw9 xr0c0_botp__a_1_1n0 xr0c0_botp__a_1_1t3 10
Rw10 xr0c0_botp__a_1_1n0 xr0c0_botp__a_1_1t4 10
Rw11 xr0c0_botp__a_1_1n0 xr0c0_botp__a_1_1t5 10
Rw12 xr0c0_botn xr0c0_botn__a_2_2n0 60
Rw13 xr0c0_botn__a_2_2n0 xr0c0_botn__a_2_2t0 10
Rw14 xr0c0_botn__a_2_2n0 xr0c0_botn__a_2_2t1 10
Rw15 xr0c0_botn__a_2_2n0 xr0c0_botn__a_2_2t2 10
Rw16 xr0c0_botn__a_2_2n0 xr0c0_botn__a_2_2t3 10
Rw17 xr0c0_botn__a_2_2n0 xr0c0_botn__a_2_2t4 10
Rw18 xr0c0_botn__a_2_2n0 xr0c0_botn__a_2_2t5 10
Rw19 xr0c1_botp xr0c1_botp__a_3_3t0 10
Rw20 xr0c1_botp xr0c1_botp__a_3_3t1 10
Rw21 xr0c1_botp xr0c1_botp__a_3_3t2 10
Rw22 xr0c1_botp xr0c1_botp__a_3_3t3 10
Rw23 xr0c1_botp xr0c1_botp__a_3_3t4 10
Rw24 xr0c1_botp xr0c1_botp__a_3_3t5 10
Rw25 xr0c1_botn xr0c1_botn__a_4_4t0 10
Rw26 xr0c1_botn xr0c1_botn__a_4_4t1 10
Rw27 xr0c1_botn xr0c1_botn__a_4_4t2 10
Rw28 xr0c1_botn xr0c1_botn__a_4_4t3 10
Rw29 xr0c1_botn xr0c1_botn__a_4_4t4 10
Rw30 xr0c1_botn xr0c1_botn__a_4_4t5 10
Cw0 xr0c0_botp__a_1_1n0 vss 2f
Cw1 topp__label1xt0 xr0c0_botp 1f
Cw2 xr0c0_botp__a_1_1t0 xr0c0_botn__a_2_2t0 0.5f
Cw3 xr0c0_botp__a_1_1n0 xr0c0_botp__a_1_1t4 4f
Cw4 vss xr0c0_botn__a_2_2n0 1f
Cw5 xr0c1_botp vss 6f
Cw6 xr0c1_botn vss 5f
Cw7 topp vss 10f
Cw8 topp__label1xt1 topn__label2xt1 2f
Cw9 topn vss 7f
.ends dac2
