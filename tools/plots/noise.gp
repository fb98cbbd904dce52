# Output noise
set terminal pngcairo size 640,400 font "Sans,8"
set output output
set termoption noenhanced
set title "Output noise current density at tt (1.8 V, 27 C), nominal codes"
set xlabel "Frequency (Hz)"
set ylabel "Output noise (fA/sqrt(Hz))"
set logscale xy
set xrange [99.9:8000.1]
set xtics (100, 200, 500, 1000, 2000, 4000, 8000)
set yrange [100:1000]
set grid
set nokey
set bmargin 7
set label 1 run1 at screen 0.01, screen 0.055 font "Sans,7"
set label 2 run2 at screen 0.01, screen 0.02 font "Sans,7"
set label 3 summary at graph 0.02, graph 0.06 font "Sans,7"

plot data."/noise_tt.dat" using 1:2 with lines lw 1.5 lc rgb "#1f77b4"
