  // pins are unknown until the resets are asserted, as at power-up
  logic        rst_n;
  logic        arm;
  logic        cnc;
  logic        cnf;
  logic        detect;
  logic        sysclk = 1'b0;
  logic        sys_rst_n;
  logic        reg_write;
  logic [3:0]  reg_address;
  logic [15:0] reg_write_data;

  wire         run;
  wire  [3:0]  ring_ctl_s;
  wire  [3:0]  ring_ctl_f;
  wire  [15:0] reg_read_data;
  wire  [12:0] dout;
  wire         done;
  wire         ovf;

  hestoa_logic dut (
    .rst_n          (rst_n),
    .arm            (arm),
    .cnc            (cnc),
    .cnf            (cnf),
    .detect         (detect),
    .run            (run),
    .ring_ctl_s     (ring_ctl_s),
    .ring_ctl_f     (ring_ctl_f),
    .sysclk         (sysclk),
    .sys_rst_n      (sys_rst_n),
    .reg_write      (reg_write),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_read_data  (reg_read_data),
    .dout           (dout),
    .done           (done),
    .ovf            (ovf)
  );

  always #(SYSCLK_PERIOD / 2) sysclk = ~sysclk;
