*SPEF "IEEE 1481-1998"
*DESIGN "ihp_002"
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

*D_NET ihp_002 7.099167599999999
*CONN
*I drv:Y O *D sg13g2_nand2b_1
*I ld1:A I *D sg13g2_inv_1
*I ld2:A_N I *D sg13g2_nand2b_1
*I ld3:S I *D sg13g2_mux2_1
*I ld4:A_N I *D sg13g2_nand2b_1
*I ld5:A0 I *D sg13g2_mux2_1
*CAP
1 ihp_002:21 0.25575999999999993
2 ihp_002:2 0.25575999999999993
3 ihp_002:3 0.06946
4 ihp_002:22 0.35626660000000004
5 ihp_002:5 0.35626660000000004
6 ihp_002:6 0.1530179
7 ihp_002:8 0.21849999999999997
8 ihp_002:23 0.3985907000000001
9 ihp_002:9 0.3985907000000001
10 ihp_002:24 0.4346999999999999
11 ihp_002:11 0.4346999999999999
12 ihp_002:25 0.45230975
13 ihp_002:26 0.45230975
14 ihp_002:27 0.45230975
15 ihp_002:13 0.45230975
16 ihp_002:28 0.23510804999999999
17 ihp_002:14 0.23510804999999999
18 ihp_002:29 0.37202499999999994
19 ihp_002:30 0.37202499999999994
20 ihp_002:31 0.37202499999999994
21 ihp_002:16 0.37202499999999994
*RES
1 ihp_002:1 ihp_002:21 1.4316999999999995
2 ihp_002:21 ihp_002:2 1.4316999999999995
3 ihp_002:2 ihp_002:3 0.3888249999999999
4 ihp_002:4 ihp_002:22 1.9724499999999996
5 ihp_002:22 ihp_002:5 1.9724499999999996
6 ihp_002:5 ihp_002:6 0.8471749999999999
7 ihp_002:7 ihp_002:8 1.2231249999999998
8 ihp_002:6 ihp_002:23 2.2067749999999995
9 ihp_002:23 ihp_002:9 2.2067749999999995
10 ihp_002:10 ihp_002:24 2.4333749999999994
11 ihp_002:24 ihp_002:11 2.4333749999999994
12 ihp_002:12 ihp_002:25 2.5041874999999996
13 ihp_002:25 ihp_002:26 2.5041874999999996
14 ihp_002:26 ihp_002:27 2.5041874999999996
15 ihp_002:27 ihp_002:13 2.5041874999999996
16 ihp_002:13 ihp_002:28 1.3016624999999997
17 ihp_002:28 ihp_002:14 1.3016624999999997
18 ihp_002:15 ihp_002:29 2.0825312499999997
19 ihp_002:29 ihp_002:30 2.0825312499999997
20 ihp_002:30 ihp_002:31 2.0825312499999997
21 ihp_002:31 ihp_002:16 2.0825312499999997
22 drv:Y ihp_002:17 20.0
23 ihp_002:17 ihp_002:1 20.0
24 ld1:A ihp_002:6 20.0
25 ld2:A_N ihp_002:18 20.0
26 ihp_002:18 ihp_002:11 20.0
27 ld3:S ihp_002:19 20.0
28 ihp_002:19 ihp_002:16 20.0
29 ld4:A_N ihp_002:14 20.0
30 ld5:A0 ihp_002:20 20.0
31 ihp_002:20 ihp_002:8 20.0
32 ihp_002:4 ihp_002:3 20.0
33 ihp_002:5 ihp_002:7 20.0
34 ihp_002:9 ihp_002:10 20.0
35 ihp_002:12 ihp_002:2 20.0
36 ihp_002:13 ihp_002:15 20.0
*END
