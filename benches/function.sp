* Hohscal function bench, whole circuit from power-up at 10 MHz
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=10e6
.param period={1/fclk}
.include parameters.spice

* supply ramp of 10 us through 10 Ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* clock through 50 Ohm with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clock_source clk 50

* run released at 20.06 us, while clk is low, through 50 Ohm
vrun run_source 0 pwl(0 0 20.06u 0 20.16u {vdd})
rrun run_source run 50

xdut vdd 0 clk run bandgap_ok iout_unit iout_two_thirds iout_one_third hohscal

* output meters into the representative tails
vmeter_unit iout_unit tail_unit 0
vmeter_two_thirds iout_two_thirds tail_two_thirds 0
vmeter_one_third iout_one_third tail_one_third 0
xtails tail_unit tail_two_thirds tail_one_third 0 ota_tails

* averages over the last 50 cycles
.meas tran vbias avg v(xdut.vbias) from=145u to=150u
.meas tran unit avg i(vmeter_unit) from=145u to=150u
.meas tran two_thirds avg i(vmeter_two_thirds) from=145u to=150u
.meas tran one_third avg i(vmeter_one_third) from=145u to=150u
.meas tran unit_early avg i(vmeter_unit) from=135u to=140u

.control
set num_threads=1
save v(xdut.vbias) i(vmeter_unit) i(vmeter_two_thirds) i(vmeter_one_third) v(bandgap_ok) v(parameter_cap_ca) v(parameter_cap_dw) v(parameter_clock_hz)
tran 5n 150u

* kit MIM parameters and the clock rate, for C_B * f_CLK * V_BIAS
let cap_ca = v(parameter_cap_ca)[0]
let cap_dw = v(parameter_cap_dw)[0]
let clock_hz = v(parameter_clock_hz)[0]
echo "cap_ca = $&cap_ca"
echo "cap_dw = $&cap_dw"
echo "clock_hz = $&clock_hz"
.endc
.end
