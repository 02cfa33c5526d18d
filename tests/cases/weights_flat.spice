* dac8 drawn flat, capacitors directly in the cell
.subckt dac8 d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] topp topn vss
xc0p topp b0p cap_cmim w=8.9u l=8.9u
xc0n topn b0n cap_cmim w=8.9u l=8.9u
xn0 b0p d[0] vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xc1p topp b1p cap_cmim w=8.9u l=8.9u
xc1n topn b1n cap_cmim w=8.9u l=8.9u
xn1 b1p d[1] vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xc2p topp b2p cap_cmim w=8.9u l=8.9u
xc2n topn b2n cap_cmim w=8.9u l=8.9u
xn2 b2p d[2] vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xc3p topp b3p cap_cmim w=8.9u l=8.9u
xc3n topn b3n cap_cmim w=8.9u l=8.9u
xn3 b3p d[3] vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xc4p topp b4p cap_cmim w=8.9u l=8.9u
xc4n topn b4n cap_cmim w=8.9u l=8.9u
xn4 b4p d[4] vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xc5p topp b5p cap_cmim w=8.9u l=8.9u
xc5n topn b5n cap_cmim w=8.9u l=8.9u
xn5 b5p d[5] vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xc6p topp b6p cap_cmim w=8.9u l=8.9u
xc6n topn b6n cap_cmim w=8.9u l=8.9u
xn6 b6p d[6] vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xc7p topp b7p cap_cmim w=8.9u l=8.9u
xc7n topn b7n cap_cmim w=8.9u l=8.9u
xn7 b7p d[7] vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends
