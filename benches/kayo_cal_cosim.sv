// kayo_cal under d_cosim
// The first node of each port list of the ngspice instance is the most significant bit of
// the concatenated ports here, so the instance lists rst_n, clk, i15 ... i1 and ready, cal,
// trim15_4 ... trim1_0, trimb15_4 ... trimb1_0 (checked with one-hot probes under ngspice 45
// and Icarus 13, before the trimb ports were added).
// The outputs are split into ports of 32 bits or fewer, because the ngspice shim keeps
// only the first 32 bits of a port and stalls the transient when a wider one changes.

`timescale 1ps/1ps

module kayo_cal_cosim (
  input  [16:0] in,
  output [12:0] out_high,
  output [31:0] out_middle,
  output [31:0] out_low,
  output [10:0] out_b_high,
  output [31:0] out_b_middle,
  output [31:0] out_b_low
);

  kayo_cal logic_core (
    .rst_n (in[16]),
    .clk   (in[15]),
    .i     (in[14:0]),
    .cal   (out_high[11]),
    .trim  ({out_high[10:0], out_middle, out_low}),
    .trim_b ({out_b_high, out_b_middle, out_b_low}),
    .ready (out_high[12])
  );

endmodule
