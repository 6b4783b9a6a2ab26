Unilateral loop model for the double-injection probe
* Writes loop.dat for the loop post test. Run it from a scratch folder with
* ngspice -b loop_model.sp, then copy loop.dat to tests/cases/post_loop.dat.
* T = 1000 * 9k/(9k + 1k) / ((1 + s/2pi 1k) (1 + s/2pi 1M)), so the
* crossover is 727.71 kHz and the phase margin 54.035 deg.

* Spell out 2 pi, which ngspice expressions lack
.param two_pi = 6.283185307179586

* Load the amplifier input
rinput y 0 9k

* Invert with gain 1000
egain first 0 y 0 -1000

* Place poles at 1 kHz and 1 MHz
rpole1 first pole1 1k
cpole1 pole1 0 {1/(two_pi*1k*1e3)}
ebuffer1 second 0 pole1 0 1
rpole2 second pole2 1k
cpole2 pole2 0 {1/(two_pi*1k*1e6)}
ebuffer2 third 0 pole2 0 1

* Drive the return node through 1k
routput third x 1k

* Probe the loop
vprobe y x dc 0 ac 1
iprobe 0 x dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Inject voltage, then current
ac dec 20 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 100meg

* Write both probe vectors
let probe_v = ac1.v(x)
let probe_i = ac2.i(vprobe)
wrdata loop.dat probe_v probe_i
.endc
.end
