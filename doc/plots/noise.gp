# usage: gnuplot -e "data='NOISE.DAT'; rev='REVISION'; out='PNG'" doc/plots/noise.gp
set terminal pngcairo size 640,420 font ",9" noenhanced
set output out
set logscale xy
set format x "%.0s%c"
set xrange [1e3:10e6]
set xlabel "frequency (Hz)"
set ylabel "output noise density (nV/√Hz)"
set grid xtics ytics mxtics mytics
set title sprintf("Low-pass output noise, F = 55, Q code 64, tt, khn_ota extracted (revision %s)", rev)
plot data every ::1 using 1:($2 * 1e9) with lines lw 1.5 notitle
