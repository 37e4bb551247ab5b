misuse_reset: rst_n asserted at full code, every enable dropped at once
.include benches/harness.inc
.param code=31

* Steady at full code for four periods, then all 31 enables fall together, as rst_n
* does. The pads are watched for ten more periods, by when the coil has rung down.
.control
set num_threads=1
alterparam late=-31
alterparam tlate=4.33n
reset
save v(outp) v(outn) v(vddp) v(vssp) i(vdnp) i(vdpp) i(vdnn) i(vdpn)
tran 1p 14.14n 0 10p
linearize
let n = 1010
let a = 4*n
let last = length(time) - 1
let over_top = max(vecmax(v(outp)[a,last] - v(vddp)[a,last]), vecmax(v(outn)[a,last] - v(vddp)[a,last]))
let under_bottom = max(vecmax(v(vssp)[a,last] - v(outp)[a,last]), vecmax(v(vssp)[a,last] - v(outn)[a,last]))
let pad_max_v = max(vecmax(v(outp)[a,last]), vecmax(v(outn)[a,last]))
let pad_min_v = min(vecmin(v(outp)[a,last]), vecmin(v(outn)[a,last]))

* conduction: the diode current averaged over each period, so junction displacement cancels
let conduction = vector(10)
let k = 0
while k < 10
  let p0 = (4 + k)*n
  let p1 = p0 + n - 1
  let worst = max(max(abs(mean(i(vdnp)[p0,p1])), abs(mean(i(vdpp)[p0,p1]))), max(abs(mean(i(vdnn)[p0,p1])), abs(mean(i(vdpn)[p0,p1]))))
  let conduction[k] = worst*1e3
  let k = k + 1
end
let diode_mean_ma = vecmax(conduction)
echo "pad_max_v = $&pad_max_v"
echo "pad_min_v = $&pad_min_v"
echo "over_top_v = $&over_top"
echo "under_bottom_v = $&under_bottom"
echo "diode_mean_ma = $&diode_mean_ma"
.endc
.end
