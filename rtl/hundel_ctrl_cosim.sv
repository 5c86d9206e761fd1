`timescale 1ps/1fs

// hundel_ctrl with one input and one output vector for ngspice's d_cosim.
// The input vector is 25 bits wide, which is what its fields add up to:
// {reg_write, reg_wdata, reg_addr, ph, short_flag, long_flag, vhi, vlo, rstb, ck4}.
module hundel_ctrl_cosim (
  input  logic [24:0] inputs,
  output logic [14:0] outputs
);

  hundel_ctrl ctrl (
    .ck4        (inputs[0]),
    .rstb       (inputs[1]),
    .vlo        (inputs[2]),
    .vhi        (inputs[3]),
    .long_flag  (inputs[4]),
    .short_flag (inputs[5]),
    .ph         (inputs[13:6]),
    .reg_addr   (inputs[15:14]),
    .reg_wdata  (inputs[23:16]),
    .reg_write  (inputs[24]),
    .acq        (outputs[14]),
    .reg_rdata  (outputs[13:6]),
    .fail       (outputs[5]),
    .lock       (outputs[4]),
    .pre        (outputs[3]),
    .en         (outputs[2]),
    .band       (outputs[1:0])
  );

endmodule
