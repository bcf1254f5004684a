module controller (
  input  logic        rst_n,
  input  logic        arm,
  input  logic        cnc,
  input  logic        cnf,
  input  logic        detect,
  output logic        run,
  output logic        ovf,
  output logic [12:0] dout
);

  logic        armed;
  logic        overflow;
  logic        decided;
  logic        finished;
  logic        nc_overflow;
  logic        nf_overflow;
  logic        seen;
  logic        edge_bit;
  logic [4:0]  nc;
  logic [6:0]  nf;

  logic        stop;
  logic        end_clear;
  logic        ovf_set;
  logic        saturate;
  logic        undecided;
  logic        differs;
  logic        nf_full;

  // the end flags are cleared by arm low rather than by run low, so run
  // never releases the flag that stopped it
  assign end_clear = ~(rst_n & arm);
  assign ovf_set   = ~rst_n | nc_overflow | nf_overflow;
  assign saturate  = ~rst_n | nc_overflow;
  assign undecided = ~rst_n | (run & ~seen & ~finished);

  // an overflow or a reset clears armed only through the overflow flag,
  // which is clocked by armed rather than arm so that the two never change
  // together
  assign stop = finished | (overflow & ovf_set);
  assign run  = armed & arm;

  // ovf marks every end without a code, arm dropped before a decision too
  assign ovf = overflow | ~decided;

  // run
  always_ff @(posedge arm or posedge stop)
    if (stop) armed <= 1'b0;
    else      armed <= 1'b1;

  // overflow
  always_ff @(posedge armed or posedge ovf_set)
    if (ovf_set) overflow <= 1'b1;
    else         overflow <= 1'b0;

  // coarse count
  always_ff @(posedge cnc or negedge run)
    if (!run)              nc <= '0;
    else if (nc != 5'd31)  nc <= nc + 5'd1;

  always_ff @(posedge cnc or posedge end_clear)
    if (end_clear)                nc_overflow <= 1'b0;
    else if (nc == 5'd31)         nc_overflow <= 1'b1;

  // fine count, detect is sampled mid-way through its valid window
  always_ff @(negedge cnf or negedge run)
    if (!run) begin
      seen     <= 1'b0;
      edge_bit <= 1'b0;
      nf       <= '0;
    end else if (!seen) begin
      seen     <= 1'b1;
      edge_bit <= ~detect;
    end else begin
      nf       <= nf + 7'd1;
    end

  // edge_bit holds the inverted first decision
  assign differs = detect == edge_bit;
  assign nf_full = nf == 7'd126;

  always_ff @(negedge cnf or posedge end_clear)
    if (end_clear) begin
      finished    <= 1'b0;
      nf_overflow <= 1'b0;
    end else if (seen) begin
      if (differs)      finished    <= 1'b1;
      else if (nf_full) nf_overflow <= 1'b1;
    end

  // cleared from arming to the first fine edge, and kept after run falls.
  // finished is set with it and holds the clear off while run falls ahead
  // of seen's reset, so that race cannot clear a decision.
  always_ff @(negedge cnf or posedge undecided)
    if (undecided)           decided <= 1'b0;
    else if (seen & differs) decided <= 1'b1;

  // result
  always_ff @(negedge cnf or posedge saturate)
    if (saturate)
      dout <= '1;
    else if (seen) begin
      if (differs)      dout <= {edge_bit, nc, nf + 7'd1};
      else if (nf_full) dout <= '1;
    end

endmodule
