off: coil power with the clock running and every cell disabled
.include benches/harness.inc
.param code=0

.control
set num_threads=1
save i(vcoil)
tran 1p 5.05n 0 10p
linearize
let n = 1010
let ph = 2*pi*990e6*time
let last = length(time) - 1
let a1 = last - n
let b1 = last - 1
let ic = i(vcoil)
let c1 = 2*mean(ic[a1,b1]*cos(ph[a1,b1]))
let s1 = 2*mean(ic[a1,b1]*sin(ph[a1,b1]))
let p1 = (c1^2 + s1^2)/2*1.77
let coil_dbm = 10*log10(p1/1e-3 + 1e-20)
echo "coil_dbm = $&coil_dbm"
.endc
.end
