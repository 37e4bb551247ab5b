power: coil power, efficiency and supply power at full code
.include benches/harness.inc
.param code=31
.param periods=16
.csparam rcoil={rcoil}
.csparam tran_stop={periods*tperiod}

* kit pad diodes at 1 mA, for the diode drop at the corner's temperature
IDROPB 0 drop_bottom 1m
XDROPB drop_bottom 0 sky130_fd_pr__diode_pw2nd_05v5 area=200 perim=60
IDROPT 0 drop_top 1m
XDROPT drop_top 0 sky130_fd_pr__diode_pd2nw_05v5 area=200 perim=60

.control
set num_threads=1
save i(vcoil) i(vbrd) i(vsvdd) i(vsvddd) v(brd) v(outp) v(outn) v(vddp) v(vssp) v(vdddp) i(vdnp) i(vdpp) i(vdnn) i(vdpn)
save v(drop_bottom) v(drop_top)
save v(xcore.xarray.x0.swa) v(xcore.xarray.x0.swb) v(xcore.xarray.x30.swa) v(xcore.xarray.x30.swb)
set tran_stop = "$&tran_stop"
tran 1p $tran_stop 0 10p

* switch-node edges in the last two periods, cell 0 leg A, each target after its own trigger
let vd = v(brd)[0]
let lo = 0.2*vd
let hi = 0.8*vd
set lo = "$&lo"
set hi = "$&hi"
let rise_lo = -1
let rise_hi = -1
let fall_hi = -1
let fall_lo = -1
let from = time[length(time) - 1] - 2*1010p
meas tran rise_lo when v(xcore.xarray.x0.swa)=$lo rise=1 td=$&from > /dev/null
meas tran rise_hi when v(xcore.xarray.x0.swa)=$hi rise=1 td=$&rise_lo > /dev/null
meas tran fall_hi when v(xcore.xarray.x0.swa)=$hi fall=1 td=$&from > /dev/null
meas tran fall_lo when v(xcore.xarray.x0.swa)=$lo fall=1 td=$&fall_hi > /dev/null
if (rise_lo < 0) | (rise_hi < rise_lo) | (fall_hi < 0) | (fall_lo < fall_hi)
  echo "Error: no whole switch-node edge in the last two periods"
  quit 1
end
let sw_rise_ps = (rise_hi - rise_lo)*1e12
let sw_fall_ps = (fall_lo - fall_hi)*1e12
set sw_rise_ps = "$&sw_rise_ps"
set sw_fall_ps = "$&sw_fall_ps"
let mid = 0.5*vd
set mid = "$&mid"
* from 500 ps, since at ss the start current lifts the held switch node near mid-rail
meas tran first_edge trig at=0 targ v(xcore.xarray.x0.swa) val=$mid rise=1 td=500p
let first_edge_ps = first_edge*1e12
set first_edge_ps = "$&first_edge_ps"

linearize
let vd = v(brd)[0]
let n = 1010
let w = 2*pi*990e6
let ph = w*time
let last = length(time) - 1
let a1 = last - n
let a0 = a1 - n
let b1 = last - 1
let b0 = a1 - 1

* fundamental of the coil current in each of the last two periods
let ic = i(vcoil)
let c_prev = 2*mean(ic[a0,b0]*cos(ph[a0,b0]))
let s_prev = 2*mean(ic[a0,b0]*sin(ph[a0,b0]))
let c_last = 2*mean(ic[a1,b1]*cos(ph[a1,b1]))
let s_last = 2*mean(ic[a1,b1]*sin(ph[a1,b1]))
let p_prev = (c_prev^2 + s_prev^2)/2*rcoil
let p_last = (c_last^2 + s_last^2)/2*rcoil
let coil_dbm = 10*log10(p_last/1e-3)
let settle_db = abs(coil_dbm - 10*log10(p_prev/1e-3))

* supply power from the board rail (bridge, drivers, clock generator, bias)
let supply_mw = -mean(v(brd)[a1,b1]*i(vbrd)[a1,b1])*1e3
let efficiency_pct = p_last*1e3/supply_mw*100
let bridge_mw = mean(v(brd)[a1,b1]*i(vsvdd)[a1,b1])*1e3
let driver_mw = mean(v(brd)[a1,b1]*i(vsvddd)[a1,b1])*1e3

