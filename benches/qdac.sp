* qdac: the quench DAC's tail current by code, and the ramp at the strobe by height (design aid)
* tail held by a bench source whose current is read, a little under the tail's level at the park
* (tank bench: 0.92 V tt, 0.63 ss_hot, 0.68 ss_cold, 1.18 ff_cold). Codes are static levels at
* the park code of the corner; ib is the 20 uA of wurx_bias from a real source (1 Meg).
* Np at the strobe: one LSB of G_net and C a node from the tank bench at the corner, at the
* receiver's critical tail current (park bench): tt 133 uS 2.12 pF, ss_hot 50 uS 2.39 pF, ss_cold
* 142 uS 2.36 pF, ff_cold 268 uS 1.88 pF. G_net is taken linear in the ramp here (1 LSB a 32 uA);
* the pair's gm compresses under a large ramp, so the span printed is 5 to 15% high.
.param cval=16 hval=0 ren=1
.param vtl = {vdd < 1.7 ? 0.58 : (vdd < 1.9 ? 0.88 : 1.12)}
vdd vdd 0 {vdd}
ib vdd ibn 20u
rib vdd ibn 1meg
vt tail 0 {vtl}
btemp tdet 0 v = temper
.func bit(v,k) {floor(v/2**k) - 2*floor(v/2**(k+1))}
vc5 c5 0 {vdd*bit(cval,5)}
vc4 c4 0 {vdd*bit(cval,4)}
vc3 c3 0 {vdd*bit(cval,3)}
vc2 c2 0 {vdd*bit(cval,2)}
vc1 c1 0 {vdd*bit(cval,1)}
vc0 c0 0 {vdd*bit(cval,0)}
vh4 h4 0 {vdd*bit(hval,4)}
vh3 h3 0 {vdd*bit(hval,3)}
vh2 h2 0 {vdd*bit(hval,2)}
vh1 h1 0 {vdd*bit(hval,1)}
vh0 h0 0 {vdd*bit(hval,0)}
vq qo 0 0
vr re 0 pulse(0 {vdd*ren} 600n 200p 200p 400n 1u)
xd c5 c4 c3 c2 c1 c0 h4 h3 h2 h1 h0 qo re tail ibn vdd 0 wurx_qdac
.control
set num_threads=1
op
let tc = v(tdet)
let vd = v(vdd)
* corner: park code (one below the receiver's threshold), LSB of G_net and C a node
set pk = 16
set lsb = 133e-6
set cn = 2.12e-12
if vd < 1.7
  if tc > 50
    set pk = 45
    set lsb = 50e-6
    set cn = 2.39e-12
  else
    set lsb = 142e-6
    set cn = 2.36e-12
  end
end
if vd > 1.9
  set pk = 5
  set lsb = 268e-6
  set cn = 1.88e-12
end
echo "corner: temp $&tc vdd $&vd park code $pk lsb $lsb c $cn tail held at $&v(tail)"
foreach c 0 1 2 16 32 63
  alterparam cval = $c
  reset
  op
  let it = -i(vt)*1e6
  echo "code $c: tail_ua = $&it"
end
alterparam cval = $pk
alterparam hval = 31
alterparam ren = 0
reset
op
let icode = -i(vt)
let iown0 = (-i(vdd) - 20u)*1e6
set icode = $&icode
echo "park code $pk, ramp_en low, rh 31: tail_ua = $&icode own_ua = $&iown0"
alterparam ren = 1
set rprev = 0
set stepmax = 0
foreach h 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam hval = $h
  reset
  tran 0.5n 1u
  let ir = -i(vt) - $icode
  let gr = $lsb/32e-6*ir
  let rint = integ(gr)/(2*$cn)
  meas tran irs_$h find ir at=900n
  meas tran ir0_$h find ir at=590n
  meas tran r6_$h find rint at=600n
  meas tran r9_$h find rint at=900n
  let np = r9_$h - r6_$h
  let stp = np - $rprev
  if stp > $stepmax
    set stepmax = $&stp
  end
  set rprev = $&np
  let iru = irs_$h*1e6
  let ir0u = ir0_$h*1e6
  echo "rh $h: ramp_ua_strobe = $&iru  before_ramp_ua = $&ir0u  np_at_threshold = $&np  step_np = $&stp"
  if $h = 31
    meas tran ia7 find ir at=700n
    meas tran ia75 find ir at=750n
    meas tran ia8 find ir at=800n
    meas tran ia85 find ir at=850n
    let gs = gr - $lsb
    let gp = (gs + abs(gs))/2
    let sint = integ(gp)/(2*$cn)
    meas tran s6 find sint at=600n
    meas tran s9 find sint at=900n
    let ramp_span_np = s9 - s6
    meas tran idd_pk max i(vdd) from=610n to=900n
    meas tran idd_mn min i(vdd) from=610n to=900n
    meas tran idd_av avg i(vdd) from=0 to=1u
    let ownpk = (-idd_mn - 20u)*1e6
    let ownav = (-idd_av - 20u)*1e6
    echo "rh 31 shape, ramp_ua at 700/750/800/850/900 ns: $&ia7 $&ia75 $&ia8 $&ia85 $&irs_31"
    echo "own current (vdd less the 20 uA bias), rh 31: mean over the bit $&ownav uA, ramp peak (after the 0.3 ns logic edge) $&ownpk uA"
    let ramp_step_np = $stepmax
    print ramp_step_np
    print ramp_span_np
    let ramp_over_code = irs_31/$icode
    print ramp_over_code
  end
end
.endc
