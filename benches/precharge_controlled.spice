* Pre-charge of the whole circuit through the controller
* As precharge.spice, for benches that hold the controller. The operating
* point runs with the controller in reset, so run is low and the phases are
* held. BIAS then carries 1/(f_CLK * C), with C the corner's C_B and its
* top plate's wiring, which sets the gate for the settled current. The
* transient starts from that gate with the load removed, and run rises two
* clk edges after the reset release at 60 ns.
.param preloading=1 gate_start=0.7 bias_start=0.5
.param preload={preloading ? 1/(fclk*(cb+top_plate_wiring)) : 1e15}

* load on BIAS, open in the transients
rpreload xdut.xanalog.bias 0 {preload}

* pass gate and BIAS
.ic v(xdut.xanalog.xcore.gate)={gate_start} v(xdut.xanalog.bias)={bias_start}

* reset released at 60 ns, en high, both through 50 Ohm
vreset reset_source 0 pwl(0 0 60n 0 70n {vdd})
rreset reset_source rst_n 50
venable enable_source 0 {vdd}
renable enable_source en 50
