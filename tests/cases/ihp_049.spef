*SPEF "IEEE 1481-1998"
*DESIGN "ihp_049"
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

*D_NET ihp_049 20.9366341
*CONN
*I drv:Y O *D sg13g2_nand2_1
*I ld1:A1 I *D sg13g2_mux2_1
*I ld2:A0 I *D sg13g2_mux2_1
*I ld3:A I *D sg13g2_nand2_1
*I ld4:S I *D sg13g2_mux2_1
*I ld5:A_N I *D sg13g2_nand2b_1
*I ld6:A0 I *D sg13g2_mux2_1
*I ld7:A_N I *D sg13g2_nand2b_1
*I ld8:A_N I *D sg13g2_nand2b_1
*CAP
1 ihp_049:2 0.28059999999999996
2 ihp_049:4 0.45951880000000006
3 ihp_049:5 0.3632431
4 ihp_049:6 0.055812
5 ihp_049:32 0.425224
6 ihp_049:33 0.425224
7 ihp_049:34 0.425224
8 ihp_049:35 0.425224
9 ihp_049:8 0.425224
10 ihp_049:9 0.37167999999999995
11 ihp_049:36 0.39176666666666665
12 ihp_049:37 0.39176666666666665
13 ihp_049:11 0.39176666666666665
14 ihp_049:38 0.34254666666666667
15 ihp_049:39 0.34254666666666667
16 ihp_049:12 0.34254666666666667
17 ihp_049:40 0.39339708333333334
18 ihp_049:41 0.39339708333333334
19 ihp_049:42 0.39339708333333334
20 ihp_049:43 0.39339708333333334
21 ihp_049:44 0.39339708333333334
22 ihp_049:14 0.39339708333333334
23 ihp_049:45 0.38548
24 ihp_049:46 0.38548
25 ihp_049:47 0.38548
26 ihp_049:16 0.38548
27 ihp_049:48 0.42742690000000005
28 ihp_049:49 0.42742690000000005
29 ihp_049:18 0.42742690000000005
30 ihp_049:50 0.41742725
31 ihp_049:19 0.41742725
32 ihp_049:51 0.44986797500000003
33 ihp_049:52 0.44986797500000003
34 ihp_049:53 0.44986797500000003
35 ihp_049:21 0.44986797500000003
36 ihp_049:23 0.35695999999999994
37 ihp_049:54 0.40984612000000004
38 ihp_049:55 0.40984612000000004
39 ihp_049:56 0.40984612000000004
40 ihp_049:57 0.40984612000000004
41 ihp_049:25 0.40984612000000004
42 ihp_049:58 0.44105636363636364
43 ihp_049:59 0.44105636363636364
44 ihp_049:60 0.44105636363636364
45 ihp_049:61 0.44105636363636364
46 ihp_049:62 0.44105636363636364
47 ihp_049:63 0.44105636363636364
48 ihp_049:64 0.44105636363636364
49 ihp_049:65 0.44105636363636364
50 ihp_049:66 0.44105636363636364
51 ihp_049:67 0.44105636363636364
52 ihp_049:27 0.44105636363636364
*RES
1 ihp_049:1 ihp_049:2 1.5707499999999996
2 ihp_049:3 ihp_049:4 2.5441
3 ihp_049:4 ihp_049:5 2.0110749999999995
4 ihp_049:5 ihp_049:6 0.30899999999999994
5 ihp_049:7 ihp_049:32 2.38033
6 ihp_049:32 ihp_049:33 2.38033
7 ihp_049:33 ihp_049:34 2.38033
8 ihp_049:34 ihp_049:35 2.38033
9 ihp_049:35 ihp_049:8 2.38033
10 ihp_049:8 ihp_049:9 2.0805999999999996
11 ihp_049:10 ihp_049:36 2.1930416666666663
12 ihp_049:36 ihp_049:37 2.1930416666666663
13 ihp_049:37 ihp_049:11 2.1930416666666663
14 ihp_049:11 ihp_049:38 1.917516666666666
15 ihp_049:38 ihp_049:39 1.917516666666666
16 ihp_049:39 ihp_049:12 1.917516666666666
17 ihp_049:13 ihp_049:40 2.1780208333333326
18 ihp_049:40 ihp_049:41 2.1780208333333326
19 ihp_049:41 ihp_049:42 2.1780208333333326
20 ihp_049:42 ihp_049:43 2.1780208333333326
21 ihp_049:43 ihp_049:44 2.1780208333333326
22 ihp_049:44 ihp_049:14 2.1780208333333326
23 ihp_049:15 ihp_049:45 2.15785
24 ihp_049:45 ihp_049:46 2.15785
25 ihp_049:46 ihp_049:47 2.15785
26 ihp_049:47 ihp_049:16 2.15785
27 ihp_049:17 ihp_049:48 2.3664249999999996
28 ihp_049:48 ihp_049:49 2.3664249999999996
29 ihp_049:49 ihp_049:18 2.3664249999999996
30 ihp_049:18 ihp_049:50 2.3110624999999994
31 ihp_049:50 ihp_049:19 2.3110624999999994
32 ihp_049:20 ihp_049:51 2.4906687499999993
33 ihp_049:51 ihp_049:52 2.4906687499999993
34 ihp_049:52 ihp_049:53 2.4906687499999993
35 ihp_049:53 ihp_049:21 2.4906687499999993
36 ihp_049:22 ihp_049:23 1.9981999999999995
37 ihp_049:24 ihp_049:54 2.2690899999999994
38 ihp_049:54 ihp_049:55 2.2690899999999994
39 ihp_049:55 ihp_049:56 2.2690899999999994
40 ihp_049:56 ihp_049:57 2.2690899999999994
41 ihp_049:57 ihp_049:25 2.2690899999999994
42 ihp_049:26 ihp_049:58 2.468956818181818
43 ihp_049:58 ihp_049:59 2.468956818181818
44 ihp_049:59 ihp_049:60 2.468956818181818
45 ihp_049:60 ihp_049:61 2.468956818181818
46 ihp_049:61 ihp_049:62 2.468956818181818
47 ihp_049:62 ihp_049:63 2.468956818181818
48 ihp_049:63 ihp_049:64 2.468956818181818
49 ihp_049:64 ihp_049:65 2.468956818181818
50 ihp_049:65 ihp_049:66 2.468956818181818
51 ihp_049:66 ihp_049:67 2.468956818181818
52 ihp_049:67 ihp_049:27 2.468956818181818
53 drv:Y ihp_049:28 20.0
54 ihp_049:28 ihp_049:1 20.0
55 ld1:A1 ihp_049:29 20.0
56 ihp_049:29 ihp_049:12 20.0
57 ld2:A0 ihp_049:4 20.0
58 ld3:A ihp_049:30 20.0
59 ihp_049:30 ihp_049:27 20.0
60 ld4:S ihp_049:14 20.0
61 ihp_049:14 ihp_049:15 20.0
62 ld5:A_N ihp_049:19 20.0
63 ld6:A0 ihp_049:31 20.0
64 ihp_049:31 ihp_049:9 20.0
65 ld7:A_N ihp_049:21 20.0
66 ihp_049:21 ihp_049:22 20.0
67 ld8:A_N ihp_049:25 20.0
68 ihp_049:3 ihp_049:2 20.0
69 ihp_049:6 ihp_049:7 20.0
70 ihp_049:5 ihp_049:10 20.0
71 ihp_049:13 ihp_049:8 20.0
72 ihp_049:17 ihp_049:16 20.0
73 ihp_049:20 ihp_049:11 20.0
74 ihp_049:24 ihp_049:23 20.0
75 ihp_049:18 ihp_049:26 20.0
*END
