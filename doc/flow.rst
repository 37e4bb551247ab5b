Control logic through the stock flow
====================================

pa_ctrl (rtl/pa_ctrl.sv) is taken to a routed block by the stock
OpenROAD-flow-scripts of the machine ($FLOW_HOME) on the sky130hd platform.
The flow folder holds all that the project adds: flow/run.sh, the design
configuration flow/config.mk, the constraints flow/pa_ctrl.sdc and a small
report step, flow/corner_slack.tcl. Nothing of the flow itself is kept in
the repository. Synthesis reads the SystemVerilog through slang, the front
end built into Yosys (SYNTH_HDL_FRONTEND = slang).

``make flow`` runs the flow into build/flow and prints its figures. The
``flow`` bench of signoff/libwptdrive.toml runs the same script in signoff's
run folder, once, as the flow times its own Liberty corners::

    signoff sim signoff/libwptdrive.toml flow --out /tmp/flowsim

Settings
--------

==========================  ===============================================
Setting                     Value
==========================  ===============================================
clk                         31.25 ns (32 MHz, the highest clk of pa_ctrl)
Derate                      0.95 early, 1.05 late, on cells and nets
Corners                     slow: ss_100C_1v60, fast: ff_n40C_1v95, from
                            the kit's sky130_fd_sc_hd Liberty
Synthesis library           the platform's tt_025C_1v80
HOLD_SLACK_MARGIN           0.1 ns
code, rst_n                 input delay 10.42 ns max, 1.0 ns min, driven by
                            a sky130_fd_sc_hd__buf_2
settled                     output delay 10.42 ns max, 0 ns min, 10 fF
en[30:0]                    output delay 10.42 ns max, 0 ns min, 0.25 pF,
                            transition at most 0.6 ns
Port buffers                sky130_fd_sc_hd__buf_12 on every port
Floorplan                   square, 40 % core utilisation, placement
                            density 0.6
Threads                     2 (FLOW_CORES)
==========================  ===============================================

The input and output delays model the host register interface. code and
rst_n come from host registers on clk, and settled goes back to one, so a
third of the period is given to the host on each side and code to settled,
which is combinational, keeps the middle third. The EN outputs feed the
array, whose cells take them at their own 990 MHz phase edges, so no clk
edge captures them there. Their output delay only bounds clk to EN, so that
a step has reached every line within two thirds of a clk period. The delays
count from the ideal clk edge.

The transition limit on EN stands for the buf_8 that the array benches drive
each enable line with (README, section EN pins). A buf_8 gives 0.58 ns from
20 % to 80 % into 0.25 pF at the slow corner. The sizer left the port buffers
at buf_4 (1.07 ns on EN at the slow corner), even with the platform's
footprint matching turned off, so the port buffers are buf_12 from the
start (BUFFER_PORTS_ARGS).

The test tests/test_clock_agreement.py checks that the SDC period, the clock
of the logic testbench and the README give the same 32 MHz, and that the RTL
default, the testbench and the README give the same 32 cycles a step.

Results
-------

The figures come from ``signoff sim signoff/libwptdrive.toml flow --out
/tmp/flowsim`` on commit 1baaa0e. They are the flow's own, on the routed
layout with parasitics extracted by OpenRCX at the final step.

=====================================  ==========  ==========
Figure                                 slow        fast
=====================================  ==========  ==========
Worst slack, setup and hold            0.181 ns    0.259 ns
Worst setup slack                      8.40 ns     9.78 ns
Worst hold slack                       0.181 ns    0.259 ns
=====================================  ==========  ==========

==============================================  ==========================
Figure                                          Value
==============================================  ==========================
Detailed-routing DRC violations                 0
Nets over the antenna rule                      0
Routing violations (the bench's figure)         0
Transition limit on EN, worst                   0.44 ns (en[25], slow)
Die                                             74.62 µm x 74.62 µm
                                                (5568 µm²)
Core                                            5107 µm²
Cell area, without fill                         3020 µm² (59 % of the core)
Cells                                           215, plus 70 tap cells and
                                                398 fill cells
Registers                                       45
CPU time of one bench run                       1.7 minutes (91.0 s user,
                                                9.4 s system)
==============================================  ==========================

The bench counts the detailed router's DRC violations after its last
iteration and the nets that the final antenna check of the route step finds.
Setup slack here covers every max-delay check, recovery included, and hold
slack every min-delay check, removal included. The flow's own final report
gives only the worst over both corners, so flow/corner_slack.tcl writes the
worst of each path group at each corner from the same session.

The worst setup path at both corners is code to settled, whose logic takes
about 2 ns of the 10.4 ns left to it. The worst slack at
the slow corner is the removal check of rst_n at the en[8] register, and at
the fast corner the hold check of count[0] on its own feedback. The cells are
the 45 registers, 121 gates and inverters, 38 port buffers, 3 other buffers
and 8 cells of the clock tree. The CPU time was measured with /usr/bin/time
around the signoff command above, with the machine shared.

What was not run: signoff's own timing, DRC and LVS of this block (the
library is of kind models, whose rows take the flow's figures), and any
simulation of the routed netlist.
