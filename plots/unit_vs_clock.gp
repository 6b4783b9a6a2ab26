# Unit output against f_CLK

# scripts/plots.tcl sets data, output, note1, note2 and label1 to label3 (the corners).
# data holds one block a corner: f_CLK (MHz), unit (uA), reference (uA), error (%).

set terminal pngcairo size 640,400 noenhanced font "DejaVu Sans,9"
set output output
set multiplot
set lmargin at screen 0.10
set rmargin at screen 0.97
set xrange [0:21]
set grid lc rgb "#dddddd"
array corner[3] = [label1, label2, label3]

# current and ideal line
set tmargin at screen 0.91
set bmargin at screen 0.45
set title "Unit output against f_CLK, with each corner's C_B * f_CLK * V_BIAS"
set ylabel "iout_unit (uA)"
set format x ""
set key top left Left reverse maxrows 3
plot for [i = 1:3] data index (i - 1) using 1:3 with lines lc i dt 2 title corner[i]." ideal", \
     for [i = 1:3] data index (i - 1) using 1:2 with points lc i pt 7 ps 0.8 title corner[i]." measured"

# error against the ideal line, with the 3 % limit
set tmargin at screen 0.43
set bmargin at screen 0.16
unset title
set ylabel "error (%)"
set xlabel "f_CLK (MHz)" offset 0,0.5
set format x "%g"
set yrange [-3.5:3.5]
set ytics 1
unset key
set arrow 1 from 0,3 to 21,3 nohead lc rgb "red" dt 3
set arrow 2 from 0,-3 to 21,-3 nohead lc rgb "red" dt 3
set label 1 "limit 3 %" at 20.8,2.6 right tc rgb "red" font ",8"
plot for [i = 1:3] data index (i - 1) using 1:4 with linespoints lc i pt 7 ps 0.8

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
plot [0:1][0:1] NaN notitle
unset multiplot
