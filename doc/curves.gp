set terminal pngcairo size 640,400 font "sans,9" noenhanced

set output "doc/decision_time.png"
set title sprintf("Decision time, comparator and detector extracted (%s)", label)
set logscale x
set xlabel "|V_FB - V_REF| (mV)"
set ylabel "CLK to decision (ns)"
set grid
set key top right
plot for [corner in "tt ss_hot ss_cold ff_cold"] sprintf("build/curves/%s_positive.dat", corner) \
         using 1:2 with linespoints pt 7 ps 0.6 title corner." +", \
     for [corner in "tt ss_hot ss_cold ff_cold"] sprintf("build/curves/%s_negative.dat", corner) \
         using 1:2 with linespoints pt 5 ps 0.6 dt 2 title corner." -"

set output "doc/tracking.png"
unset logscale x
set title "Latch tau and tap delay over corners (model bench, model/parameters.txt)"
set xlabel "corner"
set ylabel "ps"
set y2label "tau / t_d"
set y2tics
set ytics nomirror
set xrange [-0.5:3.5]
set key top left
plot "build/curves/tracking.dat" using 1:3:xtic(2) with linespoints pt 7 title "tau", \
     "" using 1:4 with linespoints pt 5 title "t_d", \
     "" using 1:5 axes x1y2 with linespoints pt 9 dt 2 title "tau / t_d"
