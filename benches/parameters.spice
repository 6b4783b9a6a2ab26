* Kit and clock parameters as node voltages
* A deck echoes these once from its control section. A deck-level .meas param
* line runs again at every analysis and prints 'failed' the second time.
vparameter_cap_ca parameter_cap_ca 0 {sw_cap_mim_ca}
vparameter_cap_dw parameter_cap_dw 0 {sw_cap_mim_dw}
vparameter_clock parameter_clock_hz 0 {fclk}
