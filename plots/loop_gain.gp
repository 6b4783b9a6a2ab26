# OTA loop gain, magnitude and phase

# scripts/plots.tcl sets data, marks, output, note1, note2 and label1 to label2.
# data holds one block a clock rate: frequency (Hz), gain (dB), phase (deg).
# marks holds one block a clock rate: crossover (Hz) and the phase there (deg).

set terminal pngcairo size 640,400 noenhanced font "DejaVu Sans,9"
set output output
set multiplot
set lmargin at screen 0.10
set rmargin at screen 0.97
set logscale x
set xrange [10:1e8]
set grid lc rgb "#dddddd"
set xtics ("" 10, "" 100, "" 1e3, "" 1e4, "" 1e5, "" 1e6, "" 1e7, "" 1e8)
array rate[2] = [label1, label2]

# magnitude with the crossover
set tmargin at screen 0.91
set bmargin at screen 0.55
set title "OTA loop gain at tt, 2 and 20 MHz"
set ylabel "gain (dB)"
set yrange [-100:80]
set ytics 20
set key top right
set arrow 1 from 10,0 to 1e8,0 nohead lc rgb "gray" dt 3
plot for [i = 1:2] data index (i - 1) using 1:2 with lines lc i title rate[i], \
     for [i = 1:2] marks index (i - 1) using 1:(0) with points lc i pt 6 ps 1.4 notitle

# phase with the margin
set tmargin at screen 0.53
set bmargin at screen 0.16
unset title
set ylabel "phase (deg)"
set xlabel "frequency (Hz)" offset 0,0.5
set xtics ("10" 10, "100" 100, "1k" 1e3, "10k" 1e4, "100k" 1e5, "1M" 1e6, "10M" 1e7, "100M" 1e8)
set yrange [-270:0]
set ytics 45
unset key
set arrow 1 from 10,-180 to 1e8,-180 nohead lc rgb "red" dt 3
set label 1 "-180 deg" at 15,-165 tc rgb "red" font ",8"
plot for [i = 1:2] data index (i - 1) using 1:3 with lines lc i, \
     for [i = 1:2] marks index (i - 1) using 1:2 with points lc i pt 6 ps 1.4, \
     for [i = 1:2] marks index (i - 1) using 1:2:(0):(-180 - $2) with vectors nohead lc i dt 2

# footnote naming the runs
set label 2 note1 at screen 0.01,0.055 font ",7"
set label 3 note2 at screen 0.01,0.02 font ",7"
unset border
unset tics
unset xlabel
unset ylabel
unset grid
unset arrow
unset label 1
unset logscale x
plot [0:1][0:1] NaN notitle
unset multiplot
