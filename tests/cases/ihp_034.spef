*SPEF "IEEE 1481-1998"
*DESIGN "ihp_034"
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

*D_NET ihp_034 2.30153916
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:S I *D sg13g2_mux2_1
*I ld2:A I *D sg13g2_nand2_1
*I ld3:A1 I *D sg13g2_mux2_1
*I ld4:B I *D sg13g2_nand2b_1
*I ld5:A I *D sg13g2_nand2_1
*CAP
1 ihp_034:2 0.33212736000000004
2 ihp_034:4 0.012632760000000002
3 ihp_034:6 0.4089271200000001
4 ihp_034:8 0.17283257999999999
5 ihp_034:9 0.43907598000000003
6 ihp_034:11 0.20914236000000003
7 ihp_034:12 0.23420394000000003
8 ihp_034:14 0.06456744
9 ihp_034:15 0.41313804000000004
10 ihp_034:17 0.01489158
*RES
1 ihp_034:1 ihp_034:2 0.9475999999999999
2 ihp_034:3 ihp_034:4 0.034762499999999995
3 ihp_034:5 ihp_034:6 1.1252749999999998
4 ihp_034:7 ihp_034:8 0.4931124999999999
5 ihp_034:1 ihp_034:9 1.2527374999999998
6 ihp_034:10 ihp_034:11 0.5755124999999999
7 ihp_034:8 ihp_034:12 0.6682124999999999
8 ihp_034:13 ihp_034:14 0.17767499999999994
9 ihp_034:3 ihp_034:15 1.1368624999999999
10 ihp_034:16 ihp_034:17 0.04248749999999999
11 drv:X ihp_034:18 20.0
12 ihp_034:18 ihp_034:19 20.0
13 ihp_034:19 ihp_034:5 20.0
14 ihp_034:5 ihp_034:1 20.0
15 ld1:S ihp_034:20 20.0
16 ihp_034:20 ihp_034:21 20.0
17 ihp_034:21 ihp_034:14 20.0
18 ld2:A ihp_034:22 20.0
19 ihp_034:22 ihp_034:23 20.0
20 ihp_034:23 ihp_034:24 20.0
21 ihp_034:24 ihp_034:17 20.0
22 ld3:A1 ihp_034:25 20.0
23 ihp_034:25 ihp_034:26 20.0
24 ihp_034:26 ihp_034:4 20.0
25 ld4:B ihp_034:27 20.0
26 ihp_034:27 ihp_034:28 20.0
27 ihp_034:28 ihp_034:29 20.0
28 ihp_034:29 ihp_034:8 20.0
29 ld5:A ihp_034:30 20.0
30 ihp_034:30 ihp_034:31 20.0
31 ihp_034:31 ihp_034:11 20.0
32 ihp_034:3 ihp_034:2 20.0
33 ihp_034:6 ihp_034:7 20.0
34 ihp_034:10 ihp_034:9 20.0
35 ihp_034:13 ihp_034:12 20.0
36 ihp_034:15 ihp_034:16 20.0
*END
