module probe_fanout (in, b);
  input in, b;
  wire n1;

  sky130_fd_sc_hd__nor2_2 u0 (.A(in), .B(b), .Y(n1));
  sky130_fd_sc_hd__nor2_2 u1 (.A(n1), .B(b), .Y());
  sky130_fd_sc_hd__nor2_2 u2 (.A(n1), .B(b), .Y());
  sky130_fd_sc_hd__nor2_2 u3 (.A(n1), .B(b), .Y());
  sky130_fd_sc_hd__nor2_2 u4 (.A(n1), .B(b), .Y());
  sky130_fd_sc_hd__nor2_2 u5 (.A(n1), .B(b), .Y());
  sky130_fd_sc_hd__nor2_2 u6 (.A(n1), .B(b), .Y());
  sky130_fd_sc_hd__nor2_2 u7 (.A(n1), .B(b), .Y());
  sky130_fd_sc_hd__nor2_2 u8 (.A(n1), .B(b), .Y());
endmodule

module probe_long (in, b);
  input in, b;
  wire n2;

  sky130_fd_sc_hd__nor2_2 u0 (.A(in), .B(b), .Y(n2));
  sky130_fd_sc_hd__nor2_2 u1 (.A(n2), .B(b), .Y());
endmodule
