* Two-phase non-overlapping clock generator for the pa_cell array
.subckt pa_clkgen CLK PHA PHAB PHB PHBB VDDD VSS
* Junctions: 0.29 um of diffusion at each end and between fingers, so with W/nf per finger
* ad = int((nf+1)/2)*W/nf*0.29, as = int((nf+2)/2)*W/nf*0.29, pd = 2*int((nf+1)/2)*(W/nf+0.29),
* ps = 2*int((nf+2)/2)*(W/nf+0.29); the drain is the output wherever the fingers are even

* Split
* Both halves end on a falling edge into identical buffers, which keeps the skew flat over
* corners. The four split devices are trimmed at tt, ss and ff for a 50% clock at the pin
* with 60 ps edges (20% to 80%), the middle of the pin contract. The pass gate sets the
* trim: 0.01 um on its nfet moves the skew by about 1 ps at tt and 1.5 ps at ss.
* pulls inv_out down on the rising clock; narrow, so that the inverter switches near VDD/2
XSPLIT_INV_N inv_out CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* sets the inverter threshold, which keeps the skew within 1 ps from 40 ps to 80 ps edges at tt
XSPLIT_INV_P inv_out CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
* carries the falling clock; its width makes the pass path as slow as the inverter
XSPLIT_PASS_N pass_out VDDD CLK VSS sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 nf=1 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
* carries the top of the falling clock; its width sets ss against ff
XSPLIT_PASS_P pass_out VSS CLK VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Split buffers
* same as XPASS_BUF1 so that both halves see one load
XINV_BUF1_N inv_mid inv_out VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* same as XPASS_BUF1
XINV_BUF1_P inv_mid inv_out VDDD VDDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* drives one NAND input (about 25 fF), taper 2
XINV_BUF2_N clk_comp inv_mid VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* pfet twice the nfet for even edges
XINV_BUF2_P clk_comp inv_mid VDDD VDDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* small, so that the pass gate sees a light load
XPASS_BUF1_N pass_mid pass_out VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pfet twice the nfet for even edges
XPASS_BUF1_P pass_mid pass_out VDDD VDDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* drives one NAND input (about 25 fF), taper 2
XPASS_BUF2_N clk_true pass_mid VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* pfet twice the nfet for even edges
XPASS_BUF2_P clk_true pass_mid VDDD VDDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* Cross-coupled NAND pair
* The clock input sits at the bottom of each stack, so the other phase's edge, which
* arrives last, switches the top device.
* stack of two; its fall after the other phase rises sets the non-overlap (about 40 ps)
XNAND_A_N1 nand_a nand_b stack_a VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* same width as the top device
XNAND_A_N2 stack_a clk_true VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* ends the phase on the clock edge; drives about 65 fF
XNAND_A_P1 nand_a clk_true VDDD VDDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* as XNAND_A_P1
XNAND_A_P2 nand_a nand_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* stack of two; its fall after the other phase rises sets the non-overlap (about 40 ps)
XNAND_B_N1 nand_b nand_a stack_b VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* same width as the top device
XNAND_B_N2 stack_b clk_comp VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* ends the phase on the clock edge; drives about 65 fF
XNAND_B_P1 nand_b clk_comp VDDD VDDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* as XNAND_B_P1
XNAND_B_P2 nand_b nand_a VDDD VDDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* PHA and PHAB drivers
* sets the fall of PHA against the rise of PHAB
XOUT_A_INV_N a_split nand_a VSS VSS sky130_fd_pr__nfet_01v8 w=3.95 l=0.15 nf=1 ad=1.1455 as=1.1455 pd=8.48 ps=8.48
* sets the rise of PHA against the fall of PHAB
XOUT_A_INV_P a_split nand_a VDDD VDDD sky130_fd_pr__pfet_01v8 w=7.4 l=0.15 nf=2 ad=1.073 as=2.146 pd=7.98 ps=15.96
* PHAB fall path; the wide nfet keeps PHAB falling 1 to 9 ps after PHA rises at all corners
XOUT_A_PASS_N ab_split VDDD nand_a VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 nf=1 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
* PHAB rise path; trimmed with the inverter so that PHAB rises 4 to 7 ps before PHA falls
XOUT_A_PASS_P ab_split VSS nand_a VDDD sky130_fd_pr__pfet_01v8 w=6.1 l=0.15 nf=2 ad=0.8845 as=1.769 pd=6.68 ps=13.36
* taper 4.6 into the last stage
XDRIVE_A1_N a_mid a_split VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* ratio 1.8, set with the output split for the complement alignment
XDRIVE_A1_P a_mid a_split VDDD VDDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
* drives the drawn line (0.82 pF to 0.89 pF behind 12.2 ohm), 101 ps edge at the far cell at tt
XDRIVE_A2_N PHA a_mid VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* pfet 2.3 times the nfet for even line edges
XDRIVE_A2_P PHA a_mid VDDD VDDD sky130_fd_pr__pfet_01v8 w=92 l=0.15 nf=18 ad=13.34 as=14.8222 pd=97.22 ps=108.0222
* taper 4.6 into the last stage
XDRIVE_AB1_N ab_mid ab_split VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* ratio 1.8, set with the output split for the complement alignment
XDRIVE_AB1_P ab_mid ab_split VDDD VDDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
* drives the drawn line (0.82 pF to 0.89 pF behind 12.2 ohm), 101 ps edge at the far cell at tt
XDRIVE_AB2_N PHAB ab_mid VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* pfet 2.3 times the nfet for even line edges
XDRIVE_AB2_P PHAB ab_mid VDDD VDDD sky130_fd_pr__pfet_01v8 w=92 l=0.15 nf=18 ad=13.34 as=14.8222 pd=97.22 ps=108.0222

