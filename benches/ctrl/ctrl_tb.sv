`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 615.0;
  localparam int RANDOM_CYCLES = 40000;
  localparam int SEED = 1625;

  logic clk_bb = 1'b0;
  logic enable = 1'b0;
  logic data = 1'b0;
  logic range_pin = 1'b1;
  logic sel, clamp, run, range_q, ready;

  ctrl dut (
      .clk_bb(clk_bb),
      .enable(enable),
      .data(data),
      .range_pin(range_pin),
      .sel(sel),
      .clamp(clamp),
      .run(run),
      .range_q(range_q),
      .ready(ready)
  );

  always #(PERIOD / 2) clk_bb = ~clk_bb;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  int edges = 0;
  bit checking = 0;
  int seed = SEED;

  // reference model
  typedef enum {
    CLAMPED,
    RUNNING,
    SETTLED
  } phase_t;

  int released;
  bit released_history[3];
  bit data_history[3];
  bit range_history[3];
  phase_t phase;
  int count;
  bit restarting;
  bit model_sel, model_range_q;

  function automatic bit model_run();
    return phase != CLAMPED;
  endfunction

  function automatic bit model_ready();
    return phase == SETTLED;
  endfunction

  function automatic bit range_pending();
    bit synced = range_history[1];
    bit synced_before = range_history[2];
    return released == 2 && (synced != model_range_q || synced != synced_before);
  endfunction

  task automatic model_reset();
    released = 0;
    phase = CLAMPED;
    count = 0;
    restarting = 0;
    model_sel = 0;
  endtask

  task automatic model_edge();
    bit resetn = released == 2;
    bit pending = range_pending();
    bit opening = resetn && phase == CLAMPED && !pending && count == 1;
    bit synced_all = resetn && released_history[0] && released_history[1];

    if (phase == CLAMPED && !opening) model_range_q = range_history[0];
    model_sel = synced_all ? data_history[1] : 1'b0;

    if (!resetn) begin
      phase = CLAMPED;
      count = 0;
    end else if (pending) begin
      phase = CLAMPED;
      count = 0;
      restarting = 1;
    end else if (phase == CLAMPED) begin
      if (count == 1) begin
        phase = RUNNING;
        count = 0;
        restarting = 0;
      end else count++;
    end else if (phase == RUNNING) begin
      if (count == 2) begin
        phase = SETTLED;
        count = 0;
      end else count++;
    end

    for (int stage = 2; stage > 0; stage--) begin
      released_history[stage] = released_history[stage-1];
      data_history[stage] = data_history[stage-1];
      range_history[stage] = range_history[stage-1];
    end
    released_history[0] = resetn;
    data_history[0] = data;
    range_history[0] = range_pin;
    if (enable && released < 2) released++;
  endtask

  // checks
  task automatic fail(input string what);
    failures++;
    $display("FAIL %t, edge %0d: %s", $realtime, edges, what);
  endtask

  task automatic count_unknown(input string name, input logic value);
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("UNKNOWN %t, edge %0d: %s = %b", $realtime, edges, name, value);
    end
  endtask

  task automatic check_output(input string name, input logic value, input bit expected);
    checks++;
    count_unknown(name, value);
    if (value !== expected) fail($sformatf("%s = %b, model %b", name, value, expected));
  endtask

  task automatic compare(input string where);
    check_output({where, " sel"}, sel, model_sel);
    check_output({where, " clamp"}, clamp, !model_run());
    check_output({where, " run"}, run, model_run());
    check_output({where, " range_q"}, range_q, model_range_q);
    check_output({where, " ready"}, ready, model_ready());
  endtask

  logic range_q_before, run_before, ready_before;

  always @(posedge clk_bb) begin
    edges++;
    range_q_before = range_q;
    run_before = run;
    ready_before = ready;
    model_edge();
    #10;
    if (checking) begin
      compare("edge");
      if (range_q !== range_q_before && (run_before || ready_before || run || ready))
        fail("range_q moved while run or ready was high");
    end
  end

  always @(negedge enable) begin
    model_reset();
    #1;
    if (checking) compare("enable low");
  end

  // outputs move only just after a clock edge or an enable fall
  realtime last_event = 0;
  always @(posedge clk_bb or negedge enable) last_event = $realtime;
  always @(sel or clamp or run or range_q or ready)
    if (checking && $realtime - last_event > 5.0) fail("output moved away from a clock edge");

  // enable drops by model state
  typedef enum {
    DROP_RELEASE,
    DROP_CLAMP_0,
    DROP_CLAMP_1,
    DROP_RUN_0,
    DROP_RUN_1,
    DROP_RUN_2,
    DROP_READY,
    DROP_RESTART,
    DROP_STATES
  } drop_t;

  int drops[DROP_STATES];
  string drop_names[DROP_STATES] = '{"release", "clamp 0", "clamp 1", "run 0", "run 1", "run 2", "ready",
                                     "range restart"};

  function automatic drop_t drop_state();
    if (released < 2) return DROP_RELEASE;
    if (restarting || range_pending()) return DROP_RESTART;
    if (phase == CLAMPED) return count == 0 ? DROP_CLAMP_0 : DROP_CLAMP_1;
    if (phase == RUNNING) return count == 0 ? DROP_RUN_0 : count == 1 ? DROP_RUN_1 : DROP_RUN_2;
    return DROP_READY;
  endfunction

  // stimulus helpers: inputs move between edges, never on one
  task automatic to_edge(input int count = 1);
    repeat (count) @(posedge clk_bb);
    #100;
  endtask

  task automatic drop_enable();
    if (enable) drops[drop_state()]++;
    enable = 1'b0;
  endtask

  task automatic expect_now(input string what, input logic actual, input logic expected);
    checks++;
    if (actual !== expected) fail($sformatf("%s: %b, expected %b", what, actual, expected));
  endtask

  // run rises on the fourth edge after enable, ready on the seventh
  task automatic release_and_settle(input string what);
    enable = 1'b1;
    for (int edge_index = 1; edge_index <= 7; edge_index++) begin
      to_edge();
      expect_now($sformatf("%s, run at edge %0d", what, edge_index), run, edge_index >= 4);
      expect_now($sformatf("%s, ready at edge %0d", what, edge_index), ready, edge_index >= 7);
    end
  endtask

  // power-up reset
  task automatic reset_test();
    enable = 1'b0;
    data = 1'b0;
    range_pin = 1'b1;
    to_edge(3);
    checking = 1;
    compare("reset");
    release_and_settle("first release");
    expect_now("range_q at first release", range_q, 1'b1);
  endtask

  // sel moves on the third edge after data
  task automatic data_test();
    for (int flip = 0; flip < 4; flip++) begin
      logic old_sel = sel;
      data = ~data;
      for (int edge_index = 1; edge_index <= 3; edge_index++) begin
        to_edge();
        expect_now($sformatf("sel at edge %0d after data", edge_index), sel,
                   edge_index >= 3 ? data : old_sel);
      end
    end
    data = ~data;
    to_edge();
    data = ~data;
    to_edge(4);
    expect_now("sel after a one-period data pulse", sel, data);
  endtask

  // a range change drops run and ready on the third edge, moves range_q on the fourth,
  // reopens on the sixth and sets ready on the ninth
  task automatic range_test();
    logic old_range = range_q;
    range_pin = ~range_pin;
    for (int edge_index = 1; edge_index <= 9; edge_index++) begin
      to_edge();
      expect_now($sformatf("run at edge %0d after range", edge_index), run,
                 edge_index < 3 || edge_index >= 6);
      expect_now($sformatf("ready at edge %0d after range", edge_index), ready,
                 edge_index < 3 || edge_index >= 9);
      expect_now($sformatf("range_q at edge %0d after range", edge_index), range_q,
                 edge_index >= 4 ? range_pin : old_range);
    end
  endtask

  // range moves on the edge that would open the clamp, then one edge earlier in the clamp
  task automatic range_at_opening_test();
    range_after_release(2, "at the opening");
    range_after_release(1, "in the clamp");
  endtask

  task automatic range_after_release(int edges, string where);
    drop_enable();
    to_edge(3);
    enable = 1'b1;
    to_edge(edges);
    range_pin = ~range_pin;
    to_edge(12);
    expect_now({"ready after a range change ", where}, ready, 1'b1);
    expect_now({"range_q after a range change ", where}, range_q, range_pin);
  endtask

  // range pulse of one period while settled
  task automatic range_pulse_test();
    logic old_range = range_q;
    range_pin = ~range_pin;
    to_edge();
    range_pin = ~range_pin;
    to_edge(12);
    expect_now("range_q after a range pulse", range_q, old_range);
    expect_now("ready after a range pulse", ready, 1'b1);
  endtask

  // range moves while enable is low, and is taken at release
  task automatic range_in_reset_test();
    drop_enable();
    to_edge(2);
    range_pin = ~range_pin;
    to_edge(2);
    expect_now("range_q two edges after a change in reset", range_q, range_pin);
    release_and_settle("release after a range change in reset");
  endtask

  // enable drops after each edge of the sequence and of a range restart
  task automatic enable_drop_test();
    for (int edge_index = 1; edge_index <= 8; edge_index++) begin
      drop_enable();
      to_edge(2);
      enable = 1'b1;
      to_edge(edge_index);
    end
    for (int edge_index = 1; edge_index <= 8; edge_index++) begin
      to_edge(10);
      range_pin = ~range_pin;
      to_edge(edge_index);
      drop_enable();
      to_edge(2);
      enable = 1'b1;
    end
    to_edge(10);
    drop_enable();
    #50 enable = 1'b1;
    to_edge(10);
  endtask

  task automatic random_test();
    int low_edges = 0;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(posedge clk_bb);
      #(20 + $unsigned($random(seed)) % 560);
      if ($unsigned($random(seed)) % 3 == 0) data = ~data;
      if ($unsigned($random(seed)) % 40 == 0) range_pin = ~range_pin;
      if (!enable) begin
        if (low_edges == 0) enable = 1'b1;
        else low_edges--;
      end else if ($unsigned($random(seed)) % 30 == 0) begin
        #5;
        drop_enable();
        low_edges = $unsigned($random(seed)) % 4;
      end
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    model_reset();
    model_range_q = 1'b1;
    reset_test();
    data_test();
    range_test();
    range_test();
    range_pulse_test();
    range_at_opening_test();
    range_in_reset_test();
    enable_drop_test();
    random_test();
    to_edge(10);

    for (int state = 0; state < DROP_STATES; state++)
      if (drops[state] == 0) fail($sformatf("no enable drop in state %s", drop_names[state]));

    $display("ctrl bench: %0d edges, %0d checks, enable drops by state:", edges, checks);
    for (int state = 0; state < DROP_STATES; state++)
      $display("  %s: %0d", drop_names[state], drops[state]);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
