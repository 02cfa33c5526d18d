* dac_unit
.subckt dac_unit d phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss

* unit capacitors, top plate first
XCP topp botp cap_cmim w=8.86u l=8.86u
XCN topn botn cap_cmim w=8.86u l=8.86u

* positive bottom plate: inp in phase 1, vrefp for d=1, vrefn for d=0
XN1 botp p1 inp vss sg13_hv_nmos w=0.345u l=0.45u ng=1 m=1
XP1 botp p1b inp vdrv sg13_hv_pmos w=0.345u l=0.4u ng=1 m=1
XN2 botp a vrefp vss sg13_hv_nmos w=0.345u l=0.45u ng=1 m=1
XP2 botp ab vrefp vdrv sg13_hv_pmos w=0.345u l=0.4u ng=1 m=1
XN3 botp b vrefn vss sg13_hv_nmos w=0.345u l=0.45u ng=1 m=1
XP3 botp bb vrefn vdrv sg13_hv_pmos w=0.345u l=0.4u ng=1 m=1

* negative bottom plate: inn in phase 1, the opposite reference in phase 2
XN4 botn p1 inn vss sg13_hv_nmos w=0.345u l=0.45u ng=1 m=1
XP4 botn p1b inn vdrv sg13_hv_pmos w=0.345u l=0.4u ng=1 m=1
XN5 botn a vrefn vss sg13_hv_nmos w=0.345u l=0.45u ng=1 m=1
XP5 botn ab vrefn vdrv sg13_hv_pmos w=0.345u l=0.4u ng=1 m=1
XN6 botn b vrefp vss sg13_hv_nmos w=0.345u l=0.45u ng=1 m=1
XP6 botn bb vrefp vdrv sg13_hv_pmos w=0.345u l=0.4u ng=1 m=1

* phase 1 gate pair
XN7 p1b phi1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XP7 p1b phi1 vdrv vdrv sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XN8 p1 p1b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XP8 p1 p1b vdrv vdrv sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1

* data inversion
XN9 db d vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XP9 db d vdrv vdrv sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1

* phase 2 gate pair for d=1: ab = not(phi2 and d)
XN10 mida phi2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XN11 ab d mida vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XP10 ab phi2 vdrv vdrv sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XP11 ab d vdrv vdrv sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XN12 a ab vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XP12 a ab vdrv vdrv sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1

* phase 2 gate pair for d=0: bb = not(phi2 and not d)
XN13 midb phi2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XN14 bb db midb vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XP13 bb phi2 vdrv vdrv sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XP14 bb db vdrv vdrv sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XN15 b bb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XP15 b bb vdrv vdrv sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
.ends
