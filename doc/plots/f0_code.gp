# usage: gnuplot -e "data='doc/records/f0_code_transistors.txt'; rev='REVISION'; out='PNG'" doc/plots/f0_code.gp
set terminal pngcairo size 640,420 font ",9" noenhanced
set output out
set logscale y
set format y "%.0s%c"
set xlabel "frequency code F"
set ylabel "pole frequency (Hz)"
set xrange [0:256]
set xtics 32
set grid
set key top left
set title sprintf("Pole frequency over F, Q code 64, khn_ota extracted (revision %s)", rev)
plot for [column = 2:5] data using 1:(column(column) * 1e3) with points pt 7 ps 0.35 \
    title columnhead(column)
