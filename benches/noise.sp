dac32 sampled noise with the switches of each phase held closed

* take the unit side of the sizing tool
.param unit_side = 8.86u

* drive the supplies and the references
Vdrv vdrv 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}

* hold the gates of one phase on, phase 1 while held1 is 1, phase 2 at code 32 otherwise
.param held1 = 1
Vphi1 phi1 0 {vdd * held1}
Vphi2 phi2 0 {vdd * (1 - held1)}
Vcode code 0 {vdd}

* move the held phase's terminals by plus and minus half of in, so the AC gain is the differential one
Vin in 0 dc 0 ac 1
Einp inp cm in 0 {0.5 * held1}
Einn inn cm in 0 {-0.5 * held1}
Erefp refp vrefp in 0 {0.5 * (1 - held1)}
Erefn refn vrefn in 0 {-0.5 * (1 - held1)}

* place the array with its top plates on the summing nodes
xdut code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ phi1 phi2 inp inn refp refn topp topn vdrv vss dac32

* integrate each side on 32 unit cap_cmim with the reset open
* The teraohm path only sets the operating point and is kept out of the noise.
XCFP topp outp cap_cmim w={unit_side} l={unit_side} m=32
XCFN topn outn cap_cmim w={unit_side} l={unit_side} m=32
Rdcp topp outp 1e12 noisy=0
Rdcn topn outn 1e12 noisy=0
Ep outp cm cm topp 1e6
En outn cm cm topn 1e6

* accept the small pivots of the devices that are off at ff_cold
* Without this the sparse solver reorders its matrix on most iterations there and the deck takes 123 s instead
* of 17 s. The printed figures agree to every digit at ff_cold.
.option pivtol=1e-20

.csparam share = {2 * fband / fclk}
.csparam fullscale_v = {fullscale}
.csparam band_low = 10
.csparam band_high = {fband}

.control
set num_threads=1

* run each phase in turn
* Each analysis opens a new plot, so every figure is printed before the next one runs.
* The whole-spectrum integral runs far past the plates' corner near 100 MHz. The band
* is swept more densely because its end falls between the points of a coarse sweep.
foreach phase 1 2
  if $phase eq 2
    alterparam held1 = 0
    reset
  end

  * measure the differential gain
  ac lin 1 1k 1k
  let gain_phase{$phase} = abs(v(outn) - v(outp))
  print gain_phase{$phase}

  * integrate the output noise over the whole spectrum and over the band, as rms values
  noise v(outn, outp) vin dec 10 1 100G
  let total_phase{$phase} = onoise_total
  print total_phase{$phase}
  noise v(outn, outp) vin dec 20 $&band_low $&band_high
  let band_phase{$phase} = onoise_total
  print band_phase{$phase}
end

* print the corner's in-band share and full scale
print share fullscale_v
.endc

.end
