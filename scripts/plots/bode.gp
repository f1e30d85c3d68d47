# gain and phase against frequency

set multiplot layout 2,1
set lmargin 10
set rmargin 3
set logscale x
set xrange [1:1e6]

# plot the gain
set bmargin 0.5
set format x ""
set ylabel "Gain (dB)"
set yrange [-30:50]
set key bottom left title "extracted core"
plot for [i=1:words(curves)] word(curves, i) using "frequency_hz":"gain_db" with lines ls i title word(titles, i)

# plot the phase
set tmargin 0.5
set bmargin 3.5
set format x frequency_format
set xlabel "Frequency (Hz)"
set ylabel "Phase (deg)"
set yrange [*:*]
set ytics 90
unset key
plot for [i=1:words(curves)] word(curves, i) using "frequency_hz":"phase_deg" with lines ls i

unset multiplot
