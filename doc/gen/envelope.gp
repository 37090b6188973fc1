# doc/envelope.png: the tank's differential envelope after a five-cycle -80 dBm burst, at the park
# and one code up (park bench, tt, extracted core). Run by `make doc/envelope.png`.
set terminal pngcairo size 640,400 font ",10"
set output "doc/envelope.png"
set title "Envelope of v(tp,tn) after a -80 dBm burst at 100 ns (park bench, tt, extracted core)" noenhanced
set xlabel "time (ns)"
set ylabel "peak |v(tp,tn) - DC| each ns (mV)" noenhanced
set logscale y
set grid
set format y "10^{%L}"
set key right center
plot "build/plot_env/envelope.dat" using 1:2 with lines lw 2 title columnhead, \
     "" using 1:3 with lines lw 2 title columnhead
