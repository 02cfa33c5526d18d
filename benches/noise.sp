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
* On the extracted dac32 each operating point needs ngspice's dynamic gmin stepping, which converged in every run
* so far. Going straight to 20 fixed steps was faster at tt but failed at ff_cold on one extraction, whose
* elements Magic had numbered in another order.
.option pivtol=1e-20

.csparam share = {2 * fband / fclk}
.csparam fullscale_v = {fullscale}
.csparam band_low = 10
.csparam band_high = {fband}

.control
set num_threads=1

* run each phase in turn, with one operating point and one noise sweep a phase
* The operating point of the extracted dac32 is most of the run, so the gain and the band are taken from the
* sweep's spectra instead of from an AC run and a second sweep of their own. The sweep runs far past the
* plates' corner near 100 MHz.
foreach phase 1 2
  if $phase eq 2
    alterparam held1 = 0
    reset
  end

  * integrate the output noise over the whole spectrum, as an rms value
  noise v(outn, outp) vin dec 10 1 100G
  let total_phase{$phase} = onoise_total
  print total_phase{$phase}

  * take the spectra of the same sweep and the points from band_low to band_high
  setplot previous
  let f = frequency
  let s = onoise_spectrum * onoise_spectrum
  let first = length(f) - mean(f ge band_low) * length(f)
  let last = mean(f le band_high) * length(f) - 1

  * the differential gain is the output over the input-referred spectrum, taken over the band
  let g = onoise_spectrum[$&first,$&last] / inoise_spectrum[$&first,$&last]
  let gain_phase{$phase} = mean(g)
  print gain_phase{$phase}

  * integrate the in-band spectrum by trapezoids over linear frequency
  * The spectrum is flat in the band, so each partial step at the band's two ends takes its in-band point's level.
  let inner = (s[$&first,$&last - 1] + s[$&first + 1,$&last]) / 2 * (f[$&first + 1,$&last] - f[$&first,$&last - 1])
  let ends = s[$&first] * (f[$&first] - band_low) + s[$&last] * (band_high - f[$&last])
  let band_phase{$phase} = sqrt(mean(inner) * length(inner) + ends)
  print band_phase{$phase}
end

* print the corner's in-band share and full scale
print share fullscale_v
.endc

.end
