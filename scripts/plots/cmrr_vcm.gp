# CMRR at 50 Hz against the common mode

set xrange [0.7:1.3]
set xtics 0.1
set xlabel "Input common mode (V)"
set ylabel "Acm/Adm at 50 Hz (uV/V)"
set offsets 0, 0, graph 0.3, graph 0.1

# draw the 3 sigma bands under the means
set key top left title "extracted core, mean and ± 3σ"
plot for [j=1:words(bands)] word(curves, int(word(bands, j))) using "vcm_v":"low_uvv":"high_uvv" \
         with filledcurves ls int(word(bands, j)) notitle, \
     for [i=1:words(curves)] word(curves, i) using "vcm_v":"mean_uvv" with linespoints ls i pt 7 ps 0.6 title word(titles, i)
