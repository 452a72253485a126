# weights.gp: the weight list that scripts/weights.tcl writes, as a PNG.
set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output png
set title ttl
set xlabel "arrival tick (62.5 ns)"
set ylabel "weight (tick 180 = 1)"
set xrange [0:339]
set yrange [-0.8:1.25]
set xtics 0, 32
set grid ytics
set key off
set label 10 note at screen 0.01, screen 0.015 left font ",8" tc rgb "#606060"

# slots
set object 1 rect from 0, graph 0 to 32, graph 1 fc rgb "#d8d8d8" fs solid 0.5 noborder behind
set object 2 rect from 32, graph 0 to 48, graph 1 fc rgb "#ececec" fs solid 0.5 noborder behind
set object 3 rect from 178, graph 0 to 194, graph 1 fc rgb "#c8e8c8" fs solid 0.7 noborder behind
set object 4 rect from 322, graph 0 to 339, graph 1 fc rgb "#d8d8d8" fs solid 0.5 noborder behind
do for [k = 0:15] {
  x0 = (k < 8) ? 50 + 16 * k : 194 + 16 * (k - 8)
  set arrow from x0, graph 0 to x0, graph 1 nohead lc rgb "#b0b0b0" dt 3
}
set label 1 "reset" at 16, graph 0.96 center
set label 2 "clamp" at 40, graph 0.90 center
set label 3 "8 before" at 114, graph 0.96 center
set label 4 "hit" at 186, graph 0.96 center
set label 5 "8 after" at 258, graph 0.96 center
set label 6 "output" at 330, graph 0.90 center

plot lst using ($1 + 0.5):3 with steps lc rgb "#2060a0" lw 1.5, \
     0 with lines lc rgb "#606060" dt 2
