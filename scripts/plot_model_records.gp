# Model records: the sweep over the trim range and the mismatch draws
# Call with draws, sweep and out set, for example
# gnuplot -e "draws='draws.dat'; sweep='sweep.dat'; out='doc/plots/model_records.png'" scripts/plot_model_records.gp

set terminal pngcairo size 760,300 font ",9"
set output out
set multiplot layout 1,2

# Mismatch after calibration against the sink's error before it
set title "Calibration over the trim range"
set xlabel "sink error before calibration (%)"
set ylabel "mismatch at code 31 after (%)"
set yrange [-3:3]
set grid
set key off
plot sweep using 1:4 with lines lw 1.5 lc rgb "#1f77b4", \
     1 with lines dt 2 lc rgb "#d62728", -1 with lines dt 2 lc rgb "#d62728"

# Spread of the mismatch over the draws
set title "Mismatch draws"
set xlabel "mismatch at code 31 after calibration (%)"
set ylabel "draws"
set autoscale y
set yrange [0:*]
set xrange [-0.3:0.3]
width = 0.01
bin(x) = width * floor(x / width) + width / 2
set boxwidth width
set style fill solid 0.6
plot draws using (bin(column(36))):(1.0) smooth frequency with boxes lc rgb "#1f77b4"

unset multiplot
