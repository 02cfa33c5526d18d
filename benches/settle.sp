dac32 full-scale settling with phase 2 held

* take the unit side of the sizing tool
.param unit_side = 8.86u

* set the clock and the hold
.param thalf = {0.5 / fclk}
.param hold = 500n
.param tnov = 2n
.param tearly = 1n
.param tedge = 0.5n
.param tfirst = 10n

* place six phases by their nominal falling instants
* The short first phase 1 only gives the run a settled operating point.
.param fall1 = {tfirst}
.param fall2 = {fall1 + thalf}
.param fall3 = {fall2 + thalf}
.param fall4 = {fall3 + tnov + hold}
.param fall5 = {fall4 + thalf}
.param fall6 = {fall5 + tnov + hold}
.param tstop = {fall6}
.csparam tnov = {tnov}
.csparam tearly = {tearly}
.csparam tedge = {tedge}
.csparam hold = {hold}
.csparam start_up = {fall3}
.csparam finish_up = {fall4}
.csparam start_down = {fall5}
.csparam finish_down = {fall6}
.csparam vhalf = {vdd / 2}

* drive the supplies and references
Vdrv vdrv 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcm cm 0 {vcm}

* clock the bottom plates, each edge centred on its nominal instant
Vphi1 phi1 0 PWL(0 {vdd} {fall1 - tedge / 2} {vdd} {fall1 + tedge / 2} 0
+ {fall2 + tnov - tedge / 2} 0 {fall2 + tnov + tedge / 2} {vdd} {fall3 - tedge / 2} {vdd} {fall3 + tedge / 2} 0
+ {fall4 + tnov - tedge / 2} 0 {fall4 + tnov + tedge / 2} {vdd} {fall5 - tedge / 2} {vdd} {fall5 + tedge / 2} 0)
Vphi2 phi2 0 PWL(0 0
+ {fall1 + tnov - tedge / 2} 0 {fall1 + tnov + tedge / 2} {vdd} {fall2 - tedge / 2} {vdd} {fall2 + tedge / 2} 0
+ {fall3 + tnov - tedge / 2} 0 {fall3 + tnov + tedge / 2} {vdd} {fall4 - tedge / 2} {vdd} {fall4 + tedge / 2} 0
+ {fall5 + tnov - tedge / 2} 0 {fall5 + tnov + tedge / 2} {vdd} {fall6 - tedge / 2} {vdd} {fall6 + tedge / 2} 0)

* clock the top plates, opening 1 ns early
Vtop1 top1 0 PWL(0 {vdd} {fall1 - tearly - tedge / 2} {vdd} {fall1 - tearly + tedge / 2} 0
+ {fall2 + tnov - tedge / 2} 0 {fall2 + tnov + tedge / 2} {vdd}
+ {fall3 - tearly - tedge / 2} {vdd} {fall3 - tearly + tedge / 2} 0
+ {fall4 + tnov - tedge / 2} 0 {fall4 + tnov + tedge / 2} {vdd}
+ {fall5 - tearly - tedge / 2} {vdd} {fall5 - tearly + tedge / 2} 0)
Vtop2 top2 0 PWL(0 0
+ {fall1 + tnov - tedge / 2} 0 {fall1 + tnov + tedge / 2} {vdd}
+ {fall2 - tearly - tedge / 2} {vdd} {fall2 - tearly + tedge / 2} 0
+ {fall3 + tnov - tedge / 2} 0 {fall3 + tnov + tedge / 2} {vdd}
+ {fall4 - tearly - tedge / 2} {vdd} {fall4 - tearly + tedge / 2} 0
+ {fall5 + tnov - tedge / 2} 0 {fall5 + tnov + tedge / 2} {vdd}
+ {fall6 - tearly - tedge / 2} {vdd} {fall6 - tearly + tedge / 2} 0)

* select codes 0, 32 and 0, changing in the middle of phase 1
Vcode code 0 PWL(0 0
+ {fall2 + thalf / 2} 0 {fall2 + thalf / 2 + tedge} {vdd}
+ {fall4 + thalf / 2} {vdd} {fall4 + thalf / 2 + tedge} 0)
Vd0 d[0] code 0
Vd1 d[1] code 0
Vd2 d[2] code 0
Vd3 d[3] code 0
Vd4 d[4] code 0
Vd5 d[5] code 0
Vd6 d[6] code 0
Vd7 d[7] code 0
Vd8 d[8] code 0
Vd9 d[9] code 0
Vd10 d[10] code 0
Vd11 d[11] code 0
Vd12 d[12] code 0
Vd13 d[13] code 0
Vd14 d[14] code 0
Vd15 d[15] code 0
Vd16 d[16] code 0
Vd17 d[17] code 0
Vd18 d[18] code 0
Vd19 d[19] code 0
Vd20 d[20] code 0
Vd21 d[21] code 0
Vd22 d[22] code 0
Vd23 d[23] code 0
Vd24 d[24] code 0
Vd25 d[25] code 0
Vd26 d[26] code 0
Vd27 d[27] code 0
Vd28 d[28] code 0
Vd29 d[29] code 0
Vd30 d[30] code 0
Vd31 d[31] code 0

