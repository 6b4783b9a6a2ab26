* Hohscal output noise estimate, C_B replaced by 1/(f_CLK * C_B)

* linearised estimate
* This is a .noise estimate of a linearised circuit. ngspice has no periodic
* noise analysis, so the estimate leaves out the sampled kT/C noise of C_B and
* the folding of noise by the clock. The resistor that stands in for C_B is
* noiseless in the main run, and a second run gives it its thermal noise
* 4kT/R as a rough stand-in for the sampled noise.
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=10e6
.param cb_units=2 cb_width=29.99 cb_length=16.44
.param cb={cb_units*sw_cap_mim_ca*(cb_width+sw_cap_mim_dw*1e6)*(cb_length+sw_cap_mim_dw*1e6)}
.param cb_resistor_noisy=0

* supply through 10 Ohm, the noise analysis's input source
* The input-referred noise has no meaning here, so only the output is read.
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10

* reference and the core, loop closed, switches open on BIAS
* phi1 low opens the charge switch and phi2 high holds the top plate of C_B
* on ground, as in the loop bench.
xbandgap vdd 0 vbias ibias_ota ibias_casc bandgap_ok bandgap
vphase1 phi1 0 0
vphase2 phi2 0 {vdd}
xcore vdd 0 vbias ibias_ota ibias_casc phi1 phi2 bias bias iout_unit iout_two_thirds iout_one_third core

* unit meter into the representative tails
vmeter_unit iout_unit tail_unit 0
xtails tail_unit iout_two_thirds iout_one_third 0 ota_tails

* estimated wiring between blocks, as in the top level
cwire_vbias vbias 0 20f
cwire_ibias_ota ibias_ota 0 20f
cwire_ibias_casc ibias_casc 0 20f

* switched capacitor as its mean resistance
requivalent bias 0 {1/(fclk*cb)} noisy={cb_resistor_noisy}

* unit output current as a voltage, 1 V per A
* The transresistance is noiseless, so onoise reads in A/sqrt(Hz).
hunit unit_current 0 vmeter_unit 1

* lone poly resistor fed by 1 uA, to check that res_high_po makes noise
ipoly 0 poly_check dc 1u
xpoly poly_check 0 0 sky130_fd_pr__res_high_po w=1 l=100

* corner's C_B as the deck computes it, the kit's parameters and the temperature
.include parameters.spice
vparameter_cb parameter_cb 0 {cb}
bparameter_temp parameter_temp 0 v=temper

.control
set num_threads=1

* select Sparse 1.3
* KLU stops a .noise analysis with an error, so the solver is set here.
option sparse

echo "noise: .noise estimate of the linearised circuit at 10 MHz by default"
echo "noise: leaves out the sampled kT/C noise of C_B and the folding of noise by the clock"

* operating point and the output current
op
echo "cap_ca = $&v(parameter_cap_ca)"
echo "cap_dw = $&v(parameter_cap_dw)"
echo "deck_cb = $&v(parameter_cb)"
echo "clock_hz = $&v(parameter_clock_hz)"
echo "noise_bias = $&v(bias)"
let unit_dc = i(vmeter_unit)
let kelvin = v(parameter_temp) + 273.15
let poly_resistance = v(poly_check) / 1u
let poly_expected = sqrt(4 * 1.380649e-23 * kelvin * poly_resistance)
set unit_dc = "$&unit_dc"
set poly_expected = "$&poly_expected"
echo "unit_dc = $unit_dc"

* check the poly resistor's thermal noise against 4kTR
noise v(poly_check) vsupply lin 1 1k 1k
let poly_ratio = onoise_spectrum / $poly_expected
echo "poly_noise_ratio = $&poly_ratio"

* rms from 1 kHz to 1 MHz, integrated by ngspice
noise v(unit_current) vsupply dec 20 1k 1meg
let rms = onoise_total
let rms_fraction = rms / $unit_dc
echo "unit_rms = $&rms"
echo "unit_rms_fraction = $&rms_fraction"

* density at 1 kHz and 100 kHz, points 0 and 40 of the spectrum
setplot previous
let low_hz = frequency[0]
let high_hz = frequency[40]
let density_1khz = onoise_spectrum[0]
let density_100khz = onoise_spectrum[40]
let fraction_1khz = density_1khz / $unit_dc
let fraction_100khz = density_100khz / $unit_dc
echo "noise: densities read at $&low_hz Hz and $&high_hz Hz"
echo "unit_density_1khz = $&density_1khz"
echo "unit_density_100khz = $&density_100khz"
echo "unit_density_1khz_fraction = $&fraction_1khz"
echo "unit_density_100khz_fraction = $&fraction_100khz"

* again with the stand-in resistor's thermal noise
alterparam cb_resistor_noisy = 1
reset
noise v(unit_current) vsupply dec 20 1k 1meg
let resistor_rms = onoise_total
echo "unit_rms_with_resistor = $&resistor_rms"
setplot previous
let resistor_1khz = onoise_spectrum[0]
echo "unit_density_1khz_with_resistor = $&resistor_1khz"
.endc
.end
