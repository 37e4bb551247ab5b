* pa_array: 31 unit cells; the drawn array carries the phase-line and supply wiring

.subckt pa_array PHA PHAB PHB PHBB EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 OUTP OUTN VDD VDDD VSS

X0 PHA PHAB PHB PHBB EN0 OUTP OUTN VDD VDDD VSS pa_cell
X1 PHA PHAB PHB PHBB EN1 OUTP OUTN VDD VDDD VSS pa_cell
X2 PHA PHAB PHB PHBB EN2 OUTP OUTN VDD VDDD VSS pa_cell
X3 PHA PHAB PHB PHBB EN3 OUTP OUTN VDD VDDD VSS pa_cell
X4 PHA PHAB PHB PHBB EN4 OUTP OUTN VDD VDDD VSS pa_cell
X5 PHA PHAB PHB PHBB EN5 OUTP OUTN VDD VDDD VSS pa_cell
X6 PHA PHAB PHB PHBB EN6 OUTP OUTN VDD VDDD VSS pa_cell
X7 PHA PHAB PHB PHBB EN7 OUTP OUTN VDD VDDD VSS pa_cell
X8 PHA PHAB PHB PHBB EN8 OUTP OUTN VDD VDDD VSS pa_cell
X9 PHA PHAB PHB PHBB EN9 OUTP OUTN VDD VDDD VSS pa_cell
X10 PHA PHAB PHB PHBB EN10 OUTP OUTN VDD VDDD VSS pa_cell
X11 PHA PHAB PHB PHBB EN11 OUTP OUTN VDD VDDD VSS pa_cell
X12 PHA PHAB PHB PHBB EN12 OUTP OUTN VDD VDDD VSS pa_cell
X13 PHA PHAB PHB PHBB EN13 OUTP OUTN VDD VDDD VSS pa_cell
X14 PHA PHAB PHB PHBB EN14 OUTP OUTN VDD VDDD VSS pa_cell
X15 PHA PHAB PHB PHBB EN15 OUTP OUTN VDD VDDD VSS pa_cell
X16 PHA PHAB PHB PHBB EN16 OUTP OUTN VDD VDDD VSS pa_cell
X17 PHA PHAB PHB PHBB EN17 OUTP OUTN VDD VDDD VSS pa_cell
X18 PHA PHAB PHB PHBB EN18 OUTP OUTN VDD VDDD VSS pa_cell
X19 PHA PHAB PHB PHBB EN19 OUTP OUTN VDD VDDD VSS pa_cell
X20 PHA PHAB PHB PHBB EN20 OUTP OUTN VDD VDDD VSS pa_cell
X21 PHA PHAB PHB PHBB EN21 OUTP OUTN VDD VDDD VSS pa_cell
X22 PHA PHAB PHB PHBB EN22 OUTP OUTN VDD VDDD VSS pa_cell
X23 PHA PHAB PHB PHBB EN23 OUTP OUTN VDD VDDD VSS pa_cell
X24 PHA PHAB PHB PHBB EN24 OUTP OUTN VDD VDDD VSS pa_cell
X25 PHA PHAB PHB PHBB EN25 OUTP OUTN VDD VDDD VSS pa_cell
X26 PHA PHAB PHB PHBB EN26 OUTP OUTN VDD VDDD VSS pa_cell
X27 PHA PHAB PHB PHBB EN27 OUTP OUTN VDD VDDD VSS pa_cell
X28 PHA PHAB PHB PHBB EN28 OUTP OUTN VDD VDDD VSS pa_cell
X29 PHA PHAB PHB PHBB EN29 OUTP OUTN VDD VDDD VSS pa_cell
X30 PHA PHAB PHB PHBB EN30 OUTP OUTN VDD VDDD VSS pa_cell

* begin estimated wire loads
* The extracted capacitance of each whole phase line (doc/layout.rst). LVS reads the array
* without the lines between the begin and end marks (make layout).
CPHA PHA VSS 740f
CPHAB PHAB VSS 740f
CPHB PHB VSS 680f
CPHBB PHBB VSS 680f
* end estimated wire loads

.ends pa_array
