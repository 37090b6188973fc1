* sampler: wurx_comp's track-and-hold input -- trim step, flip code, detection level, trip amplitude, kick, load
*
* What is measured. wurx_comp's sampler input (cal = 1) reads a tank stood in for by the kit-backed
* coil (spice/wurx_coil.spice, 2 nH, Q 10) from each node to its supply end and a 32x32 um MIM (~2.1 pF)
* a node. A DC difference is applied at the coils' supply ends (VDD +- vdiff/2; the coil passes DC), a
* tone as antiphase currents into the nodes. clk comes through 1 kohm with 200 ps edges; cal, ph[1:0] and
* trim[4:0] through 1 kohm, changing halfway between strobes.
*   trim_step_mv   threshold step of held (sp - sn) a code, (thr(c0+K) - thr(c0-1-K)) / (2K+1); half of it a node
*   flip_code      c0: the lowest code reading 0 with sp = sn = VDD (32 strobes, code = strobe index)
*   thr_p_mv, thr_m_mv  DC difference (sp - sn) at which out flips at c0+K and c0-1-K (bisection, 0.02 mV)
*   d_mv           detection level a node: thr_p_mv / 2 (a node swings half the difference)
*   dm_mv          the "-d" level a node: -thr_m_mv / 2
*   tap0_ps..tap3_ps  clk rising (50%) to hs rising (50%) at each ph; tap_step_ps their mean spacing
*   gain_s         held difference over 2A (A a node), mean over the taps: the track's amplitude loss
*   a_trip_mv      worst amplitude a node at which 8 strobes (ph 0-3 at c0+K, trip on out = 1; ph 3-0 at
*                  c0-1-K, trip on out = 0) still trip, over the tone's phase: the held difference of each
*                  strobe as the comparator fires is measured at two phases (and none; a_pred_* is the
*                  amplitude that this predicts), the worst phase found from them, and the
*                  amplitude bisected there on the comparator's decisions; at 2440 MHz (a 5 MHz multiple:
*                  every strobe at one RF phase) and 2442.5 MHz (half a period further each strobe)
*   kick_uv        largest differential tank disturbance of one strobe (undriven tank, codes 0, c0+K, 31)
*   kick_cm_uv     the same, common mode
*   c_load_ff, g_load_us  sampler's admittance a node at 2.44 GHz in track (AC, antiphase)
*   decide_ns      clk rising (50%) to out rising (50%), ph = 3, sp - sn = +20 mV, code c0
*   i_ua           mean supply current of the cell with cal = 1 and one strobe each 200 ns (5 MHz)
* Window: strobes every 10 ns (clk high 5 ns) for the flip code, one strobe a run for the thresholds; for
* the tone the strobe interval is 200 ns less a whole number of RF periods (24 or 24.5 at 2440 or 2442.5 MHz),
* which gives each strobe the RF phase that 200 ns would, the tank in steady state (6 ns settling at Q 10).
* Left out: noise (devices are silent in transient; kT/C of the ~30 fF hold node is ~0.37 mV rms a node);
* mismatch (the offset is from device areas, or signoff sim --samples); the Q-enhanced tank's growth
* over a trial (the tone is steady); tank frequencies off 5 MHz and 2.5 MHz multiples.
.include ../spice/wurx_coil.spice
* K = 5: the controller's fixed number of steps (c0 + 5 and c0 - 1 - 5 below)
.param F=2.44e9 TH=0 IA=0 VD0=0 VDS=0 TS=10n TON=4n T0=3n SCAN=0 CA=16 CB=16 PHF=0 CAL=1
vdd vdd 0 {vdd}
* strobe index (digital inputs change halfway between strobes)
bn nidx 0 v={max(0, floor((time - T0)/TS + 0.5))}
* coils' supply ends: VDD +- vdiff/2
bcp cp 0 v={vdd} + 0.5*({VD0} + {VDS}*v(nidx))
bcn cn 0 v={vdd} - 0.5*({VD0} + {VDS}*v(nidx))
xl1 cp tp wurx_coil L=2n Q=10
xl2 cn tn wurx_coil L=2n Q=10
xct1 tp 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
xct2 tn 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
* tone: antiphase currents into the nodes
bip 0 tp i={IA}*sin(2*3.14159265*{F}*time + {TH})
bin 0 tn i=-{IA}*sin(2*3.14159265*{F}*time + {TH})
* AC drive for the load (0 in transient): differential current into the tank
iac tn tp dc 0 ac 1
vmp tp spc 0
vmn tn snc 0
* strobe: 200 ps edges through 1 kohm
vclk clks 0 pulse(0 {vdd} {T0} 200p 200p {TON} {TS})
rclk clks clk 1k
* code and tap of strobe n: SCAN = 1 code n; else CA for n mod 8 < 4, CB otherwise; tap n mod 4 in the
* CA half and 3 - n mod 4 in the CB half (PHF < 0), as the controller's trials, or PHF
bcode code 0 v={SCAN} > 0.5 ? v(nidx) : ((v(nidx) - 8*floor(v(nidx)/8)) < 3.5 ? {CA} : {CB})
bph ph 0 v={PHF} < -0.5 ? ((v(nidx) - 8*floor(v(nidx)/8)) < 3.5 ? (v(nidx) - 4*floor(v(nidx)/4)) : 3 - (v(nidx) - 4*floor(v(nidx)/4))) : {PHF}
bt4 t4s 0 v={vdd}*(floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
bt3 t3s 0 v={vdd}*(floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
bt2 t2s 0 v={vdd}*(floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
bt1 t1s 0 v={vdd}*(floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
bt0 t0s 0 v={vdd}*(floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))
bp1 p1s 0 v={vdd}*floor(v(ph)/2 + 1e-6)
bp0 p0s 0 v={vdd}*(floor(v(ph) + 1e-6) - 2*floor(v(ph)/2 + 1e-6))
vcal cals 0 {vdd*CAL}
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
rp1 p1s ph1 1k
rp0 p0s ph0 1k
rcal cals cal 1k
* the bit path's inputs, quiet (vpk, vref as the detector idles)
vinp inp 0 1.0
vinn inn 0 1.0
xc inp inn clk out spc snc cal ph1 ph0 trim4 trim3 trim2 trim1 trim0 vdd 0 wurx_comp
.save i(vmp) i(vmn) v(spc) v(snc) v(tp) v(tn) v(clk) v(out) v(xc.hp) v(xc.hn) v(xc.hs) v(xc.tr) v(xc.fs) i(vdd) v(nidx) v(cp)
.control
set num_threads=1
* every value kept across runs is made here, before the first analysis (in the const plot)
let vth = 0.9
let c0 = 32
let kk = 0
let cp_ = 0
let cm_ = 0
let thr = vector(2)
let j = 0
let cc = 0
let lo = 0
let hi = 0
let mid = 0
let it = 0
let stepmv = 0
let thrp = 0
let thrm = 0
let dmv = 0
let dmm = 0
let atrip = vector(2)
let apred = vector(2)
let taps = vector(4)
let fr = 0
let fq = 0
let ts = 0
let ia0 = 100u
let hz = vector(8)
let hs0 = vector(8)
let hs1 = vector(8)
let amp0 = 0
let q = 0
let n = 0
let nn = 0
let tsm = 0
let gm = 0
let wa = 0
let wth = 0
let th = 0
let amin = 0
let s = 0
let aa = 0
let am = 0
let iam = 0
let trip = 0
let tr_at = 0
let aw1 = 0
let aw2 = 0
let kmax = 0
let kcm = 0
let kc = 0
* ---- load in track (cal = 0, clk low)
alterparam CAL=0
reset
ac lin 1 2.44g 2.44g
let yp = vmp#branch/v(spc)
let yn = vmn#branch/v(snc)
let cl = 1e15*imag(yp)/(2*3.14159265*2.44e9)
let gl = 1e6*real(yp)
let cln = 1e15*imag(yn)/(2*3.14159265*2.44e9)
echo "c_load_ff = $&cl"
echo "g_load_us = $&gl"
echo "c_load_n_ff = $&cln"
destroy all
* ---- flip code: 32 strobes at sp = sn = VDD, code = strobe index
alterparam CAL=1
alterparam SCAN=1
alterparam TS=10n
alterparam TON=5n
reset
tran 5p 323n 0 20p
let kk = 31
while kk >= 0
  let tr_at = 3n + kk*10n + 9.5n
  meas tran m_o find v(out) at=$&tr_at
  if m_o < 1.0
    let c0 = kk
  end
  let kk = kk - 1
end
echo "flip_code = $&c0"
destroy all
* ---- thresholds at c0+K and c0-1-K: bisection on the DC difference, one strobe a run
let cp_ = c0 + 5
let cm_ = c0 - 6
if cp_ > 31
  let cp_ = 31
end
if cm_ < 0
  let cm_ = 0
end
alterparam SCAN=0
alterparam PHF=0
let j = 0
while j < 2
  if j = 0
    let cc = cp_
  else
    let cc = cm_
  end
  alterparam CA = $&cc
  alterparam CB = $&cc
  let lo = -0.06
  let hi = 0.06
  let it = 0
  while it < 12
    let mid = 0.5*(lo + hi)
    alterparam VD0 = $&mid
    reset
    tran 5p 9n 0 20p
    meas tran m_b find v(out) at=8.5n
    if m_b > vth
      let hi = mid
    else
      let lo = mid
    end
    let it = it + 1
    destroy all
  end
  let thr[j] = 0.5*(lo + hi)
  let j = j + 1
end
alterparam VD0 = 0
let stepmv = 1000*(thr[0] - thr[1])/11
let thrp = 1000*thr[0]
let thrm = 1000*thr[1]
let dmv = 500*thr[0]
let dmm = -500*thr[1]
echo "trim_step_mv = $&stepmv"
echo "thr_p_mv = $&thrp"
echo "thr_m_mv = $&thrm"
echo "d_mv = $&dmv"
echo "dm_mv = $&dmm"
* ---- trip amplitude: tone, 8 strobes (ph 0-3 at c0+K, ph 3-0 at c0-1-K)
alterparam CA = $&cp_
alterparam CB = $&cm_
alterparam PHF = -1
alterparam TON = 5n
alterparam T0 = 6n
* amplitude a node from the drive, for the trial amplitudes (Rp ~ 300 ohm)
let fr = 0
while fr < 2
  if fr = 0
    let fq = 2.44e9
    let ts = 24/fq
  else
    let fq = 2.4425e9
    let ts = 24.5/fq
  end
  alterparam F = $&fq
  alterparam TS = $&ts
  let q = 0
  while q < 3
    if q = 0
      alterparam IA = 0
      alterparam TH = 0
    end
    if q = 1
      alterparam IA = $&ia0
      alterparam TH = 0
    end
    if q = 2
      alterparam IA = $&ia0
      alterparam TH = 1.5707963
    end
    reset
    tran 5p 86n 0 10p
    let hd = v(xc.hp) - v(xc.hn)
    if q = 1
      let aw1 = 6n + 7*ts + 6.5n
      let aw2 = 6n + 8*ts - 0.3n
      meas tran m_a1 max v(tp) from=$&aw1 to=$&aw2
      meas tran m_a2 min v(tp) from=$&aw1 to=$&aw2
      let amp0 = 0.5*(m_a1 - m_a2)
    end
    let n = 0
    while n < 8
      let nn = n + 1
      meas tran m_tt when v(xc.fs)=$&vth rise=$&nn
      let tsm = m_tt - 10p
      meas tran m_hv find hd at=$&tsm
      if q = 0
        let hz[n] = m_hv
        if fr = 0
          meas tran m_tc when v(clk)=$&vth rise=$&nn
          meas tran m_th when v(xc.hs)=$&vth rise=$&nn
          if n < 4
            let taps[n] = 1e12*(m_th - m_tc)
          end
        end
      end
      if q = 1
        let hs0[n] = m_hv - hz[n]
      end
      if q = 2
        let hs1[n] = m_hv - hz[n]
      end
      let n = n + 1
    end
    destroy all
    let q = q + 1
  end
  if fr = 0
    let t0p = taps[0]
    let t1p = taps[1]
    let t2p = taps[2]
    let t3p = taps[3]
    let tstep = (t3p - t0p)/3
    echo "tap0_ps = $&t0p"
    echo "tap1_ps = $&t1p"
    echo "tap2_ps = $&t2p"
    echo "tap3_ps = $&t3p"
    echo "tap_step_ps = $&tstep"
  end
  * held(n) = 2 A g_n sin(th + psi_n): g_n and psi_n from the two phases
  let gn = sqrt(hs0*hs0 + hs1*hs1)/(2*amp0)
  let gm = mean(gn)
  if fr = 0
    echo "gain_s = $&gm"
  end
  * worst phase: for each th, the least A that trips; the largest over th
  let wa = 0
  let wth = 0
  let it = 0
  while it < 720
    let th = it*2*3.14159265/720
    let amin = 1
    let n = 0
    while n < 8
      let s = (hs0[n]*cos(th) + hs1[n]*sin(th))/amp0
      if n < 4
        if s > 1e-6
          let aa = thr[0]/s
          if aa < amin
            let amin = aa
          end
        end
      else
        if s < -1e-6
          let aa = thr[1]/s
          if aa < amin
            let amin = aa
          end
        end
      end
      let n = n + 1
    end
    if amin > wa
      let wa = amin
      let wth = th
    end
    let it = it + 1
  end
  let apred[fr] = 1000*wa
  * bisection on the comparator's decisions at the worst phase
  alterparam TH = $&wth
  let lo = 0.6*wa
  let hi = 1.4*wa
  let it = 0
  while it < 6
    let am = 0.5*(lo + hi)
    let iam = ia0*am/amp0
    alterparam IA = $&iam
    reset
    tran 5p 86n 0 10p
    let trip = 0
    let n = 0
    while n < 8
      let tr_at = 6n + n*ts + 9n
      meas tran m_o find v(out) at=$&tr_at
      if n < 4
        if m_o > vth
          let trip = 1
        end
      else
        if m_o < vth
          let trip = 1
        end
      end
      let n = n + 1
    end
    if trip > 0.5
      let hi = am
    else
      let lo = am
    end
    destroy all
    let it = it + 1
  end
  let atrip[fr] = 1000*hi
  let fr = fr + 1
end
let a40 = atrip[0]
let a42 = atrip[1]
let p40 = apred[0]
let p42 = apred[1]
echo "a_pred_2440_mv = $&p40"
echo "a_pred_2442_mv = $&p42"
echo "a_trip_2440_mv = $&a40"
echo "a_trip_2442_mv = $&a42"
let aw = a40
if a42 > aw
  let aw = a42
end
echo "a_trip_mv = $&aw"
let ad = aw/dmv
echo "a_trip_over_d = $&ad"
* ---- kick: undriven tank, one strobe at codes 0, c0+K, 31
alterparam IA = 0
alterparam PHF = 0
alterparam TS = 10n
alterparam TON = 4n
alterparam T0 = 3n
let kc = 0
while kc < 3
  if kc = 0
    let cc = 0
  end
  if kc = 1
    let cc = cp_
  end
  if kc = 2
    let cc = 31
  end
  alterparam CA = $&cc
  alterparam CB = $&cc
  reset
  tran 2p 12n 0 2p
  let vdf = v(tp) - v(tn)
  let cmd = 0.5*(v(tp) + v(tn))
  meas tran m_d0 avg vdf from=1n to=2.9n
  meas tran m_cm0 avg cmd from=1n to=2.9n
  meas tran m_k1 max vdf from=3n to=12n
  meas tran m_k2 min vdf from=3n to=12n
  meas tran m_c1 max cmd from=3n to=12n
  meas tran m_c2 min cmd from=3n to=12n
  let k1 = abs(m_k1 - m_d0)
  let k2 = abs(m_k2 - m_d0)
  if k1 > kmax
    let kmax = k1
  end
  if k2 > kmax
    let kmax = k2
  end
  if abs(m_c1 - m_cm0) > kcm
    let kcm = abs(m_c1 - m_cm0)
  end
  if abs(m_c2 - m_cm0) > kcm
    let kcm = abs(m_c2 - m_cm0)
  end
  destroy all
  let kc = kc + 1
end
let kuv = 1e6*kmax
let kcuv = 1e6*kcm
echo "kick_uv = $&kuv"
echo "kick_cm_uv = $&kcuv"
* ---- decision time and current: strobes each 200 ns, -20 mV then +20 mV, ph = 3, code c0
alterparam CA = $&c0
alterparam CB = $&c0
alterparam PHF = 3
alterparam VD0 = -0.02
alterparam VDS = 0.04
alterparam TS = 200n
alterparam TON = 100n
alterparam T0 = 10n
reset
tran 10p 410n 0 20p
meas tran m_dec trig v(clk) val=$&vth rise=2 targ v(out) val=$&vth rise=1
meas tran m_i avg i(vdd) from=205n to=405n
meas tran m_o1 find v(out) at=100n
let decns = 1e9*m_dec
let iua = -1e6*m_i
echo "decide_ns = $&decns"
echo "i_ua = $&iua"
echo "out_first = $&m_o1"
.endc
.end
