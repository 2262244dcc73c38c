# gnuplot -e "data='LINEARITY'; output='PNG'" tools/linearity.gp
set terminal pngcairo size 640,420 font ",9"
set output output
set multiplot layout 2,1
set grid
set xrange [0:1023]
set xtics 128
unset key
set format x ""
set ylabel "DNL, LSB"
set yrange [-1.1:1.1]
plot data using 1:2 with impulses lc rgb "#1f4e9a"
set format x "%g"
set xlabel "code"
set ylabel "INL, LSB"
set autoscale y
plot data using 1:3 with lines lc rgb "#1f4e9a"
unset multiplot
