# ==============================================================================
# plot_noise.gp   Input noise density of the held loop
# ==============================================================================
# gnuplot -e "data='FILE'; output='PNG'; label='TEXT'" scripts/plot_noise.gp

set terminal pngcairo size 800,420 font ",10"
set output output
set title label
set xlabel "frequency (Hz)"
set ylabel "input noise (nV/rtHz)"
set logscale xy
set format x "10^{%L}"
set grid
set key bottom left opaque box
set yrange [10:1000]
set arrow 1 from 20e3, graph 0 to 20e3, graph 1 nohead dt 2 lc rgb "#c03020"
set label 1 "chopper frequency" at 22e3, 700 tc rgb "#c03020"

plot data using 1:($2*1e9) with lines lw 2 lc rgb "#2050c0" title ".noise referred to the sensor signal, choppers held"
