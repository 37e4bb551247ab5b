Second harmonic over the limit under mismatch
=============================================

Seen: the harmonic bench (16 mismatch samples at tt, each at 49.5% and 50.5%
CLK duty, schematic) gave a worst second harmonic of -17.5 dBc in the first
cut, with 13 of the 16 samples above the -26 dBc of second_harmonic. Without
mismatch the clock generator's duty skew was under 0.5 ps at every corner.

First cause: the clock came through a kit sky130_fd_sc_hd__clkbuf_4 that
stood for the host's buffer, and the split in pa_clkgen was trimmed against
it. The clkgen bench with that buffer spread duty_skew_ps by a sigma of
18.2 ps over 16 samples. A bench of the buffer alone (benches/clkbuf.sp:
30 ps edges behind 50 ohm, 15 fF of load, run outside CI with the kit's
mismatch switch on for seeds 1 to 16) confirms that the spread is the
buffer's own. Its output is high 35.2 ps longer than low without mismatch,
and 10.3 ps to 55.7 ps longer over the 16 samples (sigma 12.6 ps). pa_clkgen's own
sigma of 2.3 ps does not make up the rest of the first cut's 18.2 ps, and
this bench did not copy the first cut's exact load on CLK, so the buffer
alone accounts for about two thirds of that spread.

First fix: the CLK pin now has a contract (README, CLK pin), every bench
drives the pin from a pulse source behind 50 ohm, and the split is trimmed
for that input (doc/clkgen.rst). The harmonic bench then gave, with
``signoff sim signoff/libwptdrive.toml harmonic --corner tt --samples 16 -j 2``:

=========  ====================  ====================
Run        Best sample           Worst sample
=========  ====================  ====================
49.5%      -36.9 dBc             -29.7 dBc
50.5%      -27.3 dBc             -21.5 dBc (seed 13)
=========  ====================  ====================

The row still fails in 12 of the 16 samples, now at -21.5 dBc worst.

Second cause, seen in that run: two things remain. The 50.5% run is the worse
one in every sample, by 2 dB to 14 dB, so the bridge output has a duty offset
of its own toward the 50.5% side, which the clock generator at its pins does
not show (-0.85 ps). The offset comes after pa_clkgen, in the cell drivers or
the dead-time transitions of the switch nodes. And the retrimmed split
spreads more under mismatch, by a sigma of 6.4 ps (doc/clkgen.rst), because
its narrow pass gate and inverter leave slow edges into small buffers.

Fix: none yet. The offset of the bridge must be measured with the new cell
drivers, and the split needs sharp internal edges (larger devices, with the
delay balanced by matched loads) before the row can hold.
