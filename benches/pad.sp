pad: charge balance of one output pad driven short of conduction, kit and bench diodes
* Two copies of one output pad, driven at 990 MHz through the 48 pF of one side's slices and
* biased by the macro's own pa_bias. One copy has the kit diodes, the other the bench diodes
* of benches/esd.inc. No diode conducts, so the pad mean must stay where the bias put it.
.include benches/esd.inc
.param swing=1.25
.param cseries=48p

VDD vdd 0 {vdd}
VDRIVE drive 0 sin(0 {swing*(cseries + 1.0p)/cseries} 990meg)

* pad with the kit diodes
XBIASK kit quiet_kit vdd 0 pa_bias
CQUIETK quiet_kit 0 {cseries}
CSERIESK drive kit {cseries}
CPADK kit 0 0.5p
VKN 0 kn_r 0
RKN kn_r kn 1
XKN kn kit sky130_fd_pr__diode_pw2nd_05v5 area=200 perim=60
VKP kp_r vdd 0
RKP kp kp_r 1
XKP kit kp sky130_fd_pr__diode_pd2nw_05v5 area=200 perim=60

* pad with the bench diodes
XBIASB bench quiet_bench vdd 0 pa_bias
CQUIETB quiet_bench 0 {cseries}
CSERIESB drive bench {cseries}
CPADB bench 0 0.5p
VBN 0 bn_r 0
RBN bn_r bn 1
DBN bn bench esd_bottom area=200 pj=60
VBP bp_r vdd 0
RBP bp bp_r 1
DBP bench bp esd_top area=200 pj=60

* I-V and C-V of each pair, read from node voltages, because the kit diode resolves its own
* current only to about 30 uA. The forward voltage is compared at 1 mA alone, because the kit
* diode's operating point fails behind a voltage source and at 1 uA (singular matrix).
IFKB 0 f_kb 1m
XFKB f_kb 0 sky130_fd_pr__diode_pw2nd_05v5 area=200 perim=60
IFBB 0 f_bb 1m
DFBB f_bb 0 esd_bottom area=200 pj=60
IFKT 0 f_kt 1m
XFKT f_kt 0 sky130_fd_pr__diode_pd2nw_05v5 area=200 perim=60
IFBT 0 f_bt 1m
DFBT f_bt 0 esd_top area=200 pj=60
VCV cv 0 0
RCKB cv c_kb 1k
ICKB 0 c_kb dc 0 ac 1m
XCKB c_kb 0 sky130_fd_pr__diode_pw2nd_05v5 area=200 perim=60
RCBB cv c_bb 1k
ICBB 0 c_bb dc 0 ac 1m
DCBB c_bb 0 esd_bottom area=200 pj=60
RCKT cv c_kt 1k
ICKT 0 c_kt dc 0 ac 1m
XCKT c_kt 0 sky130_fd_pr__diode_pd2nw_05v5 area=200 perim=60
RCBT cv c_bt 1k
ICBT 0 c_bt dc 0 ac 1m
DCBT c_bt 0 esd_top area=200 pj=60

.control
set num_threads=1

* forward voltage at 1 mA
op
let iv_error = max(abs(v(f_bb) - v(f_kb)), abs(v(f_bt) - v(f_kt)))*1e3
set iv_error = "$&iv_error"
destroy

* capacitance from -2 V to 0.3 V at 100 MHz, largest difference in percent
set cv_error = 0
foreach bias -2.0 -1.5 -1.0 -0.5 0 0.3
  alter VCV dc=$bias
  ac lin 1 100meg 100meg
  let c_kb = imag(1e-3/v(c_kb))
  let c_bb = imag(1e-3/v(c_bb))
  let c_kt = imag(1e-3/v(c_kt))
  let c_bt = imag(1e-3/v(c_bt))
  let worst = max($cv_error, max(abs(c_bb/c_kb - 1), abs(c_bt/c_kt - 1))*100)
  set cv_error = "$&worst"
  destroy
end
alter VCV dc=0
echo "iv_error_mv = $iv_error"
echo "cv_error_pct = $cv_error"

save v(kit) v(bench) i(vkn) i(vkp) i(vbn) i(vbp)
tran 1p 40.4n 0 10p
linearize

* pad means in the second and in the last period, and the drift between them per period
let n = 1010
let last = length(time) - 1
let f0 = n
let f1 = 2*n - 1
let l0 = last - n
let l1 = last - 1
let kit_mean_v = mean(v(kit)[l0,l1])
let bench_mean_v = mean(v(bench)[l0,l1])
let kit_drift_mv = (kit_mean_v - mean(v(kit)[f0,f1]))/38*1e3
let bench_drift_mv = (bench_mean_v - mean(v(bench)[f0,f1]))/38*1e3
let bench_drift_abs_mv = abs(bench_drift_mv)
let bench_max_v = vecmax(v(bench)[l0,l1])
let bench_min_v = vecmin(v(bench)[l0,l1])
let kit_diode_mean_ua = max(abs(mean(i(vkn)[l0,l1])), abs(mean(i(vkp)[l0,l1])))*1e6
let bench_diode_mean_ua = max(abs(mean(i(vbn)[l0,l1])), abs(mean(i(vbp)[l0,l1])))*1e6
let bench_diode_peak_ma = max(vecmax(abs(i(vbn)[l0,l1])), vecmax(abs(i(vbp)[l0,l1])))*1e3

echo "kit_mean_v = $&kit_mean_v"
echo "kit_drift_mv = $&kit_drift_mv"
echo "kit_diode_mean_ua = $&kit_diode_mean_ua"
echo "bench_mean_v = $&bench_mean_v"
echo "bench_drift_mv = $&bench_drift_mv"
echo "bench_drift_abs_mv = $&bench_drift_abs_mv"
echo "bench_max_v = $&bench_max_v"
echo "bench_min_v = $&bench_min_v"
echo "bench_diode_mean_ua = $&bench_diode_mean_ua"
echo "bench_diode_peak_ma = $&bench_diode_peak_ma"
.endc
.end