* pads, slices and switch terminals over the last period
let pad_max_v = max(vecmax(v(outp)[a1,b1]), vecmax(v(outn)[a1,b1]))
let pad_min_v = min(vecmin(v(outp)[a1,b1]), vecmin(v(outn)[a1,b1]))
let slice0 = v(xcore.xarray.x0.swa)[a1,b1] - v(outp)[a1,b1]
let slice30 = v(xcore.xarray.x30.swb)[a1,b1] - v(outn)[a1,b1]
let slice_max_v = max(vecmax(abs(slice0)), vecmax(abs(slice30)))
let vds_n = vecmax(v(xcore.xarray.x0.swa)[a1,b1] - v(vssp)[a1,b1])
let vds_p = vecmax(v(vddp)[a1,b1] - v(xcore.xarray.x0.swa)[a1,b1])
let vds_max_v = max(vds_n, vds_p)

* supply excursion after the first period, pad diode current in the last period
let f1 = n
let vdd_dev = vecmax(abs(v(vddp)[f1,last] - v(vssp)[f1,last] - vd))
let vddd_dev = vecmax(abs(v(vdddp)[f1,last] - v(vssp)[f1,last] - vd))
let supply_excursion_mv = max(vdd_dev, vddd_dev)*1e3
let diode_ma = max(max(vecmax(abs(i(vdnp)[a1,b1])), vecmax(abs(i(vdpp)[a1,b1]))), max(vecmax(abs(i(vdnn)[a1,b1])), vecmax(abs(i(vdpn)[a1,b1]))))*1e3

* pad rule: VDD/2 plus and minus half the peak-to-peak of each pad, within a diode drop of
* each rail, the drop taken at 1 mA. Positive when met.
let drop_bottom_v = v(drop_bottom)[0]
let drop_top_v = v(drop_top)[0]
let swing_p = vecmax(v(outp)[a1,b1]) - vecmin(v(outp)[a1,b1])
let swing_n = vecmax(v(outn)[a1,b1]) - vecmin(v(outn)[a1,b1])
let half_swing = max(swing_p, swing_n)/2
let pad_margin_v = min(vd/2 + drop_top_v - half_swing, vd/2 + drop_bottom_v - half_swing)

* pad mean drift per period, from period 4 to the last, the worse pad
let m0 = 3*n
let m1 = 4*n - 1
let drift_periods = (a1 - m0)/n
let drift_p = (mean(v(outp)[a1,b1]) - mean(v(outp)[m0,m1]))/drift_periods
let drift_n = (mean(v(outn)[a1,b1]) - mean(v(outn)[m0,m1]))/drift_periods
let worse_p = abs(drift_p) gt abs(drift_n)
let pad_drift_mv = (worse_p*drift_p + (1 - worse_p)*drift_n)*1e3
let pad_mean_v = (mean(v(outp)[a1,b1]) + mean(v(outn)[a1,b1]))/2

echo "coil_dbm = $&coil_dbm"
echo "settle_db = $&settle_db"
* coil current fundamental of the last period, i = cos*cos(wt) + sin*sin(wt), for the steady start
let coil_cos_ma = c_last*1e3
let coil_sin_ma = s_last*1e3
echo "coil_cos_ma = $&coil_cos_ma"
echo "coil_sin_ma = $&coil_sin_ma"
echo "supply_mw = $&supply_mw"
echo "efficiency_pct = $&efficiency_pct"
echo "bridge_mw = $&bridge_mw"
echo "driver_mw = $&driver_mw"
echo "pad_max_v = $&pad_max_v"
echo "pad_min_v = $&pad_min_v"
echo "slice_max_v = $&slice_max_v"
echo "vds_max_v = $&vds_max_v"
echo "sw_rise_ps = $sw_rise_ps"
echo "sw_fall_ps = $sw_fall_ps"
echo "supply_excursion_mv = $&supply_excursion_mv"
echo "diode_ma = $&diode_ma"
echo "first_edge_ps = $first_edge_ps"
echo "pad_margin_v = $&pad_margin_v"
echo "pad_drift_mv = $&pad_drift_mv"
echo "pad_mean_v = $&pad_mean_v"
echo "pad_half_swing_v = $&half_swing"
echo "drop_top_v = $&drop_top_v"
echo "drop_bottom_v = $&drop_bottom_v"
.endc
.end
