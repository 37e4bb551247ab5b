startup: full code applied before CLK runs, CLK starting afterwards
.include benches/harness.inc
.param code=31

* Every cell is enabled from t = 0 while CLK is held low, so the operating point holds
* every cell in its B-high state with the pads at VDD/2. The first CLK edge comes at
* 2.2 ns, and the pads are watched for ten periods from then.
.control
set num_threads=1
alterparam amp=0
alterparam tstop=0
alterparam tgo=1.9n
reset
save v(outp) v(outn) v(vddp) v(vssp) i(vdnp) i(vdpp) i(vdnn) i(vdpn)
tran 1p 12.12n 0 10p
linearize
let n = 1010
let a = 2*n
let last = length(time) - 1
let over_top = max(vecmax(v(outp)[a,last] - v(vddp)[a,last]), vecmax(v(outn)[a,last] - v(vddp)[a,last]))
let under_bottom = max(vecmax(v(vssp)[a,last] - v(outp)[a,last]), vecmax(v(vssp)[a,last] - v(outn)[a,last]))
let pad_max_v = max(vecmax(v(outp)[a,last]), vecmax(v(outn)[a,last]))
let pad_min_v = min(vecmin(v(outp)[a,last]), vecmin(v(outn)[a,last]))

* conduction: the diode current averaged over each period, so junction displacement cancels
let conduction = vector(10)
let k = 0
while k < 10
  let p0 = a + k*n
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
