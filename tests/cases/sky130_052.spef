*SPEF "IEEE 1481-1998"
*DESIGN "sky130_052"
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

*D_NET sky130_052 21.379890730049997
*CONN
*I drv:Y O *D sky130_fd_sc_hd__inv_1
*I ld1:A I *D sky130_fd_sc_hd__nor2_2
*I ld2:A I *D sky130_fd_sc_hd__nor2_2
*I ld3:A I *D sky130_fd_sc_hd__nor2_2
*I ld4:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld5:B I *D sky130_fd_sc_hd__nor2_2
*I ld6:A I *D sky130_fd_sc_hd__nor2_2
*I ld7:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld8:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 sky130_052:31 0.36086400862600004
2 sky130_052:32 0.36086400862600004
3 sky130_052:33 0.36086400862600004
4 sky130_052:34 0.36086400862600004
5 sky130_052:2 0.36086400862600004
6 sky130_052:35 0.34061723325
7 sky130_052:4 0.34061723325
8 sky130_052:5 0.07165872824000001
9 sky130_052:36 0.3109755135850001
10 sky130_052:6 0.3109755135850001
11 sky130_052:37 0.38236162709800003
12 sky130_052:38 0.38236162709800003
13 sky130_052:39 0.38236162709800003
14 sky130_052:40 0.38236162709800003
15 sky130_052:7 0.38236162709800003
16 sky130_052:9 0.1962298023
17 sky130_052:41 0.40761600035624995
18 sky130_052:42 0.40761600035624995
19 sky130_052:43 0.40761600035624995
20 sky130_052:44 0.40761600035624995
21 sky130_052:45 0.40761600035624995
22 sky130_052:46 0.40761600035624995
23 sky130_052:47 0.40761600035624995
24 sky130_052:11 0.40761600035624995
25 sky130_052:48 0.20699246771500004
26 sky130_052:13 0.20699246771500004
27 sky130_052:49 0.21743804512499998
28 sky130_052:15 0.21743804512499998
29 sky130_052:50 0.41784522858749995
30 sky130_052:51 0.41784522858749995
31 sky130_052:52 0.41784522858749995
32 sky130_052:53 0.41784522858749995
33 sky130_052:54 0.41784522858749995
34 sky130_052:55 0.41784522858749995
35 sky130_052:56 0.41784522858749995
36 sky130_052:17 0.41784522858749995
37 sky130_052:18 0.16409610104999997
38 sky130_052:19 0.3641819475
39 sky130_052:57 0.334459325068
40 sky130_052:58 0.334459325068
41 sky130_052:59 0.334459325068
42 sky130_052:60 0.334459325068
43 sky130_052:21 0.334459325068
44 sky130_052:61 0.3765545006911111
45 sky130_052:62 0.3765545006911111
46 sky130_052:63 0.3765545006911111
47 sky130_052:64 0.3765545006911111
48 sky130_052:65 0.3765545006911111
49 sky130_052:66 0.3765545006911111
50 sky130_052:67 0.3765545006911111
51 sky130_052:68 0.3765545006911111
52 sky130_052:23 0.3765545006911111
53 sky130_052:24 0.10711233749999999
54 sky130_052:69 0.3679325190475
55 sky130_052:70 0.3679325190475
56 sky130_052:71 0.3679325190475
57 sky130_052:72 0.3679325190475
58 sky130_052:73 0.3679325190475
59 sky130_052:74 0.3679325190475
60 sky130_052:75 0.3679325190475
61 sky130_052:26 0.3679325190475
*RES
1 sky130_052:1 sky130_052:31 4.136607142857143
2 sky130_052:31 sky130_052:32 4.136607142857143
3 sky130_052:32 sky130_052:33 4.136607142857143
4 sky130_052:33 sky130_052:34 4.136607142857143
5 sky130_052:34 sky130_052:2 4.136607142857143
6 sky130_052:3 sky130_052:35 0.62275
7 sky130_052:35 sky130_052:4 0.62275
8 sky130_052:1 sky130_052:5 0.8214285714285714
9 sky130_052:5 sky130_052:36 3.564732142857143
10 sky130_052:36 sky130_052:6 3.564732142857143
11 sky130_052:6 sky130_052:37 4.383035714285715
12 sky130_052:37 sky130_052:38 4.383035714285715
13 sky130_052:38 sky130_052:39 4.383035714285715
14 sky130_052:39 sky130_052:40 4.383035714285715
15 sky130_052:40 sky130_052:7 4.383035714285715
16 sky130_052:8 sky130_052:9 0.3587666666666667
17 sky130_052:10 sky130_052:41 0.7452437500000001
18 sky130_052:41 sky130_052:42 0.7452437500000001
19 sky130_052:42 sky130_052:43 0.7452437500000001
20 sky130_052:43 sky130_052:44 0.7452437500000001
21 sky130_052:44 sky130_052:45 0.7452437500000001
22 sky130_052:45 sky130_052:46 0.7452437500000001
23 sky130_052:46 sky130_052:47 0.7452437500000001
24 sky130_052:47 sky130_052:11 0.7452437500000001
25 sky130_052:12 sky130_052:48 2.372767857142857
26 sky130_052:48 sky130_052:13 2.372767857142857
27 sky130_052:14 sky130_052:49 0.3975416666666667
28 sky130_052:49 sky130_052:15 0.3975416666666667
29 sky130_052:16 sky130_052:50 0.7639458333333333
30 sky130_052:50 sky130_052:51 0.7639458333333333
31 sky130_052:51 sky130_052:52 0.7639458333333333
32 sky130_052:52 sky130_052:53 0.7639458333333333
33 sky130_052:53 sky130_052:54 0.7639458333333333
34 sky130_052:54 sky130_052:55 0.7639458333333333
35 sky130_052:55 sky130_052:56 0.7639458333333333
36 sky130_052:56 sky130_052:17 0.7639458333333333
37 sky130_052:17 sky130_052:18 0.3000166666666667
38 sky130_052:11 sky130_052:19 0.6658333333333334
39 sky130_052:20 sky130_052:57 3.833928571428571
40 sky130_052:57 sky130_052:58 3.833928571428571
41 sky130_052:58 sky130_052:59 3.833928571428571
42 sky130_052:59 sky130_052:60 3.833928571428571
43 sky130_052:60 sky130_052:21 3.833928571428571
44 sky130_052:22 sky130_052:61 4.316468253968254
45 sky130_052:61 sky130_052:62 4.316468253968254
46 sky130_052:62 sky130_052:63 4.316468253968254
47 sky130_052:63 sky130_052:64 4.316468253968254
48 sky130_052:64 sky130_052:65 4.316468253968254
49 sky130_052:65 sky130_052:66 4.316468253968254
50 sky130_052:66 sky130_052:67 4.316468253968254
51 sky130_052:67 sky130_052:68 4.316468253968254
52 sky130_052:68 sky130_052:23 4.316468253968254
53 sky130_052:14 sky130_052:24 0.19583333333333336
54 sky130_052:25 sky130_052:69 4.217633928571428
55 sky130_052:69 sky130_052:70 4.217633928571428
56 sky130_052:70 sky130_052:71 4.217633928571428
57 sky130_052:71 sky130_052:72 4.217633928571428
58 sky130_052:72 sky130_052:73 4.217633928571428
59 sky130_052:73 sky130_052:74 4.217633928571428
60 sky130_052:74 sky130_052:75 4.217633928571428
61 sky130_052:75 sky130_052:26 4.217633928571428
62 drv:Y sky130_052:1 4.5
63 ld1:A sky130_052:27 4.5
64 sky130_052:27 sky130_052:15 3.41
65 ld2:A sky130_052:28 4.5
66 sky130_052:28 sky130_052:18 3.41
67 ld3:A sky130_052:21 4.5
68 ld4:A2 sky130_052:23 4.5
69 ld5:B sky130_052:29 4.5
70 sky130_052:29 sky130_052:9 3.41
71 ld6:A sky130_052:26 4.5
72 ld7:A1 sky130_052:12 4.5
73 sky130_052:12 sky130_052:11 3.41
74 ld8:A sky130_052:30 4.5
75 sky130_052:30 sky130_052:4 3.41
76 sky130_052:2 sky130_052:3 3.41
77 sky130_052:7 sky130_052:8 3.41
78 sky130_052:5 sky130_052:10 3.41
79 sky130_052:13 sky130_052:14 3.41
80 sky130_052:6 sky130_052:16 3.41
81 sky130_052:20 sky130_052:19 3.41
82 sky130_052:22 sky130_052:17 3.41
83 sky130_052:25 sky130_052:24 3.41
*END
