module hestoa_cosim (
  input  logic [27:0] in_vec,
  output logic [15:0] read_vec,
  output logic [23:0] out_vec
);

  // The output vector is out_vec[39:0] to the deck: read_vec holds bits 39
  // to 24 as a port of its own, declared first, because d_cosim's shim
  // reads no output bit above 31 of one port. The deck's list therefore
  // still runs from bit 39 down to bit 0.
  hestoa_logic logic_top (
    .rst_n          (in_vec[0]),
    .arm            (in_vec[1]),
    .cnc            (in_vec[2]),
    .cnf            (in_vec[3]),
    .detect         (in_vec[4]),
    .sysclk         (in_vec[5]),
    .sys_rst_n      (in_vec[6]),
    .reg_write      (in_vec[7]),
    .reg_address    (in_vec[11:8]),
    .reg_write_data (in_vec[27:12]),
    .reg_read_data  (read_vec),
    .run            (out_vec[13]),
    .ring_ctl_s     (out_vec[19:16]),
    .ring_ctl_f     (out_vec[23:20]),
    .dout           (out_vec[12:0]),
    .done           (out_vec[14]),
    .ovf            (out_vec[15])
  );

endmodule
