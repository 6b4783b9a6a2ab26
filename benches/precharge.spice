* Pre-charge of the whole circuit
* The operating point runs with the clock stopped and BIAS loaded by
* 1/(f_CLK * C), where C is the corner's C_B with its top plate's wiring from
* parameters.spice. That sets the gate for the settled current. The transients
* then start from that gate with the load removed and run high.
.param running=0 preloading=1 gate_start=0.7 bias_start=0.5
.param run_level={running*vdd} preload={preloading ? 1/(fclk*(cb+top_plate_wiring)) : 1e15}

* run held low for the operating point, high for the transients
vrun run_source 0 {run_level}
rrun run_source run 50

* load on BIAS, open in the transients
rpreload xdut.bias 0 {preload}

* pass gate and BIAS
* The gate filter takes the gate's value through R_F in the initial operating
* point, so it needs no .ic of its own, which the extracted core would name apart.
.ic v(xdut.xcore.gate)={gate_start} v(xdut.bias)={bias_start}
