pa_clkgen testbench
* Gate of one cell's NAND2, the phase line on the top of the stack, the other input tied high
.subckt cell_gate in vcell
XMN1 out in mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 mid vcell 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 out in vcell vcell sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 out vcell vcell vcell sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cout out 0 15f
.ends

* One cell's stretch of met3 (60 um)
.subckt line_segment near far vcell
R1 near far 3
C1 far 0 9f
Xgate far vcell cell_gate
.ends

.subckt line_five near far vcell
X1 near t1 vcell line_segment
X2 t1 t2 vcell line_segment
X3 t2 t3 vcell line_segment
X4 t3 t4 vcell line_segment
X5 t4 far vcell line_segment
.ends

* The block feeds each phase line at its middle, cell 16 of 31, through that cell's segment.
* Fifteen cells hang on either side, so the far ends are cells 1 and 31.
.subckt phase_line pin far vcell
Xfeed pin middle vcell line_segment
Xleft1 middle left1 vcell line_five
Xleft2 left1 left2 vcell line_five
Xleft3 left2 far vcell line_five
Xright1 middle right1 vcell line_five
Xright2 right1 right2 vcell line_five
Xright3 right2 right_end vcell line_five
.ends

* Supplies
* VDDD and VSS each come through a quarter of the bondwire model. The cells of the
* array have their own supply, so that clkgen_mw holds the block alone.
Vsupply board 0 {vdd}
Cboard board 0 100n
Lvddd board vddd_bond 75p
Rvddd vddd_bond VDDD 7.5m
Lvss 0 vss_bond 75p
Rvss vss_bond VSS 7.5m
Vcell vcell 0 {vdd}

* Clock at the pin, 50% duty at VDD/2
* A linear ramp of 100 ps is 60 ps from 20% to 80%, the middle of the pin contract.
.param tedge=100p
.param duty=0.5
Vclock source 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty*1010p - tedge} 1010p)
Rsource source CLK 50

Xdut CLK PHA PHAB PHB PHBB VDDD VSS pa_clkgen

* Phase lines
Xline_a PHA pha_far vcell phase_line
Xline_ab PHAB phab_far vcell phase_line
Xline_b PHB phb_far vcell phase_line
Xline_bb PHBB phbb_far vcell phase_line

.control
set num_threads=1
tran 1p 8.5n 0 2p

* Three periods, each from a rising edge of the CLK pin after the fourth period.
* The edges of each period are found in order, each after the one before it, so
* the figures hold for any block delay under one period. delay_ps is taken from
* the CLK pin.
let period = 1010p
let quarter = period / 4
let half = v(board)[0] / 2
let low = v(board)[0] * 0.2
let high = v(board)[0] * 0.8
let begin = 4 * period
let power_from = 5 * period
let power_to = 8 * period

* Each name starts at -1, which a measure that finds no edge leaves in place; then no
* figure is printed and the run ends in an error. The raw edge times go to /dev/null so
* that only the figures below are printed.
let found = 1
foreach k 1 2 3
  let clock_rise$k = -1
  let a_rise$k = -1
  let a_fall$k = -1
  let b_rise$k = -1
  let b_fall$k = -1
  let a_next$k = -1
  let ab_fall$k = -1
  let ab_rise$k = -1
  let bb_fall$k = -1
  let bb_rise$k = -1
  let far_low$k = -1
  let far_high$k = -1
  meas tran clock_rise$k when v(CLK)=$&half rise=1 td=$&begin > /dev/null
  let after = clock_rise$k + 1e-12
  meas tran a_rise$k when v(PHA)=$&half rise=1 td=$&after > /dev/null
  let after = a_rise$k + 1e-12
  meas tran a_fall$k when v(PHA)=$&half fall=1 td=$&after > /dev/null
  let after = a_fall$k + 1e-12
  meas tran b_rise$k when v(PHB)=$&half rise=1 td=$&after > /dev/null
  let after = b_rise$k + 1e-12
  meas tran b_fall$k when v(PHB)=$&half fall=1 td=$&after > /dev/null
  let after = b_fall$k + 1e-12
  meas tran a_next$k when v(PHA)=$&half rise=1 td=$&after > /dev/null
  let after = a_rise$k - quarter
  meas tran ab_fall$k when v(PHAB)=$&half fall=1 td=$&after > /dev/null
  meas tran far_low$k when v(pha_far)=$&low rise=1 td=$&after > /dev/null
  meas tran far_high$k when v(pha_far)=$&high rise=1 td=$&after > /dev/null
  let after = a_fall$k - quarter
  meas tran ab_rise$k when v(PHAB)=$&half rise=1 td=$&after > /dev/null
  let after = b_rise$k - quarter
  meas tran bb_fall$k when v(PHBB)=$&half fall=1 td=$&after > /dev/null
  let after = b_fall$k - quarter
  meas tran bb_rise$k when v(PHBB)=$&half rise=1 td=$&after > /dev/null
  let found = found * (clock_rise$k gt 0) * (a_rise$k gt 0) * (a_fall$k gt 0) * (b_rise$k gt 0) * (b_fall$k gt 0) * (a_next$k gt 0)
  let found = found * (ab_fall$k gt 0) * (ab_rise$k gt 0) * (bb_fall$k gt 0) * (bb_rise$k gt 0) * (far_low$k gt 0) * (far_high$k gt 0)
  let begin = clock_rise$k + quarter
