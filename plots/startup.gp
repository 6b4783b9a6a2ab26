# Bandgap start-up after a supply ramp

# scripts/plots.tcl sets data, marks, output, ramp_us, note1, note2 and label1 to label3.
# data holds one block a corner: time (us), V_BIAS (V), bandgap_ok (V).
# marks holds one block a corner: time (us) and V_BIAS (V) where V_BIAS settled.

set terminal pngcairo size 640,400 noenhanced font "DejaVu Sans,9"
set output output
set multiplot
set lmargin at screen 0.10
set rmargin at screen 0.97
set xrange [0:110]
set grid lc rgb "#dddddd"
array corner[3] = [label1, label2, label3]
ramp = ramp_us + 0

# V_BIAS with the settling marks
set tmargin at screen 0.91
set bmargin at screen 0.45
set title sprintf("Bandgap start-up after a %g us supply ramp, V_BIAS and bandgap_ok", ramp)
set ylabel "V_BIAS (V)"
set format x ""
set yrange [0:1.25]
set ytics 0.25
set key top right
set arrow 1 from ramp, graph 0 to ramp, graph 1 nohead lc rgb "gray" dt 3
set label 1 "end of ramp" at ramp + 1, graph 0.06 tc rgb "gray" font ",8"
plot for [i = 1:3] data index (i - 1) using 1:2 with lines lc i title corner[i], \
     for [i = 1:3] marks index (i - 1) using 1:2 with points lc i pt 6 ps 1.4 notitle

# bandgap_ok
set tmargin at screen 0.43
set bmargin at screen 0.16
unset title
set ylabel "bandgap_ok (V)"
set xlabel "time (us)" offset 0,0.5
set format x "%g"
set yrange [-0.1:2.1]
set ytics 0.5
unset key
unset label 1
plot for [i = 1:3] data index (i - 1) using 1:3 with lines lc i

# footnote naming the runs
set label 2 note1 at screen 0.01,0.055 font ",7"
set label 3 note2 at screen 0.01,0.02 font ",7"
unset border
unset tics
unset xlabel
unset ylabel
unset grid
unset arrow
plot [0:1][0:1] NaN notitle
unset multiplot
