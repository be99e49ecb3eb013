*SPEF "IEEE 1481-1998"
*DESIGN "probe_long"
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

*D_NET n2 200.0

*CONN
*I u0:Y O *D sky130_fd_sc_hd__nor2_2
*I u1:A I *D sky130_fd_sc_hd__nor2_2

*CAP
1 u0:Y 10.0
2 n2:1 20.0
3 n2:2 20.0
4 n2:3 20.0
5 n2:4 20.0
6 n2:5 20.0
7 n2:6 20.0
8 n2:7 20.0
9 n2:8 20.0
10 n2:9 20.0
11 u1:A 10.0

*RES
1 u0:Y n2:1 30.0
2 n2:1 n2:2 30.0
3 n2:2 n2:3 30.0
4 n2:3 n2:4 30.0
5 n2:4 n2:5 30.0
6 n2:5 n2:6 30.0
7 n2:6 n2:7 30.0
8 n2:7 n2:8 30.0
9 n2:8 n2:9 30.0
10 n2:9 u1:A 30.0
*END
