# output after an overload of three times full scale

set multiplot layout 2,1
set lmargin 10
set rmargin 3
set xrange [-20:200]

# plot out
set bmargin 0.5
set format x ""
set ylabel "out (V)"
set key top right title "extracted core, tt"
plot for [i=1:words(curves)] word(curves, i) using "time_us":"out_v" with lines ls i title word(titles, i)

# plot the error against the band
set tmargin 0.5
set bmargin 3.5
set format x "%g"
set xlabel "Time from the step to +5 mV (us)"
set ylabel "Error (mV)"
set yrange [-2:2]
unset key
plot for [i=1:words(curves)] word(curves, i) using "time_us":"error_mv" with lines ls i, \
    word(curves, 1) using "time_us":"band_mv" with lines lc rgb "#808080" dt 2, \
    word(curves, 1) using "time_us":(-column("band_mv")) with lines lc rgb "#808080" dt 2

unset multiplot
