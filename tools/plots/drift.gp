# Trimmed fc against temperature
set terminal pngcairo size 640,400 font "Sans,8"
set output output
set termoption noenhanced
set title "Change of the trimmed fc from its 27 C value, at the codes trimmed at 27 C"
set xlabel "Temperature (C)"
set ylabel "Change of fc (%)"
set xrange [0:70]
set yrange [-14:14]
set xtics 10
set ytics 2
set grid
set key at graph 0.98, graph 0.3 right top font "Sans,7"
set bmargin 8
set label 1 run1 at screen 0.01, screen 0.085 font "Sans,7"
set label 2 run2 at screen 0.01, screen 0.055 font "Sans,7"
set label 5 run3 at screen 0.01, screen 0.025 font "Sans,7"

# Mark the 12% drift row and the 5% stretch
set arrow 1 from graph 0, first 12 to graph 1, first 12 nohead dt 2 lc rgb "#555555"
set arrow 2 from graph 0, first -12 to graph 1, first -12 nohead dt 2 lc rgb "#555555"
set arrow 3 from graph 0, first 5 to graph 1, first 5 nohead dt 3 lc rgb "#999999"
set arrow 4 from graph 0, first -5 to graph 1, first -5 nohead dt 3 lc rgb "#999999"
set label 3 "12% row" at graph 0.02, first 12.6 font "Sans,7"
set label 4 "5% stretch" at graph 0.02, first 5.6 font "Sans,7"

plot data."/drift_tt.dat" using 1:3 with linespoints pt 7 ps 0.5 lw 1.5 lc rgb "#1f77b4" title title_tt, \
     data."/drift_ss_cold.dat" using 1:3 with linespoints pt 7 ps 0.5 lw 1.5 lc rgb "#2ca02c" title title_ss_cold, \
     data."/drift_ff_hot.dat" using 1:3 with linespoints pt 7 ps 0.5 lw 1.5 lc rgb "#d62728" title title_ff_hot
