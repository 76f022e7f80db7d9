# usage: gnuplot -e "data='RESP.DAT at F = 6, 55 and 167'; rev='REVISION'; out='PNG'" doc/plots/response.gp
set terminal pngcairo size 640,420 font ",9" noenhanced
set output out
set logscale x
set format x "%.0s%c"
set autoscale xfix
set yrange [-60:10]
set ytics 10
set grid xtics ytics
set key at screen 0.5, screen 0.91 center horizontal reverse samplen 2

set multiplot layout 1,3 margins 0.09,0.98,0.12,0.86 spacing 0.025 \
    title sprintf("Differential response at tt, Q code 64, khn_ota extracted (revision %s)", rev)
set xlabel "frequency (Hz)"
codes = "6 55 167"
do for [panel = 1:3] {
    file = word(data, panel)
    set label 1 "F = ".word(codes, panel) at graph 0.05, graph 0.94
    if (panel == 1) {
        set ylabel "gain (dB)"
    } else {
        unset ylabel
        set format y ""
    }
    plot file every ::1 using 1:2 with lines lw 1.5 title "LP", \
         file every ::1 using 1:4 with lines lw 1.5 title "BP", \
         file every ::1 using 1:6 with lines lw 1.5 title "HP"
    unset key
}
unset multiplot
