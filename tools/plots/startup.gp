# Reference start-up
set terminal pngcairo size 640,400 font "Sans,8"
set output output
set termoption noenhanced
set title "Current out of the reference's iref on a 100 us supply ramp from zero"
set xlabel "Time (ms)"
set ylabel "iref (nA)"
set xrange [0:1]
set yrange [0:*]
set grid
set key top right font "Sans,7"
set bmargin 7
set label 1 run1 at screen 0.01, screen 0.055 font "Sans,7"
set label 2 run2 at screen 0.01, screen 0.02 font "Sans,7"

# Read each corner's 90% level
marks = data."/startup_marks.dat"
stats marks every ::0::0 using 2 nooutput
level_tt = STATS_min
stats marks every ::1::1 using 2 nooutput
level_ss_cold = STATS_min
stats marks every ::2::2 using 2 nooutput
level_ff_hot = STATS_min

# Mark 90% of each final value
set arrow 1 from graph 0, first level_tt to graph 1, first level_tt nohead dt 2 lc rgb "#1f77b4"
set arrow 2 from graph 0, first level_ss_cold to graph 1, first level_ss_cold nohead dt 2 lc rgb "#2ca02c"
set arrow 3 from graph 0, first level_ff_hot to graph 1, first level_ff_hot nohead dt 2 lc rgb "#d62728"
set label 3 "Dashed: 90% of each final value" at graph 0.98, graph 0.78 right font "Sans,7"

plot data."/startup_tt.dat" using 1:2 with lines lw 1.5 lc rgb "#1f77b4" title title_tt, \
     data."/startup_ss_cold.dat" using 1:2 with lines lw 1.5 lc rgb "#2ca02c" title title_ss_cold, \
     data."/startup_ff_hot.dat" using 1:2 with lines lw 1.5 lc rgb "#d62728" title title_ff_hot, \
     marks every ::0::0 using 1:2 with points pt 7 ps 0.8 lc rgb "#1f77b4" notitle, \
     marks every ::1::1 using 1:2 with points pt 7 ps 0.8 lc rgb "#2ca02c" notitle, \
     marks every ::2::2 using 1:2 with points pt 7 ps 0.8 lc rgb "#d62728" notitle
