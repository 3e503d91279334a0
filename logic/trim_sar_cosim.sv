`timescale 1ns/1ps
// trim_sar_cosim: trim_sar with one input and one output vector, for ngspice's d_cosim (Icarus,
// simulation="ivlng"). Bit orders (d_cosim puts a vector's bits on the listed nodes MSB first):
//   din  = {clk, rst_n, en, start, cmp, sel, stored[4:0]}     din[10] = clk ... din[0] = stored[0]
//   dout = {done, strobe, trim[4:0], result[4:0]}             dout[11] = done ... dout[0] = result[0]
// so the instance reads
//   a1 [ clk rst_n en start cmp sel s4 s3 s2 s1 s0 ] [ done strobe t4 t3 t2 t1 t0 r4 r3 r2 r1 r0 ] model
module trim_sar_cosim (
  input  wire [10:0] din,
  output wire [11:0] dout
);

  trim_sar #(.SETTLE(5)) u_sar (
    .clk   (din[10]),
    .rst_n (din[9]),
    .en    (din[8]),
    .start (din[7]),
    .cmp   (din[6]),
    .sel   (din[5]),
    .stored(din[4:0]),
    .trim  (dout[9:5]),
    .result(dout[4:0]),
    .strobe(dout[10]),
    .done  (dout[11])
  );

endmodule
