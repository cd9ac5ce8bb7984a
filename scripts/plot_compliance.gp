# Compliance sweep plot
if (!exists("source") || !exists("sink") || !exists("out")) { print "plot_compliance: give source='DIR/source.dat', sink='DIR/sink.dat' and out='FILE.png' with gnuplot -e"; exit status 2 }
if (!exists("label")) { label = "" }
if (exists("run")) { label = label . "\n" . run }

# Both sweeps start at vret, and a full-scale phase ends 3.47 V from it
stats source skip 1 every ::0::0 using 2 nooutput
middle = STATS_min
stats sink skip 1 every ::0::0 using 2 nooutput
if (abs(STATS_min - middle) > 0.01) { print "plot_compliance: the sweeps start at ", middle, " V and ", STATS_min, " V"; exit status 1 }

set terminal pngcairo size 640,360 font ",9"
set output out
set title label
set grid
set key at graph 0.5, graph 0.5 center
set xlabel "WE voltage (V)"
set ylabel "output current at code 31 (uA)"
set yrange [0:550]
set xrange [0:*]
set autoscale xfixmax
set arrow from middle + 3.47, graph 0 to middle + 3.47, graph 1 nohead dt 2 lc "black"
set arrow from middle - 3.47, graph 0 to middle - 3.47, graph 1 nohead dt 2 lc "black"
set label "anodic end" at middle + 3.47, graph 0.08 right offset -0.5, 0
set label "cathodic end" at middle - 3.47, graph 0.08 left offset 0.5, 0
plot source skip 1 using 2:3 with lines lw 1.5 title "source (anodic)", \
     sink skip 1 using 2:3 with lines lw 1.5 title "sink (cathodic)"
