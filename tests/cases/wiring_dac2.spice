* dac2, two units for the wiring reader; xr0c0 carries d[1]
.subckt dac2 d[0] d[1] phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss
xr0c0 d[1] phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss dac_unit
xr0c1 d[0] phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss dac_unit
.ends
