// One input and one output vector around the logic, for co-simulation in ngspice.
module baceld_logic_cosim (
    input  logic [3:0]  in,     // {ql, qh, rst_n, clk}
    output logic [15:0] out     // {code, cal_done, cal, trimh, triml, dn, up}
);

  baceld_logic logic_core (
      .clk     (in[0]),
      .rst_n   (in[1]),
      .qh      (in[2]),
      .ql      (in[3]),
      .up      (out[0]),
      .dn      (out[1]),
      .triml   (out[6:2]),
      .trimh   (out[11:7]),
      .cal     (out[12]),
      .cal_done(out[13]),
      .code    (out[15:14])
  );

endmodule
