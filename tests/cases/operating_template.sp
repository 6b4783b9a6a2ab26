* Operating template, test case
.include ../cells/bandgap.spice
.include tails.spice
.param fclk=10e6
.control
op
  * ---- device and inner-net reads ----
  * replaced
  * ---- end of device and inner-net reads ----
echo "done = 1"
.endc
.end
