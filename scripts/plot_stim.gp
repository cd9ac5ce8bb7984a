# Stim bench plot
if (!exists("data") || !exists("out")) { print "plot_stim: give data='DIR/stim.dat' and out='FILE.png' with gnuplot -e"; exit status 2 }
if (!exists("label")) { label = "" }
if (exists("run")) { label = label . "\n" . run }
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
