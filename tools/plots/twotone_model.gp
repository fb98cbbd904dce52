# Two-tone output spectrum

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output out
set title sprintf("Output spectrum, 900 and 1100 Hz at 45%% each, %s, model (make model-record, %s)", corner, stamp)
set xlabel "frequency (Hz)"
set ylabel "level against the 900 Hz tone (dBc)"
set yrange [-140:10]
set xrange [0:10000]
set grid
unset key
plot data."/twotone.dat" using 1:2 with impulses linewidth 2
