# usage: gnuplot -e "data='MODEL_CODE_MAP.TXT'; out='PNG'; revision='REV'" doc/plots/model_code_map.gp
set terminal pngcairo size 640,420 font ",9"
set output out
set datafile missing "none"
corners = "tt ss\\_hot ss\\_cold ff\\_cold"
set multiplot layout 2,1 title sprintf("Model over the frequency word, Q code 64 (make records at %s)", revision)
set xrange [0:256]
set grid
set key top left
set logscale y
set format y "%.0s%c"
set ylabel "f0 (Hz)"
set format x ""
set lmargin 9
plot for [corner=1:4] data every ::1 using 1:(column(2*corner)*1e3) with lines lw 2 title word(corners, corner)
unset logscale y
set format y "%.1f"
set format x "%g"
set ylabel "Q"
set xlabel "frequency code F"
set key top left
plot for [corner=1:4] data every ::1 using 1:2*corner+1 with lines lw 2 title word(corners, corner)
unset multiplot
