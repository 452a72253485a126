# wakeup.gp: bias currents over their settled values after PD falls, four corners
set terminal pngcairo size 800,460 font "sans,10" noenhanced
set output png
set grid
set xlabel "time after PD falls (us)"
set ylabel "current / settled"
set xrange [-0.5:6]
set yrange [0:1.6]
set key center right box opaque
set object 1 rect from -0.5,0.99 to 6,1.01 fc rgb "#c0e0c0" fs solid 0.6 noborder behind
set arrow 1 from 5,0 to 5,1.6 nohead dt 2 lc rgb "#a00000"
set label 1 "START taken, +5 us" at 4.95,1.5 right tc rgb "#a00000"
set label 10 note at screen 0.01, screen 0.015 left font ",8" tc rgb "#606060"
cs = "tt ss_cold ss_hot ff_hot"
plot for [i=1:4] data."/wakeup_".word(cs,i).".dat" using 1:2 with lines lw 1.5 lc i title word(cs,i)." reference branch", \
     for [i=1:4] data."/wakeup_".word(cs,i).".dat" using 1:3 with lines dt 3 lw 1.5 lc i title word(cs,i)." NMOS mirror"
