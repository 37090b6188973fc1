* wurx_core: the drawn core -- pair with the tank capacitors, the tank's frequency trim, quench DAC with
* its ramp, peak detector.
* Why one core: the pair and the DAC share the tail node, and the detector loads the tank directly,
* so the three are matched and drawn together; the trim's bank is part of the tank. The coils stay
* outside (lumped models).
* rh4..rh0 set the ramp height that the controller's ramp-height search picks after the park;
* ftune7..ftune0 the tank's frequency trim (a factory trim, part of the stored calibration).
.subckt wurx_core tp tn code5 code4 code3 code2 code1 code0 rh4 rh3 rh2 rh1 rh0 ftune7 ftune6 ftune5
+ ftune4 ftune3 ftune2 ftune1 ftune0 q_off ramp_en kick pk_rst vpk vref ib_dac ib_pk vdd vss
xpair tp tn tail kick vdd vss wurx_pair
xft   tp tn ftune7 ftune6 ftune5 ftune4 ftune3 ftune2 ftune1 ftune0 vdd vss wurx_ftune
xdac  code5 code4 code3 code2 code1 code0 rh4 rh3 rh2 rh1 rh0 q_off ramp_en tail ib_dac vdd vss
+ wurx_qdac
xpk   tp tn vpk vref pk_rst ib_pk vdd vss wurx_pkdet
.ends wurx_core
