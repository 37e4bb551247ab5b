model block run: noise of the clock split at its switching threshold
* Each path of the split has three stages before the NAND pair: the inverter (inv_out) or
* the pass gate and its first buffer (pass_mid), then two buffers. CLK is held where the
* first stage with gain sits at VDD/2, and .noise gives that stage's output noise from
* 100 MHz, below which the noise moves every edge alike. The edge slope of the same node in
* a clocked run turns it into a time. Later stages see faster edges and their noise is not
* run here; nor is the NAND pair's.
.param tperiod=1010p
.param tedge=100p
.param level=0.9

VSUP vddd 0 {vdd}
VCLK clk_src 0 dc {level} ac 1 pulse(0 {vdd} 180p {tedge} {tedge} {tperiod/2 - tedge} {tperiod})
RCLK clk_src clk 50
XCLK clk pha phab phb phbb vddd 0 pa_clkgen
* the phase lines' wiring, the largest extracted
CPHA pha 0 740f
CPHAB phab 0 740f
CPHB phb 0 680f
CPHBB phbb 0 680f

.control
set num_threads=1
save v(vddd) v(xclk.inv_out) v(xclk.pass_mid)
tran 1p 4.04n 0 2p
let vtop = v(vddd)[0]
let half = vtop/2
set vtop = "$&vtop"
set half = "$&half"

* for each output: its mean edge slope at VDD/2, the CLK level that holds it at VDD/2,
* and its noise there
foreach node inv_out pass_mid
  setplot tran1
  let begin = 2*1010p
  let slope = 0
  let rate = deriv(v(xclk.$node))
  foreach sense rise fall
    let t_cross = -1
    meas tran t_cross when v(xclk.$node)=$half $sense=1 td=$&begin > /dev/null
    if t_cross < 0
      echo "Error: no $sense edge of $node in the model noise run"
      quit 1
    end
    meas tran slope_at find rate at=$&t_cross > /dev/null
    let slope = slope + abs(slope_at)/2
  end
  set slope = "$&slope"
  save all

  dc VCLK 0 $vtop 0.5m
  let threshold = -1
  meas dc threshold when v(xclk.$node)=$half > /dev/null
  if threshold < 0
    echo "Error: $node never crosses VDD/2 in the sweep"
    quit 1
  end
  alter VCLK dc = $&threshold
  noise v(xclk.$node) VCLK dec 20 100meg 100g
  let jitter_ps = onoise_total/$slope*1e12
  echo "jitter_ps_$node = $&jitter_ps"
  echo "slope_v_per_s_$node = $slope"
  echo "noise_v_$node = $&onoise_total"
end
.endc
.end
