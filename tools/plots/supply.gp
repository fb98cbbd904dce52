# fc and Q against vdd

if (!exists("data")) data = 'build/supply/supply_tt.dat'
if (!exists("output")) output = 'doc/supply_tt.png'

set terminal pngcairo size 640,400 font ",10"
set output output
set title "Channel at tt, 27 C, trim codes held from 1.8 V"
set xlabel "vdd (V)"
set ylabel "fc (Hz)"
set y2label "Q"
set ytics nomirror
set y2tics
set xrange [1.6:2.0]
set grid
set key top center
plot data using 1:2 axes x1y1 with linespoints pointtype 7 title "fc", \
     data using 1:3 axes x1y2 with linespoints pointtype 5 title "Q"
