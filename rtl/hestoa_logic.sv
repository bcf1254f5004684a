module hestoa_logic (
  // conversion side
  input  logic        rst_n,
  input  logic        arm,
  input  logic        cnc,
  input  logic        cnf,
  input  logic        detect,
  output logic        run,
  output logic [3:0]  ring_ctl_s,
  output logic [3:0]  ring_ctl_f,

  // system side
  input  logic        sysclk,
  input  logic        sys_rst_n,
  input  logic        reg_write,
  input  logic [1:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic [12:0] dout,
  output logic        done,
  output logic        ovf
);

  localparam logic [1:0] CTL_ADDRESS    = 2'd0;
  localparam logic [1:0] RATIO_ADDRESS  = 2'd1;
  localparam logic [1:0] EDGE_ADDRESS   = 2'd2;
  localparam logic [1:0] RESULT_ADDRESS = 2'd3;

  // R = 32 and H = 16 with 10 fraction bits, the ratios of the design's
  // 12.5 ns slow period and 390 ps LSB, until the trim writes its own
  localparam logic [3:0]  CTL_S_DEFAULT = 4'b1110;
  localparam logic [3:0]  CTL_F_DEFAULT = 4'b0101;
  localparam logic [15:0] RATIO_DEFAULT = 16'h8000;
  localparam logic [15:0] EDGE_DEFAULT  = 16'h4000;

  logic [12:0] code;
  logic        code_ovf;
  logic [1:0]  reset_sync;
  logic        sys_ready;
  logic [3:0]  ctl_s;
  logic [3:0]  ctl_f;
  logic [15:0] ratio;
  logic [15:0] edge_weight;
  logic [7:0]  ring_ctl;
  logic        ended;
  logic [2:0]  ended_sync;
  logic        load;

  controller controller (
    .rst_n  (rst_n),
    .arm    (arm),
    .cnc    (cnc),
    .cnf    (cnf),
    .detect (detect),
    .run    (run),
    .ovf    (code_ovf),
    .dout   (code)
  );

  // system reset, asserted at once and released on sysclk
  always_ff @(posedge sysclk or negedge sys_rst_n)
    if (!sys_rst_n) reset_sync <= 2'b00;
    else            reset_sync <= {reset_sync[0], 1'b1};

  assign sys_ready = reset_sync[1];

  // trim and ratio registers; rst_n does not reach them
  always_ff @(posedge sysclk or negedge sys_ready)
    if (!sys_ready) begin
      ctl_s       <= CTL_S_DEFAULT;
      ctl_f       <= CTL_F_DEFAULT;
      ratio       <= RATIO_DEFAULT;
      edge_weight <= EDGE_DEFAULT;
    end else if (reg_write) begin
      case (reg_address)
        CTL_ADDRESS:   {ctl_f, ctl_s} <= reg_write_data[7:0];
        RATIO_ADDRESS: ratio          <= reg_write_data;
        EDGE_ADDRESS:  edge_weight    <= reg_write_data;
        default:       ;
      endcase
    end

  // the rings' copy follows the registers only while arm is low, so a
  // write never moves a ring during a conversion
  always_latch
    if (!arm) ring_ctl = {ctl_f, ctl_s};

  assign {ring_ctl_f, ring_ctl_s} = ring_ctl;

  // run falls for every end (decision, overflow, rst_n, arm dropped) and
  // rises again only when arm arms the next conversion. The code and its
  // flag are held from that fall until the next arming, so they are taken
  // two sysclk periods after it without a synchroniser of their own.
  assign ended = ~run;

  always_ff @(posedge sysclk or negedge sys_ready)
    if (!sys_ready) ended_sync <= 3'b111;
    else            ended_sync <= {ended_sync[1:0], ended};

  assign load = ended_sync[1] & ~ended_sync[2];

  // result
  always_ff @(posedge sysclk or negedge sys_ready)
    if (!sys_ready) begin
      dout <= '1;
      ovf  <= 1'b1;
      done <= 1'b0;
    end else if (load) begin
      dout <= code_ovf ? '1 : code;
      ovf  <= code_ovf;
      done <= 1'b1;
    end else if (!ended_sync[1]) begin
      done <= 1'b0;
    end

  always_comb
    case (reg_address)
      CTL_ADDRESS:    reg_read_data = {8'd0, ctl_f, ctl_s};
      RATIO_ADDRESS:  reg_read_data = ratio;
      EDGE_ADDRESS:   reg_read_data = edge_weight;
      RESULT_ADDRESS: reg_read_data = {done, ovf, 1'b0, dout};
    endcase

endmodule
