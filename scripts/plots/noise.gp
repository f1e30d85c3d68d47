# input noise spectrum

set logscale xy
set xrange [1:1e5]
set format x frequency_format
set xlabel "Frequency (Hz)"
set ylabel "Input noise (nV/rtHz)"
set key top right title "extracted core"
plot for [i=1:words(curves)] word(curves, i) using "frequency_hz":"en_nv" with lines ls i title word(titles, i)
