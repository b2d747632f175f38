# ==============================================================================
# plot_output.gp   Demodulated output of the function bench
# ==============================================================================
# gnuplot -e "data='FILE'; output='PNG'; label='TEXT'" scripts/plot_output.gp

set terminal pngcairo size 800,420 font ",10"
set output output
set title label
set xlabel "time (ms)"
set ylabel "outp - outn (mV)"
set grid
set key top right opaque box
set xrange [0.6:1.6]

# converter window of each half-period, 3 us to 22 us after the edge
inside(t) = (t*1e6 - 50 - floor((t*1e6 - 50)/25)*25 >= 3) && (t*1e6 - 50 - floor((t*1e6 - 50)/25)*25 <= 22)

plot data using ($1*1e3):($2*1e3) with lines lw 1 lc rgb "#9a9a9a" title "output", \
     data using ($1*1e3):(inside($1) ? $2*1e3 : 1/0) with dots lc rgb "#c03020" title "inside the converter window", \
     200*sin(2*pi*(x - 0.6)) with lines lw 1 dt 2 lc rgb "#2050c0" title "100 x input"
