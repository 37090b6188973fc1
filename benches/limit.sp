* limit: the tank with the quench DAC in transient -- limit cycle past the threshold (design aid)
* Pair, coils and the DAC (no LNA: its drain is 60 fF a node here, as in the tank bench, whose
* threshold this bench uses). A kick of 1.8 V on the pair's kick capacitor starts the tank; the
* settled amplitude a node A = max of (v(tp) - v(tn))/2 over the last 200 ns of 2.5 us, at the
* first and second codes past the threshold (ss_hot and ff_cold: the second and third, the first
* being within 0.15 LSB of it). dG (LSB past the threshold) = (I_code - I_c)/32 uA, with the
* critical current I_c from the tank bench at the corner: tt 0.500 mA, ss_hot 1.227, ss_cold 0.416,
* ff_cold 0.161. A1 = A / sqrt(dG).
.include ../spice/wurx_coil.spice
.param cval=17
vdd vdd 0 {vdd}
ib vdd ibn 20u
rib vdd ibn 1meg
xl1 vdd tp wurx_coil L=2n Q=10
xl2 vdd tn wurx_coil L=2n Q=10
xp tp tn tail kick 0 wurx_pair
cl1 tp 0 60f
cl2 tn 0 60f
vk kick 0 pulse(0 {vdd} 20n 200p 200p 10u 20u)
btemp tdet 0 v = temper
.func bit(v,k) {floor(v/2**k) - 2*floor(v/2**(k+1))}
vc5 c5 0 {vdd*bit(cval,5)}
vc4 c4 0 {vdd*bit(cval,4)}
vc3 c3 0 {vdd*bit(cval,3)}
vc2 c2 0 {vdd*bit(cval,2)}
vc1 c1 0 {vdd*bit(cval,1)}
vc0 c0 0 {vdd*bit(cval,0)}
vz z 0 0
xd c5 c4 c3 c2 c1 c0 z z z z z z z tail ibn vdd 0 wurx_qdac
.save v(tp) v(tn) v(tail) v(vdd) v(tdet)
.control
set num_threads=1
op
let tc = v(tdet)
let vd = v(vdd)
set thr = 16
set ic = 0.500e-3
if vd < 1.7
  if tc > 50
    set thr = 41
    set ic = 1.227e-3
  else
    set thr = 14
    set ic = 0.416e-3
  end
end
if vd > 1.9
  set thr = 6
  set ic = 0.161e-3
end
foreach n 0 1
  let cc = $thr + $n
  set cc = $&cc
  alterparam cval = $cc
  reset
  op
  let icode = @m.xd.xmon.msky130_fd_pr__nfet_01v8[id]
  let dg = (icode - $ic)/32e-6
  set dg = $&dg
  set icd = $&icode
  tran 10p 2.5u 0 10p
  let vd2 = (v(tp) - v(tn))/2
  meas tran a_late_$n max vd2 from=2.3u to=2.5u
  meas tran a_mid_$n max vd2 from=1.9u to=2.1u
  meas tran vtl_$n avg v(tail) from=2.3u to=2.5u
  let vtl = vtl_$n
  let a1 = a_late_$n/sqrt($dg)
  let amv = a_late_$n*1e3
  let amid = a_mid_$n*1e3
  let a1mv = a1*1e3
  echo "code $cc: i_code $icd dG_lsb $dg amp_mv $&amv (at 2.0 us $&amid) A1_mv $&a1mv tail $&vtl"
  if $n = 0
    let a1_first_mv = a1mv
    print a1_first_mv
  else
    let a1_second_mv = a1mv
    print a1_second_mv
  end
  destroy all
end
.endc
