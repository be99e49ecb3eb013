*SPEF "IEEE 1481-1998"
*DESIGN "ihp_057"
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

*D_NET ihp_057 15.120294600000003
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A I *D sg13g2_inv_1
*I ld2:B I *D sg13g2_nand2_1
*I ld3:A_N I *D sg13g2_nand2b_1
*I ld4:A I *D sg13g2_inv_1
*I ld5:A I *D sg13g2_inv_1
*I ld6:A I *D sg13g2_buf_8
*I ld7:A0 I *D sg13g2_mux2_1
*CAP
1 ihp_057:27 0.32637
2 ihp_057:2 0.32637
3 ihp_057:28 0.40296
4 ihp_057:29 0.40296
5 ihp_057:3 0.40296
6 ihp_057:30 0.35835955
7 ihp_057:5 0.35835955
8 ihp_057:31 0.4199853
9 ihp_057:32 0.4199853
10 ihp_057:33 0.4199853
11 ihp_057:34 0.4199853
12 ihp_057:7 0.4199853
13 ihp_057:35 0.2878969
14 ihp_057:9 0.2878969
15 ihp_057:36 0.43884
16 ihp_057:37 0.43884
17 ihp_057:11 0.43884
18 ihp_057:12 0.18031999999999998
19 ihp_057:38 0.34178
20 ihp_057:13 0.34178
21 ihp_057:39 0.4069625
22 ihp_057:15 0.4069625
23 ihp_057:40 0.34952265000000005
24 ihp_057:16 0.34952265000000005
25 ihp_057:41 0.44436
26 ihp_057:18 0.44436
27 ihp_057:42 0.4140054428571429
28 ihp_057:43 0.4140054428571429
29 ihp_057:44 0.4140054428571429
30 ihp_057:45 0.4140054428571429
31 ihp_057:46 0.4140054428571429
32 ihp_057:47 0.4140054428571429
33 ihp_057:20 0.4140054428571429
34 ihp_057:48 0.39285446666666674
35 ihp_057:49 0.39285446666666674
36 ihp_057:50 0.39285446666666674
37 ihp_057:51 0.39285446666666674
38 ihp_057:52 0.39285446666666674
39 ihp_057:21 0.39285446666666674
40 ihp_057:23 0.02898
*RES
1 ihp_057:1 ihp_057:27 1.8269624999999996
2 ihp_057:27 ihp_057:2 1.8269624999999996
3 ihp_057:2 ihp_057:28 2.2556999999999996
4 ihp_057:28 ihp_057:29 2.2556999999999996
5 ihp_057:29 ihp_057:3 2.2556999999999996
6 ihp_057:4 ihp_057:30 1.9840374999999997
7 ihp_057:30 ihp_057:5 1.9840374999999997
8 ihp_057:6 ihp_057:31 2.3252249999999997
9 ihp_057:31 ihp_057:32 2.3252249999999997
10 ihp_057:32 ihp_057:33 2.3252249999999997
11 ihp_057:33 ihp_057:34 2.3252249999999997
12 ihp_057:34 ihp_057:7 2.3252249999999997
13 ihp_057:8 ihp_057:35 1.5939249999999998
14 ihp_057:35 ihp_057:9 1.5939249999999998
15 ihp_057:10 ihp_057:36 2.4565499999999996
16 ihp_057:36 ihp_057:37 2.4565499999999996
17 ihp_057:37 ihp_057:11 2.4565499999999996
18 ihp_057:11 ihp_057:12 1.0093999999999999
19 ihp_057:12 ihp_057:38 1.9132249999999995
20 ihp_057:38 ihp_057:13 1.9132249999999995
21 ihp_057:14 ihp_057:39 2.2531249999999994
22 ihp_057:39 ihp_057:15 2.2531249999999994
23 ihp_057:7 ihp_057:40 1.9351124999999996
24 ihp_057:40 ihp_057:16 1.9351124999999996
25 ihp_057:17 ihp_057:41 2.4874499999999995
26 ihp_057:41 ihp_057:18 2.4874499999999995
27 ihp_057:19 ihp_057:42 2.2921178571428564
28 ihp_057:42 ihp_057:43 2.2921178571428564
29 ihp_057:43 ihp_057:44 2.2921178571428564
30 ihp_057:44 ihp_057:45 2.2921178571428564
31 ihp_057:45 ihp_057:46 2.2921178571428564
32 ihp_057:46 ihp_057:47 2.2921178571428564
33 ihp_057:47 ihp_057:20 2.2921178571428564
34 ihp_057:4 ihp_057:48 2.175016666666666
35 ihp_057:48 ihp_057:49 2.175016666666666
36 ihp_057:49 ihp_057:50 2.175016666666666
37 ihp_057:50 ihp_057:51 2.175016666666666
38 ihp_057:51 ihp_057:52 2.175016666666666
39 ihp_057:52 ihp_057:21 2.175016666666666
40 ihp_057:22 ihp_057:23 0.16222499999999998
41 drv:X ihp_057:8 20.0
42 ihp_057:8 ihp_057:1 20.0
43 ld1:A ihp_057:5 20.0
44 ld2:B ihp_057:20 20.0
45 ld3:A_N ihp_057:24 20.0
46 ihp_057:24 ihp_057:18 20.0
47 ld4:A ihp_057:25 20.0
48 ihp_057:25 ihp_057:23 20.0
49 ld5:A ihp_057:15 20.0
50 ld6:A ihp_057:26 20.0
51 ihp_057:26 ihp_057:13 20.0
52 ld7:A0 ihp_057:7 20.0
53 ihp_057:4 ihp_057:3 20.0
54 ihp_057:6 ihp_057:2 20.0
55 ihp_057:9 ihp_057:10 20.0
56 ihp_057:14 ihp_057:12 20.0
57 ihp_057:16 ihp_057:17 20.0
58 ihp_057:19 ihp_057:11 20.0
59 ihp_057:21 ihp_057:22 20.0
*END
