gate_gap: dead time between outgoing and incoming switch gates, phase and enable edges
.include circuits/pa_array.spice
.include circuits/pa_core.spice

.param tperiod=1010p
.param tclk=20p
* EN30 changes mid-phase at the cell's NAND gates: pa_clkgen takes about 720 ps from the
* CLK pin to the middle of a PHA-high half at tt, and the enable buffer and its line 280 ps
.param ten={tclk + (vdd < 1.7 ? 445p : (vdd > 1.9 ? 360p : 435p))}
* board rails, four bondwires a supply pin
VBRD brd 0 {vdd}
CBRD brd 0 100n
RVDD brd vdd_b 7.5m
LVDD vdd_b vddp 75p
RVDDD brd vddd_b 7.5m
LVDDD vddd_b vdddp 75p
RVSS 0 vss_b 7.5m
LVSS vss_b vssp 75p
CPADVDD vddp vssp 2p
CPADVDDD vdddp vssp 2p
CSUB vssp vsub 10p
RSUB vsub 0 1
VHOST host 0 {vdd}

* CLK at the pin, 60 ps from 20% to 80%, behind 50 ohm
VCLK clk_src 0 pulse(0 {vdd} {tclk} 100p 100p {tperiod/2 - 100p} {tperiod})
RCLK clk_src clkpin 50
* cells 0 to 29 enabled, cell 30 enabled and disabled twice while CLK runs:
* rise and fall in a PHA-high half period, then rise and fall in a PHB-high one
VENON en_on 0 {vdd}
* A cell enabled late in a half period, or disabled early in one, sees too short a NAND
* pulse to turn its switch on at ss, so each rise comes 100 ps before the middle of the
* half period and each fall 200 ps after it (the buffer's fall reaches the cell 100 ps sooner).
VEN30 en_in30 0 pwl(0 0 {ten + tperiod - 100p} 0 {ten + tperiod - 70p} {vdd}
+ {ten + 2*tperiod + 200p} {vdd} {ten + 2*tperiod + 230p} 0
+ {ten + 3.5*tperiod - 100p} 0 {ten + 3.5*tperiod - 70p} {vdd}
+ {ten + 4.5*tperiod + 200p} {vdd} {ten + 4.5*tperiod + 230p} 0)
XEN0 en_on 0 0 host host EN0 sky130_fd_sc_hd__buf_8
XEN1 en_on 0 0 host host EN1 sky130_fd_sc_hd__buf_8
XEN2 en_on 0 0 host host EN2 sky130_fd_sc_hd__buf_8
XEN3 en_on 0 0 host host EN3 sky130_fd_sc_hd__buf_8
XEN4 en_on 0 0 host host EN4 sky130_fd_sc_hd__buf_8
XEN5 en_on 0 0 host host EN5 sky130_fd_sc_hd__buf_8
XEN6 en_on 0 0 host host EN6 sky130_fd_sc_hd__buf_8
XEN7 en_on 0 0 host host EN7 sky130_fd_sc_hd__buf_8
XEN8 en_on 0 0 host host EN8 sky130_fd_sc_hd__buf_8
XEN9 en_on 0 0 host host EN9 sky130_fd_sc_hd__buf_8
XEN10 en_on 0 0 host host EN10 sky130_fd_sc_hd__buf_8
XEN11 en_on 0 0 host host EN11 sky130_fd_sc_hd__buf_8
XEN12 en_on 0 0 host host EN12 sky130_fd_sc_hd__buf_8
XEN13 en_on 0 0 host host EN13 sky130_fd_sc_hd__buf_8
XEN14 en_on 0 0 host host EN14 sky130_fd_sc_hd__buf_8
XEN15 en_on 0 0 host host EN15 sky130_fd_sc_hd__buf_8
XEN16 en_on 0 0 host host EN16 sky130_fd_sc_hd__buf_8
XEN17 en_on 0 0 host host EN17 sky130_fd_sc_hd__buf_8
XEN18 en_on 0 0 host host EN18 sky130_fd_sc_hd__buf_8
XEN19 en_on 0 0 host host EN19 sky130_fd_sc_hd__buf_8
XEN20 en_on 0 0 host host EN20 sky130_fd_sc_hd__buf_8
XEN21 en_on 0 0 host host EN21 sky130_fd_sc_hd__buf_8
XEN22 en_on 0 0 host host EN22 sky130_fd_sc_hd__buf_8
XEN23 en_on 0 0 host host EN23 sky130_fd_sc_hd__buf_8
XEN24 en_on 0 0 host host EN24 sky130_fd_sc_hd__buf_8
XEN25 en_on 0 0 host host EN25 sky130_fd_sc_hd__buf_8
XEN26 en_on 0 0 host host EN26 sky130_fd_sc_hd__buf_8
XEN27 en_on 0 0 host host EN27 sky130_fd_sc_hd__buf_8
XEN28 en_on 0 0 host host EN28 sky130_fd_sc_hd__buf_8
XEN29 en_on 0 0 host host EN29 sky130_fd_sc_hd__buf_8
XEN30 en_in30 0 0 host host EN30 sky130_fd_sc_hd__buf_8

XCORE clkpin EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 outp outn vddp vdddp vssp pa_core

* Pads and bondwires as in the harness. The L-match and coil are replaced by the
* 19 ohm they present at 990 MHz, so the bridge current is right at the carrier and
* the run settles in two periods instead of the network's 6 ns coil mode.
CPADP outp vssp 0.5p
CPADN outn vssp 0.5p
LBWP outp bwp 0.7n
RBWP bwp bp 0.06
LBWN outn bwn 0.7n
RBWN bwn bn 0.06
RLOAD bp bn 19

* threshold devices, one switch finger each
VGTN gtn 0 {vdd/2}
VDTN dtn 0 0.05
XVTN dtn gtn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
VSTP stp 0 {vdd}
VGTP gtp 0 {vdd/2}
VDTP dtp 0 {vdd - 0.05}
XVTP dtp gtp stp stp sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
op
let vtn = @m.xvtn.msky130_fd_pr__nfet_01v8[vth]
let vtp = v(stp) - abs(@m.xvtp.msky130_fd_pr__pfet_01v8[vth])
set vtn = "$&vtn"
set vtp = "$&vtp"
echo "vtn_v = $vtn"
echo "vtp_gate_v = $vtp"

save v(xcore.xarray.x0.gpa) v(xcore.xarray.x0.gna) v(xcore.xarray.x0.gpb) v(xcore.xarray.x0.gnb)
save v(xcore.xarray.x16.gpa) v(xcore.xarray.x16.gna) v(xcore.xarray.x16.gpb) v(xcore.xarray.x16.gnb)
save v(xcore.xarray.x30.gpa) v(xcore.xarray.x30.gna) v(xcore.xarray.x30.gpb) v(xcore.xarray.x30.gnb)
save v(en_in30) v(vddp)
tran 1p 6.5n 0 10p
let t = 1010e-12

* Every gap is the incoming gate crossing its threshold minus the outgoing one. A
* measure that fails keeps its start value, which makes its gap a large overlap.
let t_first = 1
meas tran t_first when v(xcore.xarray.x0.gpa)=$vtp fall=1

* phase edges in the fifth period, cells 0 and 16
let gap_phase_ps = 1e6
foreach cell 0 16
  let w0 = t_first + 4*t - 250e-12
  let w1 = t_first + 4*t + 250e-12
  set w0 = "$&w0"
  set w1 = "$&w1"
  let t_out = 1
  let t_in = -1
  meas tran t_out when v(xcore.xarray.x{$cell}.gna)=$vtn fall=1 from=$w0 to=$w1
  meas tran t_in when v(xcore.xarray.x{$cell}.gpa)=$vtp fall=1 from=$w0 to=$w1
  let g1 = (t_in - t_out)*1e12
  let t_out = 1
  let t_in = -1
  meas tran t_out when v(xcore.xarray.x{$cell}.gpb)=$vtp rise=1 from=$w0 to=$w1
  meas tran t_in when v(xcore.xarray.x{$cell}.gnb)=$vtn rise=1 from=$w0 to=$w1
  let g2 = (t_in - t_out)*1e12
  let w0 = w0 + t/2
  let w1 = w1 + t/2
  set w0 = "$&w0"
  set w1 = "$&w1"
  let t_out = 1
  let t_in = -1
  meas tran t_out when v(xcore.xarray.x{$cell}.gpa)=$vtp rise=1 from=$w0 to=$w1
  meas tran t_in when v(xcore.xarray.x{$cell}.gna)=$vtn rise=1 from=$w0 to=$w1
  let g3 = (t_in - t_out)*1e12
  let t_out = 1
  let t_in = -1
  meas tran t_out when v(xcore.xarray.x{$cell}.gnb)=$vtn fall=1 from=$w0 to=$w1
  meas tran t_in when v(xcore.xarray.x{$cell}.gpb)=$vtp fall=1 from=$w0 to=$w1
  let g4 = (t_in - t_out)*1e12
  echo "cell $cell: leg A up $&g1 ps, leg B down $&g2 ps, leg A down $&g3 ps, leg B up $&g4 ps"
  let gap_phase_ps = min(gap_phase_ps, min(min(g1, g2), min(g3, g4)))
end

* enable edges of cell 30, each within 900 ps of its edge at the enable buffer's input (750 ps at ss)
let vhalf = v(vddp)[0]/2
set vhalf = "$&vhalf"
let en_up1 = 1
let en_down1 = 1
let en_up2 = 1
let en_down2 = 1
meas tran en_up1 when v(en_in30)=$vhalf rise=1
meas tran en_down1 when v(en_in30)=$vhalf fall=1
meas tran en_up2 when v(en_in30)=$vhalf rise=2
meas tran en_down2 when v(en_in30)=$vhalf fall=2
let w0 = en_up1
let w1 = w0 + 900e-12
set w0 = "$&w0"
set w1 = "$&w1"
let t_out = 1
let t_in = -1
meas tran t_out when v(xcore.xarray.x30.gna)=$vtn fall=1 from=$w0 to=$w1
meas tran t_in when v(xcore.xarray.x30.gpa)=$vtp fall=1 from=$w0 to=$w1
let e1 = (t_in - t_out)*1e12
let w0 = en_down1
let w1 = w0 + 900e-12
set w0 = "$&w0"
set w1 = "$&w1"
let t_out = 1
let t_in = -1
meas tran t_out when v(xcore.xarray.x30.gpa)=$vtp rise=1 from=$w0 to=$w1
meas tran t_in when v(xcore.xarray.x30.gna)=$vtn rise=1 from=$w0 to=$w1
let e2 = (t_in - t_out)*1e12
let w0 = en_up2
let w1 = w0 + 900e-12
set w0 = "$&w0"
set w1 = "$&w1"
let t_out = 1
let t_in = -1
meas tran t_out when v(xcore.xarray.x30.gnb)=$vtn fall=1 from=$w0 to=$w1
meas tran t_in when v(xcore.xarray.x30.gpb)=$vtp fall=1 from=$w0 to=$w1
let e3 = (t_in - t_out)*1e12
let w0 = en_down2
let w1 = w0 + 900e-12
set w0 = "$&w0"
set w1 = "$&w1"
let t_out = 1
let t_in = -1
meas tran t_out when v(xcore.xarray.x30.gpb)=$vtp rise=1 from=$w0 to=$w1
meas tran t_in when v(xcore.xarray.x30.gnb)=$vtn rise=1 from=$w0 to=$w1
let e4 = (t_in - t_out)*1e12
echo "cell 30 enable: on in PHA $&e1 ps, off in PHA $&e2 ps, on in PHB $&e3 ps, off in PHB $&e4 ps"
let gap_enable_ps = min(min(e1, e2), min(e3, e4))
let gap_min_ps = min(gap_phase_ps, gap_enable_ps)

echo "gap_phase_ps = $&gap_phase_ps"
echo "gap_enable_ps = $&gap_enable_ps"
echo "gap_min_ps = $&gap_min_ps"
.endc
.end
