module hestoa_cosim (
  input  logic [4:0]  in_vec,
  output logic [15:0] out_vec
);

  controller controller (
    .rst_n  (in_vec[0]),
    .arm    (in_vec[1]),
    .cnc    (in_vec[2]),
    .cnf    (in_vec[3]),
    .detect (in_vec[4]),
    .run    (out_vec[13]),
    .done   (out_vec[14]),
    .ovf    (out_vec[15]),
    .dout   (out_vec[12:0])
  );

endmodule
