# doc/s11.png: S11 of the RF pin against frequency at the four corners (s11 bench, wide sweep).
# Run by `make doc/s11.png`, which makes the four runs first (signoff sim ... s11 --corner C).
set terminal pngcairo size 640,400 font ",10" noenhanced
set output "doc/s11.png"
set title "S11 at the RF pin, 50 ohm (s11 bench; LNA schematic, extracted core as load)"
set xlabel "frequency (GHz)"
set ylabel "S11 (dB)"
set grid
set key bottom left
set xrange [2.0:3.0]
set object 1 rect from 2.40, graph 0 to 2.48, graph 1 fc rgb "#e8e8e8" fs solid noborder behind
set arrow 1 from 2.0, -8 to 3.0, -8 nohead dt 2 lc rgb "#c00000"
set label 1 "limit -8 dB, 2.40-2.48 GHz" at 2.52, -7 tc rgb "#c00000"
plot for [c in "tt ss_hot ss_cold ff_cold"] "build/plot_s11_".c."/spec/s11/".c."/s11_curve.txt" \
     using ($1/1e9):2 with lines lw 2 title c
