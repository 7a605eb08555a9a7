Sequencer flow
==============

The sequencer (rtl/pa_sequencer.sv) is placed and routed as a small sky130hd block with the stock OpenROAD-flow-scripts flow, so that its timing and routing rows are judged on a real layout. The flow's settings are in flow/config.mk and its constraints in flow/constraint.sdc. Yosys reads the SystemVerilog through its built-in slang frontend (``SYNTH_HDL_FRONTEND = slang``).

``make flow`` runs flow/run.py into build/flow, and the bench sequencer_flow of signoff/pa.toml runs the same script in its own run folder. The script empties its folder, runs the flow to the end with two cores, and then times the routed block again with OpenSTA, once for each view, with only that view loaded and flow/constraint.sdc read directly (flow/sta.tcl). It prints the worst slack of the two views and of the flow's own final report, which times both views in one session, and exits non-zero when the flow fails or a report or figure is missing.

Constraints
-----------

======================  ============================  =================================================
Setting                 Value                         Why
======================  ============================  =================================================
Clock on clk            31.25 ns (32 MHz)             the sequencer's clock in the vdd_logic domain
Clock uncertainty       0.25 ns, setup and hold       jitter and margin of a clock from outside
Input and output delay  7.81 ns, min and max          a quarter of the period for logic beyond the edge
Input drive             sky130_fd_sc_hd__buf_2        a small gate outside each input
Output load             20 fF                         a short wire and a gate outside each output
Derate                  0.95 early, 1.05 late         5% on every cell and wire delay
Slow view               ss, -40 C, 1.60 V             nearest to the 1.62 V low end of vdd_logic
Fast view               ff, -40 C, 1.95 V             nearest to the 1.98 V high end of vdd_logic
Repair margins          0.1 ns setup and hold         headroom for the step to extracted wires
Floorplan               25% utilisation, 4 um margin  routes clean with room to spare
Detailed routing seed   1                             reruns give the same layout
======================  ============================  =================================================

The same port delay serves as min and max because enable and bias_ready enter two-stage synchronizers, so no tighter budget is known for them. At 1.60 V the kit's slow cells are slower cold than at 100 C (dfxtp_1 clock to Q 0.61 ns against 0.57 ns), so the slow view is the -40 C one. The kit has no 1.62 V or 1.98 V view, so setup is judged slightly pessimistically and hold slightly optimistically.

Note that rst_n is an asynchronous reset with no synchronizer in the block. Its recovery and removal checks are timed against the same 7.81 ns input delay, which holds only if rst_n is released from a register on clk outside the block.

Results
-------

The figures come from ``signoff sim signoff/pa.toml sequencer_flow --out build/signoff/flow1``, which took 117 s of wall time (80 s of it in the flow's own steps, on two cores). ``make flow`` gave the same figures.

================  =========  =========  ===================  ==========
Figure            Slow view  Fast view  Both in one session  Limit
================  =========  =========  ===================  ==========
Setup slack (ns)  21.221     22.539     21.221               at least 0
Hold slack (ns)   0.939      0.109      0.101                at least 0
================  =========  =========  ===================  ==========

The worst setup path runs from the en_bias register to its output port at the slow view. The worst hold path is the ready_seen_low register's own feedback through two gates at the fast view, where the 0.25 ns uncertainty takes most of the margin. Detailed routing ended with 0 DRC violations and check_antennas found 0 violating nets, so route_violations is 0. All three rows (sequencer_setup_slack, sequencer_hold_slack, sequencer_route_violations) are met.

The block has 169 standard cells of 1407.6 um2 in a core of 4115.2 um2 (a die of 74.25 um square, 34% utilisation), not counting 405 fill cells. Yosys recodes the seven states one-hot, so the block has 23 flip-flops. Synthesis alone gave 98 cells of 1097.3 um2.

=============================  =====  ==========
Cell class                     Count  Area (um2)
=============================  =====  ==========
Flip-flops                     23     576.8
Logic gates                    64     461.7
Inverters                      7      26.3
Port, hold and repair buffers  21     200.2
Clock buffers and inverter     4      80.1
Tap cells                      50     62.6
Total                          169    1407.6
=============================  =====  ==========
