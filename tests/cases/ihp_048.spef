*SPEF "IEEE 1481-1998"
*DESIGN "ihp_048"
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

*D_NET ihp_048 1.80605944
*CONN
*I drv:Y O *D sg13g2_inv_1
*I ld1:S I *D sg13g2_mux2_1
*I ld2:A_N I *D sg13g2_nand2b_1
*I ld3:A_N I *D sg13g2_nand2b_1
*I ld4:A1 I *D sg13g2_mux2_1
*I ld5:A I *D sg13g2_inv_1
*I ld6:A0 I *D sg13g2_mux2_1
*CAP
1 ihp_048:2 0.1242
2 ihp_048:3 0.08647999999999999
3 ihp_048:5 0.16200582
4 ihp_048:7 0.30060570000000003
5 ihp_048:8 0.14628
6 ihp_048:10 0.08536284000000001
7 ihp_048:11 0.27231999999999995
8 ihp_048:13 0.29096796
9 ihp_048:14 0.06012114000000001
10 ihp_048:16 0.04921999999999999
11 ihp_048:17 0.053695980000000004
12 ihp_048:19 0.17479999999999998
*RES
1 ihp_048:1 ihp_048:2 0.6952499999999999
2 ihp_048:2 ihp_048:3 0.48409999999999986
3 ihp_048:4 ihp_048:5 0.9089749999999998
4 ihp_048:6 ihp_048:7 1.6866249999999996
5 ihp_048:3 ihp_048:8 0.8188499999999999
6 ihp_048:9 ihp_048:10 0.47894999999999993
7 ihp_048:1 ihp_048:11 1.5243999999999998
8 ihp_048:12 ihp_048:13 1.6325499999999997
9 ihp_048:13 ihp_048:14 0.33732499999999993
10 ihp_048:15 ihp_048:16 0.27552499999999996
11 ihp_048:7 ihp_048:17 0.3012749999999999
12 ihp_048:18 ihp_048:19 0.9784999999999998
13 drv:Y ihp_048:20 20.0
14 ihp_048:20 ihp_048:1 20.0
15 ld1:S ihp_048:21 20.0
16 ihp_048:21 ihp_048:22 20.0
17 ihp_048:22 ihp_048:5 20.0
18 ld2:A_N ihp_048:23 20.0
19 ihp_048:23 ihp_048:19 20.0
20 ld3:A_N ihp_048:24 20.0
21 ihp_048:24 ihp_048:25 20.0
22 ihp_048:25 ihp_048:10 20.0
23 ld4:A1 ihp_048:26 20.0
24 ihp_048:26 ihp_048:27 20.0
25 ihp_048:27 ihp_048:7 20.0
26 ld5:A ihp_048:28 20.0
27 ihp_048:28 ihp_048:29 20.0
28 ihp_048:29 ihp_048:13 20.0
29 ld6:A0 ihp_048:30 20.0
30 ihp_048:30 ihp_048:16 20.0
31 ihp_048:3 ihp_048:4 20.0
32 ihp_048:2 ihp_048:6 20.0
33 ihp_048:8 ihp_048:9 20.0
34 ihp_048:11 ihp_048:12 20.0
35 ihp_048:15 ihp_048:14 20.0
36 ihp_048:18 ihp_048:17 20.0
*END
