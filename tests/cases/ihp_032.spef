*SPEF "IEEE 1481-1998"
*DESIGN "ihp_032"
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

*D_NET ihp_032 3.4517732199999998
*CONN
*I drv:Y O *D sg13g2_nand2b_1
*I ld1:A_N I *D sg13g2_nand2b_1
*I ld2:A1 I *D sg13g2_mux2_1
*I ld3:A I *D sg13g2_buf_8
*I ld4:A0 I *D sg13g2_mux2_1
*CAP
1 ihp_032:2 0.00367152
2 ihp_032:27 0.25293203500000006
3 ihp_032:4 0.25293203500000006
4 ihp_032:5 0.035530400000000004
5 ihp_032:7 0.24461502000000002
6 ihp_032:28 0.29647524000000003
7 ihp_032:8 0.29647524000000003
8 ihp_032:29 0.29823329499999995
9 ihp_032:10 0.29823329499999995
10 ihp_032:12 0.33220924
11 ihp_032:30 0.38015530000000003
12 ihp_032:31 0.38015530000000003
13 ihp_032:14 0.38015530000000003
*RES
1 ihp_032:1 ihp_032:2 0.020599999999999997
2 ihp_032:3 ihp_032:27 1.4664624999999998
3 ihp_032:27 ihp_032:4 1.4664624999999998
4 ihp_032:4 ihp_032:5 0.20599999999999996
5 ihp_032:6 ihp_032:7 1.3724749999999997
6 ihp_032:2 ihp_032:28 1.6634499999999997
7 ihp_032:28 ihp_032:8 1.6634499999999997
8 ihp_032:9 ihp_032:29 1.7291124999999996
9 ihp_032:29 ihp_032:10 1.7291124999999996
10 ihp_032:11 ihp_032:12 1.9260999999999997
11 ihp_032:13 ihp_032:30 2.1329583333333333
12 ihp_032:30 ihp_032:31 2.1329583333333333
13 ihp_032:31 ihp_032:14 2.1329583333333333
14 drv:Y ihp_032:15 20.0
15 ihp_032:15 ihp_032:16 20.0
16 ihp_032:16 ihp_032:1 20.0
17 ihp_032:1 ihp_032:11 20.0
18 ld1:A_N ihp_032:17 20.0
19 ihp_032:17 ihp_032:18 20.0
20 ihp_032:18 ihp_032:7 20.0
21 ld2:A1 ihp_032:19 20.0
22 ihp_032:19 ihp_032:20 20.0
23 ihp_032:20 ihp_032:14 20.0
24 ld3:A ihp_032:21 20.0
25 ihp_032:21 ihp_032:22 20.0
26 ihp_032:22 ihp_032:23 20.0
27 ihp_032:23 ihp_032:10 20.0
28 ld4:A0 ihp_032:24 20.0
29 ihp_032:24 ihp_032:25 20.0
30 ihp_032:25 ihp_032:26 20.0
31 ihp_032:26 ihp_032:5 20.0
32 ihp_032:2 ihp_032:3 20.0
33 ihp_032:6 ihp_032:4 20.0
34 ihp_032:8 ihp_032:9 20.0
35 ihp_032:13 ihp_032:12 20.0
*END
