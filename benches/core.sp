* core: the drawn core alone with its two tank coils -- the frequency trim and the threshold code by small-signal admittance
*
* What is measured (the extracted core under signoff/core.toml; AC about the operating point):
*   thr_code   the lowest DAC code whose differential tank conductance at resonance is negative
*              (the pair's negative conductance beats the tank's loss), by a binary search over
*              0..63; 64 means that no code oscillates. The row: 1 to 63 at every corner.
*   ftune      the frequency trim at which thr_code is taken: the trim code whose resonance at the
*              park (thr_code - 1) lies nearest 2.44 GHz, each found where the other leaves it.
*   f0_ghz     the resonance at the park with that ftune (where the differential susceptance
*              crosses 0).
*   g_below_us, g_above_us  the differential conductance at thr_code - 1 and thr_code (uS).
* The search is benches/rx_lib.tcl's tune_control (the park, wake and model benches' own, there on
* the whole receiver), written out below for this deck's nodes: a binary search of ftune at DAC code
* 30 and a window of 8 trim codes about it (the bank is slightly less than binary at its upper bits),
* then rounds of the threshold's binary search at that ftune and the trim codes about it at the
* park, until the pick stays (tests/benches/test_benches.tcl holds the copy to the generator's text).
* Each AC run takes its codes by alter on the level sources, at the supply read from the operating
* point.
* The tank: 2 nH Q 10 coils (wurx_coil) from vdd to tp and tn, nothing else -- no LNA, sampler or
* wiring beyond the core's edge, so the threshold sits a few codes below the receiver's and the
* resonance above it at the same ftune (the core's ftune is its own, not the receiver's).
* The logic lines are held as in the Q-enhanced slots: q_off, ramp_en, kick, pk_rst and rh low.
* ib_dac and ib_pk: 20 uA each from bench sources with 1 Meg, as the bias block gives them.
.include ../spice/wurx_coil.spice
.param cval=0 ftv=0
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
vf7 f7 0 {vdd*bit(ftv,7)}
vf6 f6 0 {vdd*bit(ftv,6)}
vf5 f5 0 {vdd*bit(ftv,5)}
vf4 f4 0 {vdd*bit(ftv,4)}
vf3 f3 0 {vdd*bit(ftv,3)}
vf2 f2 0 {vdd*bit(ftv,2)}
vf1 f1 0 {vdd*bit(ftv,1)}
vf0 f0 0 {vdd*bit(ftv,0)}
vlo lo 0 0
iid vdd ibd 20u
rid vdd ibd 1meg
iip vdd ibp 20u
rip vdd ibp 1meg
xcore tp tn c5 c4 c3 c2 c1 c0 lo lo lo lo lo f7 f6 f5 f4 f3 f2 f1 f0 lo lo lo lo vpk vref ibd ibp vdd 0
+ wurx_core
* the detector's operating-point guess, which the extraction drops (benches/rx_lib.tcl: vcm_nodeset)
.nodeset v(xcore.xpk_vcm)=1.8
* differential test current into the tank (AC only)
iac tn tp dc 0 ac 1

.control
* the supply, for the level sources' alter
op
let vv = v(vdd)
set vv = "$&vv"
* ---- rx_lib.tcl: tune_control {v(tp) - v(tn)} {$vv} 30 0, from its first line to its last ----
set lo = 0
set hi = 256
while $lo < $hi
  let tm = floor(($lo + $hi) / 2)
  set k = "$&tm"
let tv = $vv*(floor($k/128) - 2*floor($k/256))
alter vf7 dc = $&tv
let tv = $vv*(floor($k/64) - 2*floor($k/128))
alter vf6 dc = $&tv
let tv = $vv*(floor($k/32) - 2*floor($k/64))
alter vf5 dc = $&tv
let tv = $vv*(floor($k/16) - 2*floor($k/32))
alter vf4 dc = $&tv
let tv = $vv*(floor($k/8) - 2*floor($k/16))
alter vf3 dc = $&tv
let tv = $vv*(floor($k/4) - 2*floor($k/8))
alter vf2 dc = $&tv
let tv = $vv*(floor($k/2) - 2*floor($k/4))
alter vf1 dc = $&tv
let tv = $vv*(floor($k/1) - 2*floor($k/2))
alter vf0 dc = $&tv
let tv = $vv*(floor(30/32) - 2*floor(30/64))
alter vc5 dc = $&tv
let tv = $vv*(floor(30/16) - 2*floor(30/32))
alter vc4 dc = $&tv
let tv = $vv*(floor(30/8) - 2*floor(30/16))
alter vc3 dc = $&tv
let tv = $vv*(floor(30/4) - 2*floor(30/8))
alter vc2 dc = $&tv
let tv = $vv*(floor(30/2) - 2*floor(30/4))
alter vc1 dc = $&tv
let tv = $vv*(floor(30/1) - 2*floor(30/2))
alter vc0 dc = $&tv
ac lin 201 2.0g 3.0g
let y = 1/(v(tp) - v(tn))
let bse = 2*imag(y)
let zm = abs(v(tp) - v(tn))
meas ac fw max_at zm
let wl = fw - 40e6
let wh = fw + 40e6
set wl = "$&wl"
set wh = "$&wh"
meas ac fpk when bse=0 cross=1 from=$wl to=$wh
  let fo = fpk - 2.44e9
  echo fscan $k 30 $&fo
  if fpk < 2.44e9
    set hi = $k
  else
    let tl = $k + 1
    set lo = "$&tl"
  end
end
let ta = $lo - 4
if ta < 0
  let ta = 0
end
let tb = $lo + 3
if tb > 255
  let tb = 255
end
set k = "$&ta"
set kend = "$&tb"
set ft = $k
set ferr = 1e99
set fbest = 0
while $k <= $kend
let tv = $vv*(floor($k/128) - 2*floor($k/256))
alter vf7 dc = $&tv
let tv = $vv*(floor($k/64) - 2*floor($k/128))
alter vf6 dc = $&tv
let tv = $vv*(floor($k/32) - 2*floor($k/64))
alter vf5 dc = $&tv
let tv = $vv*(floor($k/16) - 2*floor($k/32))
alter vf4 dc = $&tv
let tv = $vv*(floor($k/8) - 2*floor($k/16))
alter vf3 dc = $&tv
let tv = $vv*(floor($k/4) - 2*floor($k/8))
alter vf2 dc = $&tv
let tv = $vv*(floor($k/2) - 2*floor($k/4))
alter vf1 dc = $&tv
let tv = $vv*(floor($k/1) - 2*floor($k/2))
alter vf0 dc = $&tv
let tv = $vv*(floor(30/32) - 2*floor(30/64))
alter vc5 dc = $&tv
let tv = $vv*(floor(30/16) - 2*floor(30/32))
alter vc4 dc = $&tv
let tv = $vv*(floor(30/8) - 2*floor(30/16))
alter vc3 dc = $&tv
let tv = $vv*(floor(30/4) - 2*floor(30/8))
alter vc2 dc = $&tv
let tv = $vv*(floor(30/2) - 2*floor(30/4))
alter vc1 dc = $&tv
let tv = $vv*(floor(30/1) - 2*floor(30/2))
alter vc0 dc = $&tv
ac lin 201 2.0g 3.0g
let y = 1/(v(tp) - v(tn))
let bse = 2*imag(y)
let zm = abs(v(tp) - v(tn))
meas ac fw max_at zm
let wl = fw - 40e6
let wh = fw + 40e6
set wl = "$&wl"
set wh = "$&wh"
meas ac fpk when bse=0 cross=1 from=$wl to=$wh
  let fo = fpk - 2.44e9
  echo fscan $k 30 $&fo
  let te = abs(fpk - 2.44e9)
  if te < $ferr
    set ferr = "$&te"
    set ft = $k
    set fbest = "$&fpk"
  end
  let tl = $k + 1
  set k = "$&tl"
end
let fa = $fbest - 80e6
let fb = $fbest + 80e6
set fa = "$&fa"
set fb = "$&fb"
echo window $fa $fb
set round = 0
set settled = 0
set park = 0
set prevft = -1
set rerr = 1e99
set rft = 0
set rpark = 0
set rthr = 0
set thr = 0
while $settled = 0
  let tr = $round + 1
  set round = "$&tr"
  set lo = 0
  set hi = 64
  while $lo < $hi
    let tm = floor(($lo + $hi) / 2)
    set c = "$&tm"
let tv = $vv*(floor($ft/128) - 2*floor($ft/256))
alter vf7 dc = $&tv
let tv = $vv*(floor($ft/64) - 2*floor($ft/128))
alter vf6 dc = $&tv
let tv = $vv*(floor($ft/32) - 2*floor($ft/64))
alter vf5 dc = $&tv
let tv = $vv*(floor($ft/16) - 2*floor($ft/32))
alter vf4 dc = $&tv
let tv = $vv*(floor($ft/8) - 2*floor($ft/16))
alter vf3 dc = $&tv
let tv = $vv*(floor($ft/4) - 2*floor($ft/8))
alter vf2 dc = $&tv
let tv = $vv*(floor($ft/2) - 2*floor($ft/4))
alter vf1 dc = $&tv
let tv = $vv*(floor($ft/1) - 2*floor($ft/2))
alter vf0 dc = $&tv
let tv = $vv*(floor($c/32) - 2*floor($c/64))
alter vc5 dc = $&tv
let tv = $vv*(floor($c/16) - 2*floor($c/32))
alter vc4 dc = $&tv
let tv = $vv*(floor($c/8) - 2*floor($c/16))
alter vc3 dc = $&tv
let tv = $vv*(floor($c/4) - 2*floor($c/8))
alter vc2 dc = $&tv
let tv = $vv*(floor($c/2) - 2*floor($c/4))
alter vc1 dc = $&tv
let tv = $vv*(floor($c/1) - 2*floor($c/2))
alter vc0 dc = $&tv
ac lin 161 $fa $fb
let y = 1/(v(tp) - v(tn))
let gse = 2*real(y)
let bse = 2*imag(y)
meas ac fpk when bse=0 cross=1
meas ac gpk find gse at=fpk
    let fo = fpk - 2.44e9
    echo gcode $ft $c $&fo $&gpk
    if gpk < 0
      set hi = $c
    else
      let tl = $c + 1
      set lo = "$&tl"
    end
  end
  set thr = $lo
  let ta = $lo - 1
  if ta < 0
    let ta = 0
  end
  let tb = ta + 1
  if tb > 63
    let tb = 63
  end
  set park = "$&ta"
  set c = "$&ta"
  set cend = "$&tb"
  set fpark = 0
  while $c <= $cend
let tv = $vv*(floor($ft/128) - 2*floor($ft/256))
alter vf7 dc = $&tv
let tv = $vv*(floor($ft/64) - 2*floor($ft/128))
alter vf6 dc = $&tv
let tv = $vv*(floor($ft/32) - 2*floor($ft/64))
alter vf5 dc = $&tv
let tv = $vv*(floor($ft/16) - 2*floor($ft/32))
alter vf4 dc = $&tv
let tv = $vv*(floor($ft/8) - 2*floor($ft/16))
alter vf3 dc = $&tv
let tv = $vv*(floor($ft/4) - 2*floor($ft/8))
alter vf2 dc = $&tv
let tv = $vv*(floor($ft/2) - 2*floor($ft/4))
alter vf1 dc = $&tv
let tv = $vv*(floor($ft/1) - 2*floor($ft/2))
alter vf0 dc = $&tv
let tv = $vv*(floor($c/32) - 2*floor($c/64))
alter vc5 dc = $&tv
let tv = $vv*(floor($c/16) - 2*floor($c/32))
alter vc4 dc = $&tv
let tv = $vv*(floor($c/8) - 2*floor($c/16))
alter vc3 dc = $&tv
let tv = $vv*(floor($c/4) - 2*floor($c/8))
alter vc2 dc = $&tv
let tv = $vv*(floor($c/2) - 2*floor($c/4))
alter vc1 dc = $&tv
let tv = $vv*(floor($c/1) - 2*floor($c/2))
alter vc0 dc = $&tv
ac lin 161 $fa $fb
let y = 1/(v(tp) - v(tn))
let gse = 2*real(y)
let bse = 2*imag(y)
meas ac fpk when bse=0 cross=1
meas ac gpk find gse at=fpk
    let fo = fpk - 2.44e9
    echo gcode $ft $c $&fo $&gpk
    if $c = $park
      set fpark = "$&fo"
    end
    let tl = $c + 1
    set c = "$&tl"
  end
  let te = abs($fpark)
  echo round $round $ft $park $fpark
  if te < $rerr
    set rerr = "$&te"
    set rft = $ft
    set rpark = $park
    set rthr = $thr
  end
  let ta = $ft - 2
  if ta < 0
    let ta = 0
  end
  let tb = $ft + 2
  if tb > 255
    let tb = 255
  end
  set wa = "$&ta"
  set wb = "$&tb"
  set k = $wa
  set nb = $ft
  set nerr = 1e99
  set ext = 0
  set swept = 0
  set scanning = 1
  while $scanning = 1
let tv = $vv*(floor($k/128) - 2*floor($k/256))
alter vf7 dc = $&tv
let tv = $vv*(floor($k/64) - 2*floor($k/128))
alter vf6 dc = $&tv
let tv = $vv*(floor($k/32) - 2*floor($k/64))
alter vf5 dc = $&tv
let tv = $vv*(floor($k/16) - 2*floor($k/32))
alter vf4 dc = $&tv
let tv = $vv*(floor($k/8) - 2*floor($k/16))
alter vf3 dc = $&tv
let tv = $vv*(floor($k/4) - 2*floor($k/8))
alter vf2 dc = $&tv
let tv = $vv*(floor($k/2) - 2*floor($k/4))
alter vf1 dc = $&tv
let tv = $vv*(floor($k/1) - 2*floor($k/2))
alter vf0 dc = $&tv
let tv = $vv*(floor($park/32) - 2*floor($park/64))
alter vc5 dc = $&tv
let tv = $vv*(floor($park/16) - 2*floor($park/32))
alter vc4 dc = $&tv
let tv = $vv*(floor($park/8) - 2*floor($park/16))
alter vc3 dc = $&tv
let tv = $vv*(floor($park/4) - 2*floor($park/8))
alter vc2 dc = $&tv
let tv = $vv*(floor($park/2) - 2*floor($park/4))
alter vc1 dc = $&tv
let tv = $vv*(floor($park/1) - 2*floor($park/2))
alter vc0 dc = $&tv
ac lin 161 $fa $fb
let y = 1/(v(tp) - v(tn))
let gse = 2*real(y)
let bse = 2*imag(y)
meas ac fpk when bse=0 cross=1
meas ac gpk find gse at=fpk
    let fo = fpk - 2.44e9
    echo fcode $k $park $&fo
    let te = abs(fpk - 2.44e9)
    if te < $nerr
      set nerr = "$&te"
      set nb = $k
    end
    set stepon = 0
    if $swept = 0
      if $k < $wb
        set stepon = 1
      end
    end
    if $stepon = 1
      let tl = $k + 1
      set k = "$&tl"
    else
      set swept = 1
      set scanning = 0
      if $ext < 8
        if $nb = $wa
          if $wa > 0
            let tl = $wa - 1
            set wa = "$&tl"
            set k = $wa
            set scanning = 1
          end
        end
        if $nb = $wb
          if $wb < 255
            let tl = $wb + 1
            set wb = "$&tl"
            set k = $wb
            set scanning = 1
          end
        end
        let tl = $ext + 1
        set ext = "$&tl"
      end
    end
  end
  if $nb = $ft
    set settled = 1
  else
    if $nb = $prevft
      set settled = 2
    end
    if $round >= 3
      set settled = 2
    end
    set prevft = $ft
    set ft = $nb
  end
end
if $settled = 2
  set ft = $rft
  set park = $rpark
  set thr = $rthr
end
echo tune $ft $park $round $settled
* ---- end of tune_control ----
* the figures at the kept trim code: the park and the threshold
let tv = $vv*(floor($ft/128) - 2*floor($ft/256))
alter vf7 dc = $&tv
let tv = $vv*(floor($ft/64) - 2*floor($ft/128))
alter vf6 dc = $&tv
let tv = $vv*(floor($ft/32) - 2*floor($ft/64))
alter vf5 dc = $&tv
let tv = $vv*(floor($ft/16) - 2*floor($ft/32))
alter vf4 dc = $&tv
let tv = $vv*(floor($ft/8) - 2*floor($ft/16))
alter vf3 dc = $&tv
let tv = $vv*(floor($ft/4) - 2*floor($ft/8))
alter vf2 dc = $&tv
let tv = $vv*(floor($ft/2) - 2*floor($ft/4))
alter vf1 dc = $&tv
let tv = $vv*(floor($ft/1) - 2*floor($ft/2))
alter vf0 dc = $&tv
set c = $park
set n = 0
while $n < 2
  if $c < 64
    let tv = $vv*(floor($c/32) - 2*floor($c/64))
    alter vc5 dc = $&tv
    let tv = $vv*(floor($c/16) - 2*floor($c/32))
    alter vc4 dc = $&tv
    let tv = $vv*(floor($c/8) - 2*floor($c/16))
    alter vc3 dc = $&tv
    let tv = $vv*(floor($c/4) - 2*floor($c/8))
    alter vc2 dc = $&tv
    let tv = $vv*(floor($c/2) - 2*floor($c/4))
    alter vc1 dc = $&tv
    let tv = $vv*(floor($c/1) - 2*floor($c/2))
    alter vc0 dc = $&tv
    ac lin 161 $fa $fb
    let y = 1/(v(tp) - v(tn))
    let bse = 2*imag(y)
    let gse = 2*real(y)*1e6
    meas ac fq when bse=0 cross=1
    meas ac gq find gse at=fq
    if $n = 0
      let f0 = fq/1e9
      echo "f0_ghz = $&f0"
      echo "g_below_us = $&gq"
    else
      echo "g_above_us = $&gq"
    end
  end
  let tl = $c + 1
  set c = "$&tl"
  let tl = $n + 1
  set n = "$&tl"
end
echo "ftune = $ft"
echo "thr_code = $thr"
.endc
.end
