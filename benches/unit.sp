* Hohscal unit accuracy bench, pre-charged below and above the expected gate
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=10e6 duty=0.5
.param period={1/fclk}
.include precharge.spice

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* clock through 50 Ohm with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {duty*period-100p} {period})
rclock clock_source clk 50

xdut vdd 0 clk run bandgap_ok iout_unit iout_two_thirds iout_one_third hohscal

* unit meter into the representative tails
vmeter_unit iout_unit tail_unit 0
xtails tail_unit iout_two_thirds iout_one_third 0 ota_tails

* kit MIM parameters and the clock rate
.meas tran cap_ca param='sw_cap_mim_ca'
.meas tran cap_dw param='sw_cap_mim_dw'
.meas tran clock_hz param='fclk'

.control
set num_threads=1
set settle = 30u
set window_start = 25u

* find the expected gate with the clock stopped
op
let gate_below = v(xdut.xcore.gate) - 2m
let gate_above = v(xdut.xcore.gate) + 2m
let bias_expected = v(xdut.xcore.bias)
set gate_below = "$&gate_below"
set gate_above = "$&gate_above"
set bias_expected = "$&bias_expected"
echo "gate_expected = $&v(xdut.xcore.gate)"

* run the clock from each pre-charge
alterparam running = 1
alterparam preloading = 0
alterparam bias_start = $bias_expected
* run from the gate below the expected value
alterparam gate_start = $gate_below
reset
save v(xdut.vbias) i(vmeter_unit) @m.xdut.xcore.xmirror.xm0a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmirror.xm0b.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmirror.xm0c.msky130_fd_pr__pfet_01v8[id]
tran 2n $settle
let pass = @m.xdut.xcore.xmirror.xm0a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xm0b.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xm0c.msky130_fd_pr__pfet_01v8[id]
meas tran vbias_below avg v(xdut.vbias) from=$window_start to=$settle
meas tran unit_below avg i(vmeter_unit) from=$window_start to=$settle
meas tran pass_below avg pass from=$window_start to=$settle

* run from the gate above the expected value
alterparam gate_start = $gate_above
reset
save v(xdut.vbias) i(vmeter_unit) @m.xdut.xcore.xmirror.xm0a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmirror.xm0b.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmirror.xm0c.msky130_fd_pr__pfet_01v8[id]
tran 2n $settle
let pass = @m.xdut.xcore.xmirror.xm0a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xm0b.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xm0c.msky130_fd_pr__pfet_01v8[id]
meas tran vbias_above avg v(xdut.vbias) from=$window_start to=$settle
meas tran unit_above avg i(vmeter_unit) from=$window_start to=$settle
meas tran pass_above avg pass from=$window_start to=$settle
.endc
.end
