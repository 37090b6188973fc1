* tank: small-signal conductance of the tank with the pair, against tail current (design aid)
* The tail is an ideal current source here, a design aid only: it gives G_net(I) a node, the
* critical tail current, one LSB of G_net (32 uA of tail at the threshold) and C a node from the
* resonance with 2 nH, at the corner of the run.
.include ../spice/wurx_coil.spice
.param itail=0.5m
vdd vdd 0 {vdd}
xl1 vdd tp wurx_coil L=2n Q=10
xl2 vdd tn wurx_coil L=2n Q=10
xp tp tn tail kick vdd 0 wurx_pair
vk kick 0 0
itl tail 0 {itail}
* LNA cascode drain and its idle twin, about 60 fF a node
cl1 tp 0 60f
cl2 tn 0 60f
iin tn tp dc 0 ac 1
.control
set num_threads=1
let iv = 40u
while iv < 2.6m
  alterparam itail = $&iv
  reset
  op
  let vtl = v(tail)
  echo "vtail_at $&iv $&vtl"
  ac lin 201 2.1g 2.8g
  let zd = v(tp)-v(tn)
  let mag = abs(zd)
  meas ac fpk max_at mag
  let y = 1/zd
  let gse = 2*real(y)
  meas ac gpk find gse at=fpk
  echo "itail_ua $&iv f0 $&fpk gnet $&gpk"
  if iv < 0.4m
    let iv = iv + 20u
  else
    if iv < 1m
      let iv = iv + 50u
    else
      let iv = iv + 100u
    end
  end
  destroy all
end
.endc
