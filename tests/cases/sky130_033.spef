*SPEF "IEEE 1481-1998"
*DESIGN "sky130_033"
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

*D_NET sky130_033 21.13028819107998
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A I *D sky130_fd_sc_hd__nor2_2
*I ld3:A I *D sky130_fd_sc_hd__nor2_2
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:A I *D sky130_fd_sc_hd__nor2_2
*I ld6:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld7:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld8:B1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_033:33 0.36465465149666665
2 sky130_033:34 0.36465465149666665
3 sky130_033:35 0.36465465149666665
4 sky130_033:36 0.36465465149666665
5 sky130_033:37 0.36465465149666665
6 sky130_033:2 0.36465465149666665
7 sky130_033:4 0.15038572185
8 sky130_033:38 0.37659777287000007
9 sky130_033:5 0.37659777287000007
10 sky130_033:39 0.32862065144999997
11 sky130_033:40 0.32862065144999997
12 sky130_033:41 0.32862065144999997
13 sky130_033:7 0.32862065144999997
14 sky130_033:42 0.32619277179999995
15 sky130_033:43 0.32619277179999995
16 sky130_033:8 0.32619277179999995
17 sky130_033:10 0.3388211607
18 sky130_033:12 0.25149976845
19 sky130_033:44 0.35537276912500004
20 sky130_033:45 0.35537276912500004
21 sky130_033:46 0.35537276912500004
22 sky130_033:14 0.35537276912500004
23 sky130_033:47 0.26560463402000006
24 sky130_033:16 0.26560463402000006
25 sky130_033:48 0.36339645702499995
26 sky130_033:49 0.36339645702499995
27 sky130_033:50 0.36339645702499995
28 sky130_033:51 0.36339645702499995
29 sky130_033:52 0.36339645702499995
30 sky130_033:18 0.36339645702499995
31 sky130_033:53 0.38581863967499996
32 sky130_033:54 0.38581863967499996
33 sky130_033:55 0.38581863967499996
34 sky130_033:56 0.38581863967499996
35 sky130_033:57 0.38581863967499996
36 sky130_033:58 0.38581863967499996
37 sky130_033:59 0.38581863967499996
38 sky130_033:60 0.38581863967499996
39 sky130_033:61 0.38581863967499996
40 sky130_033:20 0.38581863967499996
41 sky130_033:62 0.20037182434500003
42 sky130_033:22 0.20037182434500003
43 sky130_033:63 0.31662253293000003
44 sky130_033:64 0.31662253293000003
45 sky130_033:65 0.31662253293000003
46 sky130_033:66 0.31662253293000003
47 sky130_033:23 0.31662253293000003
48 sky130_033:67 0.4043490740625
49 sky130_033:68 0.4043490740625
50 sky130_033:69 0.4043490740625
51 sky130_033:25 0.4043490740625
52 sky130_033:70 0.27560050734333336
53 sky130_033:71 0.27560050734333336
54 sky130_033:27 0.27560050734333336
55 sky130_033:72 0.3908682213
56 sky130_033:73 0.3908682213
57 sky130_033:74 0.3908682213
58 sky130_033:75 0.3908682213
59 sky130_033:76 0.3908682213
60 sky130_033:77 0.3908682213
61 sky130_033:29 0.3908682213
*RES
1 sky130_033:1 sky130_033:33 4.180059523809524
2 sky130_033:33 sky130_033:34 4.180059523809524
3 sky130_033:34 sky130_033:35 4.180059523809524
4 sky130_033:35 sky130_033:36 4.180059523809524
5 sky130_033:36 sky130_033:37 4.180059523809524
6 sky130_033:37 sky130_033:2 4.180059523809524
7 sky130_033:3 sky130_033:4 0.27495
8 sky130_033:1 sky130_033:38 4.316964285714286
9 sky130_033:38 sky130_033:5 4.316964285714286
10 sky130_033:6 sky130_033:39 0.6008166666666667
11 sky130_033:39 sky130_033:40 0.6008166666666667
12 sky130_033:40 sky130_033:41 0.6008166666666667
13 sky130_033:41 sky130_033:7 0.6008166666666667
14 sky130_033:7 sky130_033:42 0.5963777777777778
15 sky130_033:42 sky130_033:43 0.5963777777777778
16 sky130_033:43 sky130_033:8 0.5963777777777778
17 sky130_033:9 sky130_033:10 3.8839285714285707
18 sky130_033:11 sky130_033:12 0.4598166666666667
19 sky130_033:13 sky130_033:44 4.073660714285714
20 sky130_033:44 sky130_033:45 4.073660714285714
21 sky130_033:45 sky130_033:46 4.073660714285714
22 sky130_033:46 sky130_033:14 4.073660714285714
23 sky130_033:15 sky130_033:47 3.044642857142857
24 sky130_033:47 sky130_033:16 3.044642857142857
25 sky130_033:17 sky130_033:48 0.6643972222222223
26 sky130_033:48 sky130_033:49 0.6643972222222223
27 sky130_033:49 sky130_033:50 0.6643972222222223
28 sky130_033:50 sky130_033:51 0.6643972222222223
29 sky130_033:51 sky130_033:52 0.6643972222222223
30 sky130_033:52 sky130_033:18 0.6643972222222223
31 sky130_033:19 sky130_033:53 0.7053916666666666
32 sky130_033:53 sky130_033:54 0.7053916666666666
33 sky130_033:54 sky130_033:55 0.7053916666666666
34 sky130_033:55 sky130_033:56 0.7053916666666666
35 sky130_033:56 sky130_033:57 0.7053916666666666
36 sky130_033:57 sky130_033:58 0.7053916666666666
37 sky130_033:58 sky130_033:59 0.7053916666666666
38 sky130_033:59 sky130_033:60 0.7053916666666666
39 sky130_033:60 sky130_033:61 0.7053916666666666
40 sky130_033:61 sky130_033:20 0.7053916666666666
41 sky130_033:21 sky130_033:62 2.2968749999999996
42 sky130_033:62 sky130_033:22 2.2968749999999996
43 sky130_033:10 sky130_033:63 3.6294642857142856
44 sky130_033:63 sky130_033:64 3.6294642857142856
45 sky130_033:64 sky130_033:65 3.6294642857142856
46 sky130_033:65 sky130_033:66 3.6294642857142856
47 sky130_033:66 sky130_033:23 3.6294642857142856
48 sky130_033:24 sky130_033:67 0.7392708333333334
49 sky130_033:67 sky130_033:68 0.7392708333333334
50 sky130_033:68 sky130_033:69 0.7392708333333334
51 sky130_033:69 sky130_033:25 0.7392708333333334
52 sky130_033:26 sky130_033:70 3.1592261904761902
53 sky130_033:70 sky130_033:71 3.1592261904761902
54 sky130_033:71 sky130_033:27 3.1592261904761902
55 sky130_033:28 sky130_033:72 0.7146238095238096
56 sky130_033:72 sky130_033:73 0.7146238095238096
57 sky130_033:73 sky130_033:74 0.7146238095238096
58 sky130_033:74 sky130_033:75 0.7146238095238096
59 sky130_033:75 sky130_033:76 0.7146238095238096
60 sky130_033:76 sky130_033:77 0.7146238095238096
61 sky130_033:77 sky130_033:29 0.7146238095238096
62 drv:X sky130_033:1 4.5
63 ld1:A1 sky130_033:15 4.5
64 sky130_033:15 sky130_033:8 3.41
65 ld2:A sky130_033:14 4.5
66 sky130_033:14 sky130_033:19 3.41
67 ld3:A sky130_033:30 4.5
68 sky130_033:30 sky130_033:12 3.41
69 ld4:A sky130_033:9 4.5
70 sky130_033:9 sky130_033:4 3.41
71 ld5:A sky130_033:31 4.5
72 sky130_033:31 sky130_033:29 3.41
73 ld6:B1 sky130_033:26 4.5
74 sky130_033:26 sky130_033:25 3.41
75 ld7:A1 sky130_033:22 4.5
76 ld8:B1 sky130_033:32 4.5
77 sky130_033:32 sky130_033:18 3.41
78 sky130_033:2 sky130_033:3 3.41
79 sky130_033:5 sky130_033:6 3.41
80 sky130_033:10 sky130_033:11 3.41
81 sky130_033:13 sky130_033:7 3.41
82 sky130_033:16 sky130_033:17 3.41
83 sky130_033:21 sky130_033:20 3.41
84 sky130_033:23 sky130_033:24 3.41
85 sky130_033:27 sky130_033:28 3.41
*END
