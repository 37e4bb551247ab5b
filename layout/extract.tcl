# Extraction of the drawn pa_array for the benches (make extract), finger by finger, with
# wiring capacitance. wptdrive.fingers then merges the parallel fingers. The cells are named
# x0 to x30 and their switch nodes and switch gates are labelled, so the benches probe
# x0.swa and the like as in the schematic. The hierarchy is kept through extraction,
# because a copy flattened in Magic lost its VDD vias.

set gds build/layout/pa_array.gds
set outdir build/extracted
if {[info exists env(EXTRACT_DIR)]} { set outdir $env(EXTRACT_DIR) }
file mkdir $outdir

crashbackups stop
drc off
gds read $gds
units microns

# unit-cell labels, kept out of the GDS that DRC and LVS read
load pa_cell_unit
proc probe_label {name layer x y} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name FreeSans 0.1 0 0 0 c $layer
}
source build/layout/pa_cell_unit_probes.tcl

# cells named as in the schematic, from their place in the row (60 um pitch, a 33 um
# corridor after cell 15)
load pa_array
select top cell
set uses [instance list children]
foreach use $uses {
    select cell $use
    set x [lindex [box values] 0]
    set k [expr {int(round($x / 60.0))}]
    if {$k > 15} { set k [expr {int(round(($x - 33.0) / 60.0))}] }
    identify x$k
}
if {[llength $uses] != 31} { error "found [llength $uses] cells, expected 31" }
select clear

# ports from the drawn port labels, in the schematic's order
port makeall
readspice circuits/pa_array.spice

cd $outdir
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice merge none
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o pa_array_magic.spice
quit -noprompt
