*SPEF "IEEE 1481-1998"
*DESIGN "ihp_028"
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

*D_NET ihp_028 8.18629328
*CONN
*I drv:Y O *D sg13g2_inv_1
*I ld1:B I *D sg13g2_nand2b_1
*I ld2:A0 I *D sg13g2_mux2_1
*I ld3:A1 I *D sg13g2_mux2_1
*I ld4:A I *D sg13g2_buf_8
*I ld5:A1 I *D sg13g2_mux2_1
*CAP
1 ihp_028:32 0.4566453
2 ihp_028:2 0.4566453
3 ihp_028:4 0.14167747
4 ihp_028:5 0.17454309
5 ihp_028:6 0.0642516
6 ihp_028:33 0.4345071833333333
7 ihp_028:34 0.4345071833333333
8 ihp_028:8 0.4345071833333333
9 ihp_028:9 0.11680618999999999
10 ihp_028:35 0.3429811600000001
11 ihp_028:36 0.3429811600000001
12 ihp_028:11 0.3429811600000001
13 ihp_028:37 0.42429003000000004
14 ihp_028:12 0.42429003000000004
15 ihp_028:38 0.39294442800000007
16 ihp_028:39 0.39294442800000007
17 ihp_028:40 0.39294442800000007
18 ihp_028:41 0.39294442800000007
19 ihp_028:14 0.39294442800000007
20 ihp_028:42 0.40748927500000004
21 ihp_028:43 0.40748927500000004
22 ihp_028:44 0.40748927500000004
23 ihp_028:16 0.40748927500000004
*RES
1 ihp_028:1 ihp_028:32 2.5621249999999995
2 ihp_028:32 ihp_028:2 2.5621249999999995
3 ihp_028:3 ihp_028:4 0.8214249999999998
4 ihp_028:4 ihp_028:5 1.0119749999999998
5 ihp_028:1 ihp_028:6 0.36049999999999993
6 ihp_028:7 ihp_028:33 2.519208333333333
7 ihp_028:33 ihp_028:34 2.519208333333333
8 ihp_028:34 ihp_028:8 2.519208333333333
9 ihp_028:8 ihp_028:9 0.6772249999999999
10 ihp_028:10 ihp_028:35 1.9243833333333331
11 ihp_028:35 ihp_028:36 1.9243833333333331
12 ihp_028:36 ihp_028:11 1.9243833333333331
13 ihp_028:11 ihp_028:37 2.3805874999999994
14 ihp_028:37 ihp_028:12 2.3805874999999994
15 ihp_028:13 ihp_028:38 2.2047149999999998
16 ihp_028:38 ihp_028:39 2.2047149999999998
17 ihp_028:39 ihp_028:40 2.2047149999999998
18 ihp_028:40 ihp_028:41 2.2047149999999998
19 ihp_028:41 ihp_028:14 2.2047149999999998
20 ihp_028:15 ihp_028:42 2.3625624999999997
21 ihp_028:42 ihp_028:43 2.3625624999999997
22 ihp_028:43 ihp_028:44 2.3625624999999997
23 ihp_028:44 ihp_028:16 2.3625624999999997
24 drv:Y ihp_028:17 20.0
25 ihp_028:17 ihp_028:18 20.0
26 ihp_028:18 ihp_028:1 20.0
27 ld1:B ihp_028:19 20.0
28 ihp_028:19 ihp_028:20 20.0
29 ihp_028:20 ihp_028:21 20.0
30 ihp_028:21 ihp_028:16 20.0
31 ld2:A0 ihp_028:22 20.0
32 ihp_028:22 ihp_028:23 20.0
33 ihp_028:23 ihp_028:12 20.0
34 ld3:A1 ihp_028:24 20.0
35 ihp_028:24 ihp_028:25 20.0
36 ihp_028:25 ihp_028:26 20.0
37 ihp_028:26 ihp_028:5 20.0
38 ld4:A ihp_028:27 20.0
39 ihp_028:27 ihp_028:28 20.0
40 ihp_028:28 ihp_028:29 20.0
41 ihp_028:29 ihp_028:9 20.0
42 ld5:A1 ihp_028:30 20.0
43 ihp_028:30 ihp_028:31 20.0
44 ihp_028:31 ihp_028:14 20.0
45 ihp_028:2 ihp_028:3 20.0
46 ihp_028:6 ihp_028:7 20.0
47 ihp_028:10 ihp_028:4 20.0
48 ihp_028:13 ihp_028:8 20.0
49 ihp_028:11 ihp_028:15 20.0
*END
