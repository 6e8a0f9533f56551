set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output output
set xlabel "Time from the strobe (us)"
set ylabel "LED current (mA)"
set key top left
set grid
plot folder."/settle.dat" using 1:2 with lines linewidth 2 title "code 255 after code 0"
