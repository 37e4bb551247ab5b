steps: coil power at code-1 and at code, each run from its own steady start
.include benches/harness.inc
.param code=31

* Two runs of six periods, at code-1 and at code. The rise is the difference of their
* coil power in the sixth period. Both runs carry nearly the same start transient (a dip
* of 0.1 dB to 0.2 dB that is gone by the twelfth period), which cancels in the
* difference: 1.035 dB here against 1.026 dB between 14-period runs, code 8 to 9.
.control
set num_threads=1
save i(vcoil)
* The start at code 21 fails at its first step when the start sources ramp off in 1 ps.
alterparam tramp=2p

* step=0 runs code-1, step=1 runs code
foreach step 0 1
  alterparam step=$step
  reset
  tran 1p 6.06n 0 10p
  linearize
  let ph = 2*pi*990e6*time
  let ic = i(vcoil)
  let p = vector(2)
  let k = 0
  while k < 2
    let a = (4 + k)*1010
    let b = a + 1009
    let c = 2*mean(ic[a,b]*cos(ph[a,b]))
    let s = 2*mean(ic[a,b]*sin(ph[a,b]))
    let p[k] = 10*log10((c^2 + s^2)/2*1.77/1e-3)
    let k = k + 1
  end
  let last = p[1]
  let settle = abs(p[1] - p[0])
  set run$step = "$curplot"
end

let low_dbm = {$run0}.last
let high_dbm = {$run1}.last
let step_db = high_dbm - low_dbm
let settle_db = max({$run0}.settle, {$run1}.settle)
echo "step_db = $&step_db"
echo "settle_db = $&settle_db"
echo "low_dbm = $&low_dbm"
echo "high_dbm = $&high_dbm"
.endc
.end
