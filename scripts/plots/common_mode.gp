# output error against a 50 Hz common-mode sweep

set xrange [0.7:1.3]
set xlabel "Common mode (V)"
set ylabel "Output error referred to the input (uV)"
set key top center title "falling half of a 0.7 to 1.3 V sine at 50 Hz, mean and ± 3σ"

plot for [i=1:words(curves)] word(curves, i) using "vcm_v":"low_uv":"high_uv" with filledcurves ls i notitle, \
     for [i=1:words(curves)] word(curves, i) using "vcm_v":"mean_uv" with lines ls i title word(titles, i)
