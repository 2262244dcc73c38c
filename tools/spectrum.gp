# gnuplot -e "data='SPECTRUM'; output='PNG'" tools/spectrum.gp
set terminal pngcairo size 640,340 font ",9"
set output output
set xlabel "frequency / fs"
set ylabel "dBFS"
set xrange [0:0.5]
set yrange [-130:5]
set grid
set key bottom right
plot data using 1:3 with lines lc rgb "#b0b0b0" title "aux DAC held off", \
     data using 1:2 with lines lc rgb "#1f4e9a" title "trimmed tables"
