* a stand-in cap_cmim of negative capacitance
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus -100f
.ends
.temp 27
