* Hohscal controller bench, transistor netlist at 20 MHz
* The run stays short, because each cycle of the controller's 700 transistors
* takes about 1 s of CPU. The count to ready is checked in Icarus by the
* logic bench, on the RTL that cells/bias_ctrl.spice is synthesised from.
.include ../cells/clock_gen.spice

* clock, first rising edge at 50 ns, then every 50 ns
.param period=50n
.param release=110n disable=1.01u enable=1.31u dip=1.61u

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* clock through 50 Ohm with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} {period} 100p 100p {period/2-100p} {period})
rclock clock_source clk 50

* reset released between edges, an en pulse low and a bandgap_ok dip, all through 50 Ohm
vreset reset_source 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rreset reset_source rst_n 50
venable enable_source 0 pwl(0 {vdd} {disable} {vdd} {disable+100p} 0 {enable} 0 {enable+100p} {vdd})
renable enable_source en 50
vbandgap bandgap_source 0 pwl(0 {vdd} {dip} {vdd} {dip+100p} 0 {dip+100n} 0 {dip+100n+100p} {vdd})
rbandgap bandgap_source bandgap_ok 50

* controller driving the clock generator's run input, as in the top level
xdut vdd 0 clk rst_n en bandgap_ok run ready bias_ctrl
xclock vdd 0 clk run phi1 phi2 clock_gen
cwire_run run 0 10f
cready ready 0 10f
cphase1 phi1 0 40f
cphase2 phi2 0 40f

vparameter_vdd parameter_vdd 0 {vdd}

.control
set num_threads=1
option klu
tran 10p 2u 0 1n

* run against the second rising edge after each release, and its clear
* The edges at 200 ns and 1.4 us are the second after the reset release at
* 110 ns and after en returns at 1.31 us. en falls at 1.01 us, and bandgap_ok
* dips from 1.61 to 1.71 us. The 0.9 V threshold lies within 10 % of half of
* every corner's supply.
meas tran run_first when v(run)=0.9 rise=1
meas tran run_second when v(run)=0.9 rise=2
meas tran run_clear when v(run)=0.9 fall=1
meas tran run_in_dip min v(run) from=1.61u to=1.71u
meas tran ready_most max v(ready) from=0 to=2u
let supply = v(parameter_vdd)[0]
let first_ns = (run_first - 200n) * 1e9
let second_ns = (run_second - 1.4u) * 1e9
let clear_ns = (run_clear - 1.01u) * 1e9
let dip_fraction = run_in_dip / supply
let ready_fraction = ready_most / supply
echo "run_after_second_edge_ns = $&first_ns"
echo "run_after_second_edge_again_ns = $&second_ns"
echo "run_clear_ns = $&clear_ns"
echo "run_in_bandgap_dip = $&dip_fraction"
echo "ready_high_fraction = $&ready_fraction"
.endc
.end
