# doc/bits.png: the receiver from reset at tt (make sim: extracted core, other blocks schematic,
# controller RTL co-simulated): the DAC code through the search, and the bits of 1011 at -65 dBm.
set terminal pngcairo size 640,480 font ",10" noenhanced
set output "doc/bits.png"
set multiplot layout 2,1 title "Receiver from reset at tt (make sim; extracted core + RTL)"
set xlabel "time (us)"
set ylabel "DAC code"
set grid
set key top right
set yrange [0:60]
plot "build/plot_bits.dat" using 1:2 with steps lw 2 title "code", \
     "" using 1:($3*40) with steps lw 1 title "cal (x40)", \
     "" using 1:($4*50) with steps lw 1 title "cal_done (x50)"
set ylabel "logic"
set key top left
set yrange [-0.2:4.6]
set ytics ("sent" 0.5, "data" 2, "valid" 3.5)
plot "build/plot_bits.dat" using 1:($7*0.9+0.05) with steps lw 2 title "sent (1011, -65 dBm)", \
     "" using 1:($5*0.9+1.55) with steps lw 2 title "data", \
     "" using 1:($6*0.9+3.05) with steps lw 2 title "valid"
unset multiplot