* place the array with its phase-1 terminals on the common mode
xdut d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] d[8] d[9] d[10] d[11] d[12] d[13] d[14] d[15]
+ d[16] d[17] d[18] d[19] d[20] d[21] d[22] d[23] d[24] d[25] d[26] d[27] d[28] d[29] d[30] d[31]
+ phi1 phi2 cm cm vrefp vrefn topp topn vdrv vss dac32

* switch the top plates to the common mode, then to the summing nodes
S1p topp cm top1 0 ideal
S1n topn cm top1 0 ideal
S2p topp sump top2 0 ideal
S2n topn sumn top2 0 ideal

* integrate each side on 32 unit capacitors, reset in phase 1
Eintp outp cm cm sump 1e6
Eintn outn cm cm sumn 1e6
XCFP sump outp cap_cmim w={unit_side} l={unit_side} m=32
XCFN sumn outn cap_cmim w={unit_side} l={unit_side} m=32
SRp sump outp top1 0 ideal
SRn sumn outn top1 0 ideal
.model ideal sw vt={vdd / 2} vh=0 ron=1 roff=1e15

* pace the time step while each held step settles
* A .tran has one step limit for the whole run. A 1 GHz sine on a spare capacitor, gated on for the first 30 ns
* of each held phase 2, keeps the steps near 0.13 ns where the readings fall, a 200 MHz sine keeps them near
* 0.65 ns up to 100 ns, where a reading could still meet the row, and the long holds step at up to 5 ns.
.param tfine = 30n
.param tpace = 100n
Vfine fine 0 PWL(0 0 {fall3} 0 {fall3 + tnov} 1 {fall3 + tnov + tfine} 1 {fall3 + tnov + tfine + 1n} 0
+ {fall5} 0 {fall5 + tnov} 1 {fall5 + tnov + tfine} 1 {fall5 + tnov + tfine + 1n} 0)
Vcoarse coarse 0 PWL(0 0 {fall3 + tnov + tfine} 0 {fall3 + tnov + tfine + 1n} 1 {fall3 + tnov + tpace} 1
+ {fall3 + tnov + tpace + 10n} 0
+ {fall5 + tnov + tfine} 0 {fall5 + tnov + tfine + 1n} 1 {fall5 + tnov + tpace} 1 {fall5 + tnov + tpace + 10n} 0)
Bpace pace 0 V = v(fine) * sin(2 * pi * 1e9 * time) + v(coarse) * sin(2 * pi * 2e8 * time)
Cpace pace 0 1p

* stay on the sparse solver and accept the small pivots of the devices that are off at ff_cold
* KLU cannot find the operating point of the extracted array, whose bottom plates and NAND middle nodes float
* while their switches are off. Without pivtol the sparse solver reorders its matrix on most iterations at
* ff_cold, where a run of the extracted array took about 25 minutes instead of 6, reading the same to 0.0001 ns.
.option pivtol=1e-20
.tran 0.2n {tstop} 0 5n

.control
set num_threads=1
run
let t = time
let index = vector(length(t))
let band = 2m

* read the output so that code 32 is positive
let vout = v(outn) - v(outp)

* time both held steps, 0 to 32 and 32 to 0
foreach step up down
  let start = start_$step
  let finish = finish_$step

  * find the 50 % point of phi2 at the pin
  let low = (t ge start) * (t le start + tnov + tedge) * (v(phi2) lt vhalf)
  let ia = vecmax(low * index)
  let t50 = t[ia] + (t[ia + 1] - t[ia]) * (vhalf - v(phi2)[ia]) / (v(phi2)[ia + 1] - v(phi2)[ia])

  * take the final value where the top-plate switch starts to open
  let tfinal = finish - tearly - tedge / 2
  let ie = vecmax((t le tfinal) * index)
  let final = vout[ie] + (vout[ie + 1] - vout[ie]) * (tfinal - t[ie]) / (t[ie + 1] - t[ie])

  * find the last exit from the band
  let error = abs(vout - final)
  let outside = (t ge t50) * (t le tfinal) * (error gt band)
  let io = vecmax(outside * index)
  if io eq 0
    * An output that never leaves the band made no step, so it reads the hold length.
    let settle = hold * 1e9
  else
    if io ge ie
      * An output still outside the band at the end of the hold reads the hold length too.
      let settle = hold * 1e9
    else
      let crossing = t[io] + (t[io + 1] - t[io]) * (error[io] - band) / (error[io] - error[io + 1])
      let settle = (crossing - t50) * 1e9
    end
  end
  let settle_{$step}_ns = settle
  let final_{$step}_v = final
end

* print both steps and the later one
print final_up_v final_down_v
print settle_up_ns settle_down_ns
if settle_up_ns gt settle_down_ns
  let settle_ns = settle_up_ns
else
  let settle_ns = settle_down_ns
end
print settle_ns
.endc

.end
