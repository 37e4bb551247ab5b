Switch-node junctions 32 times too large in Magic's merged extraction
======================================================================

Seen: the first power run on the extracted array, with the netlist that
Magic writes under ``ext2spice merge aggressive``, gave 315 mW in the bridge
and 19.0% efficiency at tt, against 139 mW in the bridge on the schematic.
The per-period mean of the VDD current moved between 75 mA and 299 mA, and
the switch nodes fell 70 ps after the incoming nfet crossed its threshold,
against 36 ps on the schematic.

Cause: Magic lumps a net's whole diffusion area and perimeter on one device
terminal. With the merge on, that device is a merged one, and its M= then
multiplies the lump again. For cells 1 to 30 the pfet of each leg carried
ad = 27.85 µm² and pd = 181 µm with M=32, so each switch node had 32 times
its drawn junction (cell 0 happened to get per-finger values). The extra
junction capacitance was charged and discharged through the switches at
every edge.

Fix: layout/extract.tcl writes every finger (``ext2spice merge none``), and
wptdrive.fingers merges them, giving each terminal of a merged device the
mean area and perimeter of its fingers on that net, so that m times it is
the drawn total. The same tt power run then gave 130.9 mW in the bridge
(``signoff sim signoff/libwptdrive.toml power --corner tt`` on commit
f8a4e23, extracted).
