# ==============================================================================
# plot_gain.gp   Closed-loop gain of the held loop
# ==============================================================================
# gnuplot -e "data='FILE'; output='PNG'; label='TEXT'" scripts/plot_gain.gp

set terminal pngcairo size 800,420 font ",10"
set output output
set title label
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set logscale x
set format x "10^{%L}"
set grid
set key bottom left opaque box
set yrange [0:45]

# band that carries the 200 Hz to 2 kHz signal once it is chopped
set object 1 rect from 18e3, graph 0 to 22e3, graph 1 fc rgb "#d8e4f4" fs solid noborder behind

plot data using 1:(20*log10($2)) with lines lw 2 lc rgb "#2050c0" title "outp - outn over the sensor signal, choppers held"
