# Trim step plot
if (!exists("data") || !exists("out")) { print "plot_trim: give data='FILE' (name, weight and step in %) and out='FILE.png' with gnuplot -e"; exit status 2 }
if (!exists("label")) { label = "" }
if (exists("run")) { label = label . "\n" . run }
stats data using 2 nooutput
if (STATS_records != 7) { print "plot_trim: ", data, " holds ", STATS_records, " steps, not 7"; exit status 1 }

set terminal pngcairo size 640,320 font ",9"
set output out
set title label
set style fill solid 0.6 border -1
set boxwidth 0.6
set yrange [0:115]
set ylabel "step over its weight (%)"
set grid ytics
set key off
set bmargin 3.5
plot data using 0:(100 * $3 / $2):xticlabels(sprintf("%s\n%g %%", stringcolumn(1), $2)) with boxes, \
     data using 0:(100 * $3 / $2 + 4):(sprintf("%.3f %%", $3)) with labels, \
     100 with lines dt 2 lc "black"
