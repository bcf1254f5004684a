`timescale 1ns / 1ps

module logic_reset;

  localparam real SYSCLK_PERIOD = 10.0;

  // pins are unknown until the resets are asserted, as at power-up
  logic        rst_n;
  logic        arm;
  logic        cnc;
  logic        cnf;
  logic        detect;
  logic        sysclk = 1'b0;
  logic        sys_rst_n;
  logic        reg_write;
  logic [1:0]  reg_address;
  logic [15:0] reg_write_data;

  wire         run;
  wire  [3:0]  ring_ctl_s;
  wire  [3:0]  ring_ctl_f;
  wire  [15:0] reg_read_data;
  wire  [12:0] dout;
  wire         done;
  wire         ovf;

  int          unknown = 0;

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

  // every output bit that is not 0 or 1, at every read address
  task automatic count_unknown(input string when);
    logic [53:0] outputs;
    for (int address = 0; address < 4; address++) begin
      reg_address = address[1:0];
      #1;
      outputs = {run, ring_ctl_s, ring_ctl_f, reg_read_data, dout, done, ovf};
      for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
          unknown++;
          $display("unknown %s: output bit %0d at read address %0d", when, bit_index, address);
        end
    end
  endtask

  initial begin
    #1;
    {rst_n, arm, cnc, cnf, detect} = '0;
    {sys_rst_n, reg_write, reg_address, reg_write_data} = '0;
    repeat (3) @(posedge sysclk);
    count_unknown("in reset");

    sys_rst_n = 1'b1;
    rst_n     = 1'b1;
    repeat (4) @(posedge sysclk);
    count_unknown("after reset");

    arm = 1'b1;
    repeat (4) @(posedge sysclk);
    count_unknown("armed");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
