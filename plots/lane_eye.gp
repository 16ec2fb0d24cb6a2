# Eye at the slicer inputs from the eye-trace file of lanemeas
# usage: gnuplot -e "eye='lane_eye.txt'; output='doc/plots/lane_eye.png'; label='...'" plots/lane_eye.gp

if (!exists("eye") || !exists("output")) {
    print "lane_eye.gp: set eye and output"
    exit status 1
}
if (!exists("label")) label = ""

set terminal png size 640,420 font ",9"
set output output
set title "Slicer input at the sampling instants".(label eq "" ? "" : "\n".label) noenhanced
set xlabel "time from the sampling instant (ps)"
set ylabel "v(sp) - v(sn) (mV)"
set xrange [-500:500]
set grid
set key outside top center horizontal
set arrow from 0, graph 0 to 0, graph 1 nohead dashtype 2 linecolor rgb "gray40"

plot eye index 0 using 1:2 with lines linecolor rgb "#4a7ab5" linewidth 0.6 notitle, \
     eye index 1 using 1:($3 == 1 ? $2 : 1/0) with points pointtype 7 pointsize 0.5 linecolor rgb "#c0392b" title "sent 1", \
     eye index 1 using 1:($3 == 0 ? $2 : 1/0) with points pointtype 7 pointsize 0.5 linecolor rgb "#1e8449" title "sent 0"
