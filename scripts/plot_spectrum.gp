# ==============================================================================
# plot_spectrum.gp   Spectrum of the model's 400 Hz record
# ==============================================================================
# gnuplot -e "data='FILE'; output='PNG'; label='TEXT'" scripts/plot_spectrum.gp

set terminal pngcairo size 800,420 font ",10"
set output output
set title label
set xlabel "frequency (kHz)"
set ylabel "level (dBc)"
set grid
set key top right opaque box
set xrange [0:20]
set yrange [-140:10]

plot data using ($1/1e3):2 with lines lw 1 lc rgb "#2050c0" title "converter samples, 100 ms record"
