* pa_cell: one switched-capacitor unit cell of the bridge
* Junction areas follow nf fingers with 0.29 um of diffusion on each side of a gate:
* ad = int((nf+1)/2)*W/nf*0.29, as = int((nf+2)/2)*W/nf*0.29, pd and ps the matching perimeters.

.subckt pa_cell PHA PHAB PHB PHBB EN OUTP OUTN VDD VDDD VSS

* leg A pull-up chain, gate low while PHA and EN are high
XPA_NN1 pan PHA pax VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 fF on the phase line, fanout 3 to the middle stage
XPA_NN2 pax EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static enable at the bottom of the stack
XPA_NP1 pan PHA VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND pull-ups as wide as the stack, so the gate rises fast
XPA_NP2 pan EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND of 4 um devices
XPA_IN1 pai pan VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ symmetric middle stage
XPA_IP1 pai pan VDDD VDDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ 1.5 times the nfet for a balanced middle stage
XPA_IP2 gpa pai VDDD VDDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3 $ fanout 5 into 0.25 pF of gate, turn-off in about 30 ps
XPA_IN2 gpa pai VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ a third of the pull-up for a slower turn-on

* leg A pull-down chain, gate high while PHB is high or the cell is disabled
XNA_NN1 nan PHBB nax VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same gate as the pull-up NAND
XNA_NN2 nax EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND of 4 um devices
XNA_NP1 nan PHBB VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND of 4 um devices
XNA_NP2 nan EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND of 4 um devices
XNA_IP1 nai nan VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ middle stage, fanout 3 from the NAND
XNA_IN1 nai nan VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ symmetric middle stage
XNA_IN2 gna nai VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ fanout 6 into 0.11 pF of gate
XNA_IP2 gna nai VDDD VDDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ weaker than the pull-down for a slower turn-on

* leg B pull-up chain
XPB_NN1 pbn PHB pbx VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XPA_NN1
XPB_NN2 pbx EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XPA_NN2
XPB_NP1 pbn PHB VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XPA_NP1
XPB_NP2 pbn EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XPA_NP2
XPB_IN1 pbi pbn VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ as XPA_IN1
XPB_IP1 pbi pbn VDDD VDDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ as XPA_IP1
XPB_IP2 gpb pbi VDDD VDDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3 $ as XPA_IP2
XPB_IN2 gpb pbi VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ as XPA_IN2

* leg B pull-down chain
XNB_NN1 nbn PHAB nbx VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNA_NN1
XNB_NN2 nbx EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNA_NN2
XNB_NP1 nbn PHAB VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNA_NP1
XNB_NP2 nbn EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNA_NP2
XNB_IP1 nbi nbn VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ as XNA_IP1
XNB_IN1 nbi nbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNA_IN1
XNB_IN2 gnb nbi VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ as XNA_IN2
XNB_IP2 gnb nbi VDDD VDDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ as XNA_IP2

* bridge switches, 1/31 of the array's Ron,n + Ron,p of 1.07 ohm at tt
XMPA swa gpa VDD VDD sky130_fd_pr__pfet_01v8 w=190 l=0.15 nf=38 ad=27.5 as=29 pd=201 ps=212 $ 2.5 times the NMOS, near sqrt(rho_p/rho_n) at equal gate charge; 25% over the first estimate for 20 dBm
XMNA swa gna VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ 5 um fingers
XMPB swb gpb VDD VDD sky130_fd_pr__pfet_01v8 w=190 l=0.15 nf=38 ad=27.5 as=29 pd=201 ps=212 $ as XMPA
XMNB swb gnb VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ as XMNA

* output slices, 31 per side, 30% over resonance with 0.7 nH of bondwire
XCA OUTP swa sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ 1.55 pF, the bridge sees +1 ohm of reactance, so the current lags at the edges
XCB OUTN swb sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ as XCA

* decoupling slices
XCD VDD VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ 10 pF, 310 pF in the array: 0.26 ohm at the 2f0 supply ripple
XCDD VDDD VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, ten times the charge of one driver edge

.ends pa_cell
