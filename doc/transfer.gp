set terminal pngcairo size 900,640 font "sans,9" noenhanced
set output "doc/transfer.png"
set multiplot layout 2,2 title "Model code transfer: 30 offset samples with noise (grey), the sample without offset (black)"
set xrange [-60:60]
set yrange [-16:16]
set xtics 20
set ytics 5
set grid
set xlabel "V_FB - V_REF (mV)"
set ylabel "MAG, negative where SIGN_O is 0"
do for [corner in "tt ss_hot ss_cold ff_cold"] {
    set title corner
    plot sprintf("build/transfer/%s.dat", corner) using 2:4 with steps lc rgb "#c0c0c0" notitle, \
         sprintf("build/transfer/%s.dat", corner) every :::0::0 using 2:4 with steps lc rgb "black" lw 1.5 notitle
}
unset multiplot
