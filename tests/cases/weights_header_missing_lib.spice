* a capacitor corner file that the kit does not have
.lib cornerCAPX.lib cap_typ
.temp 27
