* core: the drawn core alone with its two tank coils -- the threshold code by small-signal admittance
*
* What is measured (the extracted core under signoff/core.toml; AC about the operating point):
*   thr_code   the lowest DAC code whose differential tank conductance at resonance is negative
*              (the pair's negative conductance beats the tank's loss), by a binary search over
*              0..63; 64 means that no code oscillates. The row: 1 to 63 at every corner.
*   f0_ghz     the resonance at the threshold code (where the differential susceptance crosses 0).
*   g_below_us, g_above_us  the differential conductance at thr_code - 1 and thr_code (uS).
* The tank: 2 nH Q 10 coils (wurx_coil) from vdd to tp and tn, nothing else -- no LNA, sampler or
* wiring beyond the core's edge, so the threshold sits a few codes below the receiver's.
* The logic lines are held as in the Q-enhanced slots: q_off, ramp_en, kick, pk_rst and rh low.
* ib_dac and ib_pk: 20 uA each from bench sources with 1 Meg, as the bias block gives them.
.include ../spice/wurx_coil.spice
.param cval=0
.func bit(v,k) {floor(v/2**k) - 2*floor(v/2**(k+1))}

vdd vdd 0 {vdd}
xl1 vdd tp wurx_coil L=2n Q=10
xl2 vdd tn wurx_coil L=2n Q=10
vc5 c5 0 {vdd*bit(cval,5)}
vc4 c4 0 {vdd*bit(cval,4)}
vc3 c3 0 {vdd*bit(cval,3)}
vc2 c2 0 {vdd*bit(cval,2)}
vc1 c1 0 {vdd*bit(cval,1)}
vc0 c0 0 {vdd*bit(cval,0)}
vlo lo 0 0
iid vdd ibd 20u
rid vdd ibd 1meg
iip vdd ibp 20u
rip vdd ibp 1meg
xcore tp tn c5 c4 c3 c2 c1 c0 lo lo lo lo lo lo lo lo lo vpk vref ibd ibp vdd 0 wurx_core
* the detector's operating-point guess, which the extraction drops (benches/rx_lib.tcl: vcm_nodeset)
.nodeset v(xcore.xpk_vcm)=1.8
* differential test current into the tank (AC only)
iac tn tp dc 0 ac 1

.control
set lo = 0
set hi = 64
ac lin 401 2.0g 3.0g
let zm = abs(v(tp) - v(tn))
meas ac fwide max_at zm
let fa = fwide - 100e6
let fb = fwide + 100e6
set fa = "$&fa"
set fb = "$&fb"
while $lo < $hi
  let m = floor(($lo + $hi) / 2)
  set mid = "$&m"
  alterparam cval = $mid
  reset
  ac lin 201 $fa $fb
  let y = 1/(v(tp) - v(tn))
  let bse = 2*imag(y)
  let gse = 2*real(y)
  meas ac fpk when bse=0 cross=1
  meas ac gpk find gse at=fpk
  if gpk < 0
    set hi = $mid
  else
    let l = $mid + 1
    set lo = "$&l"
  end
end
echo "thr_code = $lo"
let b = $lo - 1
if b < 0
  let b = 0
end
set below = "$&b"
alterparam cval = $below
reset
ac lin 201 $fa $fb
let y = 1/(v(tp) - v(tn))
let bse = 2*imag(y)
let gse = 2*real(y)*1e6
meas ac fb0 when bse=0 cross=1
meas ac gb0 find gse at=fb0
echo "g_below_us = $&gb0"
if $lo < 64
  alterparam cval = $lo
  reset
  ac lin 201 $fa $fb
  let y = 1/(v(tp) - v(tn))
  let bse = 2*imag(y)
  let gse = 2*real(y)*1e6
  meas ac fa0 when bse=0 cross=1
  meas ac ga0 find gse at=fa0
  let f0 = fa0/1e9
  echo "f0_ghz = $&f0"
  echo "g_above_us = $&ga0"
end
.endc
.end
