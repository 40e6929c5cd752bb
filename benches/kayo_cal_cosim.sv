// kayo_cal under d_cosim
// The first node of each port list of the ngspice instance is the most significant bit of
// the vector here, so the instance lists rst_n, clk, i15 ... i1 and ready, cal,
// trim15_4 ... trim1_0 (checked with a three-bit probe under ngspice 45 and Icarus 13).

`timescale 1ps/1ps

module kayo_cal_cosim (
  input  [16:0] in,
  output [76:0] out
);

  kayo_cal logic_core (
    .rst_n (in[16]),
    .clk   (in[15]),
    .i     (in[14:0]),
    .cal   (out[75]),
    .trim  (out[74:0]),
    .ready (out[76])
  );

endmodule
