*SPEF "IEEE 1481-1998"
*DESIGN "sky130_043"
*DATE ""
*VENDOR ""
*PROGRAM "PARE"
*VERSION ""
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET sky130_043 1.09235776002
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld2:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:B I *D sky130_fd_sc_hd__nor2_2
*I ld4:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld5:A1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_043:2 0.04574925108
2 sky130_043:4 0.1510889406
3 sky130_043:5 0.0501636525
4 sky130_043:7 0.21679921949999995
5 sky130_043:8 0.09430766670000001
6 sky130_043:9 0.11678098302000002
7 sky130_043:11 0.03129060899999999
8 sky130_043:13 0.17567441909999998
9 sky130_043:14 0.033525652499999996
10 sky130_043:16 0.17697736602
*RES
1 sky130_043:1 sky130_043:2 0.2544642857142857
2 sky130_043:3 sky130_043:4 0.13238333333333333
3 sky130_043:1 sky130_043:5 0.2790178571428571
4 sky130_043:6 sky130_043:7 0.18995833333333334
5 sky130_043:5 sky130_043:8 0.5245535714285714
6 sky130_043:8 sky130_043:9 0.6495535714285714
7 sky130_043:10 sky130_043:11 0.027416666666666666
8 sky130_043:12 sky130_043:13 0.153925
9 sky130_043:7 sky130_043:14 0.029375000000000002
10 sky130_043:15 sky130_043:16 0.984375
11 drv:Y sky130_043:1 4.5
12 ld1:A sky130_043:17 4.5
13 sky130_043:17 sky130_043:7 3.41
14 ld2:B1 sky130_043:18 4.5
15 sky130_043:18 sky130_043:13 3.41
16 ld3:B sky130_043:19 4.5
17 sky130_043:19 sky130_043:4 3.41
18 ld4:A1 sky130_043:20 4.5
19 sky130_043:20 sky130_043:11 3.41
20 ld5:A1 sky130_043:16 4.5
21 sky130_043:2 sky130_043:3 3.41
22 sky130_043:5 sky130_043:6 3.41
23 sky130_043:9 sky130_043:10 3.41
24 sky130_043:8 sky130_043:12 3.41
25 sky130_043:15 sky130_043:14 3.41
*END
