Supply excursion and ringing of the decoupling
==============================================

Seen: in the first cut the die rails moved by up to 266 mV at tt and 403 mV at
ss (supply_excursion_mv of the power bench, schematic). With MOS capacitors
added under the slices and no series resistance, a tt power run moved them by
only 83 mV, but its supply power was 23 mW below the sum of the sub-block
powers measured in the same run.

Cause: 310 pF of VDD and 155 pF of VDDD slices against 150 pH of supply loop
resonate at 740 MHz and 1.04 GHz, next to the carrier, and each edge draws
about 19 pC of gate charge from VDDD. The added capacitance moved the
resonance to 400 MHz to 500 MHz, but with almost no damping the ring lasted
through the whole 16-period run and carried energy in and out of the rails
within the one period over which the bench averages the supply power.

Not fixed. Behind 4.8 ohm of res_generic_po each (a Q of 2 to 3) the MOS
capacitors brought the tt excursion to 76 mV and the sub-block powers added up
within 1 mW, but the same cell ran past the 30-minute limit of a run at ss and
stopped with "timestep too small" at 8.8 ns at ff, and every run took three to
four times as long. The cell keeps its MIM slices only. The measured variants
are in doc/sizing.rst.
