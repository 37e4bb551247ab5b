* pa_core: the libwptdrive macro

.subckt pa_core CLK EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 OUTP OUTN VDD VDDD VSS

XCLK CLK PHA PHAB PHB PHBB VDDD VSS pa_clkgen
XARRAY PHA PHAB PHB PHBB EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 OUTP OUTN VDD VDDD VSS pa_array
XBIAS OUTP OUTN VDD VSS pa_bias

.ends pa_core
