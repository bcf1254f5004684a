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
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic [12:0] dout,
  output logic        done,
  output logic        ovf
);

  localparam logic [3:0] CTL_ADDRESS          = 4'd0;
  localparam logic [3:0] RATIO_ADDRESS        = 4'd1;
  localparam logic [3:0] EDGE_ADDRESS         = 4'd2;
  localparam logic [3:0] RESULT_ADDRESS       = 4'd3;
  localparam logic [3:0] COUNT_MODE_ADDRESS   = 4'd4;
  localparam logic [3:0] BEATS_ADDRESS        = 4'd5;
  localparam logic [3:0] COUNT_LOW_ADDRESS    = 4'd6;
  localparam logic [3:0] HIGH_LOW_ADDRESS     = 4'd7;
  localparam logic [3:0] COUNT_STATUS_ADDRESS = 4'd8;

  localparam logic [1:0] BEAT_RUN   = 2'd1;
  localparam logic [1:0] PERIOD_RUN = 2'd2;

  // R = 32 and H = 16 with 10 fraction bits, the ratios of the design's
  // 12.5 ns slow period and 390 ps LSB, until the trim writes its own
  localparam logic [3:0]  CTL_S_DEFAULT = 4'b1110;
  localparam logic [3:0]  CTL_F_DEFAULT = 4'b0101;
  localparam logic [15:0] RATIO_DEFAULT = 16'h8000;
  localparam logic [15:0] EDGE_DEFAULT  = 16'h4000;
  localparam logic [11:0] BEATS_DEFAULT = 12'd1024;

  // a period run's window opens this many sysclk periods after its arming
  // is seen, which leaves the system time to give START
  localparam logic [20:0] LEAD_PERIODS  = 21'd8;
  localparam logic [4:0]  WIDEST_WINDOW = 5'd20;

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] LEAD    = 3'd1;
  localparam logic [2:0] OPEN    = 3'd2;
  localparam logic [2:0] CLOSING = 3'd3;
  localparam logic [2:0] CLOSED  = 3'd4;

  logic [12:0] code;
  logic        code_ovf;
  logic [1:0]  reset_sync;
  logic        sys_ready;
  logic [3:0]  ctl_s;
  logic [3:0]  ctl_f;
  logic [15:0] ratio;
  logic [15:0] edge_weight;
  logic [6:0]  count_mode;
  logic [11:0] beats;
  logic [7:0]  ring_ctl;
  logic [18:0] count_copy;

  logic        ended;
  logic        pending;
  logic        loaded;
  logic [1:0]  ended_sync;
  logic [1:0]  run_sync;
  logic [1:0]  running_sync;
  logic        load;
  logic        run_seen;
  logic        count_clear;

  logic [1:0]  run_mode;
  logic        running;
  logic        count_ended;
  logic [20:0] count;
  logic [20:0] count_high;

  logic [2:0]  phase;
  logic [20:0] ticks;
  logic [4:0]  window_width;
  logic [20:0] window_periods;
  logic        window;
  logic        window_closed;
  logic        window_clear;
  logic        late;

  logic        counting;
  logic        count_valid;
  logic        result_ovf;
  logic        valid;
  logic [20:0] count_value;
  logic [20:0] high_value;
  logic [15:0] count_low;
  logic [15:0] high_low;
  logic [15:0] count_status;

  controller controller (
    .rst_n         (rst_n),
    .arm           (arm),
    .cnc           (cnc),
    .cnf           (cnf),
    .detect        (detect),
    .run           (run),
    .ovf           (code_ovf),
    .dout          (code),
    .count_mode    (count_copy[13:12]),
    .beats         (count_copy[11:0]),
    .window        (window),
    .window_closed (window_closed),
    .sys_ready     (sys_ready),
    .loaded        (loaded),
    .count_clear   (count_clear),
    .ended         (ended),
    .pending       (pending),
    .run_mode      (run_mode),
    .running       (running),
    .count_ended   (count_ended),
    .count         (count),
    .count_high    (count_high)
  );

  // system reset, asserted at once and released on sysclk
  always_ff @(posedge sysclk or negedge sys_rst_n)
    if (!sys_rst_n) reset_sync <= 2'b00;
    else            reset_sync <= {reset_sync[0], 1'b1};

  assign sys_ready = reset_sync[1];

  // trim, ratio and count registers; rst_n does not reach them
  always_ff @(posedge sysclk or negedge sys_ready)
    if (!sys_ready) begin
      ctl_s       <= CTL_S_DEFAULT;
      ctl_f       <= CTL_F_DEFAULT;
      ratio       <= RATIO_DEFAULT;
      edge_weight <= EDGE_DEFAULT;
      count_mode  <= '0;
      beats       <= BEATS_DEFAULT;
    end else if (reg_write) begin
      case (reg_address)
        CTL_ADDRESS:        {ctl_f, ctl_s} <= reg_write_data[7:0];
        RATIO_ADDRESS:      ratio          <= reg_write_data;
        EDGE_ADDRESS:       edge_weight    <= reg_write_data;
        COUNT_MODE_ADDRESS: count_mode     <= reg_write_data[6:0];
        BEATS_ADDRESS:      beats          <= reg_write_data[11:0];
        default:            ;
      endcase
    end

  // the rings' copy and the count copy follow the registers only while arm
  // is low, so a write never changes a conversion or a count run under way
  always_latch
    if (!arm) ring_ctl = {ctl_f, ctl_s};

  always_latch
    if (!arm) count_copy = {count_mode, beats};

  assign {ring_ctl_f, ring_ctl_s} = ring_ctl;

  // Run falls for every end (decision, overflow, rst_n, arm dropped, a count
  // run's last beat or window) and toggles ended. The results are held from
  // that fall until the load here toggles loaded, and run cannot rise again
  // before it, so they are taken without a synchroniser of their own.
  always_ff @(posedge sysclk or negedge sys_ready)
    if (!sys_ready) begin
      ended_sync   <= '0;
      run_sync     <= '0;
      running_sync <= '0;
      loaded       <= 1'b0;
    end else begin
      ended_sync   <= {ended_sync[0], ended};
      run_sync     <= {run_sync[0], run};
      running_sync <= {running_sync[0], running};
      if (load) loaded <= ended_sync[1];
    end

  assign load     = ended_sync[1] != loaded;
  assign run_seen = run_sync[1];

  // the period count and its flags are cleared from the load until the next
  // run is seen
  always_ff @(posedge sysclk or negedge sys_ready)
    if (!sys_ready)    count_clear <= 1'b1;
    else if (load)     count_clear <= 1'b1;
    else if (run_seen) count_clear <= 1'b0;

  // period run window, counted from the arming seen here
  assign window_width   = (count_copy[18:14] > WIDEST_WINDOW) ? WIDEST_WINDOW : count_copy[18:14];
  assign window_periods = 21'd1 << window_width;

  always_ff @(posedge sysclk or negedge sys_ready)
    if (!sys_ready) begin
      phase  <= IDLE;
      ticks  <= '0;
      window <= 1'b0;
      late   <= 1'b0;
    end else if (load) begin
      phase  <= IDLE;
      window <= 1'b0;
      late   <= 1'b0;
    end else begin
      case (phase)
        IDLE:
          if (run_seen && run_mode == PERIOD_RUN) begin
            phase <= LEAD;
            ticks <= 21'd1;
          end
        LEAD:
          if (ticks == LEAD_PERIODS - 21'd1) begin
            phase  <= OPEN;
            ticks  <= 21'd1;
            window <= 1'b1;
            late   <= ~running_sync[1];
          end else begin
            ticks  <= ticks + 21'd1;
          end
        OPEN:
          if (ticks == window_periods) begin
            phase  <= CLOSING;
            window <= 1'b0;
          end else begin
            ticks  <= ticks + 21'd1;
          end
        CLOSING:
          phase <= CLOSED;
        default: ;
      endcase
    end

  // The close reaches the controller one period after the window falls, so
  // a slow edge that took the window's last high level has left the
  // synchroniser's first flop by then. Pending clears it as soon as run
  // has fallen, before arm can rise again.
  assign window_clear = pending | ~sys_ready;

  always_ff @(posedge sysclk or posedge window_clear)
    if (window_clear)          window_closed <= 1'b0;
    else if (phase == CLOSING) window_closed <= 1'b1;

  // result
  assign counting    = run_mode == BEAT_RUN || run_mode == PERIOD_RUN;
  assign count_valid = count_ended && (run_mode == BEAT_RUN || !late);
  assign result_ovf  = counting ? ~count_valid : code_ovf;

  always_ff @(posedge sysclk or negedge sys_ready)
    if (!sys_ready) begin
      dout        <= '1;
      ovf         <= 1'b1;
      done        <= 1'b0;
      valid       <= 1'b0;
      count_value <= '0;
      high_value  <= '0;
    end else if (load) begin
      dout        <= (result_ovf || run_mode == PERIOD_RUN) ? '1 : code;
      ovf         <= result_ovf;
      done        <= 1'b1;
      valid       <= count_valid;
      count_value <= count_valid ? count : '0;
      high_value  <= count_valid ? count_high : '0;
    end else if (run_seen) begin
      done <= 1'b0;
    end

  assign count_low    = count_value[15:0];
  assign high_low     = high_value[15:0];
  assign count_status = {valid, 5'd0, high_value[20:16], count_value[20:16]};

  always_comb
    case (reg_address)
      CTL_ADDRESS:          reg_read_data = {8'd0, ctl_f, ctl_s};
      RATIO_ADDRESS:        reg_read_data = ratio;
      EDGE_ADDRESS:         reg_read_data = edge_weight;
      RESULT_ADDRESS:       reg_read_data = {done, ovf, 1'b0, dout};
      COUNT_MODE_ADDRESS:   reg_read_data = {9'd0, count_mode};
      BEATS_ADDRESS:        reg_read_data = {4'd0, beats};
      COUNT_LOW_ADDRESS:    reg_read_data = count_low;
      HIGH_LOW_ADDRESS:     reg_read_data = high_low;
      COUNT_STATUS_ADDRESS: reg_read_data = count_status;
      default:              reg_read_data = '0;
    endcase

endmodule
