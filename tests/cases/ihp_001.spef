*SPEF "IEEE 1481-1998"
*DESIGN "ihp_001"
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

*D_NET ihp_001 1.0273199999999998
*CONN
*I drv:X O *D sg13g2_buf_8
*I ld1:S I *D sg13g2_mux2_1
*I ld2:A I *D sg13g2_buf_8
*I ld3:A_N I *D sg13g2_nand2b_1
*I ld4:A0 I *D sg13g2_mux2_1
*I ld5:A I *D sg13g2_inv_1
*I ld6:B I *D sg13g2_nand2_1
*I ld7:A0 I *D sg13g2_mux2_1
*I ld8:A0 I *D sg13g2_mux2_1
*CAP
1 ihp_001:2 0.004210920000000001
2 ihp_001:4 0.11563999999999999
3 ihp_001:6 0.060356520000000004
4 ihp_001:8 0.019823999999999998
5 ihp_001:9 0.024544
6 ihp_001:11 0.06456744
7 ihp_001:12 0.014159999999999999
8 ihp_001:14 0.09685116
9 ihp_001:15 0.009357600000000002
10 ihp_001:17 0.038703999999999995
11 ihp_001:19 0.16756
12 ihp_001:20 0.05947199999999999
13 ihp_001:22 0.12305244
14 ihp_001:24 0.19697748000000004
15 ihp_001:25 0.0060824400000000015
16 ihp_001:27 0.02596
*RES
1 ihp_001:1 ihp_001:2 0.011587499999999997
2 ihp_001:3 ihp_001:4 0.3154375
3 ihp_001:5 ihp_001:6 0.16608749999999997
4 ihp_001:7 ihp_001:8 0.05407499999999999
5 ihp_001:4 ihp_001:9 0.06695
6 ihp_001:10 ihp_001:11 0.17767499999999994
7 ihp_001:8 ihp_001:12 0.03862499999999999
8 ihp_001:13 ihp_001:14 0.26651249999999993
9 ihp_001:14 ihp_001:15 0.025749999999999995
10 ihp_001:16 ihp_001:17 0.10557499999999997
11 ihp_001:18 ihp_001:19 0.45706249999999987
12 ihp_001:19 ihp_001:20 0.16222499999999998
13 ihp_001:21 ihp_001:22 0.3386124999999999
14 ihp_001:23 ihp_001:24 0.5420374999999998
15 ihp_001:24 ihp_001:25 0.0167375
16 ihp_001:26 ihp_001:27 0.07081249999999999
17 drv:X ihp_001:28 20.0
18 ihp_001:28 ihp_001:18 20.0
19 ihp_001:18 ihp_001:1 20.0
20 ld1:S ihp_001:29 20.0
21 ihp_001:29 ihp_001:30 20.0
22 ihp_001:30 ihp_001:24 20.0
23 ld2:A ihp_001:31 20.0
24 ihp_001:31 ihp_001:32 20.0
25 ihp_001:32 ihp_001:11 20.0
26 ld3:A_N ihp_001:33 20.0
27 ihp_001:33 ihp_001:17 20.0
28 ld4:A0 ihp_001:34 20.0
29 ihp_001:34 ihp_001:35 20.0
30 ihp_001:35 ihp_001:15 20.0
31 ld5:A ihp_001:36 20.0
32 ihp_001:36 ihp_001:37 20.0
33 ihp_001:37 ihp_001:22 20.0
34 ld6:B ihp_001:38 20.0
35 ihp_001:38 ihp_001:4 20.0
36 ihp_001:4 ihp_001:5 20.0
37 ld7:A0 ihp_001:39 20.0
38 ihp_001:39 ihp_001:8 20.0
39 ld8:A0 ihp_001:40 20.0
40 ihp_001:40 ihp_001:27 20.0
41 ihp_001:3 ihp_001:2 20.0
42 ihp_001:7 ihp_001:6 20.0
43 ihp_001:9 ihp_001:10 20.0
44 ihp_001:12 ihp_001:13 20.0
45 ihp_001:16 ihp_001:14 20.0
46 ihp_001:20 ihp_001:21 20.0
47 ihp_001:19 ihp_001:23 20.0
48 ihp_001:26 ihp_001:25 20.0
*END
