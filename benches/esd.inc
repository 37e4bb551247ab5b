* Bench ESD diodes: the kit's pw2nd_05v5 and pd2nw_05v5 cards without the series resistance
* The kit scales its series resistance to a few picohm on an internal node, where ngspice
* loses charge, so a pad driven short of conduction climbs by up to 20 mV a period with no
* branch carrying that current. These cards keep every other parameter and the corner
* factors of the kit, so their I-V and C-V match the kit's (benches/pad.sp prints both).
.model esd_bottom d level=3 tlevc=1 area=1e12 cj={sw_nsd_pw_cj*1e-12} mj=0.44 pb=0.729
+ cjsw={3.6001e-17*sw_func_nsd_pw_cj} mjsw=0.0009 php=0.2 cta=0.000792 ctp=1e-5 tpb=0.0012287 tphp=0
+ js=2.75e-15 jsw=6e-16 n=1.2928 ik=1.3e3 ikr=0 bv={11.7/sw_func_nsd_pw_cj} ibv=0.00106
+ eg=1.05 xti=2 tref=30 gap1=0.000473 gap2=1110
.model esd_top d level=3 tlevc=1 area=1e12 cj={sw_psd_nw_cj*1e-12} mj=0.34629 pb=0.6587
+ cjsw={9.88e-17*sw_func_psd_nw_cj} mjsw=0.29781 php=0.7418 cta=0.0012407 ctp=0.00037357
+ tpb=0.0020386 tphp=0.001246 js=2.1483e-17 jsw=8.04e-16 n=1.3632 ik=4.76e4 ikr=0
+ bv={12.69/sw_func_psd_nw_cj} ibv=0.00106 eg=1.05 xti=5.2 tref=30 gap1=0.000473 gap2=1110
