* qdac: the quench DAC's tail current by code, and the ramp current at the strobe (design aid)
* tail held at 0.9 V (the pair's source at the park) by a bench source whose current is read.
* Codes are static levels here; ib is the 20 uA of wurx_bias from a real source (1 Meg).
.param cval=1 hval=0
vdd vdd 0 {vdd}
ib vdd ibn 20u
rib vdd ibn 1meg
vt tail 0 0.9
.func bit(v,k) {floor(v/2**k) - 2*floor(v/2**(k+1))}
vc5 c5 0 {vdd*bit(cval,5)}
vc4 c4 0 {vdd*bit(cval,4)}
vc3 c3 0 {vdd*bit(cval,3)}
vc2 c2 0 {vdd*bit(cval,2)}
vc1 c1 0 {vdd*bit(cval,1)}
vc0 c0 0 {vdd*bit(cval,0)}
vh2 h2 0 {vdd*bit(hval,2)}
vh1 h1 0 {vdd*bit(hval,1)}
vh0 h0 0 {vdd*bit(hval,0)}
vq qo 0 0
vr re 0 pulse(0 {vdd} 600n 200p 200p 400n 1u)
xd c5 c4 c3 c2 c1 c0 h2 h1 h0 qo re tail ibn vdd 0 wurx_qdac
.control
foreach c 0 1 2 16 32 63
  alterparam cval = $c
  reset
  op
  let it = -i(vt)*1e6
  echo "code $c: tail_ua = $&it"
end
alterparam cval = 0
foreach h 1 7
  alterparam hval = $h
  reset
  tran 1n 1u
  let ir = -i(vt)*1e6
  meas tran ir0 find ir at=550n
  meas tran ir7 find ir at=700n
  meas tran ir8 find ir at=800n
  meas tran ir9 find ir at=900n
  meas tran vr9 find v(xd.vramp) at=900n
  meas tran vst find v(xd.vramp) at=550n
  meas tran vib find v(ibn) at=550n
  echo "rh $h: ramp_ua at 550/700/800/900 ns = $&ir0 $&ir7 $&ir8 $&ir9, vramp 900n = $&vr9, vst = $&vst, ib = $&vib"
end
.endc
