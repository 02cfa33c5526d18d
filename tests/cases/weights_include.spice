* the unit cell pulled in from another file
.include dac_unit.spice
.subckt dac8 d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] topp topn vss
xe0 d[0] topp topn vss unit
.ends
