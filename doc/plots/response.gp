# usage: gnuplot -e "data='RESP.DAT'; out='PNG'" doc/plots/response.gp
set terminal pngcairo size 720,440 font ",10"
set output out
set logscale x
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set yrange [-40:10]
set grid
set key bottom left
set title "KHN biquad response, F = 55, Q = 61, tt, schematic"
plot data every ::1 using 1:2 with lines lw 2 title "low-pass", \
     data every ::1 using 1:4 with lines lw 2 title "band-pass", \
     data every ::1 using 1:6 with lines lw 2 title "high-pass"
