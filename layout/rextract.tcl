# pa_array: resistance extraction of the drawn array into build/rext (make rextract)

set gds [file normalize build/layout/pa_array.gds]
if {[info exists env(REXT_GDS)]} { set gds [file normalize $env(REXT_GDS)] }
set outdir build/rext
if {[info exists env(REXT_DIR)]} { set outdir $env(REXT_DIR) }
file mkdir $outdir
cd $outdir

# Read the cells flat. Flattening them after the read loses the link from metal4 to metal5
# on VDD, which then falls apart into separate nets.
gds flatglob pa_cell_unit
gds flatglob sky130_fd_pr__*
gds read $gds
load pa_array
select top cell

# extresist starts a net only from a driving device or a port, and the buses, phase lines
# and enables reach only gates and MIM plates
port makeall

extract do local
extract no capacitance
extract no coupling
extract all
ext2sim labels on
ext2sim

# every net, no pruning of small resistors
extresist simplify off
extresist all

ext2spice lvs
ext2spice extresist on
ext2spice cthresh infinite
ext2spice -o pa_array_rext.spice
quit -noprompt
