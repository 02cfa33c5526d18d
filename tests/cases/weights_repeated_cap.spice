* element 5 has two positive capacitors
.subckt dac8 d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] topp topn vss
xe0 d[0] topp topn vss unit
xe1 d[1] topp topn vss unit
xe2 d[2] topp topn vss unit
xe3 d[3] topp topn vss unit
xe4 d[4] topp topn vss unit
xe5 d[5] topp topn vss double_unit
xe6 d[6] topp topn vss unit
xe7 d[7] topp topn vss unit
.ends

.subckt unit d topp topn vss
xcp topp botp cap_cmim w=8.9u l=8.9u
xcn topn botn cap_cmim w=8.9u l=8.9u
xn1 botp d vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends

.subckt double_unit d topp topn vss
xcp topp botp cap_cmim w=8.9u l=8.9u
xcn topn botn cap_cmim w=8.9u l=8.9u
xcp2 topp botp cap_cmim w=8.9u l=8.9u
.ends
