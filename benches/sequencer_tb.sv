// Sequencer testbench
`timescale 1ns / 1ps

module sequencer_tb;

  // valid must rise on this gated clock edge after en, and never sooner than 1.25 times the worst wake
  localparam int WAKE_EDGES = 14;
  localparam real EARLIEST_NS = 57.5;
  localparam real LATEST_NS = 200.0;
  localparam real PERIOD_NS = 5.0;

  // long enough for valid to rise where the first stage misses an edge that comes with en
  localparam real WAKE_NS = (WAKE_EDGES + 2) * PERIOD_NS;

  logic free_clk = 1'b0;
  logic en;
  logic clk;
  logic valid;

  int failures = 0;
  int edges = 0;
  int rises = 0;
  real en_rise_ns = 0.0;
  real earliest_ns = 1.0e9;
  real latest_ns = 0.0;

  // gate the clock with en, as clkgen does
  assign clk = free_clk & en;

  sequencer dut (.clk(clk), .en(en), .valid(valid));

  // run the free clock, first rise at 5 ns
  initial begin
    #(PERIOD_NS);
    forever begin
      free_clk = 1'b1;
      #(PERIOD_NS / 2);
      free_clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // model valid by counting gated edges since en rose
  always @(negedge en) edges = 0;
  always @(posedge clk) if (en === 1'b1) edges++;

  function automatic logic expected();
    return en === 1'b1 && edges >= WAKE_EDGES;
  endfunction

  task automatic check(input string where);
    if ($isunknown(valid)) begin
      failures++;
      $display("%0.3f ns: FAIL valid is %b (%s)", $realtime, valid, where);
    end else if (valid !== expected()) begin
      failures++;
      $display("%0.3f ns: FAIL valid %b, model %b after %0d edges (%s)", $realtime, valid, expected(), edges, where);
    end
  endtask

  // compare in mid-period and just after every change of en
  always @(negedge free_clk) check("mid-period");
  always @(en) #0.1 check("after en");

  // flag any unknown output once en has cleared the flip-flops
  always @(valid)
    if ($realtime > 0 && $isunknown(valid)) begin
      failures++;
      $display("%0.3f ns: FAIL valid went to %b", $realtime, valid);
    end

  // time each rise of valid from the last rise of en
  always @(posedge en) en_rise_ns = $realtime;
  always @(posedge valid) begin
    real delay_ns;
    delay_ns = $realtime - en_rise_ns;
    rises++;
    if (delay_ns < earliest_ns) earliest_ns = delay_ns;
    if (delay_ns > latest_ns) latest_ns = delay_ns;
    $display("%0.3f ns: valid rose %0.3f ns after en, on gated edge %0d", $realtime, delay_ns, edges);
    if (edges != WAKE_EDGES) begin
      failures++;
      $display("%0.3f ns: FAIL valid rose on gated edge %0d, expected %0d", $realtime, edges, WAKE_EDGES);
    end
    if (delay_ns < EARLIEST_NS || delay_ns > LATEST_NS) begin
      failures++;
      $display("%0.3f ns: FAIL valid rose %0.3f ns after en, outside %0.1f to %0.1f ns",
               $realtime, delay_ns, EARLIEST_NS, LATEST_NS);
    end
  end

  task automatic set_en(input real at_ns, input logic level);
    if (at_ns > $realtime) #(at_ns - $realtime);
    en = level;
  endtask

  // wake at a time, then power down after a while
  task automatic frame(input real rise_ns, input real high_ns);
    set_en(rise_ns, 1'b1);
    set_en(rise_ns + high_ns, 1'b0);
  endtask

  task automatic pulse(input real start_ns, input real width_ns, input logic level);
    set_en(start_ns, level);
    set_en(start_ns + width_ns, !level);
  endtask

  // flag a flop of the sequencer that the clear has not reached
  task automatic check_state(input string where);
    check(where);
    if ($isunknown({dut.first_stage, dut.released, dut.count})) begin
      failures++;
      $display("%0.3f ns: FAIL sequencer state first_stage %b released %b count %b (%s)",
               $realtime, dut.first_stage, dut.released, dut.count, where);
    end
  endtask

  function automatic real next_rise(input real at_ns);
    return $ceil(at_ns / PERIOD_NS) * PERIOD_NS;
  endfunction

  real start_ns;
  int expected_rises = 0;

  initial begin
    // power up with en low and the free clock running, its first rise at 5 ns
    // en falls from unknown after a zero delay, so that every flop already waits on its clear. The RTL
    // clears on that edge alone, while the kit's flip-flops hold their clear as a level as vdd ramps.
    $display("power-up and reset test");
    #0 en = 1'b0;
    #1 check_state("power-up, before the first clock edge");
    #5 check_state("power-up, after the first clock edge");
    #3 check_state("power-up, before the first enable");

    // run three frames, the first with en on a clock rise as in the converter benches, the second 20 ns after power-down
    $display("three frames");
    frame(10.0, 100.0);
    frame(130.0, 100.0);
    frame(262.6, 100.0);
    expected_rises += 3;

    // sweep the phase of en against the clock, clear of its edges
    $display("phase sweep");
    for (int step = 0; step < 20; step++) begin
      frame(400.0 + step * 100.0 + step * 0.25 + 0.1, WAKE_NS);
      expected_rises++;
    end

    // glitch en low for 3 ns after valid has risen, so that valid comes again a whole wake later
    $display("glitches");
    start_ns = next_rise($realtime + 20.0) + 1.3;
    set_en(start_ns, 1'b1);
    pulse(start_ns + WAKE_NS, 3.0, 1'b0);
    set_en(start_ns + 2.0 * WAKE_NS + 10.0, 1'b0);
    expected_rises += 2;

    // glitch en low for less than a period while counting, first with the clock high, then low
    start_ns = next_rise($realtime + 20.0) + 3.7;
    set_en(start_ns, 1'b1);
    pulse(next_rise(start_ns + 20.0) + 0.5, 1.2, 1'b0);
    pulse(next_rise($realtime + 20.0) + 2.8, 0.8, 1'b0);
    set_en($realtime + WAKE_NS + 10.0, 1'b0);
    expected_rises++;

    // glitch en high in power-down, for 3 ns and for less than a period
    pulse($realtime + 20.0, 3.0, 1'b1);
    pulse($realtime + 20.0, 0.7, 1'b1);

    // wake once more after the glitches
    frame($realtime + 20.3, WAKE_NS);
    expected_rises++;
    #20;

    if (rises != expected_rises) begin
      failures++;
      $display("FAIL valid rose %0d times, expected %0d", rises, expected_rises);
    end
    $display("valid rose %0.3f to %0.3f ns after en", earliest_ns, latest_ns);
    $display("result failures %0d earliest %0.3f latest %0.3f", failures, earliest_ns, latest_ns);
    $finish;
  end

endmodule
