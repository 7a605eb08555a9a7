// Self-checking testbench of pa_sequencer against a cycle model of its own

`timescale 1ns / 1ps

module pa_sequencer_tb;

  localparam real Period = 31.25;
  localparam int TimeoutCycles = 128;
  localparam int RandomCycles = 40000;
  localparam int SegmentCycles = 250;

  // cases and the events that each must reach
  localparam int NormalWake = 0;
  localparam int ReadyHighAtStart = 1;
  localparam int ReadyNever = 2;
  localparam int TimeoutBoundary = 3;
  localparam int DropEachState = 4;
  localparam int ShortPulse = 5;
  localparam int ReadyFallsWhileOn = 6;
  localparam int ResetMidWake = 7;
  localparam int RandomStream = 8;
  localparam int Cases = 9;

  localparam int ReachedOn = 0;
  localparam int ReachedTimeout = 1;
  localparam int StaleReadyRefused = 2;
  localparam int DropInBias = 3;
  localparam int DropInDriverFirst = 4;
  localparam int DropInDriverSecond = 5;
  localparam int DropInOn = 6;
  localparam int DropInTimeout = 7;
  localparam int RiseInShutdown = 8;
  localparam int ReadyLowWhileOn = 9;
  localparam int PulseSeen = 10;
  localparam int PulseMissed = 11;
  localparam int ReadyOnLastCycle = 12;
  localparam int ReadyAtTimeout = 13;
  localparam int ResetInBias = 14;
  localparam int ResetInDriver = 15;
  localparam int ResetInOn = 16;
  localparam int ResetInTimeout = 17;
  localparam int Events = 18;

  function automatic string case_name(input int which);
    case (which)
      NormalWake: return "normal_wake";
      ReadyHighAtStart: return "ready_high_at_start";
      ReadyNever: return "ready_never";
      TimeoutBoundary: return "timeout_boundary";
      DropEachState: return "drop_each_state";
      ShortPulse: return "short_pulse";
      ReadyFallsWhileOn: return "ready_falls_while_on";
      ResetMidWake: return "reset_mid_wake";
      default: return "random_stream";
    endcase
  endfunction

  function automatic string event_name(input int which);
    case (which)
      ReachedOn: return "on";
      ReachedTimeout: return "timeout";
      StaleReadyRefused: return "stale ready refused";
      DropInBias: return "drop in bias";
      DropInDriverFirst: return "drop in first driver cycle";
      DropInDriverSecond: return "drop in second driver cycle";
      DropInOn: return "drop when on";
      DropInTimeout: return "drop in timeout";
      RiseInShutdown: return "enable back during shutdown";
      ReadyLowWhileOn: return "bias_ready low while on";
      PulseSeen: return "short pulse seen";
      PulseMissed: return "short pulse missed";
      ReadyOnLastCycle: return "bias_ready on the last cycle";
      ReadyAtTimeout: return "bias_ready at the timeout";
      ResetInBias: return "reset in bias";
      ResetInDriver: return "reset in driver";
      ResetInOn: return "reset when on";
      default: return "reset in timeout";
    endcase
  endfunction

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic bias_ready = 1'b0;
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

  // Reference model. It keeps a phase, derives every output from it, and
  // counts clock edges since en_bias or en_driver rose.
  typedef enum {
    Idle,
    BiasWait,
    DriverWait,
    PowerOn,
    DownDriver,
    DownBias,
    TimedOut
  } phase_t;

  phase_t phase = Idle;
  logic [1:0] enable_stages = 2'b00;
  logic [1:0] ready_stages = 2'b00;
  int bias_edges = 0;
  int driver_edges = 0;
  bit ready_was_low = 0;
  int bias_entries = 0;

  int current_case = NormalWake;
  int checks[Cases];
  int failures[Cases];
  bit reached[Cases][Events];

  task automatic note(input int which);
    reached[current_case][which] = 1'b1;
  endtask

  task automatic model_reset();
    case (phase)
      BiasWait: note(ResetInBias);
      DriverWait: note(ResetInDriver);
      PowerOn: note(ResetInOn);
      TimedOut: note(ResetInTimeout);
      default: ;
    endcase
    phase = Idle;
    enable_stages = 2'b00;
    ready_stages = 2'b00;
    bias_edges = 0;
    driver_edges = 0;
    ready_was_low = 0;
  endtask

  // One rising clock edge, with the inputs as they stand just before it
  task automatic model_edge(input logic enable_in, input logic ready_in);
    logic enable_synced, ready_synced;

    enable_synced = enable_stages[1];
    ready_synced = ready_stages[1];
    enable_stages = {enable_stages[0], enable_in};
    ready_stages = {ready_stages[0], ready_in};

    case (phase)
      Idle:
        if (enable_synced === 1'b1) begin
          phase = BiasWait;
          bias_entries++;
          bias_edges = 0;
          ready_was_low = 0;
        end

      BiasWait: begin
        bias_edges++;
        if (ready_synced === 1'b1 && !ready_was_low) note(StaleReadyRefused);
        if (enable_synced !== 1'b1) begin
          note(DropInBias);
          if (bias_edges == 1) note(PulseSeen);
          phase = Idle;
        end else if (bias_edges >= TimeoutCycles) begin
          // a ready arriving on the same edge loses to the timeout
          if (ready_synced === 1'b1 && ready_was_low) note(ReadyAtTimeout);
          phase = TimedOut;
          note(ReachedTimeout);
        end else if (ready_synced === 1'b1 && ready_was_low) begin
          if (bias_edges == TimeoutCycles - 1) note(ReadyOnLastCycle);
          phase = DriverWait;
          driver_edges = 0;
        end else if (ready_synced !== 1'b1) begin
          // The bias phase sees bias_ready through the synchronizer, so a low
          // sampled at the edge that raised en_bias, or at the edge before, counts.
          ready_was_low = 1;
        end
      end

      DriverWait: begin
        if (ready_synced !== 1'b1) note(ReadyLowWhileOn);
        if (enable_synced !== 1'b1) begin
          note(driver_edges == 0 ? DropInDriverFirst : DropInDriverSecond);
          phase = DownBias;
        end else begin
          driver_edges++;
          if (driver_edges == 2) begin
            phase = PowerOn;
            note(ReachedOn);
          end
        end
      end

      PowerOn: begin
        if (ready_synced !== 1'b1) note(ReadyLowWhileOn);
        if (enable_synced !== 1'b1) begin
          note(DropInOn);
          phase = DownDriver;
        end
      end

      DownDriver: begin
        if (enable_synced === 1'b1) note(RiseInShutdown);
        phase = DownBias;
      end

      DownBias: begin
        if (enable_synced === 1'b1) note(RiseInShutdown);
        phase = Idle;
      end

      TimedOut:
        if (enable_synced !== 1'b1) begin
          note(DropInTimeout);
          phase = Idle;
        end
    endcase
  endtask

  // en_bias, en_driver, en_power, timeout
  function automatic logic [3:0] model_outputs();
    case (phase)
      BiasWait, DownBias: return 4'b1000;
      DriverWait, DownDriver: return 4'b1100;
      PowerOn: return 4'b1110;
      TimedOut: return 4'b0001;
      default: return 4'b0000;
    endcase
  endfunction

  always @(posedge clk)
    if (rst_n === 1'b1) model_edge(enable, bias_ready);
    else model_reset();

  always @(negedge rst_n) model_reset();

  // comparison
  function automatic string output_name(input int bit_index);
    case (bit_index)
      3: return "en_bias";
      2: return "en_driver";
      1: return "en_power";
      default: return "timeout";
    endcase
  endfunction

  task automatic compare(input string moment);
    logic [3:0] actual, expected;

    actual = {en_bias, en_driver, en_power, timeout};
    expected = model_outputs();
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      checks[current_case]++;
      if (actual[bit_index] !== expected[bit_index]) begin
        failures[current_case]++;
        $display("mismatch at %t (%s), case %s: %s is %b, model %b; enable %b bias_ready %b rst_n %b; dut/model en_bias %b/%b en_driver %b/%b en_power %b/%b timeout %b/%b",
                 $realtime, moment, case_name(current_case), output_name(bit_index), actual[bit_index],
                 expected[bit_index], enable, bias_ready, rst_n, actual[3], expected[3], actual[2],
                 expected[2], actual[1], expected[1], actual[0], expected[0]);
      end
    end
  endtask

  // Inputs never change within 1.5 ns of a rising edge, so the check at 1 ns
  // after it sees settled outputs and no input in motion.
  always @(posedge clk) #1 compare("edge");

  always @(negedge rst_n) #0.5 compare("reset");

  // stimulus helpers
  task automatic start_case(input int which);
    @(negedge clk);
    current_case = which;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // enable low, bias_ready low and the model back in Idle
  task automatic settle();
    @(negedge clk);
    enable = 1'b0;
    bias_ready = 1'b0;
    wait_cycles(8);
  endtask

  task automatic wake(input int ready_after);
    @(negedge clk);
    enable = 1'b1;
    wait_cycles(ready_after);
    bias_ready = 1'b1;
  endtask

  // Waits for the next rising edge and then offset ns. The clock falls 15.625 ns
  // after it rises.
  task automatic after_rise(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  // random stream
  integer seed = 20511;

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  function automatic int pick(input int first, input int second, input int third, input int fourth);
    case (draw(4))
      0: return first;
      1: return second;
      2: return third;
      default: return fourth;
    endcase
  endfunction

  // Each segment of the stream has its own rates, given as one change in so
  // many cycles (0 for none), so that long waits and timeouts occur as well
  // as fast toggling.
  task automatic random_stream();
    int enable_rate, ready_rate, glitch_rate, reset_rate;
    int enable_at, ready_at, glitch_at, glitch_length, reset_at;
    bit enable_flip, ready_flip, glitch, glitch_on_enable, reset_flip;
    int reset_hold;

    reset_hold = 0;
    for (int cycle = 0; cycle < RandomCycles; cycle++) begin
      if (cycle % SegmentCycles == 0) begin
        enable_rate = pick(2, 8, 40, 300);
        ready_rate = pick(2, 6, 60, 0);
        glitch_rate = pick(0, 0, 10, 40);
        reset_rate = pick(0, 0, 0, 300);
      end

      enable_at = 2 + draw(27);
      enable_flip = enable_rate != 0 && draw(enable_rate) == 0;
      ready_at = 2 + draw(27);
      ready_flip = ready_rate != 0 && draw(ready_rate) == 0;
      glitch_at = 2 + draw(13);
      glitch_length = 1 + draw(13);
      glitch = glitch_rate != 0 && draw(glitch_rate) == 0;
      glitch_on_enable = draw(2) == 0;
      reset_at = 2 + draw(27);
      reset_flip = 1'b0;
      if (reset_hold > 0) begin
        reset_hold--;
        reset_flip = reset_hold == 0;
      end else if (reset_rate != 0 && draw(reset_rate) == 0) begin
        reset_flip = 1'b1;
        reset_hold = 1 + draw(4);
      end

      @(posedge clk);
      fork
        if (enable_flip) #(enable_at) enable = ~enable;
        if (ready_flip) #(ready_at) bias_ready = ~bias_ready;
        if (glitch) begin
          #(glitch_at);
          if (glitch_on_enable) enable = ~enable;
          else bias_ready = ~bias_ready;
          #(glitch_length);
          if (glitch_on_enable) enable = ~enable;
          else bias_ready = ~bias_ready;
        end
        if (reset_flip) #(reset_at) rst_n = ~rst_n;
      join
    end
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // directed cases and the random stream
  initial begin
    bit [Events-1:0] wanted[Cases];
    int failed;
    int total_checks;
    int entries_before;

    $timeformat(-9, 3, " ns", 0);

    // reset released on a falling edge
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(3);

    start_case(NormalWake);
    wake(12);
    wait_cycles(20);
    enable = 1'b0;
    wait_cycles(10);
    wake(1);
    wait_cycles(20);
    settle();

    // bias_ready already high must first be seen low
    start_case(ReadyHighAtStart);
    bias_ready = 1'b1;
    wait_cycles(4);
    enable = 1'b1;
    wait_cycles(40);
    bias_ready = 1'b0;
    wait_cycles(1);
    bias_ready = 1'b1;
    wait_cycles(20);
    settle();
    bias_ready = 1'b1;
    wait_cycles(4);
    enable = 1'b1;
    wait_cycles(6);
    after_rise(22);
    bias_ready = 1'b0;
    after_rise(4);
    bias_ready = 1'b1;
    wait_cycles(20);
    settle();

    // timeout, held until enable falls
    start_case(ReadyNever);
    wake(400);
    bias_ready = 1'b0;
    wait_cycles(40);
    enable = 1'b0;
    wait_cycles(10);
    bias_ready = 1'b1;
    wake(200);
    enable = 1'b0;
    settle();

    // bias_ready reaching the sequence around the 128th edge after en_bias
    start_case(TimeoutBoundary);
    for (int delay = TimeoutCycles - 4; delay <= TimeoutCycles + 2; delay++) begin
      wake(delay);
      wait_cycles(10);
      settle();
    end

    // enable falling in every phase, and rising again during shutdown
    start_case(DropEachState);
    for (int hold = 0; hold <= 10; hold++) begin
      wake(8);
      wait_cycles(hold);
      enable = 1'b0;
      wait_cycles(8);
      settle();
    end
    for (int hold = 1; hold <= 12; hold++) begin
      @(negedge clk);
      enable = 1'b1;
      wait_cycles(hold);
      enable = 1'b0;
      wait_cycles(6);
      settle();
    end
    for (int back = 1; back <= 5; back++) begin
      wake(6);
      wait_cycles(12);
      enable = 1'b0;
      wait_cycles(back);
      enable = 1'b1;
      wait_cycles(20);
      settle();
    end
    wake(300);
    enable = 1'b0;
    settle();

    // enable high for less than a cycle, across a rising edge or between two
    start_case(ShortPulse);
    for (int offset = 2; offset <= 28; offset += 2) begin
      after_rise(offset);
      enable = 1'b1;
      after_rise(1.5 + offset / 4.0);
      enable = 1'b0;
      wait_cycles(6);
    end
    for (int offset = 2; offset <= 26; offset += 3) begin
      entries_before = bias_entries;
      after_rise(offset);
      enable = 1'b1;
      #(2.5);
      enable = 1'b0;
      wait_cycles(6);
      if (bias_entries == entries_before) note(PulseMissed);
    end
    settle();

    // bias_ready dropping during driver and on phases
    start_case(ReadyFallsWhileOn);
    wake(10);
    wait_cycles(3);
    bias_ready = 1'b0;
    wait_cycles(30);
    bias_ready = 1'b1;
    wait_cycles(2);
    bias_ready = 1'b0;
    wait_cycles(5);
    enable = 1'b0;
    wait_cycles(10);
    wake(10);
    wait_cycles(8);
    after_rise(3);
    bias_ready = 1'b0;
    after_rise(3);
    bias_ready = 1'b1;
    wait_cycles(10);
    settle();

    // reset asserted between edges in each phase
    start_case(ResetMidWake);
    for (int hold = 0; hold <= 8; hold++) begin
      wake(6);
      wait_cycles(hold);
      after_rise(9);
      rst_n = 1'b0;
      wait_cycles(3);
      rst_n = 1'b1;
      wait_cycles(30);
      settle();
    end
    wake(200);
    after_rise(9);
    rst_n = 1'b0;
    wait_cycles(2);
    rst_n = 1'b1;
    wait_cycles(10);
    settle();

    start_case(RandomStream);
    random_stream();
    settle();

    // events each case must have reached
    wanted[NormalWake] = 1 << ReachedOn | 1 << DropInOn;
    wanted[ReadyHighAtStart] = 1 << StaleReadyRefused | 1 << ReachedOn;
    wanted[ReadyNever] = 1 << ReachedTimeout | 1 << DropInTimeout | 1 << StaleReadyRefused;
    wanted[TimeoutBoundary] = 1 << ReadyOnLastCycle | 1 << ReadyAtTimeout | 1 << ReachedTimeout;
    wanted[DropEachState] = 1 << DropInBias | 1 << DropInDriverFirst | 1 << DropInDriverSecond
        | 1 << DropInOn | 1 << DropInTimeout | 1 << RiseInShutdown;
    wanted[ShortPulse] = 1 << PulseSeen | 1 << PulseMissed;
    wanted[ReadyFallsWhileOn] = 1 << ReadyLowWhileOn | 1 << ReachedOn;
    wanted[ResetMidWake] = 1 << ResetInBias | 1 << ResetInDriver | 1 << ResetInOn | 1 << ResetInTimeout;
    wanted[RandomStream] = 1 << ReachedOn | 1 << ReachedTimeout | 1 << DropInBias | 1 << DropInDriverFirst
        | 1 << DropInOn | 1 << ResetInBias | 1 << PulseSeen;

    failed = 0;
    total_checks = 0;
    for (int which = 0; which < Cases; which++) begin
      for (int index = 0; index < Events; index++)
        if (wanted[which][index] && !reached[which][index]) begin
          failures[which]++;
          $display("case %s never reached: %s", case_name(which), event_name(index));
        end
      $display("case %s: %0d checks, %0d failures", case_name(which), checks[which], failures[which]);
      failed += failures[which];
      total_checks += checks[which];
    end
    $display("failures = %0d", failed);
    $display("checks = %0d", total_checks);
    $finish;
  end

endmodule
