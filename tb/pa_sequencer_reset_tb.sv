// Reset test of pa_sequencer: no output may be unknown under reset or after it

`timescale 1ns / 1ps

module pa_sequencer_reset_tb;

  localparam real Period = 31.25;
  localparam int ResetCycles = 40;
  localparam int WakeCycles = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'bx;
  logic bias_ready = 1'bz;
  logic en_bias, en_driver, en_power, timeout;

  pa_sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .bias_ready(bias_ready),
      .en_bias(en_bias),
      .en_driver(en_driver),
      .en_power(en_power),
      .timeout(timeout)
  );

  always #(Period / 2) clk = ~clk;

  // counting
  bit counting = 1'b0;
  int unknown_outputs = 0;
  int reset_checks = 0;

  function automatic string output_name(input int bit_index);
    case (bit_index)
      3: return "en_bias";
      2: return "en_driver";
      1: return "en_power";
      default: return "timeout";
    endcase
  endfunction

  task automatic count_unknowns(input string moment);
    logic [3:0] outputs;

    outputs = {en_bias, en_driver, en_power, timeout};
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      reset_checks++;
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown output at %t (%s): %s is %b; rst_n %b enable %b bias_ready %b",
                 $realtime, moment, output_name(bit_index), outputs[bit_index], rst_n, enable, bias_ready);
      end
    end
  endtask

  // Outputs are read 0.1 ns after each event, once the flops have updated.
  always @(posedge clk)
    if (counting) #0.1 count_unknowns("edge");

  always @(enable or bias_ready)
    if (counting && rst_n !== 1'b1) #0.1 count_unknowns("input change");

  // inputs under reset
  integer seed = 4093;

  function automatic logic level(input int choice);
    case (choice)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  initial begin
    int first, second;
    bit powered;

    $timeformat(-9, 3, " ns", 0);

    // The first edge with rst_n low resets the flops, so counting starts there.
    @(posedge clk);
    counting = 1'b1;

    // inputs at 0, 1, x and z, changing on and between edges
    for (int cycle = 0; cycle < ResetCycles; cycle++) begin
      first = $unsigned($random(seed)) % 31;
      second = first + $unsigned($random(seed)) % (32 - first);
      #(first);
      enable = level($unsigned($random(seed)) % 4);
      #(second - first);
      bias_ready = level($unsigned($random(seed)) % 4);
      @(posedge clk);
      if (cycle % 5 == 0) begin
        enable = level($unsigned($random(seed)) % 4);
        bias_ready = level($unsigned($random(seed)) % 4);
      end
    end

    // release with known inputs, then a normal wake
    @(negedge clk);
    enable = 1'b0;
    bias_ready = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    enable = 1'b1;
    repeat (10) @(negedge clk);
    bias_ready = 1'b1;
    powered = 1'b0;
    repeat (WakeCycles) begin
      @(negedge clk);
      powered |= en_power === 1'b1;
    end
    enable = 1'b0;
    repeat (8) @(negedge clk);

    // A wake that never completed would leave the outputs known but untested.
    if (!powered || en_bias !== 1'b0) $fatal(1, "the wake after reset did not reach en_power and back");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_checks = %0d", reset_checks);
    $finish;
  end

endmodule
