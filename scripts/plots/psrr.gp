# supply rejection against frequency

set logscale x
set xrange [1:1e6]
set yrange [-20:140]
set ytics 20
set format x frequency_format
set xlabel "Frequency (Hz)"
set ylabel "PSRR, worse of mean ± 3σ (dB)"
set key bottom left title "30 samples; transistors with the extracted core"

# rejection in dB of a gain in uV/V, held at 140 dB for the band's open edge
db(uvv) = 120 - 20 * log10(uvv > 0.1 ? uvv : 0.1)
magnitude = 'abs(column("mean_uvv"))'
spread = '3 * column("sigma_uvv")'

# the band runs to the top wherever mean ± 3σ holds zero
plot for [j=1:words(bands)] word(curves, int(word(bands, j))) \
         using "frequency_hz":(db(@magnitude + @spread)):(db(@magnitude - @spread)) \
         with filledcurves ls int(word(bands, j)) notitle, \
     for [i=1:words(curves)] word(curves, i) using "frequency_hz":(db(abs(column("worst_uvv")))) \
         with lines ls i title word(titles, i)
