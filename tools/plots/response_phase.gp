# Channel phase at three corners
set terminal pngcairo size 640,400 font "Sans,8"
set output output
set termoption noenhanced
set title "Phase of the channel against its 1 Hz value, at the nominal codes (fcode 13, qcode 3)"
set xlabel "Frequency (Hz)"
set ylabel "Phase (deg)"
set logscale x
set xrange [1:1e5]
set ytics 90
set format x "%g"
set grid
set key bottom left font "Sans,7"
set bmargin 7
set label 1 run1 at screen 0.01, screen 0.055 font "Sans,7"
set label 2 run2 at screen 0.01, screen 0.02 font "Sans,7"

# Mark the lag that defines fc
set arrow 1 from graph 0, first -90 to graph 1, first -90 nohead dt 3 lc rgb "#555555"

plot data."/response_extracted_tt.dat" using 1:3 with lines lw 1.5 lc rgb "#1f77b4" title title_tt." extracted", \
     data."/response_schematic_tt.dat" using 1:3 with lines lw 1.5 dt 2 lc rgb "#1f77b4" title title_tt." schematic", \
     data."/response_extracted_ss_cold.dat" using 1:3 with lines lw 1.5 lc rgb "#2ca02c" title title_ss_cold." extracted", \
     data."/response_schematic_ss_cold.dat" using 1:3 with lines lw 1.5 dt 2 lc rgb "#2ca02c" title title_ss_cold." schematic", \
     data."/response_extracted_ff_hot.dat" using 1:3 with lines lw 1.5 lc rgb "#d62728" title title_ff_hot." extracted", \
     data."/response_schematic_ff_hot.dat" using 1:3 with lines lw 1.5 dt 2 lc rgb "#d62728" title title_ff_hot." schematic"
