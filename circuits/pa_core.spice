* pa_core: the libwptdrive macro

.subckt pa_core CLK EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 OUTP OUTN VDD VDDD VSS

XCLK CLK PHA PHAB PHB PHBB VDDD VSS pa_clkgen
XARRAY array_pha array_phab array_phb array_phbb EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 array_outp array_outn array_vdd array_vddd array_vss pa_array
XBIAS OUTP OUTN VDD VSS pa_bias

* Estimated wiring resistance of the drawn array, lumped (doc/layout.rst), since extraction
* is capacitance only. Each phase line has its corridor feed.
RPHA PHA array_pha 12.2
RPHAB PHAB array_phab 12.2
RPHB PHB array_phb 12.2
RPHBB PHBB array_phbb 12.2

* buses and straps fed at the quarter points
ROUTP OUTP array_outp 0.059
ROUTN OUTN array_outn 0.059
RVDD VDD array_vdd 0.007
RVDDD VDDD array_vddd 0.027
RVSS VSS array_vss 0.017

.ends pa_core
