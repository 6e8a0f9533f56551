set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output output
set xlabel "Time from the code-1 strobe (us)"
set ylabel "LED current (uA)"
set key top left
set grid
plot folder."/steps.dat" using 1:2 with lines linewidth 2 title "code 1 after code 0"
