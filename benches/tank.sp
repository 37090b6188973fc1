* tank: small-signal conductance of the tank with the pair, against tail current (design aid)
.include ../spice/wurx_coil.spice
.param itail=0.5m
vdd vdd 0 {vdd}
xl1 vdd tp wurx_coil L=2n Q=10
xl2 vdd tn wurx_coil L=2n Q=10
xp tp tn tail kick 0 wurx_pair
vk kick 0 0
itl tail 0 {itail}
* LNA cascode drain and its idle twin, about 60 fF a node, until the LNA is in
cl1 tp 0 60f
cl2 tn 0 60f
iin tn tp dc 0 ac 1
.control
let ii = 0
foreach it 0.1m 0.2m 0.3m 0.4m 0.5m 0.6m 0.7m 0.8m 1.0m 1.2m 1.4m 1.6m 1.8m 2.0m
  alterparam itail = $it
  reset
  ac lin 401 2.2g 2.7g
  let zd = v(tp)-v(tn)
  let mag = abs(zd)
  meas ac fpk max_at mag
  let y = 1/zd
  let gse = 2*real(y)
  meas ac gpk find gse at=fpk
  echo "itail=$it f0=$&fpk gse=$&gpk"
  destroy all
end
.endc
