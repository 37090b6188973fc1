* The cells of bench tank
* wurx_pair
.subckt wurx_pair tp tn tail kick vss
XM1 tp tn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 tn tp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1 tp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
XC2 tn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
XC3 tp kick sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1 m=1
C4 tp vss 50f m=1
C5 tn vss 50f m=1
.ends wurx_pair
