steps: coil power rise from code-1 to code, one more cell enabled partway through the run
.include benches/harness.inc
.param code=31

* The run starts steady at code-1 and enables cell code-1 a quarter period after the
* twelfth period ends, while CLK is high. The rise is the coil power of the last period
* against that of the last period before the enable.
.control
set num_threads=1
alterparam step=0
alterparam late=1
alterparam tlate=12.43n
* The start at code 21 fails at its first step when the start sources ramp off in 1 ps.
alterparam tramp=2p
reset
save i(vcoil)
tran 1p 20.2n 0 10p
linearize
let n = 1010
let ph = 2*pi*990e6*time
let ic = i(vcoil)
let p = vector(4)
let first = vector(4)
let first[0] = 10*n
let first[1] = 11*n
let first[2] = 18*n
let first[3] = 19*n
let k = 0
while k < 4
  let a = first[k]
  let b = a + n - 1
  let c = 2*mean(ic[a,b]*cos(ph[a,b]))
  let s = 2*mean(ic[a,b]*sin(ph[a,b]))
  let p[k] = 10*log10((c^2 + s^2)/2*1.77/1e-3)
  let k = k + 1
end
let step_db = p[3] - p[1]
let settle_db = max(abs(p[1] - p[0]), abs(p[3] - p[2]))
echo "step_db = $&step_db"
echo "settle_db = $&settle_db"
let low_dbm = p[1]
let high_dbm = p[3]
echo "low_dbm = $&low_dbm"
echo "high_dbm = $&high_dbm"
.endc
.end
