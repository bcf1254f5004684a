`timescale 1ns / 1ps

module logic_bench;

  localparam real SYSCLK_PERIOD = 10.0;
  localparam real SLOW_PERIOD   = 12.9;
  localparam real FAST_PERIOD   = 12.5;
  localparam int  DONE_CYCLES   = 6;
  localparam int  RANDOM_RUNS   = 400;

  localparam logic [12:0] SATURATED = 13'h1fff;

  `include "logic_harness.svh"

  int          failures = 0;
  int          checks   = 0;
  int          seed     = 20261222;

  // reference: {ovf, dout} from the conversion steps. NC counts the coarse
  // pulses, EDGE is the first decision inverted, and NF counts the fine
  // edges after the first up to and including the first that differs. 32
  // coarse pulses, 127 edges after the first without a change, or an end
  // before the decision give ovf and a saturated word.
  function automatic logic [13:0] reference(input int pulses, input logic [255:0] decisions,
                                            input int edges);
    if (pulses >= 32)
      return {1'b1, SATURATED};
    for (int j = 1; j < edges && j <= 127; j++)
      if (decisions[j] != decisions[0])
        return {1'b0, ~decisions[0], pulses[4:0], j[6:0]};
    return {1'b1, SATURATED};
  endfunction

  task automatic check(input string name, input logic [31:0] seen, input logic [31:0] expected);
    checks++;
    if (seen !== expected) begin
      failures++;
      $display("fail %s: read %h, expected %h at %0t", name, seen, expected, $time);
    end
  endtask

  // stimulus
  task automatic coarse(input int pulses);
    repeat (pulses) begin
      #(SLOW_PERIOD / 2) cnc = 1'b1;
      #(SLOW_PERIOD / 2) cnc = 1'b0;
    end
  endtask

  // detect changes after cnf rises and is held past cnf's falling edge
  task automatic fine(input logic [255:0] decisions, input int edges);
    for (int i = 0; i < edges; i++) begin
      cnf = 1'b1;
      #(FAST_PERIOD / 4) detect = decisions[i];
      #(FAST_PERIOD / 4) cnf = 1'b0;
      #(FAST_PERIOD / 2);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge sysclk);
  endtask

  task automatic write(input logic [1:0] address, input logic [15:0] data);
    @(negedge sysclk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge sysclk);
    reg_write      = 1'b0;
  endtask

  task automatic read_back(input string name, input logic [1:0] address, input logic [15:0] expected);
    @(negedge sysclk);
    reg_address = address;
    #1 check(name, reg_read_data, expected);
  endtask

  // arm drops, then rises once done has come and gone
  task automatic rearm(input string name);
    arm = 1'b0;
    cycles(2);
    arm = 1'b1;
    cycles(4);
    check({name, " done cleared by arming"}, done, 1'b0);
    check({name, " running"}, run, 1'b1);
  endtask

  // done must rise within DONE_CYCLES of run falling, with the result
  task automatic result(input string name, input logic [13:0] expected);
    int waited;
    waited = 0;
    while (!done && waited < DONE_CYCLES) begin
      @(posedge sysclk);
      waited++;
    end
    #1;
    check({name, " done"}, done, 1'b1);
    check({name, " run"}, run, 1'b0);
    check({name, " word"}, {ovf, dout}, expected);
  endtask

  task automatic convert(input string name, input int pulses, input logic [255:0] decisions,
                         input int edges);
    rearm(name);
    #20;
    coarse(pulses);
    fine(decisions, edges);
    result(name, reference(pulses, decisions, edges));
  endtask

  // first decision, then the same one count - 1 times, then the other
  function automatic logic [255:0] changes_after(input logic first, input int count);
    logic [255:0] decisions;
    for (int i = 0; i < 256; i++)
      decisions[i] = (i < count) ? first : ~first;
    return decisions;
  endfunction

  logic [255:0] decisions;
  int           pulses;
  int           edges;
  int           change;
  logic [13:0]  expected;
  logic [3:0]   held_s;
  logic [3:0]   held_f;

  initial begin
    // resets
    #1;
    {rst_n, arm, cnc, cnf, detect} = '0;
    {sys_rst_n, reg_write, reg_address, reg_write_data} = '0;
    cycles(3);
    sys_rst_n = 1'b1;
    rst_n     = 1'b1;
    cycles(3);
    check("trim code at reset", {ring_ctl_f, ring_ctl_s}, 8'h5e);
    read_back("ratio word at reset", 2'd1, 16'h8000);
    read_back("edge word at reset", 2'd2, 16'h4000);

    // known answers of the counting rule: NF counts the edge that differs
    // and not the first one
    convert("first S, next F", 2, changes_after(1'b1, 1), 2);
    check("first S, next F reads NF 1", dout, {1'b0, 5'd2, 7'd1});
    convert("first F, next S", 0, changes_after(1'b0, 1), 2);
    check("first F, next S reads EDGE 1 NF 1", dout, {1'b1, 5'd0, 7'd1});
    convert("S, S, F", 2, changes_after(1'b1, 2), 3);
    check("S, S, F reads NF 2", dout, {1'b0, 5'd2, 7'd2});

    // known answers of re-arming by arm alone: the counters start again
    // (the four intervals of the demonstration, 7.1, 55.5, 99.9 and 5.4 ns)
    convert("7.1 ns", 1, changes_after(1'b0, 2), 3);
    check("7.1 ns reads 1082", dout, 13'h1082);
    convert("55.5 ns", 5, changes_after(1'b1, 10), 11);
    check("55.5 ns reads 028a", dout, 13'h028a);
    convert("99.9 ns", 8, changes_after(1'b0, 8), 9);
    check("99.9 ns reads 1408", dout, 13'h1408);
    convert("5.4 ns", 1, changes_after(1'b1, 14), 15);
    check("5.4 ns reads 008e", dout, 13'h008e);

    // counting limits
    convert("NC 31", 31, changes_after(1'b0, 1), 2);
    check("NC 31 is a code", ovf, 1'b0);
    convert("NC overflow", 32, changes_after(1'b0, 1), 2);
    check("NC overflow flag", ovf, 1'b1);
    convert("NF 127", 3, changes_after(1'b1, 127), 128);
    check("NF 127 is a code", {ovf, dout[6:0]}, {1'b0, 7'd127});
    convert("NF overflow", 3, changes_after(1'b1, 200), 140);
    check("NF overflow flag", ovf, 1'b1);
    convert("no STOP", 40, changes_after(1'b1, 1), 0);
    convert("no START", 0, changes_after(1'b1, 200), 130);

    // a second START or STOP after the decision counts nothing
    convert("before extra edges", 4, changes_after(1'b1, 3), 4);
    expected = {ovf, dout};
    coarse(3);
    fine(changes_after(1'b0, 2), 5);
    cycles(DONE_CYCLES);
    check("extra edges keep the word", {ovf, dout}, expected);
    check("extra edges keep done", done, 1'b1);

    // rst_n during the coarse and the fine step ends with done and ovf
    rearm("reset in coarse step");
    #20 coarse(6);
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    result("reset in coarse step", {1'b1, SATURATED});
    rearm("reset in fine step");
    #20 coarse(6);
    fine(changes_after(1'b1, 20), 5);
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    result("reset in fine step", {1'b1, SATURATED});
    convert("after reset", 9, changes_after(1'b0, 4), 5);

    // arm dropped before the decision ends with done and ovf
    rearm("arm dropped");
    #20 coarse(7);
    fine(changes_after(1'b1, 30), 6);
    arm = 1'b0;
    result("arm dropped", {1'b1, SATURATED});
    rearm("arm dropped before START");
    arm = 1'b0;
    result("arm dropped before START", {1'b1, SATURATED});
    convert("after arm dropped", 12, changes_after(1'b1, 6), 7);

    // trim written during a conversion reaches the rings only at the next
    // arming, and the ratio words read back as written
    rearm("trim written mid-conversion");
    held_s = ring_ctl_s;
    held_f = ring_ctl_f;
    #20 coarse(10);
    write(2'd0, 16'h0037);
    cycles(3);
    check("trim held during the conversion", {ring_ctl_f, ring_ctl_s}, {held_f, held_s});
    fine(changes_after(1'b0, 3), 4);
    result("trim written mid-conversion", reference(10, changes_after(1'b0, 3), 4));
    check("trim held until arm falls", {ring_ctl_f, ring_ctl_s}, {held_f, held_s});
    arm = 1'b0;
    #1 check("trim taken while arm is low", {ring_ctl_f, ring_ctl_s}, 8'h37);
    write(2'd1, 16'h82cd);
    write(2'd2, 16'h4127);
    read_back("trim read back", 2'd0, 16'h0037);
    read_back("ratio word read back", 2'd1, 16'h82cd);
    read_back("edge word read back", 2'd2, 16'h4127);

    // rst_n leaves the trim and ratio registers alone
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    read_back("trim across rst_n", 2'd0, 16'h0037);
    read_back("ratio word across rst_n", 2'd1, 16'h82cd);
    read_back("edge word across rst_n", 2'd2, 16'h4127);
    check("rings' trim across rst_n", {ring_ctl_f, ring_ctl_s}, 8'h37);
    convert("after rst_n with trim", 2, changes_after(1'b1, 5), 6);
    read_back("result read back", 2'd3, {done, ovf, 1'b0, dout});

    // random conversions, each re-armed by arm alone
    for (int run_index = 0; run_index < RANDOM_RUNS; run_index++) begin
      pulses = $unsigned($random(seed)) % 34;
      change = 1 + $unsigned($random(seed)) % 132;
      decisions = changes_after($random(seed) & 1, change);
      edges = (pulses >= 32) ? 0 : change + 1;
      convert($sformatf("random %0d", run_index), pulses, decisions, edges);
    end

    // system reset restores the defaults while arm is low
    arm = 1'b0;
    sys_rst_n = 1'b0;
    cycles(2);
    sys_rst_n = 1'b1;
    cycles(3);
    read_back("trim after system reset", 2'd0, 16'h005e);
    read_back("ratio word after system reset", 2'd1, 16'h8000);
    check("rings' trim after system reset", {ring_ctl_f, ring_ctl_s}, 8'h5e);
    check("no result after system reset", {done, ovf, dout}, {1'b0, 1'b1, SATURATED});

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
