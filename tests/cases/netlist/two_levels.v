module adder (a, b, y, \co[1] );
  input [1:0] a;
  input b;
  output [1:0] y;
  output \co[1] ;
  wire \n.1 ;

  sky130_fd_sc_hd__nand2_1 u1 (.A(a[1]),
    .B(b),
    .Y(\n.1 ));
  sky130_fd_sc_hd__inv_1 \u2[0]  (.A(\n.1 ),
    .Y(y[1]));
  sky130_fd_sc_hd__inv_1 u3 (.A(a[0]),
    .Y(y[0]));
  sky130_fd_sc_hd__buf_1 u4 (.A(a[0]),
    .X(\co[1] ));
endmodule

module top (in,
    out,
    carry,
    spare);
  input [3:0] in;
  output [1:0] out;
  output carry;
  output spare;

  wire [3:0] w;
  wire \x[2] ;

  assign spare = in[3];

  adder add (.a({w[3], in[2]}),
    .b(\x[2] ),
    .y(w[1:0]),
    .\co[1] (carry));
  sky130_fd_sc_hd__inv_1 i1 (.A(in[1]),
    .Y(w[3]));
  sky130_fd_sc_hd__nor2_1 i2 (.A(in[0]),
    .B(1'b0),
    .Y(\x[2] ));
  sky130_fd_sc_hd__buf_1 i3 (.A(w[1]),
    .X(out[1]));
  sky130_fd_sc_hd__buf_1 i4 (.A(w[0]),
    .X(out[0]));
  /* in[3] drives no cell, and w[2] is left open */
endmodule