end
let supply_current = 1
meas tran supply_current avg i(Vsupply) from=$&power_from to=$&power_to > /dev/null
let found = found * (supply_current lt 0)

* CLK edge at the pin, 20% to 80%
let pin_low = -1
let pin_high = -1
meas tran pin_low when v(CLK)=$&low rise=1 td=$&power_from > /dev/null
meas tran pin_high when v(CLK)=$&high rise=1 td=$&power_from > /dev/null
let found = found * (pin_low gt 0) * (pin_high gt 0)

if found = 0
  echo "Error: a measure of the clkgen bench found no edge"
  quit 1
end

let duty_skew_ps = ((a_fall1 - a_rise1) + (a_fall2 - a_rise2) + (a_fall3 - a_rise3) - (b_fall1 - b_rise1) - (b_fall2 - b_rise2) - (b_fall3 - b_rise3)) / 3 * 1e12
let duty_skew_abs_ps = abs(duty_skew_ps)
let nonoverlap_ab_ps = ((b_rise1 - a_fall1) + (b_rise2 - a_fall2) + (b_rise3 - a_fall3)) / 3 * 1e12
let nonoverlap_ba_ps = ((a_next1 - b_fall1) + (a_next2 - b_fall2) + (a_next3 - b_fall3)) / 3 * 1e12

* Complement edges against their phase (PHAB rise against PHA fall, PHAB fall
* against PHA rise), each averaged over the three periods
let skew_ab_rise = abs((ab_rise1 - a_fall1) + (ab_rise2 - a_fall2) + (ab_rise3 - a_fall3)) / 3
let skew_ab_fall = abs((ab_fall1 - a_rise1) + (ab_fall2 - a_rise2) + (ab_fall3 - a_rise3)) / 3
let skew_bb_rise = abs((bb_rise1 - b_fall1) + (bb_rise2 - b_fall2) + (bb_rise3 - b_fall3)) / 3
let skew_bb_fall = abs((bb_fall1 - b_rise1) + (bb_fall2 - b_rise2) + (bb_fall3 - b_rise3)) / 3
let skew_ab = (skew_ab_rise + skew_ab_fall + abs(skew_ab_rise - skew_ab_fall)) / 2
let skew_bb = (skew_bb_rise + skew_bb_fall + abs(skew_bb_rise - skew_bb_fall)) / 2
let compl_skew_ps = (skew_ab + skew_bb + abs(skew_ab - skew_bb)) / 2 * 1e12

let delay_ps = ((a_rise1 - clock_rise1) + (a_rise2 - clock_rise2) + (a_rise3 - clock_rise3)) / 3 * 1e12
let clkgen_mw = -supply_current * v(board)[0] * 1e3
let pin_edge_ps = (pin_high - pin_low) * 1e12
let edge_ps = ((far_high1 - far_low1) + (far_high2 - far_low2) + (far_high3 - far_low3)) / 3 * 1e12

print duty_skew_ps duty_skew_abs_ps nonoverlap_ab_ps nonoverlap_ba_ps
print compl_skew_ps delay_ps clkgen_mw edge_ps pin_edge_ps
.endc
.end
