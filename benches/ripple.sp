dac32 driver-supply ripple at codes 0 and 32

* take the unit side of the sizing tool
.param unit_side = 8.86u

* set the clock
.param thalf = {0.5 / fclk}
.param tnov = 2n
.param tearly = 1n
.param tedge = 0.5n
.param tfirst = 10n

* hold each code for two clock periods
* The integrator is reset in every phase 1, so the bottom plates are the only memory of the bench and the second
* period of a code already reads its steady value.
.param periods = 2
.param fall1 = {tfirst}
.param finish0 = {fall1 + (2 * periods - 1) * thalf}
.param finish32 = {finish0 + 2 * periods * thalf}
.param tstop = {finish32}
.csparam tearly = {tearly}
.csparam tedge = {tedge}
.csparam finish_0 = {finish0}
.csparam finish_32 = {finish32}
.csparam fullscale_v = {fullscale}

* drive the references, the common mode and both driver supplies
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcm cm 0 {vcm}
Vss vss 0 0
Vplus plus_vdrv 0 {vdd + ripple}
Vminus minus_vdrv 0 {vdd - ripple}

* clock the bottom plates at vdd, each edge centred on its nominal instant
Vphi1 phi1 0 PULSE({vdd} 0 {fall1 - tedge / 2} {tedge} {tedge} {thalf + tnov - tedge} {2 * thalf})
Vphi2 phi2 0 PULSE(0 {vdd} {fall1 + tnov - tedge / 2} {tedge} {tedge} {thalf - tnov - tedge} {2 * thalf})

* clock the top plates, opening 1 ns early
Vtop1 top1 0 PULSE({vdd} 0 {fall1 - tearly - tedge / 2} {tedge} {tedge} {thalf + tnov + tearly - tedge} {2 * thalf})
Vtop2 top2 0 PULSE(0 {vdd} {fall1 + tnov - tedge / 2} {tedge} {tedge} {thalf - tnov - tearly - tedge} {2 * thalf})

* step the code from 0 to 32 in the middle of phase 1
* Mid-scale codes are not run. Code 16 moves as many plates up as down, and on the extracted array it read 2.6
* to 9.2 dB below code 0 at every corner, so it only lengthened the run.
Vcode code 0 PWL(0 0 {finish0 + thalf / 2} 0 {finish0 + thalf / 2 + tedge} {vdd})

* place one array on each driver supply, phase-1 terminals on the common mode
xplus code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ phi1 phi2 cm cm vrefp vrefn plus_topp plus_topn plus_vdrv vss dac32
xminus code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ phi1 phi2 cm cm vrefp vrefn minus_topp minus_topn minus_vdrv vss dac32

* switch the top plates to the common mode, then to the summing nodes
S1pp plus_topp cm top1 0 ideal
S1pn plus_topn cm top1 0 ideal
S2pp plus_topp plus_sump top2 0 ideal
S2pn plus_topn plus_sumn top2 0 ideal
S1mp minus_topp cm top1 0 ideal
S1mn minus_topn cm top1 0 ideal
S2mp minus_topp minus_sump top2 0 ideal
S2mn minus_topn minus_sumn top2 0 ideal

* integrate each side on 32 unit capacitors, reset in phase 1
Eplusp plus_outp cm cm plus_sump 1e6
Eplusn plus_outn cm cm plus_sumn 1e6
XCFpp plus_sump plus_outp cap_cmim w={unit_side} l={unit_side} m=32
XCFpn plus_sumn plus_outn cap_cmim w={unit_side} l={unit_side} m=32
SRpp plus_sump plus_outp top1 0 ideal
SRpn plus_sumn plus_outn top1 0 ideal
Eminusp minus_outp cm cm minus_sump 1e6
Eminusn minus_outn cm cm minus_sumn 1e6
XCFmp minus_sump minus_outp cap_cmim w={unit_side} l={unit_side} m=32
XCFmn minus_sumn minus_outn cap_cmim w={unit_side} l={unit_side} m=32
SRmp minus_sump minus_outp top1 0 ideal
SRmn minus_sumn minus_outn top1 0 ideal
.model ideal sw vt={vdd / 2} vh=0 ron=1 roff=1e15

* accept the small pivots of the devices that are off at ff_cold, as in the settle deck
.option pivtol=1e-20

* leave the step unpaced
* Every reading falls where the plates have settled. On the schematic at tt a 5 ns step limit moves the readings by
* 1.3 uV from a 0.05 ns limit and runs 16 times faster, and on a stand-in near -60 dBFS it moves the figure by 0.04 dB
* from a 0.2 ns limit. The difference between the two arrays then has a floor near -144 dBFS at tt.
.tran 5n {tstop} 0 5n

.control
set num_threads=1
set numdgt=15
run
let t = time
let index = vector(length(t))

* read both arrays so that code 32 is positive
let plus = v(plus_outn) - v(plus_outp)
let minus = v(minus_outn) - v(minus_outp)

* read each code where the top-plate switch starts to open
foreach code 0 32
  let tread = finish_$code - tearly - tedge / 2
  let ir = vecmax((t le tread) * index)
  let fraction = (tread - t[ir]) / (t[ir + 1] - t[ir])
  let plus_{$code} = plus[ir] + (plus[ir + 1] - plus[ir]) * fraction
  let minus_{$code} = minus[ir] + (minus[ir + 1] - minus[ir]) * fraction
end

print plus_0 minus_0
print plus_32 minus_32
print fullscale_v
.endc

.end
