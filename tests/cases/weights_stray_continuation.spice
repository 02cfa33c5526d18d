* a continuation line before any line to continue
+ d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] topp topn vss
.subckt dac8 d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] topp topn vss
.ends
