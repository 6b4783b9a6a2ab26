* Operating template without its read section, test case
.include tails.spice
.control
op
.endc
.end