* PHB and PHBB drivers
* sets the fall of PHB against the rise of PHBB
XOUT_B_INV_N b_split nand_b VSS VSS sky130_fd_pr__nfet_01v8 w=3.95 l=0.15 nf=1 ad=1.1455 as=1.1455 pd=8.48 ps=8.48
* sets the rise of PHB against the fall of PHBB
XOUT_B_INV_P b_split nand_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=7.4 l=0.15 nf=2 ad=1.073 as=2.146 pd=7.98 ps=15.96
* PHBB fall path; the wide nfet keeps PHBB falling 1 to 9 ps after PHB rises at all corners
XOUT_B_PASS_N bb_split VDDD nand_b VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 nf=1 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
* PHBB rise path; trimmed with the inverter so that PHBB rises 4 to 7 ps before PHB falls
XOUT_B_PASS_P bb_split VSS nand_b VDDD sky130_fd_pr__pfet_01v8 w=6.1 l=0.15 nf=2 ad=0.8845 as=1.769 pd=6.68 ps=13.36
* taper 4.6 into the last stage
XDRIVE_B1_N b_mid b_split VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* ratio 1.8, set with the output split for the complement alignment
XDRIVE_B1_P b_mid b_split VDDD VDDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
* drives the drawn line (0.82 pF to 0.89 pF behind 12.2 ohm), 101 ps edge at the far cell at tt
XDRIVE_B2_N PHB b_mid VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* pfet 2.3 times the nfet for even line edges
XDRIVE_B2_P PHB b_mid VDDD VDDD sky130_fd_pr__pfet_01v8 w=92 l=0.15 nf=18 ad=13.34 as=14.8222 pd=97.22 ps=108.0222
* taper 4.6 into the last stage
XDRIVE_BB1_N bb_mid bb_split VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* ratio 1.8, set with the output split for the complement alignment
XDRIVE_BB1_P bb_mid bb_split VDDD VDDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
* drives the drawn line (0.82 pF to 0.89 pF behind 12.2 ohm), 101 ps edge at the far cell at tt
XDRIVE_BB2_N PHBB bb_mid VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* pfet 2.3 times the nfet for even line edges
XDRIVE_BB2_P PHBB bb_mid VDDD VDDD sky130_fd_pr__pfet_01v8 w=92 l=0.15 nf=18 ad=13.34 as=14.8222 pd=97.22 ps=108.0222
.ends
