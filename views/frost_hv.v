// frost-trip 3.3 V thick-oxide cells: functional models with specify delays
`timescale 1ns / 1ps

`celldefine
module hv_inv_x1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  // delays (ns) from the Liberty at its middle input slew and load
  specify
    (A => Y) = (0.2347, 0.1994);
  endspecify
endmodule
`endcelldefine

