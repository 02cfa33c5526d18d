* cells that are wired wrongly, one fault each

* an instance one node short
.subckt short_instance d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] topp topn vss
xe0 d[0] topp topn vss unit
xe1 d[1] topp topn vss unit
xe2 d[2] topp topn vss unit
xe3 d[3] topp topn vss unit
xe4 d[4] topp topn vss unit
xe5 d[5] topp topn vss unit
xe6 d[6] topp topn vss unit
xe7 d[7] topp topn unit
.ends

* a unit that instantiates itself
.subckt recursive d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] topp topn vss
xe0 d[0] topp topn vss unit
xe1 d[1] topp topn vss unit
xe2 d[2] topp topn vss unit
xe3 d[3] topp topn vss unit
xe4 d[4] topp topn vss unit
xe5 d[5] topp topn vss unit
xe6 d[6] topp topn vss unit
xe7 d[7] topp topn vss loop_unit
.ends

* an instance with parameters
.subckt with_parameters d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] topp topn vss
xe0 d[0] topp topn vss unit m=2
xe1 d[1] topp topn vss unit
xe2 d[2] topp topn vss unit
xe3 d[3] topp topn vss unit
xe4 d[4] topp topn vss unit
xe5 d[5] topp topn vss unit
xe6 d[6] topp topn vss unit
xe7 d[7] topp topn vss unit
.ends

* no negative bus
.subckt no_bus d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] topp topm vss
xe0 d[0] topp topm vss unit
xe1 d[1] topp topm vss unit
xe2 d[2] topp topm vss unit
xe3 d[3] topp topm vss unit
xe4 d[4] topp topm vss unit
xe5 d[5] topp topm vss unit
xe6 d[6] topp topm vss unit
xe7 d[7] topp topm vss unit
.ends

.subckt unit d topp topn vss
xcp topp botp cap_cmim w=8.9u l=8.9u
xcn topn botn cap_cmim w=8.9u l=8.9u
.ends

.subckt loop_unit d topp topn vss
xcp topp botp cap_cmim w=8.9u l=8.9u
xcn topn botn cap_cmim w=8.9u l=8.9u
xagain d topp topn vss loop_unit
.ends
