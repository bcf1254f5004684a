module controller (
  input  logic        rst_n,
  input  logic        arm,
  input  logic        cnc,
  input  logic        cnf,
  input  logic        detect,
  output logic        run,
  output logic        ovf,
  output logic [12:0] dout,

  // count runs and the end handshake with the system side
  input  logic [1:0]  count_mode,
  input  logic [11:0] beats,
  input  logic        window,
  input  logic        window_closed,
  input  logic        sys_ready,
  input  logic        loaded,
  input  logic        count_clear,
  output logic        ended,
  output logic        pending,
  output logic [1:0]  run_mode,
  output logic        running,
  output logic        count_ended,
  output logic [20:0] count,
  output logic [20:0] count_high
);

  localparam logic [1:0] BEAT_RUN   = 2'd1;
  localparam logic [1:0] PERIOD_RUN = 2'd2;

  logic        armed;
  logic        live;
  logic        overflow;
  logic        decided;
  logic        finished;
  logic        nc_overflow;
  logic        nf_overflow;
  logic        seen;
  logic        edge_bit;
  logic [4:0]  nc;
  logic [6:0]  nf;

  logic        beating;
  logic        level;
  logic [12:0] changes;
  logic        beat_done;
  logic [20:0] beat_count;
  logic [20:0] beat_high;
  logic [1:0]  window_sync;
  logic [20:0] period_count;
  logic        window_end;

  logic        stop;
  logic        window_stop;
  logic        end_clear;
  logic        ovf_set;
  logic        saturate;
  logic        undecided;
  logic        differs;
  logic        changed;
  logic        nf_full;
  logic        beat_run;
  logic        period_run;
  logic        beats_wanted;
  logic        last_beat;
  logic        no_change;
  logic        decision_end;

  assign beat_run     = run_mode == BEAT_RUN;
  assign period_run   = run_mode == PERIOD_RUN;
  assign beats_wanted = beat_run & (beats != 12'd0);

  // the end flags are cleared by arm low rather than by run low, so run
  // never releases the flag that stopped it
  assign end_clear = ~(rst_n & arm);
  assign ovf_set   = ~rst_n | nc_overflow | nf_overflow;
  assign saturate  = ~rst_n | nc_overflow;
  assign undecided = ~rst_n | (run & ~seen & ~finished);

  // The window's close stops the run only once both synchroniser flops are
  // low, so the count has taken the last edge of the window. window_closed
  // is cleared by pending, which a re-arming cannot raise again.
  assign window_stop = window_closed & ~window_sync[0] & ~window_sync[1];

  // an overflow or a reset clears armed only through the overflow flag,
  // which is clocked by run rather than arm so that the two never change
  // together
  assign stop = finished | (overflow & ovf_set) | window_stop;

  // Every fall of run toggles ended, and the system side answers with
  // loaded once it has taken the result. Run is held low in between, so an
  // early re-arming waits for the load and the held results stay put.
  // Nets that ARM reaches through gates are left unbuffered by the flow as
  // clock nets, so live, run and the flags that they clear have few loads,
  // and the counters are cleared on their own clocks or by count_clear.
  assign pending = ended ^ loaded;
  assign live    = armed & arm;
  assign run     = live & ~pending;

  // ovf marks every end without a code, arm dropped before a decision too
  assign ovf = overflow | ~decided;

  // run
  always_ff @(posedge arm or posedge stop)
    if (stop) armed <= 1'b0;
    else      armed <= 1'b1;

  // overflow
  always_ff @(posedge run or posedge ovf_set)
    if (ovf_set) overflow <= 1'b1;
    else         overflow <= 1'b0;

  // the run's own mode, held until the next run so the load reads it
  always_ff @(posedge run)
    run_mode <= count_mode;

  // end of run
  always_ff @(negedge run or negedge sys_ready)
    if (!sys_ready) begin
      ended      <= 1'b0;
      window_end <= 1'b0;
    end else begin
      ended      <= ~ended;
      window_end <= window_stop;
    end

  // coarse count; a period run counts every slow edge, so its overflow is held off
  always_ff @(posedge cnc or negedge live)
    if (!live)             nc <= '0;
    else if (nc != 5'd31)  nc <= nc + 5'd1;

  always_ff @(posedge cnc or posedge end_clear)
    if (end_clear)                      nc_overflow <= 1'b0;
    else if (nc == 5'd31 && !period_run) nc_overflow <= 1'b1;

  // fine count, detect is sampled mid-way through its valid window. In a
  // beat run the fine step goes on after the first change, with nf counting
  // the edges since the last change.
  assign differs      = detect == edge_bit;
  assign changed      = detect != level;
  assign nf_full      = nf == 7'd126;
  assign last_beat    = changes == {beats, 1'b0} - 13'd1;
  assign no_change    = beating ? ~changed : ~differs;
  assign decision_end = beating ? changed & last_beat : differs & ~beats_wanted;

  always_ff @(negedge cnf or negedge live)
    if (!live) begin
      seen     <= 1'b0;
      edge_bit <= 1'b0;
    end else if (!seen) begin
      seen     <= 1'b1;
      edge_bit <= ~detect;
    end

  always_ff @(negedge cnf)
    if (!seen) begin
      nf       <= '0;
      beating  <= 1'b0;
      level    <= 1'b0;
      changes  <= '0;
    end else if (!beating) begin
      if (differs && beats_wanted) begin
        beating <= 1'b1;
        level   <= detect;
        nf      <= '0;
      end else begin
        nf      <= nf + 7'd1;
      end
    end else begin
      level <= detect;
      if (changed) begin
        nf      <= '0;
        changes <= changes + 13'd1;
      end else begin
        nf      <= nf + 7'd1;
      end
    end

  always_ff @(negedge cnf or posedge end_clear)
    if (end_clear) begin
      finished    <= 1'b0;
      nf_overflow <= 1'b0;
    end else if (seen) begin
      if (decision_end)             finished    <= 1'b1;
      else if (no_change & nf_full) nf_overflow <= 1'b1;
    end

  // cleared from arming to the first fine edge, and kept after run falls.
  // finished is set with it and holds the clear off while run falls ahead
  // of seen's reset, so that race cannot clear a decision.
  always_ff @(negedge cnf or posedge undecided)
    if (undecided)                      decided <= 1'b0;
    else if (seen & ~beating & differs) decided <= 1'b1;

  // result
  always_ff @(negedge cnf or posedge saturate)
    if (saturate)
      dout <= '1;
    else if (seen & ~beating) begin
      if (differs)      dout <= {edge_bit, nc, nf + 7'd1};
      else if (nf_full) dout <= '1;
    end

  // beat counts, cleared by the first fine edge and kept after run falls
  always_ff @(negedge cnf)
    if (!seen) begin
      beat_count <= '0;
      beat_high  <= '0;
    end else if (beating) begin
      beat_count <= beat_count + 21'd1;
      if (detect) beat_high <= beat_high + 21'd1;
    end

  // cleared and kept like the decision
  always_ff @(negedge cnf or posedge undecided)
    if (undecided)                            beat_done <= 1'b0;
    else if (seen && decision_end && beat_run) beat_done <= 1'b1;

  // period count: the window flag is synchronised into the slow domain and
  // gates the counter at both ends, so both carry the same latency
  // count_clear holds these from the load until the next run is seen on
  // sysclk, well ahead of the window, so an edge of the stopping ring
  // cannot clear the count before the load
  always_ff @(posedge cnc or posedge count_clear)
    if (count_clear) window_sync <= '0;
    else             window_sync <= {window_sync[0], window};

  always_ff @(posedge cnc or posedge count_clear)
    if (count_clear) running <= 1'b0;
    else             running <= 1'b1;

  always_ff @(posedge cnc or posedge count_clear)
    if (count_clear)         period_count <= '0;
    else if (window_sync[1]) period_count <= period_count + 21'd1;

  // count results
  assign count_ended = ~overflow & (beat_run ? beat_done : period_run & window_end);
  assign count       = period_run ? period_count : beat_count;
  assign count_high  = beat_run ? beat_high : '0;

endmodule
