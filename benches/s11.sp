* s11: input match of wurx_lna from 2.40 to 2.48 GHz at a 50 ohm port on the RF pin, tank as load
*
* What is measured (schematic, AC small signal about the operating point):
*   s11_max_db  worst S11 from 2.40 to 2.48 GHz (81 points, 1 MHz apart), S11 = (Zin - 50)/(Zin + 50),
*               Zin looking into the RF pin, before Lg. The row: <= -8 dB at every corner.
*   f_match_ghz frequency of the least S11 on a wider sweep, 2.0 to 3.0 GHz (201 points), so that a
*               match that has left the band still shows where it went.
*   gm_eff_ms   the current that out drives into the tank node, per volt of source EMF (the port's
*               open-circuit voltage), at 2.44 GHz. Taken with the tank node held at AC ground
*               (tp tied to vdd through 1 milliohm for that analysis only): the Norton current that the
*               tank sees, without the share that circulates in the LNA's own drain capacitance,
*               which belongs to the tank. This is the figure meant for the model's LNA.
*   lna_ma      DC supply current of the LNA (out + outd + its vdd pin) from the operating point;
*               the 20 uA of ib is counted in the bias block, not here.
*   m1_vgs_v, m1_vds_v, m2_vds_v, stack_margin_v: the cascode's headroom with the tank at VDD;
*               stack_margin_v = VDD - (Ls drop + M1 Vgs + 0.2 V for the cascode) - 0.15 V, >= 0.
* The window: 2.40-2.48 GHz is the band of the specification's S11 row.
* The load: the tank as in the receiver -- 2 nH Q 10 coils from vdd to tp and tn, and the drawn core
* (extracted) with its DAC at code 12 (0.38 mA of tail: the parked oscillator, below its threshold
* at tt) and the detector on the tank; out on tp, outd on tn. The frequency trim is fixed at ftune
* 108 at every corner: the code that puts the receiver's resonance at the park nearest 2.44 GHz at
* tt (park bench, tt, on the core extracted before the bank was drawn, with the bank as schematic:
* 2.4409 GHz); the other corners' own codes (21 at ss_hot) move the tank, not the LNA's match, and
* the whole band 2.40-2.48 GHz is swept at each corner all the same. ib and the core's two bias inputs
* take 20 uA each from bench sources with 1 Meg in parallel. At ff_cold code 12 is above the pair's
* threshold; the AC run is linearised about the operating point all the same. S11 depends a little
* on the tank's state: at tt, tails of 0.30 to 0.48 mA gave -13.3 to -12.0 dB (schematic pair with a
* bench tail source, before the core was drawn).
* Lg (off-chip, Q 30) and Ls (on-chip, Q 10) are wurx_coil; the top level uses the same values.
* Left out: noise; mismatch (a schematic AC run has none); large-signal behaviour (the tank is
* parked, not oscillating); board and package parasitics other than Lg (a bond wire would be
* taken out of Lg); the pad's capacitance is the schematic's labelled estimate, not extracted.
.include ../spice/wurx_coil.spice

vdd vdd 0 {vdd}

* 50 ohm port at the RF pin: source EMF of 1 V (AC) behind 50 ohm
vs src 0 dc 0 ac 1
rs src rf 50
xlg rf rfin wurx_coil L=9n Q=30
xls ls 0 wurx_coil L=2.5n Q=10

* the tank, as loaded in the receiver
xl1 vdd tp wurx_coil L=2n Q=10
xl2 vdd tn wurx_coil L=2n Q=10
* code 12 = 001100: code3 and code2 high; ftune 108 = 01101100; q_off, ramp_en, kick, pk_rst and
* the ramp height low
vone one 0 {vdd}
vzero zero 0 0
xcore tp tn zero zero one one zero zero zero zero zero zero zero zero one one zero one one zero zero
+ zero zero zero zero vpk vref ibd ibp vdd 0 wurx_core
* the detector's operating-point guess, which the extraction drops (benches/rx_lib.tcl: vcm_nodeset)
.nodeset v(xcore.xpk_vcm)=1.8
iid vdd ibd 20u
rid vdd ibd 1meg
iip vdd ibp 20u
rip vdd ibp 1meg
* tank node held at AC ground only for the gm_eff analysis (1e12 ohm otherwise)
.param rhold=1e12
rhold tp vdd {rhold}

* bias reference: 20 uA into ib, a real source
iib vdd ib 20u
rib vdd ib 1meg

* meters: out, outd and the LNA's vdd pin
vmo tp lo 0
vmd tn ld 0
vmv vdd lv 0
xlna rfin ls lo ld ib lv 0 wurx_lna

.control
op
let ilna = i(vmo) + i(vmd) + i(vmv)
let lna_ma = ilna*1e3
let m1_vgs = v(xlna.g) - v(ls)
let m1_vds = v(xlna.mid) - v(ls)
let m2_vds = v(tp) - v(xlna.mid)
let margin = v(vdd) - v(ls) - m1_vgs - 0.2 - 0.15
echo "lna_ma = $&lna_ma"
echo "m1_vgs_v = $&m1_vgs"
echo "m1_vds_v = $&m1_vds"
echo "m2_vds_v = $&m2_vds"
echo "stack_margin_v = $&margin"

* in band
ac lin 81 2.40g 2.48g
let zin = v(rf)/((v(src) - v(rf))/50)
let s11db = db((zin - 50)/(zin + 50))
let s11max = vecmax(s11db)
echo "s11_max_db = $&s11max"

* wide sweep for the frequency of the least S11
ac lin 201 2.0g 3.0g
let zinw = v(rf)/((v(src) - v(rf))/50)
let s11w = db((zinw - 50)/(zinw + 50))
meas ac fmatch_hz min_at s11w
let f_match = fmatch_hz/1e9
echo "f_match_ghz = $&f_match"
* the wide sweep's curve, in the run's folder, for the datasheet (doc/gen/s11_png.sh)
wrdata s11_curve.txt s11w

* Norton current into the tank node at 2.44 GHz
alterparam rhold = 1e-3
reset
ac lin 1 2.44g 2.44g
let gm = abs(i(vmo))*1e3
echo "gm_eff_ms = $&gm"
.endc
.end
