clkbuf: duty of the kit sky130_fd_sc_hd__clkbuf_4 alone, as the first cut's benches drove CLK
* 30 ps edges behind 50 ohm, 50% at VDD/2, into 15 fF (the first cut's CLK pin)
VDD vdd 0 {vdd}
VCLK source 0 pulse(0 {vdd} 20p 30p 30p 475p 1010p)
RCLK source clk_in 50
XBUF clk_in 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
CLOAD clk_out 0 15f

.control
set num_threads=1
tran 1p 6.06n 0 2p

* high time minus low time at VDD/2, mean of the last three periods
let half = v(vdd)[0]/2
meas tran rise1 when v(clk_out)=$&half rise=3
meas tran fall1 when v(clk_out)=$&half fall=3
meas tran rise2 when v(clk_out)=$&half rise=4
meas tran fall2 when v(clk_out)=$&half fall=4
meas tran rise3 when v(clk_out)=$&half rise=5
meas tran fall3 when v(clk_out)=$&half fall=5
meas tran rise4 when v(clk_out)=$&half rise=6
let high = ((fall1 - rise1) + (fall2 - rise2) + (fall3 - rise3))/3
let low = ((rise2 - fall1) + (rise3 - fall2) + (rise4 - fall3))/3
let buffer_duty_skew_ps = (high - low)*1e12
echo "buffer_duty_skew_ps = $&buffer_duty_skew_ps"
.endc
.end
