dac_unit bottom-plate levels and settling

* clock and hold
* Each phase is held for ten half periods so that its final value is known.
.param thalf = {0.5 / fclk}
.param hold = {10 * thalf}
.param tnov = 2n
.param tedge = 0.5n
.param slots = 8
.param tstop = {slots * hold}
.csparam hold = {hold}
.csparam thalf = {thalf}
.csparam tedge = {tedge}
.csparam slots = {slots}
.csparam vhalf = {vdd / 2}
.csparam refhigh = {vrefp}
.csparam reflow = {vrefn}

* phase-1 levels between the references and off the common mode
.param vlow = {vcm - (vrefp - vrefn) / 4}
.param vhigh = {vcm + (vrefp - vrefn) / 4}

* supplies and references
Vdrv vdrv 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}

* top plates on an ideal summing node
Vtop top 0 {vcm}

* non-overlapping phases, phase 1 in odd slots
* Phase 1 is also on for the first half nanosecond, so the bottom plates start on their inputs.
* With both phases off at time zero they float, and the operating point then needs ngspice's transient fallback.
Vphi1 phi1 lead PULSE(0 {vdd} {tnov} {tedge} {tedge} {hold - tnov - 2 * tedge} {2 * hold})
Vlead lead 0 PWL(0 {vdd} {tedge} {vdd} {2 * tedge} 0)
Vphi2 phi2 0 PULSE(0 {vdd} {hold + tnov} {tedge} {tedge} {hold - tnov - 2 * tedge} {2 * hold})

* phase-1 inputs, changed in the middle of phase 2
* Cycles 2 and 4 start from the opposite reference, so every plate steps the full 2 V in both phases.
Vinp inp 0 PWL(0 {vlow}
+ {1.5 * hold} {vlow} {1.5 * hold + tedge} {vrefn}
+ {3.5 * hold} {vrefn} {3.5 * hold + tedge} {vhigh}
+ {5.5 * hold} {vhigh} {5.5 * hold + tedge} {vrefp})
Vinn inn 0 PWL(0 {vhigh}
+ {1.5 * hold} {vhigh} {1.5 * hold + tedge} {vrefp}
+ {3.5 * hold} {vrefp} {3.5 * hold + tedge} {vlow}
+ {5.5 * hold} {vlow} {5.5 * hold + tedge} {vrefn})

* data high for the first two cycles, changed in the middle of phase 1
Vd d 0 PWL(0 {vdd} {4.5 * hold} {vdd} {4.5 * hold + tedge} 0)

xdut d phi1 phi2 inp inn vrefp vrefn top top vdrv 0 dac_unit

.tran 50p {tstop} 0 50p

.control
run
let t = time
let index = vector(length(t))
let band = 2m
let sense_p = 1
let sense_n = 0

* every phase slot
let k = 1
while k le slots
  let start = (k - 1) * hold
  let odd = k - 2 * floor(k / 2)
  let cycle = ceil(k / 2)
  let phase = 2 - odd

  * find the 50 % point of the rising phase at the pin
  let phi = odd * v(phi1) + (1 - odd) * v(phi2)
  let low = (t ge start) * (t le start + hold / 2) * (phi lt vhalf)
  let ia = vecmax(low * index)
  let t50 = t[ia] + (t[ia + 1] - t[ia]) * (vhalf - phi[ia]) / (phi[ia + 1] - phi[ia])

  * sample the end of the phase, before the falling edge
  let tend = start + hold - 2 * tedge
  let ie = vecmax((t le tend) * index)
  let high = v(d)[ie] gt vhalf

  foreach side p n
    * pick the input in phase 1 and the reference that d selects in phase 2
    * The references are taken from the parameters, not the nodes, so a swapped source is seen.
    let plate = v(xdut.bot$side)
    let up = sense_$side * high + (1 - sense_$side) * (1 - high)
    let target = odd * v(in$side)[ie] + (1 - odd) * (up * refhigh + (1 - up) * reflow)

    let final = plate[ie] + (plate[ie + 1] - plate[ie]) * (tend - t[ie]) / (t[ie + 1] - t[ie])
    let level_mv = abs(final - target) * 1e3

    * find the last exit from the band within one half period of the edge
    * The inputs step in the middle of the held phase, so the window ends before they do.
    let twin = t50 + thalf
    let iw = vecmax((t le twin) * index)
    let error = abs(plate - target)
    let outside = (t ge t50) * (t le twin) * (error gt band)
    let io = vecmax(outside * index)
    if io eq 0
      * plate never leaves the band after the edge
      let settle_ns = 0
    else
      if io ge iw
        * A plate outside the band at the window's end gets the hold length, so the row fails.
        let settle_ns = hold * 1e9
      else
        let crossing = t[io] + (t[io + 1] - t[io]) * (error[io] - band) / (error[io] - error[io + 1])
        let settle_ns = (crossing - t50) * 1e9
      end
    end

    echo "cycle $&cycle phase $&phase bot$side"
    print level_mv
    print settle_ns
  end

  let k = k + 1
end
.endc

.end
