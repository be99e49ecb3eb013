*SPEF "IEEE 1481-1998"
*DESIGN "ihp_056"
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

*D_NET ihp_056 1.8179543000000002
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A I *D sg13g2_inv_1
*I ld2:A I *D sg13g2_inv_1
*I ld3:A I *D sg13g2_nand2_1
*I ld4:B I *D sg13g2_nand2_1
*I ld5:B I *D sg13g2_nand2_1
*I ld6:A I *D sg13g2_nand2_1
*CAP
1 ihp_056:2 0.061956900000000016
2 ihp_056:4 0.01021499
3 ihp_056:6 0.24560389000000002
4 ihp_056:8 0.12253698000000002
5 ihp_056:9 0.03286562
6 ihp_056:11 0.24782760000000006
7 ihp_056:12 0.10876878000000001
8 ihp_056:13 0.11725032
9 ihp_056:15 0.35108910000000004
10 ihp_056:17 0.10170577
11 ihp_056:19 0.06149796000000001
12 ihp_056:21 0.35663638999999997
*RES
1 ihp_056:1 ihp_056:2 0.34762499999999996
2 ihp_056:3 ihp_056:4 0.05922499999999999
3 ihp_056:5 ihp_056:6 1.4239749999999998
4 ihp_056:7 ihp_056:8 0.6875249999999998
5 ihp_056:4 ihp_056:9 0.19054999999999997
6 ihp_056:10 ihp_056:11 1.3904999999999998
7 ihp_056:11 ihp_056:12 0.6102749999999999
8 ihp_056:5 ihp_056:13 0.6797999999999998
9 ihp_056:14 ihp_056:15 1.9698749999999998
10 ihp_056:16 ihp_056:17 0.589675
11 ihp_056:18 ihp_056:19 0.34504999999999997
12 ihp_056:20 ihp_056:21 2.0677249999999994
13 drv:X ihp_056:22 20.0
14 ihp_056:22 ihp_056:23 20.0
15 ihp_056:23 ihp_056:1 20.0
16 ihp_056:1 ihp_056:5 20.0
17 ld1:A ihp_056:24 20.0
18 ihp_056:24 ihp_056:25 20.0
19 ihp_056:25 ihp_056:15 20.0
20 ld2:A ihp_056:26 20.0
21 ihp_056:26 ihp_056:27 20.0
22 ihp_056:27 ihp_056:28 20.0
23 ihp_056:28 ihp_056:21 20.0
24 ld3:A ihp_056:29 20.0
25 ihp_056:29 ihp_056:30 20.0
26 ihp_056:30 ihp_056:8 20.0
27 ihp_056:8 ihp_056:16 20.0
28 ld4:B ihp_056:31 20.0
29 ihp_056:31 ihp_056:32 20.0
30 ihp_056:32 ihp_056:33 20.0
31 ihp_056:33 ihp_056:4 20.0
32 ld5:B ihp_056:34 20.0
33 ihp_056:34 ihp_056:35 20.0
34 ihp_056:35 ihp_056:12 20.0
35 ld6:A ihp_056:36 20.0
36 ihp_056:36 ihp_056:37 20.0
37 ihp_056:37 ihp_056:19 20.0
38 ihp_056:2 ihp_056:3 20.0
39 ihp_056:7 ihp_056:6 20.0
40 ihp_056:10 ihp_056:9 20.0
41 ihp_056:14 ihp_056:13 20.0
42 ihp_056:18 ihp_056:17 20.0
43 ihp_056:11 ihp_056:20 20.0
*END
