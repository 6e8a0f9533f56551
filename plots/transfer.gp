set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output output
set xlabel "Code"
set ylabel "Held voltage (V)"
set xrange [0:255]
set key top left
set grid
plot folder."/transfer.dat" using 1:2 with lines linewidth 2 title "model", \
     folder."/transistor.dat" using 1:2 with points pointtype 7 pointsize 1.2 title "transistors"
