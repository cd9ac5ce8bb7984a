# Electrode current and voltage over the stim bench, from its stim.dat
# Usage: gnuplot -e "data='DIR/stim.dat'; out='doc/plots/stim_typ.png'; label='...'" scripts/plot_stim.gp
if (!exists("data") || !exists("out")) { print "plot_stim: give data and out"; exit status 2 }
if (!exists("label")) { label = "" }
set terminal pngcairo size 720,420 font ",9"
set output out
set multiplot layout 2,1 title label
set lmargin 10
set xrange [0:*]
set grid
unset xlabel
set ylabel "WE current (uA)"
plot data using ($1*1e6):($2*1e6) with lines lw 1 notitle
set xlabel "time (us)"
set ylabel "WE voltage (V)"
plot data using ($1*1e6):3 with lines lw 1 notitle
unset multiplot
