model block run: switch resistance of one cell against its drain-source drop
* Leg A pulls up through its PMOS and leg B down through its NMOS. The switch nodes are
* forced a drop away from their rail, and the drop is swept.
VSUP vdd 0 {vdd}
VPHA pha 0 {vdd}
VPHAB phab 0 0
VPHB phb 0 0
VPHBB phbb 0 {vdd}
VEN en 0 {vdd}
XCELL pha phab phb phbb en outp outn vdd vdd 0 pa_cell
ROUTP outp 0 1meg
ROUTN outn 0 1meg
VDROPP vdd xcell.swa 0
VDROPN xcell.swb 0 0

.control
set num_threads=1
dc VDROPP 0.005 0.2 0.005
let ron_p = (v(vdd) - v(xcell.swa))/abs(i(vdropp))
wrdata model_ron_p.txt ron_p
dc VDROPN 0.005 0.2 0.005
let ron_n = v(xcell.swb)/abs(i(vdropn))
wrdata model_ron_n.txt ron_n
.endc
.end
