* the unit cell is not defined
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

