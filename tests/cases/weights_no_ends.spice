* a unit cell without its .ends
.subckt dac8 d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] topp topn vss
xe0 d[0] topp topn vss unit
.ends

.subckt unit d topp topn vss
xcp topp botp cap_cmim w=8.9u l=8.9u
xcn topn botn cap_cmim w=8.9u l=8.9u
