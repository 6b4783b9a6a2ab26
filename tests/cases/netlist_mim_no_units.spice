* A switched capacitor without MIM units, test case
.subckt sc_resistor bias phi1 phi2 vss
c1 top vss 2p
.ends sc_resistor
