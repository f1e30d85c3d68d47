# common look of the datasheet plots

set terminal pngcairo size 640,420 font "DejaVu Sans,9" noenhanced
set encoding utf8
set output output
set grid xtics ytics lc rgb "#d8d8d8" lw 1
set key box opaque samplen 2

# curve colours, corners first
set style line 1 lc rgb "#1f4e9c" lw 2
set style line 2 lc rgb "#2a8a3a" lw 2
set style line 3 lc rgb "#c0392b" lw 2
set style line 4 lc rgb "#e08e0b" lw 2 dt 2
set style line 5 lc rgb "#7b3f9e" lw 2 dt 4
set style fill transparent solid 0.2 noborder

# engineering prefixes on logarithmic frequency axes
frequency_format = "%.0s%c"
