# transfer.gp: output against charge at four corners, with the residual from the fit
set terminal pngcairo size 800,560 font "sans,10" noenhanced
set output png
set multiplot layout 2,1
set lmargin 10
set grid
set key top left
set ylabel "OUTP - OUTN (mV)"
set xrange [0:3000]
set size 1,0.62
set origin 0,0.38
set format x ""
plot for [c in "tt ss_cold ss_hot ff_hot"] data."/transfer_".c.".dat" using 1:2 with linespoints pt 7 ps 0.7 title c
set size 1,0.38
set origin 0,0
set format x "%g"
set xlabel "charge (e)"
set ylabel "INL (% of 3000 e)"
set key off
set yrange [-0.05:0.05]
set label 10 note at screen 0.01, screen 0.015 left font ",8" tc rgb "#606060"
plot for [c in "tt ss_cold ss_hot ff_hot"] data."/transfer_".c.".dat" using 1:3 with linespoints pt 7 ps 0.7 title c
unset multiplot
