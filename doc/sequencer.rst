Wake-up sequencer
=================

pa_sequencer (rtl/pa_sequencer.sv) brings the amplifier out of power-down in the vdd_logic domain, clocked at 32 MHz. Enable and bias_ready each pass a two-flop synchronizer. When the synchronized enable is high in the off state, the sequencer raises en_bias and waits for bias_ready, which it accepts only after it has seen it low in that state. It then raises en_driver and, two cycles later, en_power. If bias_ready has not come by the 128th clock edge after en_bias rose (4.0 us), every enable drops and timeout is held until enable falls. A falling enable turns the stages off in reverse order, one cycle apart. Once the driver is on, bias_ready is no longer read, so a later fall of bias_ready is ignored.

======================  =========  =================================================================
Port                    Direction  Function
======================  =========  =================================================================
clk                     input      32 MHz clock (31.25 ns period)
rst_n                   input      asynchronous reset, active low
enable                  input      wake request, synchronized by two flops
bias_ready              input      comparator decision from pa_bias_ready, synchronized by two flops
en_bias                 output     enables pa_bias
en_driver               output     enables the driver bias
en_power                output     enables the power-stage bias
timeout                 output     bias_ready did not come in 128 cycles, held until enable falls
======================  =========  =================================================================

Note that the bias state sees bias_ready through its synchronizer, so a low sampled at the clock edge that raised en_bias, or at the edge before, already counts as seen. A quick re-enable relies on this. The comparator holds bias_ready low while en_bias is low, so the sample taken at the edge that raises en_bias again can be that low, even when vbias_power is still charged and bias_ready returns high at once. At the 128th edge the timeout takes priority over a bias_ready arriving on that same edge.

Testbench
---------

tb/pa_sequencer_tb.sv drives the RTL and a cycle model of its own side by side. The model keeps a phase (idle, bias wait, driver wait, on, the two shutdown steps, timed out), derives the four outputs from it, and models both synchronizers as two-stage shift registers that are sampled at each rising edge. Inputs are driven at least 1.5 ns away from a rising edge, usually on the falling edge, so there is no race between the RTL and the model. Every output is compared 1 ns after every rising edge and 0.5 ns after every assertion of reset, and each comparison counts as a check. A mismatch prints one line with the time, the case and every input and output of both.

An enable pulse shorter than a cycle is seen when it is high at a rising edge and missed otherwise. The model samples the same input at the same edge, so it says which applies to each pulse. Each case also lists the events that it must reach in the model (for example a drop of enable in the first and in the second driver cycle). An event that is never reached counts as a failure, so that a case cannot pass without exercising what it names.

=======================  ===============================================================================  =======
Case                     Stimulus                                                                          Checks
=======================  ===============================================================================  =======
normal_wake              wake with bias_ready after 12 cycles, shutdown, and a second wake                328
ready_high_at_start      bias_ready high before enable, accepted only after a low (one of them shorter     460
                         than a cycle)
ready_never              bias_ready low throughout, then high throughout, each giving a timeout that is   2648
                         held until enable falls
timeout_boundary         bias_ready reaching the bias state from 4 edges before to 2 edges after the      4120
                         128th
drop_each_state          enable falling in the bias state, in either driver cycle, when on and after a    4708
                         timeout, and rising again during shutdown
short_pulse              enable pulses shorter than a cycle, across a rising edge and between two edges   668
ready_falls_while_on     bias_ready falling during the driver cycles and when on                          404
reset_mid_wake           reset asserted between edges in the bias, driver, on and timeout states          2840
random_stream            40000 cycles from seed 20511, in segments of 250 cycles with their own rates of  160156
                         enable and bias_ready changes, glitches shorter than a cycle and resets
=======================  ===============================================================================  =======

Reset test
----------

tb/pa_sequencer_reset_tb.sv holds rst_n low for 40 cycles while enable and bias_ready change between 0, 1, x and z, on clock edges and between them. From the first rising edge with reset asserted, it counts every output that is x or z at each rising edge, and 0.1 ns after each input change while reset is low. Reset is then released with both inputs low, and the count goes on through a normal wake and shutdown. The test stops with an error if that wake never raises en_power or leaves en_bias high at the end, because the outputs would then be known but untested.

Bench and results
-----------------

The bench is a command bench of signoff/pa.toml with no corners. benches/sequencer.py compiles both testbenches with the RTL (``iverilog -g2012``) into the run's folder, runs them with vvp, and prints the figures. It exits non-zero when a compile or a simulation fails, when a figure is missing or is not a count, and when either count of checks is zero. The rows sequencer_bench and sequencer_reset judge failures and unknown_outputs at tt alone. The figures below came from ``make sequencer``, which runs ``signoff sim signoff/pa.toml sequencer``, with Icarus Verilog 13.0.

===============  ======  ===============  ==========
Figure           Value   Row              Limit
===============  ======  ===============  ==========
failures         0       sequencer_bench  at most 0
checks           176332
unknown_outputs  0       sequencer_reset  at most 0
reset_checks     692
===============  ======  ===============  ==========

The planted fault tests/faults/sequencer_skips_ready.patch writes the bias state's ready condition with || in place of &&, so the sequencer reaches the driver state by the second edge of the bias state whatever bias_ready does. The sign-off fault check applies it to a copy of the project and runs the sequencer_bench row, which then reads failures = 25048.
