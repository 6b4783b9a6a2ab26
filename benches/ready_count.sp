* Hohscal ready count, controller transistors alone at 20 MHz
.param period=50n
.param release=110n

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* clock through 50 Ohm with 100 ps edges, first rising edge at 50 ns
vclock clock_source 0 pulse(0 {vdd} {period} 100p 100p {period/2-100p} {period})
rclock clock_source clk 50

* reset released between the edges at 100 and 150 ns, en and bandgap_ok high
vreset reset_source 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rreset reset_source rst_n 50
venable enable_source 0 {vdd}
renable enable_source en 50
vbandgap bandgap_source 0 {vdd}
rbandgap bandgap_source bandgap_ok 50

* controller loaded as in the top level
xdut vdd 0 clk rst_n en bandgap_ok run ready bias_ctrl
cwire_run run 0 10f
cready ready 0 10f

vparameter_vdd parameter_vdd 0 {vdd}

.control
set num_threads=1
option klu
save v(ready) v(run) v(parameter_vdd)
echo "ready_count: running 4120 clock cycles"
tran 5n 206u

* ready against the rising clk edges after the release
* The first edge after the release is at 150 ns. The RTL raises ready on the
* 4098th, two synchroniser edges and 4096 counted ones.
let supply = v(parameter_vdd)[0]
let half = supply / 2
meas tran ready_rise when v(ready)=half rise=1
meas tran run_rise when v(run)=half rise=1
meas tran ready_low_before max v(ready) from=0 to=204.9u
let ready_edge = floor((ready_rise - 150n) / 50n) + 1
let ready_before_fraction = ready_low_before / supply
let run_edge = floor((run_rise - 150n) / 50n) + 1
echo "ready_edge = $&ready_edge"
echo "ready_before_fraction = $&ready_before_fraction"
echo "run_edge = $&run_edge"
.endc
.end
