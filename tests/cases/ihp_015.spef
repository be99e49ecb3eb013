*SPEF "IEEE 1481-1998"
*DESIGN "ihp_015"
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

*D_NET ihp_015 29.572322499999977
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A0 I *D sg13g2_mux2_1
*I ld2:A I *D sg13g2_nand2_1
*I ld3:S I *D sg13g2_mux2_1
*I ld4:A I *D sg13g2_nand2_1
*I ld5:A0 I *D sg13g2_mux2_1
*CAP
1 ihp_015:20 0.41813999999999996
2 ihp_015:21 0.41813999999999996
3 ihp_015:22 0.41813999999999996
4 ihp_015:23 0.41813999999999996
5 ihp_015:24 0.41813999999999996
6 ihp_015:25 0.41813999999999996
7 ihp_015:2 0.41813999999999996
8 ihp_015:26 0.40888934285714285
9 ihp_015:27 0.40888934285714285
10 ihp_015:28 0.40888934285714285
11 ihp_015:29 0.40888934285714285
12 ihp_015:30 0.40888934285714285
13 ihp_015:31 0.40888934285714285
14 ihp_015:4 0.40888934285714285
15 ihp_015:32 0.44167666666666666
16 ihp_015:33 0.44167666666666666
17 ihp_015:34 0.44167666666666666
18 ihp_015:35 0.44167666666666666
19 ihp_015:36 0.44167666666666666
20 ihp_015:5 0.44167666666666666
21 ihp_015:37 0.45356552
22 ihp_015:38 0.45356552
23 ihp_015:39 0.45356552
24 ihp_015:40 0.45356552
25 ihp_015:7 0.45356552
26 ihp_015:41 0.36173152500000005
27 ihp_015:42 0.36173152500000005
28 ihp_015:43 0.36173152500000005
29 ihp_015:8 0.36173152500000005
30 ihp_015:44 0.44758
31 ihp_015:45 0.44758
32 ihp_015:46 0.44758
33 ihp_015:47 0.44758
34 ihp_015:48 0.44758
35 ihp_015:10 0.44758
36 ihp_015:11 0.27875999999999995
37 ihp_015:49 0.45114699999999996
38 ihp_015:50 0.45114699999999996
39 ihp_015:51 0.45114699999999996
40 ihp_015:52 0.45114699999999996
41 ihp_015:53 0.45114699999999996
42 ihp_015:54 0.45114699999999996
43 ihp_015:55 0.45114699999999996
44 ihp_015:56 0.45114699999999996
45 ihp_015:57 0.45114699999999996
46 ihp_015:58 0.45114699999999996
47 ihp_015:59 0.45114699999999996
48 ihp_015:60 0.45114699999999996
49 ihp_015:61 0.45114699999999996
50 ihp_015:62 0.45114699999999996
51 ihp_015:63 0.45114699999999996
52 ihp_015:64 0.45114699999999996
53 ihp_015:65 0.45114699999999996
54 ihp_015:66 0.45114699999999996
55 ihp_015:67 0.45114699999999996
56 ihp_015:13 0.45114699999999996
57 ihp_015:68 0.4453966727272727
58 ihp_015:69 0.4453966727272727
59 ihp_015:70 0.4453966727272727
60 ihp_015:71 0.4453966727272727
61 ihp_015:72 0.4453966727272727
62 ihp_015:73 0.4453966727272727
63 ihp_015:74 0.4453966727272727
64 ihp_015:75 0.4453966727272727
65 ihp_015:76 0.4453966727272727
66 ihp_015:77 0.4453966727272727
67 ihp_015:14 0.4453966727272727
68 ihp_015:78 0.26588
69 ihp_015:16 0.26588
*RES
1 ihp_015:1 ihp_015:20 2.3406749999999996
2 ihp_015:20 ihp_015:21 2.3406749999999996
3 ihp_015:21 ihp_015:22 2.3406749999999996
4 ihp_015:22 ihp_015:23 2.3406749999999996
5 ihp_015:23 ihp_015:24 2.3406749999999996
6 ihp_015:24 ihp_015:25 2.3406749999999996
7 ihp_015:25 ihp_015:2 2.3406749999999996
8 ihp_015:3 ihp_015:26 2.2637928571428567
9 ihp_015:26 ihp_015:27 2.2637928571428567
10 ihp_015:27 ihp_015:28 2.2637928571428567
11 ihp_015:28 ihp_015:29 2.2637928571428567
12 ihp_015:29 ihp_015:30 2.2637928571428567
13 ihp_015:30 ihp_015:31 2.2637928571428567
14 ihp_015:31 ihp_015:4 2.2637928571428567
15 ihp_015:1 ihp_015:32 2.4724291666666662
16 ihp_015:32 ihp_015:33 2.4724291666666662
17 ihp_015:33 ihp_015:34 2.4724291666666662
18 ihp_015:34 ihp_015:35 2.4724291666666662
19 ihp_015:35 ihp_015:36 2.4724291666666662
20 ihp_015:36 ihp_015:5 2.4724291666666662
21 ihp_015:6 ihp_015:37 2.5111399999999993
22 ihp_015:37 ihp_015:38 2.5111399999999993
23 ihp_015:38 ihp_015:39 2.5111399999999993
24 ihp_015:39 ihp_015:40 2.5111399999999993
25 ihp_015:40 ihp_015:7 2.5111399999999993
26 ihp_015:7 ihp_015:41 2.0027062499999997
27 ihp_015:41 ihp_015:42 2.0027062499999997
28 ihp_015:42 ihp_015:43 2.0027062499999997
29 ihp_015:43 ihp_015:8 2.0027062499999997
30 ihp_015:9 ihp_015:44 2.5054749999999997
31 ihp_015:44 ihp_015:45 2.5054749999999997
32 ihp_015:45 ihp_015:46 2.5054749999999997
33 ihp_015:46 ihp_015:47 2.5054749999999997
34 ihp_015:47 ihp_015:48 2.5054749999999997
35 ihp_015:48 ihp_015:10 2.5054749999999997
36 ihp_015:10 ihp_015:11 1.5604499999999997
37 ihp_015:12 ihp_015:49 2.4977499999999995
38 ihp_015:49 ihp_015:50 2.4977499999999995
39 ihp_015:50 ihp_015:51 2.4977499999999995
40 ihp_015:51 ihp_015:52 2.4977499999999995
41 ihp_015:52 ihp_015:53 2.4977499999999995
42 ihp_015:53 ihp_015:54 2.4977499999999995
43 ihp_015:54 ihp_015:55 2.4977499999999995
44 ihp_015:55 ihp_015:56 2.4977499999999995
45 ihp_015:56 ihp_015:57 2.4977499999999995
46 ihp_015:57 ihp_015:58 2.4977499999999995
47 ihp_015:58 ihp_015:59 2.4977499999999995
48 ihp_015:59 ihp_015:60 2.4977499999999995
49 ihp_015:60 ihp_015:61 2.4977499999999995
50 ihp_015:61 ihp_015:62 2.4977499999999995
51 ihp_015:62 ihp_015:63 2.4977499999999995
52 ihp_015:63 ihp_015:64 2.4977499999999995
53 ihp_015:64 ihp_015:65 2.4977499999999995
54 ihp_015:65 ihp_015:66 2.4977499999999995
55 ihp_015:66 ihp_015:67 2.4977499999999995
56 ihp_015:67 ihp_015:13 2.4977499999999995
57 ihp_015:12 ihp_015:68 2.465913636363636
58 ihp_015:68 ihp_015:69 2.465913636363636
59 ihp_015:69 ihp_015:70 2.465913636363636
60 ihp_015:70 ihp_015:71 2.465913636363636
61 ihp_015:71 ihp_015:72 2.465913636363636
62 ihp_015:72 ihp_015:73 2.465913636363636
63 ihp_015:73 ihp_015:74 2.465913636363636
64 ihp_015:74 ihp_015:75 2.465913636363636
65 ihp_015:75 ihp_015:76 2.465913636363636
66 ihp_015:76 ihp_015:77 2.465913636363636
67 ihp_015:77 ihp_015:14 2.465913636363636
68 ihp_015:15 ihp_015:78 1.4883499999999998
69 ihp_015:78 ihp_015:16 1.4883499999999998
70 drv:X ihp_015:17 20.0
71 ihp_015:17 ihp_015:1 20.0
72 ld1:A0 ihp_015:18 20.0
73 ihp_015:18 ihp_015:16 20.0
74 ld2:A ihp_015:19 20.0
75 ihp_015:19 ihp_015:10 20.0
76 ld3:S ihp_015:4 20.0
77 ld4:A ihp_015:8 20.0
78 ld5:A0 ihp_015:13 20.0
79 ihp_015:3 ihp_015:2 20.0
80 ihp_015:6 ihp_015:5 20.0
81 ihp_015:7 ihp_015:9 20.0
82 ihp_015:12 ihp_015:11 20.0
83 ihp_015:14 ihp_015:15 20.0
*END
