set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output output
set xlabel "Code"
set ylabel "LSB"
set xrange [0:255]
set yrange [-0.5:0.5]
set key bottom right
set grid
plot folder."/transfer.dat" using 1:3 with lines linewidth 1.5 title "DNL", \
     folder."/transfer.dat" using 1:4 with lines linewidth 1.5 title "INL"
