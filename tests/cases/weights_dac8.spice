* dac8 with upper-case keywords, continuation lines, comments and dummies
.SUBCKT DAC8 D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] PHI1 PHI2 INP INN
* the rest of the ports
+ VREFP VREFN TOPP TOPN VDRV VSS
XE3 D[3] PHI1 PHI2 INP INN VREFP VREFN TOPP TOPN VDRV VSS UNIT $ corner
XE0 D[0] PHI1 PHI2 INP INN VREFP VREFN TOPP TOPN VDRV VSS UNIT
XE1 D[1] PHI1 PHI2 INP INN VREFP VREFN TOPP TOPN VDRV VSS UNIT ; inline comment
XE2 D[2] PHI1 PHI2 INP INN VREFP VREFN TOPP TOPN VDRV VSS UNIT
XE4 D[4] PHI1 PHI2 INP INN VREFP VREFN TOPP TOPN VDRV VSS UNIT
XE5 D[5] PHI1 PHI2 INP INN VREFP VREFN TOPP TOPN VDRV VSS UNIT
XE6 D[6] PHI1 PHI2 INP INN VREFP VREFN TOPP TOPN VDRV VSS UNIT
XE7 D[7] PHI1 PHI2 INP INN
+ VREFP VREFN TOPP TOPN VDRV VSS WIDE_UNIT
XD0 VSS DUMMY
XD1 VSS DUMMY
.ENDS DAC8

.Subckt UNIT d phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss
XCP topp botp cap_cmim W=8.9u L=8.9u
XCN topn botn cap_cmim
+ w = 8.9e-6 l = 8.9E-6 m=1
XN1 botp phi1 inp vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XN2 botn phi1 inn vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends

.subckt wide_unit d phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss
xcp topp botp cap_cmim w=10u l=9u m=2
xcn topn botn cap_cmim w=10u l=9u m=2
.ends

.subckt dummy vss
xc vss vss cap_cmim w=8.9u l=8.9u
.ends
.end
