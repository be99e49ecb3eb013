*SPEF "IEEE 1481-1998"
*DESIGN "probe_fanout"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 2.0

*CONN
*I u0:Y O *D sky130_fd_sc_hd__nor2_2
*I u1:A I *D sky130_fd_sc_hd__nor2_2
*I u2:A I *D sky130_fd_sc_hd__nor2_2
*I u3:A I *D sky130_fd_sc_hd__nor2_2
*I u4:A I *D sky130_fd_sc_hd__nor2_2
*I u5:A I *D sky130_fd_sc_hd__nor2_2
*I u6:A I *D sky130_fd_sc_hd__nor2_2
*I u7:A I *D sky130_fd_sc_hd__nor2_2
*I u8:A I *D sky130_fd_sc_hd__nor2_2

*CAP
1 n1:1 0.25
2 n1:2 0.25
3 n1:3 0.25
4 n1:4 0.25
5 n1:5 0.25
6 n1:6 0.25
7 n1:7 0.25
8 n1:8 0.25

*RES
1 u0:Y n1:1 0.75
2 n1:1 n1:2 0.75
3 n1:2 n1:3 0.75
4 n1:3 n1:4 0.75
5 n1:4 n1:5 0.75
6 n1:5 n1:6 0.75
7 n1:6 n1:7 0.75
8 n1:7 n1:8 0.75
9 n1:1 u1:A 0.5
10 n1:2 u2:A 0.5
11 n1:3 u3:A 0.5
12 n1:4 u4:A 0.5
13 n1:5 u5:A 0.5
14 n1:6 u6:A 0.5
15 n1:7 u7:A 0.5
16 n1:8 u8:A 0.5
*END
