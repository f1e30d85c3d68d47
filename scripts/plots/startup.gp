# start-up after the supply ramp

set multiplot layout 2,1
set lmargin 10
set rmargin 3
set xrange [0:100]

# plot out
set bmargin 0.5
set format x ""
set ylabel "out (V)"
set key bottom right title "extracted core"
plot for [i=1:words(curves)] word(curves, i) using "time_us":"out_v" with lines ls i title word(titles, i)

# plot the supply current
set tmargin 0.5
set bmargin 3.5
set format x "%g"
set xlabel "Time (us)"
set ylabel "Supply current (uA)"
unset key
plot for [i=1:words(curves)] word(curves, i) using "time_us":"idd_ua" with lines ls i

unset multiplot
