* Kit, clock and C_B parameters as node voltages
* A deck echoes these once from its control section. A deck-level .meas param
* line runs again at every analysis and prints 'failed' the second time.
vparameter_cap_ca parameter_cap_ca 0 {sw_cap_mim_ca}
vparameter_cap_dw parameter_cap_dw 0 {sw_cap_mim_dw}
vparameter_clock parameter_clock_hz 0 {fclk}

* C_B at the corner's MIM parameters
* The units follow cells/sc_resistor.spice. post.tcl compares them with the
* simulated netlist and refuses a run whose C_B differs.
.param cb_units=2 cb_width=29.99 cb_length=16.44
.param cb={cb_units*sw_cap_mim_ca*(cb_width+sw_cap_mim_dw*1e6)*(cb_length+sw_cap_mim_dw*1e6)}
vparameter_cb parameter_cb 0 {cb}

* extracted wiring of C_B's switched top plate
* The wiring charges and empties with C_B, so the pre-charge counts it. Take
* the figure from the extracted core. post.tcl refuses a run on the extracted
* core whose wiring differs by more than 5 fF.
.param top_plate_wiring=9.4f
vparameter_top_plate_wiring parameter_top_plate_wiring 0 {top_plate_wiring}
