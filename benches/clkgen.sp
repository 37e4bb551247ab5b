pa_clkgen testbench
* Phase inputs of one cell, as drawn in pa_cell, with EN high. The pre-drivers behind each
* NAND carry the Miller load of its output; their own outputs see the final-stage gates.
.subckt pullup_tap in vcell
XMN1 nand in stack 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 stack vcell 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1 nand in vcell vcell sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 nand vcell vcell vcell sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOFF_N off nand 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XOFF_P off nand vcell vcell sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XON_N on nand 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XON_P on nand vcell vcell sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Coff off 0 50f
Con on 0 25f
.ends

.subckt pulldown_tap in vcell
XMN1 nand in stack 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 stack vcell 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 nand in vcell vcell sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP2 nand vcell vcell vcell sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF_P off nand vcell vcell sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XOFF_N off nand 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XON_P on nand vcell vcell sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XON_N on nand 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Coff off 0 20f
Con on 0 25f
.ends

* One cell pitch of metal3 (60 um, 1.41 ohm) and its share of the extracted wiring
.subckt pullup_pitch near far vcell cwire=24f
R1 near far 1.41
C1 far 0 {cwire}
Xtap far vcell pullup_tap
.ends

.subckt pulldown_pitch near far vcell cwire=24f
R1 near far 1.41
C1 far 0 {cwire}
Xtap far vcell pulldown_tap
.ends

.subckt pullup_five near far vcell cwire=24f
X1 near t1 vcell pullup_pitch cwire={cwire}
X2 t1 t2 vcell pullup_pitch cwire={cwire}
X3 t2 t3 vcell pullup_pitch cwire={cwire}
X4 t3 t4 vcell pullup_pitch cwire={cwire}
X5 t4 far vcell pullup_pitch cwire={cwire}
.ends

.subckt pulldown_five near far vcell cwire=24f
X1 near t1 vcell pulldown_pitch cwire={cwire}
X2 t1 t2 vcell pulldown_pitch cwire={cwire}
X3 t2 t3 vcell pulldown_pitch cwire={cwire}
X4 t3 t4 vcell pulldown_pitch cwire={cwire}
X5 t4 far vcell pulldown_pitch cwire={cwire}
.ends

* Each line drops down the corridor feed (12.2 ohm) between cells 15 and 16, so cells 15
* to 0 hang on its left and cells 16 to 30 on its right. near is the tap of cell 15.
.subckt pullup_line pin near far vcell cwire=24f
Rfeed pin corridor 12.2
Xleft0 corridor near vcell pullup_pitch cwire={cwire}
Xleft1 near left1 vcell pullup_five cwire={cwire}
Xleft2 left1 left2 vcell pullup_five cwire={cwire}
Xleft3 left2 far vcell pullup_five cwire={cwire}
Xright1 corridor right1 vcell pullup_five cwire={cwire}
Xright2 right1 right2 vcell pullup_five cwire={cwire}
Xright3 right2 right_end vcell pullup_five cwire={cwire}
.ends

.subckt pulldown_line pin near far vcell cwire=24f
Rfeed pin corridor 12.2
Xleft0 corridor near vcell pulldown_pitch cwire={cwire}
Xleft1 near left1 vcell pulldown_five cwire={cwire}
Xleft2 left1 left2 vcell pulldown_five cwire={cwire}
Xleft3 left2 far vcell pulldown_five cwire={cwire}
Xright1 corridor right1 vcell pulldown_five cwire={cwire}
Xright2 right1 right2 vcell pulldown_five cwire={cwire}
Xright3 right2 right_end vcell pulldown_five cwire={cwire}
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

