*SPEF "IEEE 1481-1998"
*DESIGN "ihp_014"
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

*D_NET ihp_014 26.080370399999993
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A I *D sg13g2_buf_8
*I ld2:A1 I *D sg13g2_mux2_1
*I ld3:B I *D sg13g2_nand2_1
*I ld4:A0 I *D sg13g2_mux2_1
*I ld5:S I *D sg13g2_mux2_1
*CAP
1 ihp_014:20 0.31372
2 ihp_014:2 0.31372
3 ihp_014:21 0.41872288571428573
4 ihp_014:22 0.41872288571428573
5 ihp_014:23 0.41872288571428573
6 ihp_014:24 0.41872288571428573
7 ihp_014:25 0.41872288571428573
8 ihp_014:26 0.41872288571428573
9 ihp_014:4 0.41872288571428573
10 ihp_014:27 0.44137
11 ihp_014:28 0.44137
12 ihp_014:29 0.44137
13 ihp_014:30 0.44137
14 ihp_014:31 0.44137
15 ihp_014:5 0.44137
16 ihp_014:7 0.20696950000000003
17 ihp_014:32 0.44184500000000004
18 ihp_014:33 0.44184500000000004
19 ihp_014:8 0.44184500000000004
20 ihp_014:34 0.45121344285714293
21 ihp_014:35 0.45121344285714293
22 ihp_014:36 0.45121344285714293
23 ihp_014:37 0.45121344285714293
24 ihp_014:38 0.45121344285714293
25 ihp_014:39 0.45121344285714293
26 ihp_014:9 0.45121344285714293
27 ihp_014:40 0.3634
28 ihp_014:41 0.3634
29 ihp_014:42 0.3634
30 ihp_014:11 0.3634
31 ihp_014:43 0.44265142857142853
32 ihp_014:44 0.44265142857142853
33 ihp_014:45 0.44265142857142853
34 ihp_014:46 0.44265142857142853
35 ihp_014:47 0.44265142857142853
36 ihp_014:48 0.44265142857142853
37 ihp_014:49 0.44265142857142853
38 ihp_014:50 0.44265142857142853
39 ihp_014:51 0.44265142857142853
40 ihp_014:52 0.44265142857142853
41 ihp_014:53 0.44265142857142853
42 ihp_014:54 0.44265142857142853
43 ihp_014:55 0.44265142857142853
44 ihp_014:13 0.44265142857142853
45 ihp_014:56 0.4278328571428571
46 ihp_014:57 0.4278328571428571
47 ihp_014:58 0.4278328571428571
48 ihp_014:59 0.4278328571428571
49 ihp_014:60 0.4278328571428571
50 ihp_014:61 0.4278328571428571
51 ihp_014:62 0.4278328571428571
52 ihp_014:63 0.4278328571428571
53 ihp_014:64 0.4278328571428571
54 ihp_014:65 0.4278328571428571
55 ihp_014:66 0.4278328571428571
56 ihp_014:67 0.4278328571428571
57 ihp_014:68 0.4278328571428571
58 ihp_014:14 0.4278328571428571
59 ihp_014:69 0.3855679
60 ihp_014:70 0.3855679
61 ihp_014:71 0.3855679
62 ihp_014:16 0.3855679
*RES
1 ihp_014:1 ihp_014:20 1.7561499999999997
2 ihp_014:20 ihp_014:2 1.7561499999999997
3 ihp_014:3 ihp_014:21 2.3182357142857137
4 ihp_014:21 ihp_014:22 2.3182357142857137
5 ihp_014:22 ihp_014:23 2.3182357142857137
6 ihp_014:23 ihp_014:24 2.3182357142857137
7 ihp_014:24 ihp_014:25 2.3182357142857137
8 ihp_014:25 ihp_014:26 2.3182357142857137
9 ihp_014:26 ihp_014:4 2.3182357142857137
10 ihp_014:1 ihp_014:27 2.4707124999999994
11 ihp_014:27 ihp_014:28 2.4707124999999994
12 ihp_014:28 ihp_014:29 2.4707124999999994
13 ihp_014:29 ihp_014:30 2.4707124999999994
14 ihp_014:30 ihp_014:31 2.4707124999999994
15 ihp_014:31 ihp_014:5 2.4707124999999994
16 ihp_014:6 ihp_014:7 1.1458749999999998
17 ihp_014:7 ihp_014:32 2.4462499999999996
18 ihp_014:32 ihp_014:33 2.4462499999999996
19 ihp_014:33 ihp_014:8 2.4462499999999996
20 ihp_014:8 ihp_014:34 2.4981178571428564
21 ihp_014:34 ihp_014:35 2.4981178571428564
22 ihp_014:35 ihp_014:36 2.4981178571428564
23 ihp_014:36 ihp_014:37 2.4981178571428564
24 ihp_014:37 ihp_014:38 2.4981178571428564
25 ihp_014:38 ihp_014:39 2.4981178571428564
26 ihp_014:39 ihp_014:9 2.4981178571428564
27 ihp_014:10 ihp_014:40 2.0342499999999997
28 ihp_014:40 ihp_014:41 2.0342499999999997
29 ihp_014:41 ihp_014:42 2.0342499999999997
30 ihp_014:42 ihp_014:11 2.0342499999999997
31 ihp_014:12 ihp_014:43 2.4778857142857134
32 ihp_014:43 ihp_014:44 2.4778857142857134
33 ihp_014:44 ihp_014:45 2.4778857142857134
34 ihp_014:45 ihp_014:46 2.4778857142857134
35 ihp_014:46 ihp_014:47 2.4778857142857134
36 ihp_014:47 ihp_014:48 2.4778857142857134
37 ihp_014:48 ihp_014:49 2.4778857142857134
38 ihp_014:49 ihp_014:50 2.4778857142857134
39 ihp_014:50 ihp_014:51 2.4778857142857134
40 ihp_014:51 ihp_014:52 2.4778857142857134
41 ihp_014:52 ihp_014:53 2.4778857142857134
42 ihp_014:53 ihp_014:54 2.4778857142857134
43 ihp_014:54 ihp_014:55 2.4778857142857134
44 ihp_014:55 ihp_014:13 2.4778857142857134
45 ihp_014:11 ihp_014:56 2.3949339285714286
46 ihp_014:56 ihp_014:57 2.3949339285714286
47 ihp_014:57 ihp_014:58 2.3949339285714286
48 ihp_014:58 ihp_014:59 2.3949339285714286
49 ihp_014:59 ihp_014:60 2.3949339285714286
50 ihp_014:60 ihp_014:61 2.3949339285714286
51 ihp_014:61 ihp_014:62 2.3949339285714286
52 ihp_014:62 ihp_014:63 2.3949339285714286
53 ihp_014:63 ihp_014:64 2.3949339285714286
54 ihp_014:64 ihp_014:65 2.3949339285714286
55 ihp_014:65 ihp_014:66 2.3949339285714286
56 ihp_014:66 ihp_014:67 2.3949339285714286
57 ihp_014:67 ihp_014:68 2.3949339285714286
58 ihp_014:68 ihp_014:14 2.3949339285714286
59 ihp_014:15 ihp_014:69 2.134674999999999
60 ihp_014:69 ihp_014:70 2.134674999999999
61 ihp_014:70 ihp_014:71 2.134674999999999
62 ihp_014:71 ihp_014:16 2.134674999999999
63 drv:X ihp_014:17 20.0
64 ihp_014:17 ihp_014:1 20.0
65 ld1:A ihp_014:18 20.0
66 ihp_014:18 ihp_014:13 20.0
67 ld2:A1 ihp_014:16 20.0
68 ld3:B ihp_014:8 20.0
69 ld4:A0 ihp_014:19 20.0
70 ihp_014:19 ihp_014:11 20.0
71 ld5:S ihp_014:4 20.0
72 ihp_014:3 ihp_014:2 20.0
73 ihp_014:6 ihp_014:5 20.0
74 ihp_014:9 ihp_014:10 20.0
75 ihp_014:7 ihp_014:12 20.0
76 ihp_014:15 ihp_014:14 20.0
*END
