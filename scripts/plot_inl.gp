# INL bench plot
if (!exists("data") || !exists("out")) { print "plot_inl: give data='DIR/inl.dat' and out='FILE.png' with gnuplot -e"; exit status 2 }
if (!exists("label")) { label = "" }
if (exists("run")) { label = label . "\n" . run }

# Endpoints of both outputs, codes 0 and 31
stats data skip 1 every ::0::0 using 1 nooutput
first_code = STATS_min
stats data skip 1 every ::31::31 using 1 nooutput
if (first_code != 0 || STATS_records != 1 || STATS_min != 31) { print "plot_inl: ", data, " does not hold codes 0 to 31"; exit status 1 }
stats data skip 1 every ::0::0 using 2 nooutput
source_zero = STATS_min
stats data skip 1 every ::0::0 using 3 nooutput
sink_zero = STATS_min
stats data skip 1 every ::31::31 using 2 nooutput
source_step = (STATS_min - source_zero) / 31
stats data skip 1 every ::31::31 using 3 nooutput
sink_step = (STATS_min - sink_zero) / 31

set terminal pngcairo size 640,480 font ",9"
set output out
set multiplot layout 2,1 title label
set lmargin 10
set xrange [-0.5:31.5]
set xtics 0,4,31
set grid
set key top left
unset xlabel
set ylabel "output current (uA)"
plot data skip 1 using 1:2 with linespoints pt 7 ps 0.4 title "source", \
     data skip 1 using 1:3 with linespoints pt 6 ps 0.6 title "sink"
set xlabel "code"
set ylabel "endpoint-fit INL (LSB)"
set key top right
plot data skip 1 using 1:(($2 - source_zero - $1 * source_step) / source_step) with linespoints pt 7 ps 0.4 title "source", \
     data skip 1 using 1:(($3 - sink_zero - $1 * sink_step) / sink_step) with linespoints pt 6 ps 0.6 title "sink"
unset multiplot
