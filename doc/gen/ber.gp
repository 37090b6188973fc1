# doc/ber.png: bit error rate against input power at 1 Mb/s, tone at the tank's resonance, at the four
# corners, from the real-number model with noise estimated from .noise (model bench with `ber`, which
# writes ber.txt: "p_dbm ber" lines). Run by `make doc/ber.png`. Where the '0' error alone keeps the BER
# above 1e-3 (ss_hot, ss_cold), the harness draws only coarse points of 200 bits, every 10 dB.
set terminal pngcairo size 640,400 font ",10" noenhanced
set output "doc/ber.png"
set title "Bit error rate at 1 Mb/s (model; parameters from the extracted core, noise from .noise)"
set xlabel "input power (dBm, available from 50 ohm)"
set ylabel "bit error rate"
set logscale y
set format y "1e%L"
set yrange [1e-5:1]
set grid
set key bottom left
set label 1 "a point with no error counted is drawn at 1e-5" at graph 0.42, graph 0.04 font ",8"
set arrow 1 from graph 0, first 1e-3 to graph 1, first 1e-3 nohead dt 2 lc rgb "#c00000"
set arrow 2 from -72, graph 0 to -72, graph 1 nohead dt 2 lc rgb "#c00000"
plot for [c in "tt ss_hot ss_cold ff_cold"] "build/plot_ber_".c."/spec/model_plot/".c."/ber.txt" \
     using 1:($2 > 0 ? $2 : 1e-5) with linespoints lw 2 title c
