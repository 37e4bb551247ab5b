model block run: slice and switch-node capacitance of one cell
* Both cells ramp OUTP by VDD. In XHELD leg A is held at VDD by its PMOS, so OUTP sees the
* slice and the wiring to its bottom plate. In XFLOAT both switches of leg A are off, so OUTP
* sees the slice in series with the switch node's own capacitance.
VSUP vdd 0 {vdd}
VHIGH high 0 {vdd}
VLOW low 0 0
XHELD high low low high high outp_held outn vdd vdd 0 pa_cell
XFLOAT low high low high high outp_float outn vdd vdd 0 pa_cell
VOUTN outn 0 0
VRAMPH outp_held 0 pwl(0 0 200p 0 1200p {vdd})
VRAMPF outp_float 0 pwl(0 0 200p 0 1200p {vdd})
.ic v(xfloat.swa)=0

.control
set num_threads=1
tran 1p 1.4n
meas tran charge_held integ i(vramph) from=0 to=1.4n
meas tran charge_float integ i(vrampf) from=0 to=1.4n
meas tran swing_float find v(xfloat.swa) at=1.4n
let slice_pf = abs(charge_held)/v(vdd)[0]*1e12
let series_pf = abs(charge_float)/v(vdd)[0]*1e12
let node_pf = slice_pf*series_pf/(slice_pf - series_pf)
echo "slice_pf = $&slice_pf"
echo "series_pf = $&series_pf"
echo "node_pf = $&node_pf"
echo "node_swing_v = $&swing_float"
.endc
.end
