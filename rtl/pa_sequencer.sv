// Wake-up sequencer of the amplifier, clocked at 32 MHz in the vdd_logic domain.
// A rising enable turns on the bias, waits for bias_ready, then turns on the driver and,
// two cycles later, the power stage. bias_ready only counts once it has been seen low
// after the bias was enabled, and if it has not come 128 cycles after en_bias every
// enable drops and timeout holds until enable falls. A falling enable turns the stages
// off in reverse order, one cycle apart.

`timescale 1ns / 1ps

module pa_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic bias_ready,
    output logic en_bias,
    output logic en_driver,
    output logic en_power,
    output logic timeout
);

  localparam int TimeoutCycles = 128;

  typedef enum logic [2:0] {
    Off,
    Bias,
    Driver,
    On,
    StopDriver,
    StopBias,
    Fault
  } state_t;

  state_t state;
  logic [1:0] enable_sync;
  logic [1:0] ready_sync;
  logic ready_seen_low;
  logic [6:0] count;

  wire enable_now = enable_sync[1];
  wire ready_now = ready_sync[1];

  // input synchronizers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_sync <= 2'b00;
      ready_sync  <= 2'b00;
    end else begin
      enable_sync <= {enable_sync[0], enable};
      ready_sync  <= {ready_sync[0], bias_ready};
    end
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= Off;
      ready_seen_low <= 1'b0;
      count          <= '0;
      en_bias        <= 1'b0;
      en_driver      <= 1'b0;
      en_power       <= 1'b0;
      timeout        <= 1'b0;
    end else begin
      case (state)
        Off: begin
          if (enable_now) begin
            state          <= Bias;
            en_bias        <= 1'b1;
            ready_seen_low <= 1'b0;
            count          <= '0;
          end
        end

        Bias: begin
          if (!enable_now) begin
            state   <= Off;
            en_bias <= 1'b0;
          end else if (count == 7'(TimeoutCycles - 1)) begin
            state   <= Fault;
            en_bias <= 1'b0;
            timeout <= 1'b1;
          end else if (ready_seen_low && ready_now) begin
            state     <= Driver;
            en_driver <= 1'b1;
            count     <= '0;
          end else begin
            count <= count + 7'd1;
            if (!ready_now) ready_seen_low <= 1'b1;
          end
        end

        // en_power follows en_driver by two cycles
        Driver: begin
          if (!enable_now) begin
            state     <= StopBias;
            en_driver <= 1'b0;
          end else if (count[0]) begin
            state    <= On;
            en_power <= 1'b1;
          end else begin
            count <= count + 7'd1;
          end
        end

        On: begin
          if (!enable_now) begin
            state    <= StopDriver;
            en_power <= 1'b0;
          end
        end

        StopDriver: begin
          state     <= StopBias;
          en_driver <= 1'b0;
        end

        StopBias: begin
          state   <= Off;
          en_bias <= 1'b0;
        end

        Fault: begin
          if (!enable_now) begin
            state   <= Off;
            timeout <= 1'b0;
          end
        end

        default: begin
          state     <= Off;
          en_bias   <= 1'b0;
          en_driver <= 1'b0;
          en_power  <= 1'b0;
          timeout   <= 1'b0;
        end
      endcase
    end
  end

endmodule
