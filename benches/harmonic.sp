harmonic: second harmonic of the mean differential switch-node voltage at full code
.include benches/harness.inc
.param code=31

* The CLK pin duty may be 50% +- 0.5%, so every sample runs at both limits and the post script
* keeps the worse second harmonic.
.control
set num_threads=1
let duty = 0.495
foreach side lo hi
  alterparam duty=$&duty
  reset
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    save v(xcore.xarray.x{$cell}.swa) v(xcore.xarray.x{$cell}.swb)
  end
  tran 1p 6.06n 0 10p

  * mean of the 31 cells' differential switch-node voltages
  let bridge = v(xcore.xarray.x0.swa) - v(xcore.xarray.x0.swb)
  foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    let bridge = bridge + v(xcore.xarray.x{$cell}.swa) - v(xcore.xarray.x{$cell}.swb)
  end
  let bridge = bridge/31
  wrdata harmonic_{$side}.txt bridge
  let duty = duty + 0.01
end
.endc
.end
