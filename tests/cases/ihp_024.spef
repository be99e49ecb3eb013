*SPEF "IEEE 1481-1998"
*DESIGN "ihp_024"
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

*D_NET ihp_024 4.0331349
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A1 I *D sg13g2_mux2_1
*I ld2:A I *D sg13g2_nand2_1
*I ld3:A0 I *D sg13g2_mux2_1
*I ld4:A I *D sg13g2_buf_8
*I ld5:S I *D sg13g2_mux2_1
*CAP
1 ihp_024:20 0.24394495000000002
2 ihp_024:2 0.24394495000000002
3 ihp_024:21 0.4153799999999999
4 ihp_024:4 0.4153799999999999
5 ihp_024:5 0.19319999999999998
6 ihp_024:7 0.1553434
7 ihp_024:8 0.4320779
8 ihp_024:9 0.38649810000000007
9 ihp_024:11 0.21022
10 ihp_024:22 0.35741999999999996
11 ihp_024:13 0.35741999999999996
12 ihp_024:23 0.25162
13 ihp_024:14 0.25162
14 ihp_024:16 0.11906560000000001
*RES
1 ihp_024:1 ihp_024:20 1.3505874999999998
2 ihp_024:20 ihp_024:2 1.3505874999999998
3 ihp_024:3 ihp_024:21 2.325224999999999
4 ihp_024:21 ihp_024:4 2.325224999999999
5 ihp_024:4 ihp_024:5 1.0815
6 ihp_024:6 ihp_024:7 0.8600499999999998
7 ihp_024:2 ihp_024:8 2.3921749999999995
8 ihp_024:8 ihp_024:9 2.1398249999999996
9 ihp_024:10 ihp_024:11 1.176775
10 ihp_024:12 ihp_024:22 2.0007749999999995
11 ihp_024:22 ihp_024:13 2.0007749999999995
12 ihp_024:13 ihp_024:23 1.4085249999999996
13 ihp_024:23 ihp_024:14 1.4085249999999996
14 ihp_024:15 ihp_024:16 0.6591999999999999
15 drv:X ihp_024:1 20.0
16 ld1:A1 ihp_024:7 20.0
17 ld2:A ihp_024:16 20.0
18 ld3:A0 ihp_024:17 20.0
19 ihp_024:17 ihp_024:4 20.0
20 ld4:A ihp_024:18 20.0
21 ihp_024:18 ihp_024:13 20.0
22 ld5:S ihp_024:19 20.0
23 ihp_024:19 ihp_024:11 20.0
24 ihp_024:2 ihp_024:3 20.0
25 ihp_024:6 ihp_024:5 20.0
26 ihp_024:9 ihp_024:10 20.0
27 ihp_024:8 ihp_024:12 20.0
28 ihp_024:15 ihp_024:14 20.0
*END
