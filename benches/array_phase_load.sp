pa_array phase-line load testbench

* Every cell disabled, so only the phase lines move. Each line rises once from a 25 ohm
* source with 30 ps edges, PHA with PHB and then PHAB with PHBB, so that each line's metal3
* neighbours stand still while it moves. The charge it takes is its load, wiring and NAND inputs.

Vsupply VDD 0 {vdd}
Vdriver VDDD 0 {vdd}
Ven en 0 0
Rbias_p OUTP mid 1k
Rbias_n OUTN mid 1k
Vmid mid 0 {vdd/2}

Vpha src_a 0 pulse(0 {vdd} 100p 30p 30p 5n 10n)
Rpha src_a PHA 25
Vphab src_ab 0 pulse(0 {vdd} 400p 30p 30p 5n 10n)
Rphab src_ab PHAB 25
Vphb src_b 0 pulse(0 {vdd} 100p 30p 30p 5n 10n)
Rphb src_b PHB 25
Vphbb src_bb 0 pulse(0 {vdd} 400p 30p 30p 5n 10n)
Rphbb src_bb PHBB 25

Xdut PHA PHAB PHB PHBB en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ en en en en OUTP OUTN VDD VDDD 0 pa_array

.control
set num_threads=1
tran 2p 700p

* charge over each edge and the 270 ps after it, about five time constants of 25 ohm and 1 pF
let vd = v(VDD)[0]
let qa = -1
let qab = -1
let qb = -1
let qbb = -1
meas tran qa integ i(Vpha) from=90p to=400p > /dev/null
meas tran qab integ i(Vphab) from=390p to=700p > /dev/null
meas tran qb integ i(Vphb) from=90p to=400p > /dev/null
meas tran qbb integ i(Vphbb) from=390p to=700p > /dev/null
if (qa ge 0) | (qab ge 0) | (qb ge 0) | (qbb ge 0)
  echo "Error: a phase line took no charge"
  quit 1
end

let pha_pf = -qa / vd * 1e12
let phab_pf = -qab / vd * 1e12
let phb_pf = -qb / vd * 1e12
let phbb_pf = -qbb / vd * 1e12
let mismatch_a_pct = abs(pha_pf - phab_pf) / (pha_pf + phab_pf) * 200
let mismatch_b_pct = abs(phb_pf - phbb_pf) / (phb_pf + phbb_pf) * 200
echo "pha_pf = $&pha_pf"
echo "phab_pf = $&phab_pf"
echo "phb_pf = $&phb_pf"
echo "phbb_pf = $&phbb_pf"
echo "mismatch_a_pct = $&mismatch_a_pct"
echo "mismatch_b_pct = $&mismatch_b_pct"
.endc

.end
