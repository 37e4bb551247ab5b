steps: coil power rise from code-1 to code
.include benches/harness.inc
.param code=31

.control
set num_threads=1
alterparam step=0
reset
save i(vcoil)
tran 1p 16.16n 0 10p
linearize
let n = 1010
let ph = 2*pi*990e6*time
let last = length(time) - 1
let a1 = last - n
let a0 = a1 - n
let b1 = last - 1
let b0 = a1 - 1
let ic = i(vcoil)
let cp = 2*mean(ic[a0,b0]*cos(ph[a0,b0]))
let sp = 2*mean(ic[a0,b0]*sin(ph[a0,b0]))
let cl = 2*mean(ic[a1,b1]*cos(ph[a1,b1]))
let sl = 2*mean(ic[a1,b1]*sin(ph[a1,b1]))
let dbm_low = 10*log10((cl^2 + sl^2)/2*1.77/1e-3)
let settle_low = abs(dbm_low - 10*log10((cp^2 + sp^2)/2*1.77/1e-3))
set dbm_low = "$&dbm_low"
set settle_low = "$&settle_low"

alterparam step=1
reset
save i(vcoil)
tran 1p 16.16n 0 10p
linearize
let n = 1010
let ph = 2*pi*990e6*time
let last = length(time) - 1
let a1 = last - n
let a0 = a1 - n
let b1 = last - 1
let b0 = a1 - 1
let ic = i(vcoil)
let cp = 2*mean(ic[a0,b0]*cos(ph[a0,b0]))
let sp = 2*mean(ic[a0,b0]*sin(ph[a0,b0]))
let cl = 2*mean(ic[a1,b1]*cos(ph[a1,b1]))
let sl = 2*mean(ic[a1,b1]*sin(ph[a1,b1]))
let dbm_high = 10*log10((cl^2 + sl^2)/2*1.77/1e-3)
let settle_high = abs(dbm_high - 10*log10((cp^2 + sp^2)/2*1.77/1e-3))
set dbm_high = "$&dbm_high"
set settle_high = "$&settle_high"

let step_db = $dbm_high - $dbm_low
let settle_db = max($settle_low, $settle_high)
echo "step_db = $&step_db"
echo "settle_db = $&settle_db"
echo "low_dbm = $dbm_low"
echo "high_dbm = $dbm_high"
.endc
.end
