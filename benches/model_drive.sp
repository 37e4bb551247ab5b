model block run: the array switching with its outputs unloaded
* pa_clkgen drives the 31 cells of the schematic array through the corridor feeds, every
* cell enabled. The outputs carry only the pads and the bias, so the slices follow their
* switch nodes and the bridge draws the charge of its switch nodes and any overlap. VDD,
* VDDD and the clock generator's VDDD come from three board rails, each through a quarter
* of the bondwire model, so that each power is read alone.
.include circuits/pa_array.spice
.param duty=0.5
.param tperiod=1010p
.param tedge=100p

VBRD brd 0 {vdd}
VSVDD brd vdd_b 0
LVDD vdd_b vddp 75p
VSVDDD brd vddd_b 0
LVDDD vddd_b vdddp 75p
VSCLK brd clk_b 0
LCLK clk_b vclkp 75p
LVSS 0 vssp 75p
CPADVDD vddp vssp 2p
CPADVDDD vdddp vssp 2p
CPADCLK vclkp vssp 2p

* CLK at the pin behind 50 ohm; a linear ramp of 100 ps is 60 ps from 20% to 80%
VCLK clk_src 0 pulse(0 {vdd} 180p {tedge} {tedge} {duty*tperiod - tedge} {tperiod})
RCLK clk_src clk 50
XCLK clk pha phab phb phbb vclkp vssp pa_clkgen
RPHA pha array_pha 12.2
RPHAB phab array_phab 12.2
RPHB phb array_phb 12.2
RPHBB phbb array_phbb 12.2

* every enable high from one kit buffer
VHOST host 0 {vdd}
XEN host 0 0 host host en sky130_fd_sc_hd__buf_8
XARRAY array_pha array_phab array_phb array_phbb en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en outp outn vddp vdddp vssp pa_array
XBIAS outp outn vddp vssp pa_bias
CPADP outp vssp 0.5p
CPADN outn vssp 0.5p

* switch nodes of cells 0, 15 and 30 under short names
VPROBE0A s0a xarray.x0.swa 0
VPROBE0B s0b xarray.x0.swb 0
VPROBE15A s15a xarray.x15.swa 0
VPROBE15B s15b xarray.x15.swb 0
VPROBE30A s30a xarray.x30.swa 0
VPROBE30B s30b xarray.x30.swb 0

.control
set num_threads=1
save v(pha) v(phb) v(brd) i(vsvdd) i(vsvddd) i(vsclk)
save v(s0a) v(s0b) v(s15a) v(s15b) v(s30a) v(s30b)
tran 1p 6.06n 0 10p

* two periods from the fourth CLK edge, each edge found after the one before it
let period = 1010p
let half = v(brd)[0]/2
let low = 0.2*v(brd)[0]
let high = 0.8*v(brd)[0]
let begin = 3*period
let found = 1
foreach node pha phb s0a s0b s15a s15b s30a s30b
  let high_$node = 0
  let after = begin
  foreach k 1 2
    let rise = -1
    let fall = -1
    meas tran rise when v($node)=$&half rise=1 td=$&after > /dev/null
    let after = rise + 1e-12
    meas tran fall when v($node)=$&half fall=1 td=$&after > /dev/null
    let after = fall + 1e-12
    let found = found * (rise gt 0) * (fall gt 0)
    let high_$node = high_$node + (fall - rise)/2
  end
end
* one rise and one fall of cell 15's switch node A, 20% to 80%
let rise_low = -1
let rise_high = -1
let fall_high = -1
let fall_low = -1
meas tran rise_low when v(s15a)=$&low rise=1 td=$&begin > /dev/null
meas tran rise_high when v(s15a)=$&high rise=1 td=$&rise_low > /dev/null
meas tran fall_high when v(s15a)=$&high fall=1 td=$&rise_high > /dev/null
meas tran fall_low when v(s15a)=$&low fall=1 td=$&fall_high > /dev/null
let found = found * (rise_low gt 0) * (rise_high gt rise_low) * (fall_high gt rise_high) * (fall_low gt fall_high)
if found = 0
  echo "Error: a measure of the model drive run found no edge"
  quit 1
end

let clock_skew_ps = (high_pha - high_phb)*1e12
let switch_skew_ps = ((high_s0a + high_s15a + high_s30a) - (high_s0b + high_s15b + high_s30b))/3*1e12
let switch_edge_ps = (rise_high - rise_low + fall_low - fall_high)/2*1e12
echo "clock_skew_ps = $&clock_skew_ps"
echo "switch_skew_ps = $&switch_skew_ps"
echo "switch_edge_ps = $&switch_edge_ps"

* mean supply powers over periods 4 to 6
linearize
let n = 1010
let last = length(time) - 1
let first = last - 3*n
let bridge_mw = mean(v(brd)[first,last]*i(vsvdd)[first,last])*1e3
let driver_mw = mean(v(brd)[first,last]*i(vsvddd)[first,last])*1e3
let clkgen_mw = mean(v(brd)[first,last]*i(vsclk)[first,last])*1e3
echo "bridge_mw = $&bridge_mw"
echo "driver_mw = $&driver_mw"
echo "clkgen_mw = $&clkgen_mw"
.endc
.end