* Phase lines, with the wiring that extraction of the drawn array gave for each
* PHA and PHB feed the pull-up chains, PHAB and PHBB the pull-down chains.
Xline_a PHA pha_near pha_far vcell pullup_line cwire={745f/31}
Xline_ab PHAB phab_near phab_far vcell pulldown_line cwire={732f/31}
Xline_b PHB phb_near phb_far vcell pullup_line cwire={680f/31}
Xline_bb PHBB phbb_near phbb_far vcell pulldown_line cwire={674f/31}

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
  let a_rise_far$k = -1
  let a_fall_far$k = -1
  let b_rise_far$k = -1
  let b_fall_far$k = -1
  let a_next_far$k = -1
  let a_fall_near$k = -1
  let b_rise_near$k = -1
  let b_fall_near$k = -1
  let a_next_near$k = -1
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

  let after = a_rise$k - quarter
  meas tran a_rise_far$k when v(pha_far)=$&half rise=1 td=$&after > /dev/null
  let after = a_rise_far$k + 1e-12
  meas tran a_fall_far$k when v(pha_far)=$&half fall=1 td=$&after > /dev/null
  let after = a_fall_far$k + 1e-12
  meas tran b_rise_far$k when v(phb_far)=$&half rise=1 td=$&after > /dev/null
  let after = b_rise_far$k + 1e-12
  meas tran b_fall_far$k when v(phb_far)=$&half fall=1 td=$&after > /dev/null
  let after = b_fall_far$k + 1e-12
  meas tran a_next_far$k when v(pha_far)=$&half rise=1 td=$&after > /dev/null
  let after = a_fall$k - quarter
  meas tran a_fall_near$k when v(pha_near)=$&half fall=1 td=$&after > /dev/null
  let after = a_fall_near$k + 1e-12
  meas tran b_rise_near$k when v(phb_near)=$&half rise=1 td=$&after > /dev/null
  let after = b_rise_near$k + 1e-12
  meas tran b_fall_near$k when v(phb_near)=$&half fall=1 td=$&after > /dev/null
  let after = b_fall_near$k + 1e-12
  meas tran a_next_near$k when v(pha_near)=$&half rise=1 td=$&after > /dev/null
  let found = found * (clock_rise$k gt 0) * (a_rise$k gt 0) * (a_fall$k gt 0) * (b_rise$k gt 0) * (b_fall$k gt 0) * (a_next$k gt 0)
  let found = found * (ab_fall$k gt 0) * (ab_rise$k gt 0) * (bb_fall$k gt 0) * (bb_rise$k gt 0) * (far_low$k gt 0) * (far_high$k gt 0)
  let found = found * (a_rise_far$k gt 0) * (a_fall_far$k gt 0) * (b_rise_far$k gt 0) * (b_fall_far$k gt 0) * (a_next_far$k gt 0)
  let found = found * (a_fall_near$k gt 0) * (b_rise_near$k gt 0) * (b_fall_near$k gt 0) * (a_next_near$k gt 0)
  let begin = clock_rise$k + quarter
end
let supply_current = 1
meas tran supply_current avg i(Vsupply) from=$&power_from to=$&power_to > /dev/null
let found = found * (supply_current lt 0)
let tap_current = 1
meas tran tap_current avg i(Vcell) from=$&power_from to=$&power_to > /dev/null
let found = found * (tap_current lt 0)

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

* At the cells: skew at cell 0, the far end, and the dead time between the phases at cells 0 and 15
let duty_skew_far_ps = ((a_fall_far1 - a_rise_far1) + (a_fall_far2 - a_rise_far2) + (a_fall_far3 - a_rise_far3) - (b_fall_far1 - b_rise_far1) - (b_fall_far2 - b_rise_far2) - (b_fall_far3 - b_rise_far3)) / 3 * 1e12
let deadtime_far_ps = ((b_rise_far1 - a_fall_far1) + (b_rise_far2 - a_fall_far2) + (b_rise_far3 - a_fall_far3) + (a_next_far1 - b_fall_far1) + (a_next_far2 - b_fall_far2) + (a_next_far3 - b_fall_far3)) / 6 * 1e12
let deadtime_near_ps = ((b_rise_near1 - a_fall_near1) + (b_rise_near2 - a_fall_near2) + (b_rise_near3 - a_fall_near3) + (a_next_near1 - b_fall_near1) + (a_next_near2 - b_fall_near2) + (a_next_near3 - b_fall_near3)) / 6 * 1e12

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
let taps_mw = -tap_current * v(vcell)[0] * 1e3
let pin_edge_ps = (pin_high - pin_low) * 1e12
let edge_ps = ((far_high1 - far_low1) + (far_high2 - far_low2) + (far_high3 - far_low3)) / 3 * 1e12

print duty_skew_ps duty_skew_abs_ps nonoverlap_ab_ps nonoverlap_ba_ps
print compl_skew_ps delay_ps clkgen_mw edge_ps pin_edge_ps
print duty_skew_far_ps deadtime_far_ps deadtime_near_ps taps_mw
.endc
.end
