# usage: gnuplot -e "data='SWEEP_F0.DAT'; out='PNG'" doc/plots/f0_code.gp
set terminal pngcairo size 720,440 font ",10"
set output out
set logscale y
set format y "%.0s%c"
set xlabel "frequency code F"
set ylabel "pole frequency (Hz)"
set xrange [0:256]
set grid
set key top left
set title "Pole frequency over the frequency word, Q = 61, tt, schematic"
plot data every ::1 using 1:2 with points pt 7 ps 0.4 title "f0"
