* pa_cell: one switched-capacitor unit cell of the bridge
* Junction areas follow nf fingers with 0.29 um of diffusion on each side of a gate:
* ad = int((nf+1)/2)*W/nf*0.29, as = int((nf+2)/2)*W/nf*0.29, pd and ps the matching perimeters.

.subckt pa_cell PHA PHAB PHB PHBB EN OUTP OUTN VDD VDDD VSS

* leg A pull-up chain, switch gate low while PHA and EN are high
XPA_NAND_N1 pa_nand PHA pa_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ phase input at the top of the stack; small, as its gate loads the phase line
XPA_NAND_N2 pa_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 nf=1 ad=1.232 as=1.232 pd=9.08 ps=9.08 $ twice the top device, so the PMOS still turns on when EN falls during a PHA rise
XPA_NAND_P1 pa_nand PHA VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its rise starts the turn-off
XPA_NAND_P2 pa_nand EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the phase pfet; on the extracted array a rising EN still turns the PMOS on before the NMOS is off (gate_overlap, pending)
XPA_OFF_DRV_N pa_off pa_nand VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ about a ninth of the turn-off pfet; keeps the PMOS off ahead of the NMOS turn-on at ff
XPA_OFF_DRV_P pa_off pa_nand VDDD VDDD sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 nf=1 ad=1.232 as=1.232 pd=9.08 ps=9.08 $ releases the turn-off pfet before the turn-on nfet conducts
XPA_ON_DRV_N pa_on pa_nand VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with the small pfet its output rises late, after the turn-off pfet is released
XPA_ON_DRV_P pa_on pa_nand VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ slower per fF of load than XPA_OFF_DRV_P
XPA_OFF gpa pa_off VDDD VDDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ turn-off half, 15% of the switch
XPA_ON gpa pa_on VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ turn-on half; smaller, it leaves the PMOS gate a slow tail that costs coil power

* leg A pull-down chain, switch gate high while PHBB is low or the cell is disabled
XNA_NAND_N1 na_nand PHBB na_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the falling output starts the turn-off
XNA_NAND_N2 na_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ strong, to turn the NMOS off early at a rising EN, though not early enough on the extracted array
XNA_NAND_P1 na_nand PHBB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets how soon the switch turns on after a phase edge; as the pull-up NAND's, so PHBB and PHB (and PHAB and PHA) carry the same gates
XNA_NAND_P2 na_nand EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so a falling EN turns the switch on late; the NAND gives no dead time there
XNA_OFF_DRV_P na_off na_nand VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the NMOS stays on until shortly before the PMOS turns on; 3.5 um removes the enable-edge overlap but costs 2.3 dB at ss
XNA_OFF_DRV_N na_off na_nand VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the turn-off nfet before the turn-on pfet conducts
XNA_ON_DRV_P na_on na_nand VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ with the small nfet its output falls late, after the turn-off nfet is released
XNA_ON_DRV_N na_on na_nand VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ sized for the turn-on half and its line at ss, where 1 um left the NMOS half on
XNA_OFF gna na_off VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ turn-off half, a sixteenth of the switch; its slow turn-off shortens the dead time before the PMOS turns on
XNA_ON gna na_on VDDD VDDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ turn-on half, about as strong as the turn-off half, for a short gate tail

* leg B pull-up chain
XPB_NAND_N1 pb_nand PHB pb_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XPA_NAND_N1
XPB_NAND_N2 pb_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 nf=1 ad=1.232 as=1.232 pd=9.08 ps=9.08 $ as XPA_NAND_N2
XPB_NAND_P1 pb_nand PHB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XPA_NAND_P1
XPB_NAND_P2 pb_nand EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XPA_NAND_P2
XPB_OFF_DRV_N pb_off pb_nand VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as XPA_OFF_DRV_N
XPB_OFF_DRV_P pb_off pb_nand VDDD VDDD sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 nf=1 ad=1.232 as=1.232 pd=9.08 ps=9.08 $ as XPA_OFF_DRV_P
XPB_ON_DRV_N pb_on pb_nand VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XPA_ON_DRV_N
XPB_ON_DRV_P pb_on pb_nand VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XPA_ON_DRV_P
XPB_OFF gpb pb_off VDDD VDDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ as XPA_OFF
XPB_ON gpb pb_on VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ as XPA_ON

* leg B pull-down chain
XNB_NAND_N1 nb_nand PHAB nb_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNA_NAND_N1
XNB_NAND_N2 nb_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ as XNA_NAND_N2
XNB_NAND_P1 nb_nand PHAB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNA_NAND_P1
XNB_NAND_P2 nb_nand EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XNA_NAND_P2
XNB_OFF_DRV_P nb_off nb_nand VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XNA_OFF_DRV_P
XNB_OFF_DRV_N nb_off nb_nand VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XNA_OFF_DRV_N
XNB_ON_DRV_P nb_on nb_nand VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XNA_ON_DRV_P
XNB_ON_DRV_N nb_on nb_nand VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as XNA_ON_DRV_N
XNB_OFF gnb nb_off VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as XNA_OFF
XNB_ON gnb nb_on VDDD VDDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96 $ as XNA_ON

* bridge switches, Ron,n + Ron,p of 1.18 ohm across the array at tt
XMPA swa gpa VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ 2.5 times the NMOS, near the least Ron for the gate charge; 20.2 dBm at tt
XMNA swa gna VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 4 um fingers
XMPB swb gpb VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ as XMPA
XMNB swb gnb VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ as XMNA

* output slices, 31 per side, 30% over resonance with 0.7 nH of bondwire
XCA OUTP swa sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ 1.55 pF, the bridge sees +1 ohm of reactance, so the current lags at the edges
XCB OUTN swb sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ as XCA

* decoupling slices
XCD VDD VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ 10 pF, 310 pF in the array: 0.26 ohm at the 2f0 supply ripple
XCDD VDDD VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, ten times the charge of one driver edge

* begin estimated wire loads
* Extraction of the drawn array gave these per cell (doc/layout.rst), the switch nodes and
* gates from its first drawing and the driver nets from the present one. They serve the
* benches that run the schematic. LVS reads the cell without the lines between the begin
* and end marks (make layout).
CSA swa VSS 98f $ slice bottom plate and drain wiring to the supplies and gates
CSB swb VSS 98f
COA swa OUTP 73f $ drain wiring under the OUTP bus
COB swb OUTN 73f
CGPA gpa VSS 50f $ gate wiring across 32 fingers
CGPB gpb VSS 50f
CGNA gna VSS 35f $ gate wiring across 16 fingers
CGNB gnb VSS 35f
* driver wiring, the tracks of each row and the joins between rows
CWPA pa_nand VSS 22f $ NAND outputs
CWPB pb_nand VSS 22f
CWNA na_nand VSS 19f
CWNB nb_nand VSS 19f
CWPAOFF pa_off VSS 18f $ pre-driver outputs
CWPBOFF pb_off VSS 18f
CWNAOFF na_off VSS 14f
CWNBOFF nb_off VSS 14f
CWPAON pa_on VSS 12f
CWPBON pb_on VSS 12f
CWNAON na_on VSS 12f
CWNBON nb_on VSS 12f
CWPAST pa_stack VSS 6f $ NAND stack nodes
CWPBST pb_stack VSS 6f
CWNAST na_stack VSS 6f
CWNBST nb_stack VSS 6f
* end estimated wire loads

.ends pa_cell
