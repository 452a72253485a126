# noise.gp: the noise lines at four corners (estimate)
set terminal pngcairo size 800,460 font "sans,10" noenhanced
set output png
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.7 noborder
set grid ytics
set ylabel "e rms at SN (estimate)"
set xtics rotate by -30 scale 0
set key top left
set yrange [0:*]
set bmargin 6
set label 10 note at screen 0.01, screen 0.015 left font ",8" tc rgb "#606060"
plot data using 2:xtic(1) title columnhead(2), '' using 3 title columnhead(3), \
     '' using 4 title columnhead(4), '' using 5 title columnhead(5)
