*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in[0] I
in[1] I
in[2] I
in[3] I
out[0] O
out[1] O
carry O
spare O

*D_NET in[0] 1.5
*CONN
*P in[0] I
*I i2:A I *D sky130_fd_sc_hd__nor2_1
*CAP
1 in[0] 0.5
2 in[0]:1 1.0
*RES
1 in[0] in[0]:1 10.0
2 in[0]:1 i2:A 10.0
*END

*D_NET in[1] 1.5
*CONN
*P in[1] I
*I i1:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 in[1] 0.5
2 in[1]:1 1.0
*RES
1 in[1] in[1]:1 10.0
2 in[1]:1 i1:A 10.0
*END

*D_NET in[2] 1.5
*CONN
*P in[2] I
*I add/u3:A I *D sky130_fd_sc_hd__inv_1
*I add/u4:A I *D sky130_fd_sc_hd__buf_1
*CAP
1 in[2] 0.5
2 in[2]:1 1.0
*RES
1 in[2] in[2]:1 10.0
2 in[2]:1 add/u3:A 10.0
3 in[2]:1 add/u4:A 10.0
*END

*D_NET in[3] 1.5
*CONN
*P in[3] I
*P spare O
*CAP
1 in[3] 0.5
2 in[3]:1 1.0
*RES
1 in[3] in[3]:1 10.0
2 in[3]:1 spare 10.0
*END

*D_NET w[3] 1.5
*CONN
*I i1:Y O *D sky130_fd_sc_hd__inv_1
*I add/u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 i1:Y 0.5
2 w[3]:1 1.0
*RES
1 i1:Y w[3]:1 10.0
2 w[3]:1 add/u1:A 10.0
*END

*D_NET x\[2\] 1.5
*CONN
*I i2:Y O *D sky130_fd_sc_hd__nor2_1
*I add/u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 i2:Y 0.5
2 x\[2\]:1 1.0
*RES
1 i2:Y x\[2\]:1 10.0
2 x\[2\]:1 add/u1:B 10.0
*END

*D_NET add/n\.1 1.5
*CONN
*I add/u1:Y O *D sky130_fd_sc_hd__nand2_1
*I add/u2\[0\]:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 add/u1:Y 0.5
2 add/n\.1:1 1.0
*RES
1 add/u1:Y add/n\.1:1 10.0
2 add/n\.1:1 add/u2\[0\]:A 10.0
*END

*D_NET w[1] 1.5
*CONN
*I add/u2\[0\]:Y O *D sky130_fd_sc_hd__inv_1
*I i3:A I *D sky130_fd_sc_hd__buf_1
*CAP
1 add/u2\[0\]:Y 0.5
2 w[1]:1 1.0
*RES
1 add/u2\[0\]:Y w[1]:1 10.0
2 w[1]:1 i3:A 10.0
*END

*D_NET w[0] 1.5
*CONN
*I add/u3:Y O *D sky130_fd_sc_hd__inv_1
*I i4:A I *D sky130_fd_sc_hd__buf_1
*CAP
1 add/u3:Y 0.5
2 w[0]:1 1.0
*RES
1 add/u3:Y w[0]:1 10.0
2 w[0]:1 i4:A 10.0
*END

*D_NET out[1] 1.5
*CONN
*I i3:X O *D sky130_fd_sc_hd__buf_1
*P out[1] O
*CAP
1 i3:X 0.5
2 out[1]:1 1.0
*RES
1 i3:X out[1]:1 10.0
2 out[1]:1 out[1] 10.0
*END

*D_NET out[0] 1.5
*CONN
*I i4:X O *D sky130_fd_sc_hd__buf_1
*P out[0] O
*CAP
1 i4:X 0.5
2 out[0]:1 1.0
*RES
1 i4:X out[0]:1 10.0
2 out[0]:1 out[0] 10.0
*END

*D_NET carry 1.5
*CONN
*I add/u4:X O *D sky130_fd_sc_hd__buf_1
*P carry O
*CAP
1 add/u4:X 0.5
2 carry:1 1.0
*RES
1 add/u4:X carry:1 10.0
2 carry:1 carry 10.0
*END
