set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output output
set xlabel "Time from 0.5 us after the hold (us)"
set ylabel "Held voltage change (mV)"
set key top right
set grid
plot folder."/droop.dat" using 1:2 with lines linewidth 2 title "code 255, 85 C"
