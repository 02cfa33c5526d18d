* dac_dummy
.subckt dac_dummy vss

* capacitors of the unit's size, both plates on vss
XCP vss vss cap_cmim w=8.86u l=8.86u
XCN vss vss cap_cmim w=8.86u l=8.86u
.ends
