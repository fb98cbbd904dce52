# fc against the fc code
set terminal pngcairo size 640,400 font "Sans,8"
set output output
set termoption noenhanced
set title "fc against the fc code at the nominal Q code (qcode 3)"
set xlabel "fc code"
set ylabel "fc (Hz)"
set logscale y
set xrange [0:31]
set yrange [2000:8000]
set xtics 4
set ytics (2000, 3000, 3800, 4200, 5000, 6000, 7000, 8000)
set grid
set key top left font "Sans,7"
set bmargin 6
set label 1 run1 at screen 0.01, screen 0.03 font "Sans,7"

# Mark the trim window
set arrow 1 from graph 0, first 3800 to graph 1, first 3800 nohead dt 2 lc rgb "#555555"
set arrow 2 from graph 0, first 4200 to graph 1, first 4200 nohead dt 2 lc rgb "#555555"
set label 2 "3800 Hz" at graph 0.98, first 3700 right font "Sans,7"
set label 3 "4200 Hz" at graph 0.98, first 4320 right font "Sans,7"

plot data."/fc_code_tt.dat" using 1:2 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb "#1f77b4" title title_tt, \
     data."/fc_code_ss_cold.dat" using 1:2 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb "#2ca02c" title title_ss_cold, \
     data."/fc_code_ff_hot.dat" using 1:2 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb "#d62728" title title_ff_hot
