*SPEF "IEEE 1481-1998"
*DESIGN "ihp_058"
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

*D_NET ihp_058 2.0795254000000005
*CONN
*I drv:Y O *D sg13g2_inv_1
*I ld1:A_N I *D sg13g2_nand2b_1
*I ld2:A_N I *D sg13g2_nand2b_1
*I ld3:A I *D sg13g2_buf_8
*I ld4:A I *D sg13g2_buf_8
*I ld5:A0 I *D sg13g2_mux2_1
*I ld6:A1 I *D sg13g2_mux2_1
*I ld7:A0 I *D sg13g2_mux2_1
*I ld8:A_N I *D sg13g2_nand2b_1
*CAP
1 ihp_058:2 0.013953
2 ihp_058:4 0.11143008000000003
3 ld1:A_N 0.09870504000000002
4 ihp_058:6 0.1339488
5 ihp_058:7 0.050230800000000006
6 ld7:A0 0.07669416000000001
7 ihp_058:9 0.07910160000000001
8 ihp_058:10 0.13997544000000003
9 ihp_058:12 0.0846482
10 ihp_058:14 0.1344139
11 ld2:A_N 0.07222320000000002
12 ihp_058:23 0.24371240000000002
13 ihp_058:17 0.24371240000000002
14 ihp_058:18 0.28231570000000006
15 ld5:A0 0.014788560000000003
16 ihp_058:21 0.28557140000000003
17 ld4:A 0.01410072
*RES
1 ihp_058:1 ihp_058:2 0.07724999999999999
2 ihp_058:3 ihp_058:4 1.366875
3 ihp_058:4 ld1:A_N 1.2107812500000001
4 ihp_058:5 ihp_058:6 0.7415999999999998
5 ihp_058:6 ihp_058:7 0.27809999999999996
6 ihp_058:8 ld7:A0 0.94078125
7 drv:Y ihp_058:9 0.9703124999999999
8 ihp_058:9 ihp_058:10 1.7170312500000002
9 ihp_058:11 ihp_058:12 0.4686499999999999
10 ihp_058:13 ihp_058:14 0.7441749999999999
11 ihp_058:15 ld2:A_N 0.8859375
12 ihp_058:16 ihp_058:23 1.3492999999999997
13 ihp_058:23 ihp_058:17 1.3492999999999997
14 ihp_058:12 ihp_058:18 1.5630249999999999
15 ihp_058:19 ld5:A0 0.18140625
16 ihp_058:20 ihp_058:21 1.5810499999999996
17 ihp_058:22 ld4:A 0.17296874999999998
18 drv:Y ihp_058:1 20.0
19 ld1:A_N ihp_058:13 20.0
20 ld3:A ihp_058:17 20.0
21 ld6:A1 ihp_058:12 20.0
22 ld7:A0 ihp_058:20 20.0
23 ld8:A_N ihp_058:7 20.0
24 ihp_058:3 ihp_058:2 20.0
25 ihp_058:4 ihp_058:5 20.0
26 ihp_058:8 ihp_058:6 20.0
27 ihp_058:10 ihp_058:11 20.0
28 ihp_058:15 ihp_058:14 20.0
29 ihp_058:9 ihp_058:16 20.0
30 ihp_058:19 ihp_058:18 20.0
31 ihp_058:22 ihp_058:21 20.0
*END
