* Two switches and a capacitor as the extraction writes them: flat, pieces of a net named NET__*, with R and C
* Pairs of nets by hand, with every capacitor between them summed:
*   bot and top: 1 fF + 2 fF + 0.25 fF = 3.25 fF (both orders of the nodes)
*   bot and vss: 0.5 fF + 0.125 fF = 0.625 fF
*   gate and bot: 0.04 fF
*   gate and top: 0.01 fF
* The 3 fF between two pieces of bot is within one net and stays where it is.
.subckt cell gate top bot vref vss
X0 top bot__a_1_1t0 cap_cmim l=8.86u w=8.86u
X1 bot__a_1_1t1 gate__a_2_2t0 vref vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p
+ ps=1.3u w=0.345u l=0.45u
X2 bot__a_1_1t2 gate vref vss sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.345u l=0.45u
Rw0 bot bot__a_1_1t0 30
Rw1 bot bot__a_1_1t1 10
Rw2 bot bot__a_1_1t2 10
Rw3 gate gate__a_2_2t0 400
Cw0 top bot__a_1_1t0 1f
Cw1 bot__a_1_1t1 top__a_3_3t0 2f
Cw2 bot__a_1_1t1 vss 0.5f
Cw3 bot bot__a_1_1t2 3f
Cw4 top bot 0.25f
Cw5 gate__a_2_2t0 bot__a_1_1t1 0.04f
Cw6 vss bot__a_1_1t2 0.125f
Cw7 top__a_3_3t0 gate 0.01f
Rw4 top top__a_3_3t0 5
.ends cell
