* dac16 of two dac8 halves, the upper half wired in reverse order
.subckt dac16 d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] d[8] d[9] d[10] d[11] d[12] d[13] d[14] d[15] topp topn vss
xlow d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] topp topn vss dac8
xhigh d[15] d[14] d[13] d[12] d[11] d[10] d[9] d[8] topp topn vss dac8
.ends

.subckt dac8 d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] topp topn vss
xe0 d[0] topp topn vss unit
xe1 d[1] topp topn vss unit
xe2 d[2] topp topn vss unit
xe3 d[3] topp topn vss unit
xe4 d[4] topp topn vss unit
xe5 d[5] topp topn vss unit
xe6 d[6] topp topn vss unit
xe7 d[7] topp topn vss unit
.ends

.subckt unit d topp topn vss
xcp topp botp cap_cmim w=8.9u l=8.9u
xcn topn botn cap_cmim w=8.9u l=8.9u
.ends
