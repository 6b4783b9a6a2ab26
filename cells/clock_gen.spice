* Two-phase non-overlapping clock generator
.subckt clock_gen vdd vss clk run phi1 phi2

* Buffer clock and run
xclk_in clk vss vss vdd vdd clk_n sky130_fd_sc_hd__inv_1 $ least load on the 50 Ohm line
xrun_in run vss vss vdd vdd run_n sky130_fd_sc_hd__inv_1 $ static input, minimum size

* Gate clock with run
* Gate the clock ahead of the latch, so that a run edge reaches the phases only through the latch and cannot make them overlap.
xgate clk_n run_n vss vss vdd vdd clk_on sky130_fd_sc_hd__nor2_1 $ clk and run, drives two gates only
xgate_n clk_on vss vss vdd vdd clk_off sky130_fd_sc_hd__inv_1 $ complement, drives one gate only

* Cross-couple NOR latch
xlatch1 clk_off fb2 vss vss vdd vdd n1 sky130_fd_sc_hd__nor2_1 $ phi1 side, drives one inverter
xlatch2 clk_on fb1 vss vss vdd vdd n2 sky130_fd_sc_hd__nor2_1 $ phi2 side, drives one inverter

* Drive phi1
xpre1 n1 vss vss vdd vdd p1_n sky130_fd_sc_hd__inv_1 $ keeps the driver input off the NOR
xdrv1 p1_n vss vss vdd vdd phi1 sky130_fd_sc_hd__inv_2 $ 40 fF load within 0.5 ns at slow_cold

* Drive phi2
xpre2 n2 vss vss vdd vdd p2_n sky130_fd_sc_hd__inv_1 $ keeps the driver input off the NOR
xdrv2 p2_n vss vss vdd vdd phi2 sky130_fd_sc_hd__inv_2 $ 40 fF load within 0.5 ns at slow_cold

* Delay feedback from outputs
* Take each feedback from the driven phase, so that the other phase waits for the real edge at the load.
xdly1 phi1 vss vss vdd vdd fb1 sky130_fd_sc_hd__dlygate4sd1_1 $ shortest delay gate, centres the gap
xdly2 phi2 vss vss vdd vdd fb2 sky130_fd_sc_hd__dlygate4sd1_1 $ shortest delay gate, centres the gap

.ends clock_gen
