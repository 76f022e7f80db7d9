# usage: gnuplot -e "data='MODEL_THD.TXT'; out='PNG'; revision='REV'" doc/plots/model_thd.gp
set terminal pngcairo size 640,420 font ",9"
set output out
set datafile missing "none"
corners = "tt ss\\_hot ss\\_cold ff\\_cold"
set multiplot layout 1,2 title sprintf("Model low-pass THD, F = 55, Q code 64 (make records at %s)", revision)
set logscale x
set yrange [-90:-10]
set ylabel "THD (dBc)"
set grid
set key top left
set xlabel "input at 100 kHz (mVpp differential)"
set xrange [20:500]
set xtics (25, 50, 100, 200, 400)
plot for [corner=1:4] data every ::1 using (strcol(1) eq "amplitude" ? $2 : NaN):(column(3 + corner)) \
    with linespoints lw 2 pt 7 ps 0.6 lc corner title word(corners, corner)
set xlabel "frequency at 100 mVpp (kHz)"
set xrange [8:1200]
set xtics (10, 20, 50, 100, 200, 500, 1000)
unset ylabel
plot for [corner=1:4] data every ::1 using (strcol(1) eq "frequency" ? $3 : NaN):(column(3 + corner)) \
    with linespoints lw 2 pt 7 ps 0.6 lc corner title word(corners, corner)
unset multiplot
