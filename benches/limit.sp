* limit: the drawn core with its coils in transient -- the limit cycle past the threshold (design aid)
* The core (pair, DAC, detector) with 2 nH Q 10 coils and 60 fF a node for the LNA's drains (no
* LNA). The threshold is found first, as the core bench does it: the lowest code with a negative
* differential conductance at resonance (AC, binary search). The critical tail current I_c is then
* read off the two codes about it, where G is linear in the tail current:
* I_c = I(thr - 1) + (I(thr) - I(thr - 1)) G(thr - 1) / (G(thr - 1) - G(thr)); one LSB is 32 uA of it.
* A kick of VDD on the pair's kick capacitor starts the tank at each of the first two codes at
* least 0.3 LSB past I_c (nearer, the growth from the kick takes longer than the window); the
* settled amplitude a node A = max of (v(tp) - v(tn))/2 over the last 200 ns of 2.5 us, and
* A1 = A / sqrt(dG), dG = (I_code - I_c)/32 uA.
*   a1_first_mv, a1_second_mv   A1 at the two codes (mV a node); thr_code, ic_ma as found.
* The frequency trim is fixed at ftune 134: the code that puts this tank's resonance at the park
* nearest 2.44 GHz at tt (2.4398 GHz; the core bench's search run on this deck's tank, on the core
* extracted before the bank was drawn, with the bank as schematic). A design aid at tt, where the
* limit cycle's A1 is read; at another corner the tank rings elsewhere, which moves A1 little.
.include ../spice/wurx_coil.spice
.param cval=0 ftv=134
.func bit(v,k) {floor(v/2**k) - 2*floor(v/2**(k+1))}
vdd vdd 0 {vdd}
iid vdd ibd 20u
rid vdd ibd 1meg
iip vdd ibp 20u
rip vdd ibp 1meg
xl1 vdt tp wurx_coil L=2n Q=10
xl2 vdt tn wurx_coil L=2n Q=10
cl1 tp 0 60f
cl2 tn 0 60f
vk kick 0 pulse(0 {vdd} 20n 200p 200p 10u 20u)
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
vz z 0 0
* the tail current, read in the coils' supply (an extracted core has no device to probe): the
* pair's whole current comes through the coils; less the code-0 reading (leakage)
vmd vdd vdt 0
xcore tp tn c5 c4 c3 c2 c1 c0 z z z z z f7 f6 f5 f4 f3 f2 f1 f0 z z kick z vpk vref ibd ibp vdd 0
+ wurx_core
* the detector's operating-point guess, which the extraction drops (benches/rx_lib.tcl: vcm_nodeset)
.nodeset v(xcore.xpk_vcm)=1.8
iac tn tp dc 0 ac 1
.save v(tp) v(tn) i(vmd)
.control
set num_threads=1
* the coils' current at code 0, the zero of I(code)
alterparam cval = 0
reset
op
let i0 = i(vmd)
set i0 = "$&i0"
ac lin 401 2.0g 3.0g
let zm = abs(v(tp) - v(tn))
meas ac fwide max_at zm
let fa = fwide - 100e6
let fb = fwide + 100e6
set fa = "$&fa"
set fb = "$&fb"
set lo = 0
set hi = 64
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
* G and I at thr - 1 and thr, then I_c
let b = $lo - 1
set below = "$&b"
alterparam cval = $below
reset
op
let ib0 = i(vmd) - $i0
set ib0 = "$&ib0"
ac lin 201 $fa $fb
let y = 1/(v(tp) - v(tn))
let bse = 2*imag(y)
let gse = 2*real(y)
meas ac fq when bse=0 cross=1
meas ac gb0 find gse at=fq
set gb0 = "$&gb0"
alterparam cval = $lo
reset
op
let ia0 = i(vmd) - $i0
set ia0 = "$&ia0"
ac lin 201 $fa $fb
let y = 1/(v(tp) - v(tn))
let bse = 2*imag(y)
let gse = 2*real(y)
meas ac fr when bse=0 cross=1
meas ac ga0 find gse at=fr
let ic = $ib0 + ($ia0 - $ib0)*$gb0/($gb0 - ga0)
set ic = "$&ic"
let icm = ic*1e3
echo "ic_ma = $&icm"
set n = 0
set cc = $lo
while $n < 2
  alterparam cval = $cc
  reset
  op
  let icode = i(vmd) - $i0
  let dg = (icode - $ic)/32e-6
  if dg >= 0.3
    set dgs = "$&dg"
    tran 10p 2.5u 0 10p
    let vd2 = (v(tp) - v(tn))/2
    meas tran a_late max vd2 from=2.3u to=2.5u
    let a1mv = a_late/sqrt($dgs)*1e3
    let amv = a_late*1e3
    echo "code $cc: dG_lsb $dgs amp_mv $&amv A1_mv $&a1mv"
    if $n = 0
      echo "a1_first_mv = $&a1mv"
    else
      echo "a1_second_mv = $&a1mv"
    end
    let nn = $n + 1
    set n = "$&nn"
  end
  let c2 = $cc + 1
  set cc = "$&c2"
  destroy all
end
.endc
.end
