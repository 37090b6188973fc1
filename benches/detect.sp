* detect: peak detector and comparator as one chain -- trip amplitude, quiet output, current, decision
*
* What is measured. wurx_pkdet reads the tank nodes tp and tn; wurx_comp compares vpk with vref on the
* strobe. The tank is stood in for by antiphase 2.44 GHz sources about VDD - dcm, through 2 ohm, with the
* tank's 2 pF a node as load. dcm is the tank's DC drop below VDD (the coil's resistance times the pair's
* tail current: a few mV at tt, up to ~20 mV at ss_hot in the receiver); 0 unless stated. The envelope
* follows one bit of the receiver: slot 0 (0-200 ns) quench and pk_rst;
* slots 1-2 the Q-enhanced settling (time constant 57 ns) to A*exp(-1.5); slots 3-4 the ramp's
* regeneration, 1.5 Np with a cubic exponent (a square-law ramp current), reaching A at the strobe
* (900 ns); A held to the end of the bit. A is the per-node amplitude at the strobe.
*   trip_mv     per-node amplitude at which out turns to 1: fixed points 0, 25, 50, 60, 100, 200 mV,
*               then six bisection steps between the last 0 and the first 1 (one ngspice start)
*   quiet_out   out after the strobe with no signal (V; must be 0); out_25 (must be 0) and out_60
*               (must be 1) likewise, at 25 and 60 mV a node
*   trip_dcm30_mv, quiet_dcm30_out   trip_mv and quiet_out with the tank 30 mV below VDD (dcm = 30 mV):
*               fixed points 0, 25, 60 mV, then six bisection steps
*   out_start   out before the first strobe (the SR latch's power-up state, must be 0)
*   gain_50, gain_100, gain_200   detector conversion gain: the rise of vpk - vref over its quiet
*               value, over A, with the envelope held at A (950-1000 ns)
*   dv0_mv      vpk - vref with no signal (the detector's built-in shift, -I_sink * R1)
*   trip_in_mv  rise of vpk - vref from quiet at the strobe, at the trip: the chain's trip level as
*               the comparator input sees it
*   decide_ns   clk rising (50%) to out rising (50%), at A = 1.5 x trip
*   out_hold    lowest out from 20 ns after that strobe to the next strobe (V; must stay high)
*   out_next    out after the next strobe with no signal (V; must be 0: the 1 is not kept)
*   clear_ns    pk_rst rising (1000 ns) to vpk - vref back within 5 mV of quiet, from A = 1.5 x trip
*   i_ua        mean current from the supply over the first bit, detector + comparator, with the
*               20 uA of ib (in the receiver it comes from the supply through wurx_bias)
*   droop_mv    fall of vpk - vref in the 800 ns after the tank stops, pk_rst low, from A = 200 mV
*   cin_tp_ff, cin_tn_ff   detector input capacitance on each tank node at 2.44 GHz, quiet, antiphase
*               (with the sampler's input in track, as the tank sees both)
*   gin_tp_us, gin_tn_us   the detector's loss on each tank node at 2.44 GHz, quiet, antiphase: the real
*               part of wurx_pkdet's input admittance alone (the replica's bias resistors and the followers)
* Window: the strobe is clk high 900-1000 ns (decision on its rising edge); out is read at 990 ns.
* Left out: devices are silent in transient, so there is no noise here (the model adds it, from .noise);
* mismatch is not drawn (the offsets are estimated from device areas on the schematics); the tank's
* own response to the detector's load is replaced by the 2 ohm source.
* Cost: one ngspice start, an AC point and 23 transients (21 of 1 us, one of 2 us, one of 1.4 us) at a
* 20 ps step: about an hour a corner on one thread with the machine's other cores busy, so a sign-off
* configuration that runs it needs minutes = 90 or more on its [[bench]].
.param A=0.1 A2=0 D=0 dcm=0 f0=2.44e9
vdd vdd 0 {vdd}
* envelope (D=1: held at A from 200 ns, tank stops at 600 ns, no reset: the droop run)
benv env 0 v={ D > 0.5 ? ( (time < 200n) ? 0 : (time < 600n) ? A : A*exp(-(time-600n)/7n) ) :
+ (time < 1u) ? ( (time < 200n) ? 0 : (time < 600n) ? A*exp(-1.5)*(1-exp(-(time-200n)/57n)) :
+ (time < 900n) ? A*exp(-1.5*(1-pwr((time-600n)/300n,3))) : A ) :
+ A*exp(-(time-1u)/7n) + ( (time < 1.2u) ? 0 : (time < 1.6u) ? A2*exp(-1.5)*(1-exp(-(time-1.2u)/57n)) :
+ (time < 1.9u) ? A2*exp(-1.5*(1-pwr((time-1.6u)/300n,3))) : A2 ) }
bsp sp 0 v={vdd-dcm} + v(env)*sin(2*3.14159265*f0*time)
bsn sn 0 v={vdd-dcm} - v(env)*sin(2*3.14159265*f0*time)
* AC drive for the input capacitance only (0 in transient)
vap sp spa dc 0 ac 1
van sn sna dc 0 ac 1 180
rsp spa tp 2
rsn sna tn 2
ctp tp 0 2p
ctn tn 0 2p
vmp tp tpd 0
vmn tn tnd 0
* the detector's own share of the tank current (gin_*)
vkp tpd tpk 0
vkn tnd tnk 0
* pk_rst in slot 0 and the strobe in the second half of slot 4, 200 ps edges, through 1 kohm
vrst rsts 0 pulse(0 {vdd*(1-D)} 0 200p 200p 199.8n 1u)
rrst rsts pk_rst 1k
vclk clks 0 pulse(0 {vdd} 900n 200p 200p 99.8n 1u)
rclk clks clk 1k
* wurx_bias's 20 uA, drawn from the supply
iib vdd ib 20u
xpk tpk tnk vpk vref pk_rst ib vdd 0 wurx_pkdet
* the sampler input sits on the tank nodes as in the receiver, in track (cal low, no strobes)
xcmp vpk vref clk out tpd tnd 0 0 0 0 0 0 0 0 vdd 0 wurx_comp
.save v(tp) v(vpk) v(vref) v(out) v(clk) v(pk_rst) i(vdd) v(vdd) i(vmp) i(vmn) v(tpd) v(tnd) i(vkp) i(vkn) v(tpk) v(tnk)
.control
* -- input capacitance and the detector's loss at the quiet operating point
ac lin 1 2.44g 2.44g
let yp = vmp#branch/v(tpd)
let yn = vmn#branch/v(tnd)
let cinp = 1e15*imag(yp)/(2*3.14159265*2.44e9)
let cinn = 1e15*imag(yn)/(2*3.14159265*2.44e9)
let ykp = vkp#branch/v(tpk)
let ykn = vkn#branch/v(tnk)
let ginp = 1e6*real(ykp)
let ginn = 1e6*real(ykn)
echo "cin_tp_ff = $&cinp"
echo "cin_tn_ff = $&cinn"
echo "gin_tp_us = $&ginp"
echo "gin_tn_us = $&ginn"
destroy all
* -- fixed points
let vth = 0.8
let lo = 0
let hi = 1
let dv0 = 0
let dvs0 = 0
let o25 = 9
let o60 = 9
let oq = 9
let ost = 9
let g50 = 0
let g100 = 0
let g200 = 0
let dvslo = 0
let dvshi = 0
foreach a 0 0.025 0.05 0.06 0.1 0.2
  alterparam A = $a
  reset
  tran 20p 1u 0 20p
  let dv = v(vpk) - v(vref)
  meas tran m_out find v(out) at=990n
  meas tran m_ost find v(out) at=850n
  meas tran m_dvh avg dv from=950n to=1000n
  meas tran m_dvs find dv at=899n
  let aval = $a
  if aval = 0
    let oq = m_out
    let ost = m_ost
    let dv0 = m_dvh
    let dvs0 = m_dvs
  else
    let gn = (m_dvh - dv0)/aval
    if aval = 0.05
      let g50 = gn
    end
    if aval = 0.1
      let g100 = gn
    end
    if aval = 0.2
      let g200 = gn
    end
    if aval = 0.06
      let o60 = m_out
    end
    if aval = 0.025
      let o25 = m_out
    end
  end
  if m_out > vth
    if hi > 0.9
      let hi = aval
      let dvshi = m_dvs
    end
  else
    if hi > 0.9
      let lo = aval
      let dvslo = m_dvs
    end
  end
  destroy all
end
* -- bisection between the last 0 and the first 1
let k = 0
let ramp = 1
while k < 6
  let amid = (lo + hi)/2
  alterparam A = $&amid
  reset
  tran 20p 1u 0 20p
  let dv = v(vpk) - v(vref)
  meas tran m_bo find v(out) at=990n
  meas tran m_bdv find dv at=899n
  meas tran m_amp max v(tp) from=880n to=900n
  meas tran m_tpdc avg v(tp) from=880n to=900n
  let ramp = (m_amp - m_tpdc)/amid
  if m_bo > vth
    let hi = amid
    let dvshi = m_bdv
  else
    let lo = amid
    let dvslo = m_bdv
  end
  let k = k + 1
  destroy all
end
let atrip = (lo + hi)/2
let tripmv = 1000*atrip*ramp
let tripin = 1000*((dvslo + dvshi)/2 - dvs0)
let dv0mv = 1000*dv0
echo "trip_mv = $&tripmv"
echo "trip_in_mv = $&tripin"
echo "dv0_mv = $&dv0mv"
echo "quiet_out = $&oq"
echo "out_start = $&ost"
echo "out_25 = $&o25"
echo "out_60 = $&o60"
echo "gain_50 = $&g50"
echo "gain_100 = $&g100"
echo "gain_200 = $&g200"
* -- the tank 30 mV below VDD: quiet, 25 and 60 mV, then six bisection steps
alterparam dcm = 0.03
let lo3 = 0
let hi3 = 1
let oq3 = 9
let ramp3 = 1
foreach a 0 0.025 0.06
  alterparam A = $a
  reset
  tran 20p 1u 0 20p
  meas tran m_out find v(out) at=990n
  let aval = $a
  if aval = 0
    let oq3 = m_out
  end
  if m_out > vth
    if hi3 > 0.9
      let hi3 = aval
    end
  else
    if hi3 > 0.9
      let lo3 = aval
    end
  end
  destroy all
end
let k = 0
while k < 6
  let amid = (lo3 + hi3)/2
  alterparam A = $&amid
  reset
  tran 20p 1u 0 20p
  meas tran m_bo find v(out) at=990n
  meas tran m_amp max v(tp) from=880n to=900n
  meas tran m_tpdc avg v(tp) from=880n to=900n
  let ramp3 = (m_amp - m_tpdc)/amid
  if m_bo > vth
    let hi3 = amid
  else
    let lo3 = amid
  end
  let k = k + 1
  destroy all
end
let trip3 = 1000*ramp3*(lo3 + hi3)/2
echo "trip_dcm30_mv = $&trip3"
echo "quiet_dcm30_out = $&oq3"
alterparam dcm = 0
* -- a clear 1, then a quiet bit: decision time, hold, reset, current
let afin = 1.5*atrip
alterparam A = $&afin
alterparam A2 = 0
reset
tran 20p 2u 0 20p
let dv = v(vpk) - v(vref)
let vhalf = 0.5*mean(v(vdd))
meas tran m_dec trig v(clk) val=$&vhalf rise=1 targ v(out) val=$&vhalf rise=1
meas tran m_hold min v(out) from=920n to=1895n
meas tran m_next find v(out) at=1990n
meas tran m_i avg i(vdd) from=0 to=1u
let dvclr = dv0 + 0.005
meas tran m_clr when dv=$&dvclr td=1000n fall=1
let decns = 1e9*m_dec
let clrns = 1e9*m_clr - 1000
let iua = -1e6*m_i
echo "decide_ns = $&decns"
echo "out_hold = $&m_hold"
echo "out_next = $&m_next"
echo "clear_ns = $&clrns"
echo "i_ua = $&iua"
destroy all
* -- droop: the tank stops at 600 ns with pk_rst low
alterparam A = 0.2
alterparam D = 1
reset
tran 20p 1.4u 0 20p
let dv = v(vpk) - v(vref)
meas tran m_d0 find dv at=599n
meas tran m_d1 find dv at=1399n
let droopmv = 1000*(m_d0 - m_d1)
echo "droop_mv = $&droopmv"
.endc
.end
