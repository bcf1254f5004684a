`timescale 1ns / 1ps

module logic_bench;

  localparam real SYSCLK_PERIOD = 10.0;
  localparam real SLOW_PERIOD   = 12.9;
  localparam real FAST_PERIOD   = 12.5;
  localparam int  DONE_CYCLES   = 6;
  localparam int  RANDOM_RUNS   = 400;
  localparam int  RANDOM_BEATS  = 40;
  localparam int  LEAD_PERIODS  = 8;

  localparam logic [12:0] SATURATED = 13'h1fff;

  localparam logic [3:0] COUNT_MODE_ADDRESS   = 4'd4;
  localparam logic [3:0] BEATS_ADDRESS        = 4'd5;
  localparam logic [3:0] COUNT_LOW_ADDRESS    = 4'd6;
  localparam logic [3:0] HIGH_LOW_ADDRESS     = 4'd7;
  localparam logic [3:0] COUNT_STATUS_ADDRESS = 4'd8;

  localparam logic [1:0] CONVERSION = 2'd0;
  localparam logic [1:0] BEAT_RUN   = 2'd1;
  localparam logic [1:0] PERIOD_RUN = 2'd2;

  // a count run's result, {ovf, dout, valid, count, high count}
  localparam logic [56:0] COUNT_OVERFLOW = {1'b1, SATURATED, 1'b0, 42'd0};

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

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(negedge sysclk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge sysclk);
    reg_write      = 1'b0;
  endtask

  task automatic read_back(input string name, input logic [3:0] address, input logic [15:0] expected);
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

  // count runs: a beat run's decisions are built edge by edge in one array
  localparam int SEQUENCE_LIMIT = 1 << 18;

  logic         sequence_bits [SEQUENCE_LIMIT];
  int           sequence_length;
  logic         sequence_level;

  task automatic begin_sequence(input logic first);
    sequence_bits[0] = first;
    sequence_level   = first;
    sequence_length  = 1;
  endtask

  // the decision changes on the count-th edge from here and holds before it
  task automatic next_change(input int count);
    for (int i = 1; i < count; i++) begin
      sequence_bits[sequence_length] = sequence_level;
      sequence_length++;
    end
    sequence_level = ~sequence_level;
    sequence_bits[sequence_length] = sequence_level;
    sequence_length++;
  endtask

  // reference of a beat run: the conversion's steps up to the first change,
  // then F and F_high over the edges after it up to and including change
  // 2B + 1. 127 edges without a change after the first one, or a sequence
  // that runs out (the bench then drops arm), give ovf and no valid count.
  function automatic logic [56:0] beat_reference(input int pulses, input int edges, input int beat_cycles);
    int          first_change;
    int          since;
    int          changes;
    int          count;
    int          high;
    logic        level;
    logic [12:0] word;
    if (pulses >= 32)
      return COUNT_OVERFLOW;
    first_change = 0;
    for (int k = 1; k < edges && k <= 127 && first_change == 0; k++)
      if (sequence_bits[k] != sequence_bits[0])
        first_change = k;
    if (first_change == 0)
      return COUNT_OVERFLOW;
    word = {~sequence_bits[0], pulses[4:0], first_change[6:0]};
    if (beat_cycles == 0)
      return {1'b0, word, 1'b1, 42'd0};
    level   = sequence_bits[first_change];
    since   = 0;
    changes = 0;
    count   = 0;
    high    = 0;
    for (int k = first_change + 1; k < edges; k++) begin
      count++;
      if (sequence_bits[k])
        high++;
      if (sequence_bits[k] != level) begin
        level = sequence_bits[k];
        since = 0;
        changes++;
        if (changes == 2 * beat_cycles)
          return {1'b0, word, 1'b1, count[20:0], high[20:0]};
      end else begin
        since++;
        if (since == 127)
          return COUNT_OVERFLOW;
      end
    end
    return COUNT_OVERFLOW;
  endfunction

  task automatic fine_sequence(input int first, input int edges);
    for (int i = first; i < first + edges; i++) begin
      cnf = 1'b1;
      #(FAST_PERIOD / 4) detect = sequence_bits[i];
      #(FAST_PERIOD / 4) cnf = 1'b0;
      #(FAST_PERIOD / 2);
    end
  endtask

  task automatic count_setup(input logic [1:0] mode, input int width, input int beat_cycles);
    write(COUNT_MODE_ADDRESS, {9'd0, width[4:0], mode});
    write(BEATS_ADDRESS, {4'd0, beat_cycles[11:0]});
  endtask

  task automatic count_result(input string name, input logic [56:0] expected);
    result(name, expected[56:43]);
    read_back({name, " count"}, COUNT_LOW_ADDRESS, expected[36:21]);
    read_back({name, " high count"}, HIGH_LOW_ADDRESS, expected[15:0]);
    read_back({name, " count status"}, COUNT_STATUS_ADDRESS,
              {expected[42], 5'd0, expected[20:16], expected[41:37]});
  endtask

  // a beat run of the built sequence; a sequence that leaves the run going
  // is ended by arm
  task automatic beat_run(input string name, input int pulses, input int edges, input int beat_cycles);
    rearm(name);
    #20;
    coarse(pulses);
    fine_sequence(0, edges);
    if (run)
      arm = 1'b0;
    count_result(name, beat_reference(pulses, edges, beat_cycles));
  endtask

  // the slow ring of a period run, free-running from start until run falls,
  // and one edge more that was under way as it fell
  real          slow_half   = 6.45;
  real          slow_offset = 0.37;
  logic         slow_enable = 1'b0;
  int           window_edges;
  int           window_periods;

  always begin
    wait (slow_enable && run);
    #(slow_offset);
    while (slow_enable && run) begin
      #(slow_half);
      if (run) cnc = 1'b1;
      #(slow_half) cnc = 1'b0;
    end
  end

  always @(negedge run)
    if (slow_enable) begin
      #0.5 cnc = 1'b1;
      #(slow_half) cnc = 1'b0;
    end

  // slow edges and sysclk periods while the window flag is high, for
  // the exact count
  always @(posedge cnc)
    if (dut.window) window_edges++;

  always @(posedge sysclk)
    if (dut.window) window_periods++;

  // window/Ts rounded down and up, in ps
  function automatic longint window_ps(input int width);
    return longint'(1 << width) * longint'(SYSCLK_PERIOD * 1000);
  endfunction

  task automatic period_run(input string name, input int width, input int slow_ps, input int start_cycles,
                            input bit ring, input bit valid_expected);
    longint lowest;
    longint highest;
    int     waited;
    rearm(name);
    window_edges   = 0;
    window_periods = 0;
    cycles(start_cycles);
    slow_half   = slow_ps / 2000.0;
    slow_enable = ring;
    waited = 0;
    while (run && waited < LEAD_PERIODS + (1 << width) + 8) begin
      @(posedge sysclk);
      waited++;
    end
    slow_enable = 1'b0;
    check({name, " ends at the window's close"}, run, 1'b0);
    check({name, " window length"}, window_periods, 1 << width);
    if (valid_expected) begin
      lowest  = window_ps(width) / slow_ps;
      highest = lowest + ((window_ps(width) % slow_ps) != 0);
      checks++;
      if (window_edges < lowest || window_edges > highest) begin
        failures++;
        $display("fail %s: %0d slow edges in the window, expected %0d or %0d", name, window_edges, lowest, highest);
      end
      count_result(name, {1'b0, SATURATED, 1'b1, window_edges[20:0], 21'd0});
    end else begin
      count_result(name, COUNT_OVERFLOW);
    end
  endtask

  // a period run ended by arm or rst_n after the given sysclk periods
  task automatic period_abort(input string name, input int width, input int periods, input bit by_reset);
    rearm(name);
    slow_half   = 6.45;
    slow_enable = 1'b1;
    cycles(periods);
    check({name, " still running"}, run, 1'b1);
    if (by_reset) begin
      rst_n = 1'b0;
      #20 rst_n = 1'b1;
    end else begin
      arm = 1'b0;
    end
    slow_enable = 1'b0;
    count_result(name, COUNT_OVERFLOW);
  endtask

  // re-arming at every phase: arm drops as run falls and rises after rearm_delay
  logic         sweeping = 1'b0;
  real          rearm_delay;
  int           done_rises = 0;

  always @(posedge done)
    done_rises++;

  always @(negedge run)
    if (sweeping) begin
      arm = 1'b0;
      #(rearm_delay) arm = 1'b1;
    end

  logic [255:0] decisions;
  int           pulses;
  int           edges;
  int           change;
  logic [13:0]  expected;
  logic [3:0]   held_s;
  logic [3:0]   held_f;
  int           beat_cycles;
  int           half;
  int           rises;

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
    read_back("ratio word at reset", 4'd1, 16'h8000);
    read_back("edge word at reset", 4'd2, 16'h4000);
    read_back("count mode at reset", COUNT_MODE_ADDRESS, 16'h0000);
    read_back("beats at reset", BEATS_ADDRESS, 16'd1024);
    read_back("count at reset", COUNT_LOW_ADDRESS, 16'h0000);
    read_back("high count at reset", HIGH_LOW_ADDRESS, 16'h0000);
    read_back("count status at reset", COUNT_STATUS_ADDRESS, 16'h0000);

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
    write(4'd0, 16'h0037);
    cycles(3);
    check("trim held during the conversion", {ring_ctl_f, ring_ctl_s}, {held_f, held_s});
    fine(changes_after(1'b0, 3), 4);
    result("trim written mid-conversion", reference(10, changes_after(1'b0, 3), 4));
    check("trim held until arm falls", {ring_ctl_f, ring_ctl_s}, {held_f, held_s});
    arm = 1'b0;
    #1 check("trim taken while arm is low", {ring_ctl_f, ring_ctl_s}, 8'h37);
    write(4'd1, 16'h82cd);
    write(4'd2, 16'h4127);
    read_back("trim read back", 4'd0, 16'h0037);
    read_back("ratio word read back", 4'd1, 16'h82cd);
    read_back("edge word read back", 4'd2, 16'h4127);

    // rst_n leaves the trim and ratio registers alone
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    read_back("trim across rst_n", 4'd0, 16'h0037);
    read_back("ratio word across rst_n", 4'd1, 16'h82cd);
    read_back("edge word across rst_n", 4'd2, 16'h4127);
    check("rings' trim across rst_n", {ring_ctl_f, ring_ctl_s}, 8'h37);
    convert("after rst_n with trim", 2, changes_after(1'b1, 5), 6);
    read_back("result read back", 4'd3, {done, ovf, 1'b0, dout});

    // random conversions, each re-armed by arm alone
    for (int run_index = 0; run_index < RANDOM_RUNS; run_index++) begin
      pulses = $unsigned($random(seed)) % 34;
      change = 1 + $unsigned($random(seed)) % 132;
      decisions = changes_after($random(seed) & 1, change);
      edges = (pulses >= 32) ? 0 : change + 1;
      convert($sformatf("random %0d", run_index), pulses, decisions, edges);
    end

    // count registers read back as written, the read-only ones keep their
    // value, and the unused addresses read zero
    write(COUNT_MODE_ADDRESS, 16'hffff);
    read_back("count mode read back", COUNT_MODE_ADDRESS, 16'h007f);
    write(BEATS_ADDRESS, 16'hffff);
    read_back("beats read back", BEATS_ADDRESS, 16'h0fff);
    write(COUNT_LOW_ADDRESS, 16'h1234);
    write(HIGH_LOW_ADDRESS, 16'h1234);
    write(COUNT_STATUS_ADDRESS, 16'h1234);
    read_back("count not written", COUNT_LOW_ADDRESS, 16'h0000);
    read_back("high count not written", HIGH_LOW_ADDRESS, 16'h0000);
    read_back("count status not written", COUNT_STATUS_ADDRESS, 16'h0000);
    for (int address = 9; address < 16; address++)
      read_back($sformatf("address %0d reads zero", address), address[3:0], 16'h0000);

    // beat run known answers. B = 0 ends at the first change with zero
    // counts; S, S, F, F, F, S, S, F with B = 1 reads F 5 and F_high 3
    count_setup(BEAT_RUN, 0, 0);
    begin_sequence(1'b0);
    next_change(2);
    beat_run("beat run B 0", 3, sequence_length, 0);
    check("beat run B 0 word", dout, {1'b1, 5'd3, 7'd2});
    read_back("beat run B 0 valid", COUNT_STATUS_ADDRESS, 16'h8000);

    count_setup(BEAT_RUN, 0, 1);
    begin_sequence(1'b0);
    next_change(2);
    next_change(3);
    next_change(2);
    beat_run("beat run B 1", 2, sequence_length, 1);
    read_back("beat run B 1 F", COUNT_LOW_ADDRESS, 16'd5);
    read_back("beat run B 1 F_high", HIGH_LOW_ADDRESS, 16'd3);

    // F, S, S, S, F, F, S, S, S, S, F, S with B = 2 reads F 10 and F_high 3
    count_setup(BEAT_RUN, 0, 2);
    begin_sequence(1'b1);
    next_change(1);
    next_change(3);
    next_change(2);
    next_change(4);
    next_change(1);
    beat_run("beat run B 2", 5, sequence_length, 2);
    check("beat run B 2 word", dout, {1'b0, 5'd5, 7'd1});
    read_back("beat run B 2 F", COUNT_LOW_ADDRESS, 16'd10);
    read_back("beat run B 2 F_high", HIGH_LOW_ADDRESS, 16'd3);

    // the longest half beats, 127 edges, and one edge more
    count_setup(BEAT_RUN, 0, 1);
    begin_sequence(1'b0);
    next_change(127);
    next_change(127);
    next_change(127);
    beat_run("half beats of 127 edges", 4, sequence_length, 1);
    read_back("half beats of 127 edges F", COUNT_LOW_ADDRESS, 16'd254);
    read_back("half beats of 127 edges F_high", HIGH_LOW_ADDRESS, 16'd127);
    begin_sequence(1'b0);
    next_change(5);
    next_change(40);
    next_change(128);
    beat_run("half beat of 128 edges", 4, sequence_length, 1);
    check("half beat of 128 edges overflows", ovf, 1'b1);

    // the conversion's overflows end a beat run before its first change
    begin_sequence(1'b1);
    next_change(150);
    beat_run("beat run NF overflow", 2, sequence_length, 1);
    begin_sequence(1'b1);
    next_change(3);
    next_change(3);
    next_change(3);
    beat_run("beat run without STOP", 33, 0, 1);

    // the widest B, 4095 beats of one edge a half, and B = 4095 beats of 17
    // edges high and 16 low, whose counts pass 16 bits
    count_setup(BEAT_RUN, 0, 4095);
    begin_sequence(1'b0);
    next_change(1);
    for (int beat = 0; beat < 2 * 4095; beat++)
      next_change(1);
    beat_run("4095 beats of two edges", 1, sequence_length, 4095);
    read_back("4095 beats of two edges F", COUNT_LOW_ADDRESS, 16'd8190);
    begin_sequence(1'b0);
    next_change(20);
    for (int beat = 0; beat < 4095; beat++) begin
      next_change(17);
      next_change(16);
    end
    beat_run("4095 beats of 33 edges", 7, sequence_length, 4095);
    read_back("4095 beats of 33 edges F", COUNT_LOW_ADDRESS, 16'(135135));
    read_back("4095 beats of 33 edges F_high", HIGH_LOW_ADDRESS, 16'(69615));
    read_back("4095 beats of 33 edges status", COUNT_STATUS_ADDRESS, {1'b1, 5'd0, 5'(69615 >> 16), 5'(135135 >> 16)});

    // the default B, 1024 beats near the design's Ts/tau of 33
    count_setup(BEAT_RUN, 0, 1024);
    begin_sequence(1'b1);
    next_change(9);
    for (int beat = 0; beat < 1024; beat++) begin
      next_change(16 + beat % 2);
      next_change(17 - beat % 3);
    end
    beat_run("1024 beats", 12, sequence_length, 1024);

    // random beat runs from the fixed seed
    for (int run_index = 0; run_index < RANDOM_BEATS; run_index++) begin
      beat_cycles = $unsigned($random(seed)) % 9;
      count_setup(BEAT_RUN, 0, beat_cycles);
      begin_sequence($random(seed) & 1);
      next_change(1 + $unsigned($random(seed)) % 130);
      for (int beat = 0; beat < 2 * beat_cycles; beat++)
        next_change(1 + $unsigned($random(seed)) % 128);
      beat_run($sformatf("random beat run %0d", run_index), $unsigned($random(seed)) % 33, sequence_length,
               beat_cycles);
    end

    // a beat run ended by arm and by rst_n after its first change
    count_setup(BEAT_RUN, 0, 3);
    begin_sequence(1'b0);
    next_change(4);
    for (int beat = 0; beat < 6; beat++)
      next_change(30);
    beat_run("beat run ended by arm", 3, sequence_length - 40, 3);
    check("beat run ended by arm reads ovf", ovf, 1'b1);
    rearm("beat run ended by rst_n");
    #20 coarse(3);
    fine_sequence(0, sequence_length - 40);
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    count_result("beat run ended by rst_n", COUNT_OVERFLOW);

    // a conversion right after a count run, and a beat run right after it
    count_setup(CONVERSION, 0, 3);
    convert("conversion after a beat run", 6, changes_after(1'b1, 9), 10);
    read_back("conversion after a beat run, count", COUNT_LOW_ADDRESS, 16'h0000);
    read_back("conversion after a beat run, status", COUNT_STATUS_ADDRESS, 16'h0000);
    count_setup(BEAT_RUN, 0, 1);
    begin_sequence(1'b0);
    next_change(2);
    next_change(3);
    next_change(2);
    beat_run("beat run after a conversion", 2, sequence_length, 1);
    read_back("beat run after a conversion F", COUNT_LOW_ADDRESS, 16'd5);

    // writes during a beat run wait for the next arming
    count_setup(BEAT_RUN, 0, 3);
    begin_sequence(1'b1);
    next_change(5);
    for (int beat = 0; beat < 6; beat++)
      next_change(11 + beat);
    half = sequence_length / 2;
    rearm("count registers written mid-run");
    #20 coarse(2);
    fine_sequence(0, half);
    count_setup(PERIOD_RUN, 4, 1);
    fine_sequence(half, sequence_length - half);
    count_result("count registers written mid-run", beat_reference(2, sequence_length, 3));
    read_back("count mode written mid-run", COUNT_MODE_ADDRESS, {9'd0, 5'd4, PERIOD_RUN});
    read_back("beats written mid-run", BEATS_ADDRESS, 16'd1);
    period_run("period run armed after the writes", 4, 12900, 0, 1'b1, 1'b1);

    // period runs at both ends of W, the coarse overflow held off, W above
    // 20 taken as 20, and slow periods near 10 ns to keep the bench short
    count_setup(PERIOD_RUN, 0, 0);
    period_run("period run W 0", 0, 12900, 0, 1'b1, 1'b1);
    count_setup(PERIOD_RUN, 1, 0);
    period_run("period run W 1", 1, 7300, 0, 1'b1, 1'b1);
    count_setup(PERIOD_RUN, 9, 0);
    period_run("period run past 32 slow edges", 9, 12900, 0, 1'b1, 1'b1);
    check("period run past 32 slow edges counts them", window_edges > 32, 1'b1);
    count_setup(PERIOD_RUN, 20, 0);
    period_run("period run W 20", 20, 9900, 2, 1'b1, 1'b1);
    check("period run W 20 passes 2^20 counts", window_edges > (1 << 20), 1'b1);
    count_setup(PERIOD_RUN, 31, 0);
    period_run("period run W 31 taken as 20", 20, 10300, 0, 1'b1, 1'b1);

    // START late, or no slow edge at all: the run ends at the close with ovf
    count_setup(PERIOD_RUN, 3, 0);
    period_run("period run with START late", 3, 12900, 9, 1'b1, 1'b0);
    period_run("period run without a slow edge", 3, 12900, 0, 1'b0, 1'b0);

    // a period run ended by arm and by rst_n, in the lead and in the window
    count_setup(PERIOD_RUN, 6, 0);
    period_abort("period run ended by arm in the lead", 6, 3, 1'b0);
    period_abort("period run ended by arm in the window", 6, 40, 1'b0);
    period_abort("period run ended by rst_n in the window", 6, 40, 1'b1);

    // a conversion right after a period run, and a period run right after it
    count_setup(CONVERSION, 0, 0);
    convert("conversion after a period run", 4, changes_after(1'b0, 20), 21);
    read_back("conversion after a period run, status", COUNT_STATUS_ADDRESS, 16'h0000);
    count_setup(PERIOD_RUN, 5, 0);
    period_run("period run after a conversion", 5, 12900, 0, 1'b1, 1'b1);

    // re-arming from 0.1 to 40.1 ns after run falls, in 0.5 ns steps, across
    // the sysclk phase: every conversion gives one DONE with its own word
    count_setup(CONVERSION, 0, 0);
    rearm("re-arming sweep");
    sweeping = 1'b1;
    for (int step = 0; step <= 80; step++) begin
      rearm_delay = 0.1 + 0.5 * step;
      pulses   = 1 + step % 7;
      change   = 1 + (step * 5) % 23;
      expected = reference(pulses, changes_after(step[0], change), change + 1);
      rises    = done_rises;
      #(0.29 * step);
      coarse(pulses);
      fine(changes_after(step[0], change), change + 1);
      for (int waited = 0; waited < 3 * DONE_CYCLES && !(done_rises > rises && run); waited++)
        @(posedge sysclk);
      cycles(1);
      #1;
      check($sformatf("re-arm at %.1f ns, one done", rearm_delay), done_rises - rises, 1);
      check($sformatf("re-arm at %.1f ns, word", rearm_delay), {ovf, dout}, expected);
      check($sformatf("re-arm at %.1f ns, running again", rearm_delay), run, 1'b1);
    end
    sweeping = 1'b0;

    // system reset restores the defaults while arm is low
    arm = 1'b0;
    sys_rst_n = 1'b0;
    cycles(2);
    sys_rst_n = 1'b1;
    cycles(3);
    read_back("trim after system reset", 4'd0, 16'h005e);
    read_back("ratio word after system reset", 4'd1, 16'h8000);
    read_back("count mode after system reset", COUNT_MODE_ADDRESS, 16'h0000);
    read_back("beats after system reset", BEATS_ADDRESS, 16'd1024);
    read_back("count status after system reset", COUNT_STATUS_ADDRESS, 16'h0000);
    check("rings' trim after system reset", {ring_ctl_f, ring_ctl_s}, 8'h5e);
    check("no result after system reset", {done, ovf, dout}, {1'b0, 1'b1, SATURATED});

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
