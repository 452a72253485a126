# spectrum.gp: the histogram that scripts/spectrum.tcl writes, as a PNG.
set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output png
set title ttl
set xlabel "energy (eV)"
set ylabel "counts / 10 eV bin"
set xrange [xmin:xmax]
set yrange [0:*]
set offsets 0, 0, graph 0.12, 0
set grid
set key off
set label 10 note at screen 0.01, screen 0.015 left font ",8" tc rgb "#606060"
set style fill solid 0.4 noborder
if (lines) {
  set label 1 "Mn K-alpha" at eka, graph 0.95 center
  set label 2 "Mn K-beta" at ekb, graph 0.3 center
}
plot hist using 1:2 with boxes lc rgb "#2060a0"
