`timescale 1ns / 1ps

module logic_reset;

  localparam real SYSCLK_PERIOD = 10.0;

  `include "logic_harness.svh"

  int          unknown = 0;

  // every output bit that is not 0 or 1, at every read address
  task automatic count_unknown(input string when);
    logic [53:0] outputs;
    for (int address = 0; address < 16; address++) begin
      reg_address = address[3:0];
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
