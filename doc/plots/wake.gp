# usage: gnuplot -e "data='WAKE.DAT'; rev='REVISION'; out='PNG'" doc/plots/wake.gp
set terminal pngcairo size 640,420 font ",9" noenhanced
set output out
set grid
set lmargin 9
set xrange [0:*]
set autoscale xfixmax

set multiplot title sprintf("Wake-up from PD, 100 mV DC input, F = 55, Q code 64, tt, khn_ota extracted (revision %s)", rev)
set size 1,0.28
set origin 0,0.66
set format x ""
set ylabel "PD (V)"
set yrange [-0.2:2]
set ytics 0,0.9
plot data every ::1 using ($1 * 1e6):2 with lines lw 1.5 notitle

set size 1,0.68
set origin 0,0
set format x "%g"
set xlabel "time (us)"
set ylabel "differential output (V)"
set autoscale y
set ytics autofreq
set key top right
plot data every ::1 using ($1 * 1e6):4 with lines lw 1.5 title "LP", \
     data every ::1 using ($1 * 1e6):5 with lines lw 1.5 title "BP", \
     data every ::1 using ($1 * 1e6):6 with lines lw 1.5 title "HP"
unset multiplot
