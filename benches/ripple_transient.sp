dac_unit driver-supply ripple, clocked transient

* take the unit side of the sizing tool and the bus share
.param unit_side = 8.86u
.param cbus = 0.6f

* choose the held level of d and the run length
.param level = 1
.param lead = 4
.param cycles = 1
.param samples = {floor(cycles * fclk / fripple + 0.5)}

* set the clock
.param thalf = {0.5 / fclk}
.param tnov = 2n
.param tearly = 1n
.param tedge = 0.5n
.param tfirst = 10n
.param fall1 = {tfirst}

* read half an edge before every top-plate opening after the lead periods
* The plates have settled for about 39 time constants by then. On the extracted cell about a quarter of the
* readings still jump by 10 to 280 uV, here as at the opening itself, which sets the floor of this run.
.param tread = {fall1 + thalf - tearly - tedge}
.param tstart = {tread + 2 * lead * thalf}
.param tstop = {tstart + (samples - 1) * 2 * thalf + tedge / 4}

* drive the references, the common mode and the rippled driver supply
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcm cm 0 {vcm}
Vss vss 0 0
Vdrv vdrv 0 SIN({vdd} {ripple} {fripple})

* clock the bottom plates at vdd, each edge centred on its nominal instant
Vphi1 phi1 0 PULSE({vdd} 0 {fall1 - tedge / 2} {tedge} {tedge} {thalf + tnov - tedge} {2 * thalf})
Vphi2 phi2 0 PULSE(0 {vdd} {fall1 + tnov - tedge / 2} {tedge} {tedge} {thalf - tnov - tedge} {2 * thalf})

* clock the top plates, opening 1 ns early
Vtop1 top1 0 PULSE({vdd} 0 {fall1 - tearly - tedge / 2} {tedge} {tedge} {thalf + tnov + tearly - tedge} {2 * thalf})
Vtop2 top2 0 PULSE(0 {vdd} {fall1 + tnov - tedge / 2} {tedge} {tedge} {thalf - tnov - tearly - tedge} {2 * thalf})

* hold d
Vd d 0 {level * vdd}

* place the cell with its phase-1 terminals on the common mode and its share of the bus
xdut d phi1 phi2 cm cm vrefp vrefn topp topn vdrv vss dac_unit
Cbusp topp vss {cbus}
Cbusn topn vss {cbus}

* switch the top plates to the common mode, then to the summing nodes
S1p topp cm top1 0 ideal
S1n topn cm top1 0 ideal
S2p topp sump top2 0 ideal
S2n topn sumn top2 0 ideal

* integrate each side on one unit capacitor, reset in phase 1
Eintp outp cm cm sump 1e6
Eintn outn cm cm sumn 1e6
XCFP sump outp cap_cmim w={unit_side} l={unit_side}
XCFN sumn outn cap_cmim w={unit_side} l={unit_side}
SRp sump outp top1 0 ideal
SRn sumn outn top1 0 ideal
.model ideal sw vt={vdd / 2} vh=0 ron=1 roff=1e15

* store only the output, from the first reading on
* The output step equals the clock period and the run starts at a reading, so linearize puts its points
* exactly on the readings.
.save v(outp) v(outn)
.option klu
.tran {2 * thalf} {tstop} {tstart} 5n

.control
set num_threads=1
set numdgt=15
run
let vout = v(outn) - v(outp)
linearize vout
wrdata readings.txt vout
let points = length(vout)
print points
.endc

.end
