# gain linearity, error from the best straight line

set xrange [-10:10]
set xlabel "Differential input (mV)"
set ylabel "Error at the input (uV)"
set key top center title "model in 0.05 mV steps, transistors in 1 mV steps"

# model as lines, transistors as points in the same corner colours
plot for [i=1:3] word(curves, i) using "vdiff_mv":"error_uv" with lines ls i title word(titles, i), \
     for [i=4:6] word(curves, i) using "vdiff_mv":"error_uv" with points ls (i - 3) pt 7 ps 0.6 title word(titles, i)
