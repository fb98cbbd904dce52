# THD against modulation

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output out
set title sprintf("THD against modulation at %s, model (make model-record, %s)", corner, stamp)
set xlabel "modulation (tone amplitude over I_B, %)"
set ylabel "THD (%)"
set logscale y
set grid
set key top left
plot data."/thd.dat" using ($1*100):2 with linespoints title "model, 200 Hz", \
     data."/thd.dat" using ($1*100):3 with linespoints title "model, 1 kHz", \
     "+" using (50):(transistor_200) every ::0::0 with points pointtype 7 pointsize 1.5 title "transistors, 200 Hz (thd bench)", \
     "+" using (90):(transistor_1k) every ::0::0 with points pointtype 5 pointsize 1.5 title "transistors, 1 kHz (thd1k bench)"
