# usage: gnuplot -e "data='MODEL_Q_WORD.TXT'; out='PNG'; revision='REV'" doc/plots/model_q_word.gp
set terminal pngcairo size 640,420 font ",9"
set output out
set datafile missing "none"
corners = "tt ss\\_hot ss\\_cold ff\\_cold"
codes = "6 55 167"
set title sprintf("Model Q over the Q word at three frequency codes (make records at %s)", revision)
set xrange [0:256]
set logscale y
set yrange [0.3:100]
set format y "%g"
set xlabel "Q code"
set ylabel "Q"
set grid
set key top right
# columns run F = 6, 55, 167, each over the four corners
plot for [corner=1:4] data every ::1 using 1:(column(1 + corner)) with lines lw 2 lc corner dt 1 \
         title word(corners, corner), \
     for [corner=1:4] data every ::1 using 1:(column(5 + corner)) with lines lw 2 lc corner dt 2 notitle, \
     for [corner=1:4] data every ::1 using 1:(column(9 + corner)) with lines lw 2 lc corner dt 3 notitle, \
     for [f=1:3] NaN with lines lw 2 lc black dt f title sprintf("F = %s", word(codes, f))
