harmonic: second harmonic of the mean differential switch-node voltage at full code
.include benches/harness.inc
.param code=31

* The CLK pin duty may be 50% +- 0.5%, so every sample runs at both limits and the post script
* keeps the worse second harmonic.
.control
set num_threads=1
alterparam duty=0.495
reset
save v(xcore.xarray.x0.swa) v(xcore.xarray.x0.swb) v(xcore.xarray.x1.swa) v(xcore.xarray.x1.swb) v(xcore.xarray.x2.swa) v(xcore.xarray.x2.swb) v(xcore.xarray.x3.swa) v(xcore.xarray.x3.swb) v(xcore.xarray.x4.swa) v(xcore.xarray.x4.swb) v(xcore.xarray.x5.swa) v(xcore.xarray.x5.swb) v(xcore.xarray.x6.swa) v(xcore.xarray.x6.swb) v(xcore.xarray.x7.swa) v(xcore.xarray.x7.swb) v(xcore.xarray.x8.swa) v(xcore.xarray.x8.swb) v(xcore.xarray.x9.swa) v(xcore.xarray.x9.swb) v(xcore.xarray.x10.swa) v(xcore.xarray.x10.swb) v(xcore.xarray.x11.swa) v(xcore.xarray.x11.swb) v(xcore.xarray.x12.swa) v(xcore.xarray.x12.swb) v(xcore.xarray.x13.swa) v(xcore.xarray.x13.swb) v(xcore.xarray.x14.swa) v(xcore.xarray.x14.swb) v(xcore.xarray.x15.swa) v(xcore.xarray.x15.swb) v(xcore.xarray.x16.swa) v(xcore.xarray.x16.swb) v(xcore.xarray.x17.swa) v(xcore.xarray.x17.swb) v(xcore.xarray.x18.swa) v(xcore.xarray.x18.swb) v(xcore.xarray.x19.swa) v(xcore.xarray.x19.swb) v(xcore.xarray.x20.swa) v(xcore.xarray.x20.swb) v(xcore.xarray.x21.swa) v(xcore.xarray.x21.swb) v(xcore.xarray.x22.swa) v(xcore.xarray.x22.swb) v(xcore.xarray.x23.swa) v(xcore.xarray.x23.swb) v(xcore.xarray.x24.swa) v(xcore.xarray.x24.swb) v(xcore.xarray.x25.swa) v(xcore.xarray.x25.swb) v(xcore.xarray.x26.swa) v(xcore.xarray.x26.swb) v(xcore.xarray.x27.swa) v(xcore.xarray.x27.swb) v(xcore.xarray.x28.swa) v(xcore.xarray.x28.swb) v(xcore.xarray.x29.swa) v(xcore.xarray.x29.swb) v(xcore.xarray.x30.swa) v(xcore.xarray.x30.swb)
tran 1p 6.06n 0 10p
let bridge = (v(xcore.xarray.x0.swa) - v(xcore.xarray.x0.swb) + v(xcore.xarray.x1.swa) - v(xcore.xarray.x1.swb) + v(xcore.xarray.x2.swa) - v(xcore.xarray.x2.swb) + v(xcore.xarray.x3.swa) - v(xcore.xarray.x3.swb) + v(xcore.xarray.x4.swa) - v(xcore.xarray.x4.swb) + v(xcore.xarray.x5.swa) - v(xcore.xarray.x5.swb) + v(xcore.xarray.x6.swa) - v(xcore.xarray.x6.swb) + v(xcore.xarray.x7.swa) - v(xcore.xarray.x7.swb) + v(xcore.xarray.x8.swa) - v(xcore.xarray.x8.swb) + v(xcore.xarray.x9.swa) - v(xcore.xarray.x9.swb) + v(xcore.xarray.x10.swa) - v(xcore.xarray.x10.swb) + v(xcore.xarray.x11.swa) - v(xcore.xarray.x11.swb) + v(xcore.xarray.x12.swa) - v(xcore.xarray.x12.swb) + v(xcore.xarray.x13.swa) - v(xcore.xarray.x13.swb) + v(xcore.xarray.x14.swa) - v(xcore.xarray.x14.swb) + v(xcore.xarray.x15.swa) - v(xcore.xarray.x15.swb) + v(xcore.xarray.x16.swa) - v(xcore.xarray.x16.swb) + v(xcore.xarray.x17.swa) - v(xcore.xarray.x17.swb) + v(xcore.xarray.x18.swa) - v(xcore.xarray.x18.swb) + v(xcore.xarray.x19.swa) - v(xcore.xarray.x19.swb) + v(xcore.xarray.x20.swa) - v(xcore.xarray.x20.swb) + v(xcore.xarray.x21.swa) - v(xcore.xarray.x21.swb) + v(xcore.xarray.x22.swa) - v(xcore.xarray.x22.swb) + v(xcore.xarray.x23.swa) - v(xcore.xarray.x23.swb) + v(xcore.xarray.x24.swa) - v(xcore.xarray.x24.swb) + v(xcore.xarray.x25.swa) - v(xcore.xarray.x25.swb) + v(xcore.xarray.x26.swa) - v(xcore.xarray.x26.swb) + v(xcore.xarray.x27.swa) - v(xcore.xarray.x27.swb) + v(xcore.xarray.x28.swa) - v(xcore.xarray.x28.swb) + v(xcore.xarray.x29.swa) - v(xcore.xarray.x29.swb) + v(xcore.xarray.x30.swa) - v(xcore.xarray.x30.swb))/31
wrdata harmonic_lo.txt bridge
alterparam duty=0.505
reset
save v(xcore.xarray.x0.swa) v(xcore.xarray.x0.swb) v(xcore.xarray.x1.swa) v(xcore.xarray.x1.swb) v(xcore.xarray.x2.swa) v(xcore.xarray.x2.swb) v(xcore.xarray.x3.swa) v(xcore.xarray.x3.swb) v(xcore.xarray.x4.swa) v(xcore.xarray.x4.swb) v(xcore.xarray.x5.swa) v(xcore.xarray.x5.swb) v(xcore.xarray.x6.swa) v(xcore.xarray.x6.swb) v(xcore.xarray.x7.swa) v(xcore.xarray.x7.swb) v(xcore.xarray.x8.swa) v(xcore.xarray.x8.swb) v(xcore.xarray.x9.swa) v(xcore.xarray.x9.swb) v(xcore.xarray.x10.swa) v(xcore.xarray.x10.swb) v(xcore.xarray.x11.swa) v(xcore.xarray.x11.swb) v(xcore.xarray.x12.swa) v(xcore.xarray.x12.swb) v(xcore.xarray.x13.swa) v(xcore.xarray.x13.swb) v(xcore.xarray.x14.swa) v(xcore.xarray.x14.swb) v(xcore.xarray.x15.swa) v(xcore.xarray.x15.swb) v(xcore.xarray.x16.swa) v(xcore.xarray.x16.swb) v(xcore.xarray.x17.swa) v(xcore.xarray.x17.swb) v(xcore.xarray.x18.swa) v(xcore.xarray.x18.swb) v(xcore.xarray.x19.swa) v(xcore.xarray.x19.swb) v(xcore.xarray.x20.swa) v(xcore.xarray.x20.swb) v(xcore.xarray.x21.swa) v(xcore.xarray.x21.swb) v(xcore.xarray.x22.swa) v(xcore.xarray.x22.swb) v(xcore.xarray.x23.swa) v(xcore.xarray.x23.swb) v(xcore.xarray.x24.swa) v(xcore.xarray.x24.swb) v(xcore.xarray.x25.swa) v(xcore.xarray.x25.swb) v(xcore.xarray.x26.swa) v(xcore.xarray.x26.swb) v(xcore.xarray.x27.swa) v(xcore.xarray.x27.swb) v(xcore.xarray.x28.swa) v(xcore.xarray.x28.swb) v(xcore.xarray.x29.swa) v(xcore.xarray.x29.swb) v(xcore.xarray.x30.swa) v(xcore.xarray.x30.swb)
tran 1p 6.06n 0 10p
let bridge = (v(xcore.xarray.x0.swa) - v(xcore.xarray.x0.swb) + v(xcore.xarray.x1.swa) - v(xcore.xarray.x1.swb) + v(xcore.xarray.x2.swa) - v(xcore.xarray.x2.swb) + v(xcore.xarray.x3.swa) - v(xcore.xarray.x3.swb) + v(xcore.xarray.x4.swa) - v(xcore.xarray.x4.swb) + v(xcore.xarray.x5.swa) - v(xcore.xarray.x5.swb) + v(xcore.xarray.x6.swa) - v(xcore.xarray.x6.swb) + v(xcore.xarray.x7.swa) - v(xcore.xarray.x7.swb) + v(xcore.xarray.x8.swa) - v(xcore.xarray.x8.swb) + v(xcore.xarray.x9.swa) - v(xcore.xarray.x9.swb) + v(xcore.xarray.x10.swa) - v(xcore.xarray.x10.swb) + v(xcore.xarray.x11.swa) - v(xcore.xarray.x11.swb) + v(xcore.xarray.x12.swa) - v(xcore.xarray.x12.swb) + v(xcore.xarray.x13.swa) - v(xcore.xarray.x13.swb) + v(xcore.xarray.x14.swa) - v(xcore.xarray.x14.swb) + v(xcore.xarray.x15.swa) - v(xcore.xarray.x15.swb) + v(xcore.xarray.x16.swa) - v(xcore.xarray.x16.swb) + v(xcore.xarray.x17.swa) - v(xcore.xarray.x17.swb) + v(xcore.xarray.x18.swa) - v(xcore.xarray.x18.swb) + v(xcore.xarray.x19.swa) - v(xcore.xarray.x19.swb) + v(xcore.xarray.x20.swa) - v(xcore.xarray.x20.swb) + v(xcore.xarray.x21.swa) - v(xcore.xarray.x21.swb) + v(xcore.xarray.x22.swa) - v(xcore.xarray.x22.swb) + v(xcore.xarray.x23.swa) - v(xcore.xarray.x23.swb) + v(xcore.xarray.x24.swa) - v(xcore.xarray.x24.swb) + v(xcore.xarray.x25.swa) - v(xcore.xarray.x25.swb) + v(xcore.xarray.x26.swa) - v(xcore.xarray.x26.swb) + v(xcore.xarray.x27.swa) - v(xcore.xarray.x27.swb) + v(xcore.xarray.x28.swa) - v(xcore.xarray.x28.swb) + v(xcore.xarray.x29.swa) - v(xcore.xarray.x29.swb) + v(xcore.xarray.x30.swa) - v(xcore.xarray.x30.swb))/31
wrdata harmonic_hi.txt bridge
.endc
.end
