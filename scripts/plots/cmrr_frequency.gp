# CMRR against frequency

set logscale xy
set xrange [1:1e5]
set yrange [10:1e5]
set format x frequency_format
set format y frequency_format
set xlabel "Frequency (Hz)"
set ylabel "|Acm/Adm|, worse of mean ± 3σ (uV/V)"
set key top left title "30 samples; transistors with the extracted core"

# transistors solid, model dashed
plot for [i=1:words(curves)] word(curves, i) using "frequency_hz":(abs(column("worst_uvv"))) \
    with lines ls (i <= 2 ? i : i + 1) title word(titles, i)
