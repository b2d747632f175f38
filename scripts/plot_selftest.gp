# ==============================================================================
# plot_selftest.gp   Output through one self-test sequence
# ==============================================================================
# gnuplot -e "data='FILE'; output='PNG'; label='TEXT'; vdd=1.2" scripts/plot_selftest.gp

set terminal pngcairo size 800,420 font ",10"
set output output
set title label
set xlabel "time (ms)"
set ylabel "outp - outn (mV)"
set grid
set key top left opaque box
set xrange [1.0:2.4]
set yrange [-260:160]

plot data using ($1*1e3):($2*1e3) with lines lw 1 lc rgb "#9a9a9a" title "output", \
     data using ($1*1e3):($3/vdd*30 - 200) with lines lw 2 lc rgb "#2050c0" title "st\\_short", \
     data using ($1*1e3):($4/vdd*30 - 245) with lines lw 2 lc rgb "#c03020" title "st\\_inj"
