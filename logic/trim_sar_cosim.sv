`timescale 1ns/1ps
// trim_sar_cosim: trim_sar with one input and one output vector, for ngspice's d_cosim (Icarus,
// simulation="ivlng"). Bit orders (d_cosim puts a vector's bits on the listed nodes MSB first):
//   din  = {clk, rst_n, en, start, cmp}      din[4] = clk ... din[0] = cmp
//   dout = {done, strobe, code[4:0]}          dout[6] = done, dout[5] = strobe, dout[4:0] = code
// so the instance reads  a1 [ clk rst_n en start cmp ] [ done strobe c4 c3 c2 c1 c0 ] model
module trim_sar_cosim (
  input  wire [4:0] din,
  output wire [6:0] dout
);

  trim_sar #(.SETTLE(5)) u_sar (
    .clk   (din[4]),
    .rst_n (din[3]),
    .en    (din[2]),
    .start (din[1]),
    .cmp   (din[0]),
    .code  (dout[4:0]),
    .strobe(dout[5]),
    .done  (dout[6])
  );

endmodule
