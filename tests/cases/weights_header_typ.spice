* typical capacitors without mismatch
.lib cornerCAP.lib cap_typ
.temp 27
