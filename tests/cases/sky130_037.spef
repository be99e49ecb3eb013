*SPEF "IEEE 1481-1998"
*DESIGN "sky130_037"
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

*D_NET sky130_037 35.47100058153999
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A I *D sky130_fd_sc_hd__clkbuf_4
*CAP
1 sky130_037:12 0.3756071877316666
2 sky130_037:13 0.3756071877316666
3 sky130_037:14 0.3756071877316666
4 sky130_037:15 0.3756071877316666
5 sky130_037:16 0.3756071877316666
6 sky130_037:17 0.3756071877316666
7 sky130_037:18 0.3756071877316666
8 sky130_037:19 0.3756071877316666
9 sky130_037:20 0.3756071877316666
10 sky130_037:21 0.3756071877316666
11 sky130_037:22 0.3756071877316666
12 sky130_037:23 0.3756071877316666
13 sky130_037:24 0.3756071877316666
14 sky130_037:25 0.3756071877316666
15 sky130_037:26 0.3756071877316666
16 sky130_037:27 0.3756071877316666
17 sky130_037:28 0.3756071877316666
18 sky130_037:2 0.3756071877316666
19 sky130_037:29 0.4318104042
20 sky130_037:30 0.4318104042
21 sky130_037:31 0.4318104042
22 sky130_037:32 0.4318104042
23 sky130_037:33 0.4318104042
24 sky130_037:34 0.4318104042
25 sky130_037:35 0.4318104042
26 sky130_037:36 0.4318104042
27 sky130_037:37 0.4318104042
28 sky130_037:38 0.4318104042
29 sky130_037:39 0.4318104042
30 sky130_037:40 0.4318104042
31 sky130_037:41 0.4318104042
32 sky130_037:42 0.4318104042
33 sky130_037:43 0.4318104042
34 sky130_037:44 0.4318104042
35 sky130_037:45 0.4318104042
36 sky130_037:46 0.4318104042
37 sky130_037:47 0.4318104042
38 sky130_037:4 0.4318104042
39 sky130_037:48 0.39019095127326087
40 sky130_037:49 0.39019095127326087
41 sky130_037:50 0.39019095127326087
42 sky130_037:51 0.39019095127326087
43 sky130_037:52 0.39019095127326087
44 sky130_037:53 0.39019095127326087
45 sky130_037:54 0.39019095127326087
46 sky130_037:55 0.39019095127326087
47 sky130_037:56 0.39019095127326087
48 sky130_037:57 0.39019095127326087
49 sky130_037:58 0.39019095127326087
50 sky130_037:59 0.39019095127326087
51 sky130_037:60 0.39019095127326087
52 sky130_037:61 0.39019095127326087
53 sky130_037:62 0.39019095127326087
54 sky130_037:63 0.39019095127326087
55 sky130_037:64 0.39019095127326087
56 sky130_037:65 0.39019095127326087
57 sky130_037:66 0.39019095127326087
58 sky130_037:67 0.39019095127326087
59 sky130_037:68 0.39019095127326087
60 sky130_037:69 0.39019095127326087
61 sky130_037:70 0.39019095127326087
62 sky130_037:71 0.39019095127326087
63 sky130_037:72 0.39019095127326087
64 sky130_037:73 0.39019095127326087
65 sky130_037:74 0.39019095127326087
66 sky130_037:75 0.39019095127326087
67 sky130_037:76 0.39019095127326087
68 sky130_037:77 0.39019095127326087
69 sky130_037:78 0.39019095127326087
70 sky130_037:79 0.39019095127326087
71 sky130_037:80 0.39019095127326087
72 sky130_037:81 0.39019095127326087
73 sky130_037:82 0.39019095127326087
74 sky130_037:83 0.39019095127326087
75 sky130_037:84 0.39019095127326087
76 sky130_037:85 0.39019095127326087
77 sky130_037:86 0.39019095127326087
78 sky130_037:87 0.39019095127326087
79 sky130_037:88 0.39019095127326087
80 sky130_037:89 0.39019095127326087
81 sky130_037:90 0.39019095127326087
82 sky130_037:91 0.39019095127326087
83 sky130_037:92 0.39019095127326087
84 sky130_037:5 0.39019095127326087
85 sky130_037:93 0.4250158719599999
86 sky130_037:94 0.4250158719599999
87 sky130_037:95 0.4250158719599999
88 sky130_037:96 0.4250158719599999
89 sky130_037:7 0.4250158719599999
*RES
1 sky130_037:1 sky130_037:12 0.37528194444444446
2 sky130_037:12 sky130_037:13 0.37528194444444446
3 sky130_037:13 sky130_037:14 0.37528194444444446
4 sky130_037:14 sky130_037:15 0.37528194444444446
5 sky130_037:15 sky130_037:16 0.37528194444444446
6 sky130_037:16 sky130_037:17 0.37528194444444446
7 sky130_037:17 sky130_037:18 0.37528194444444446
8 sky130_037:18 sky130_037:19 0.37528194444444446
9 sky130_037:19 sky130_037:20 0.37528194444444446
10 sky130_037:20 sky130_037:21 0.37528194444444446
11 sky130_037:21 sky130_037:22 0.37528194444444446
12 sky130_037:22 sky130_037:23 0.37528194444444446
13 sky130_037:23 sky130_037:24 0.37528194444444446
14 sky130_037:24 sky130_037:25 0.37528194444444446
15 sky130_037:25 sky130_037:26 0.37528194444444446
16 sky130_037:26 sky130_037:27 0.37528194444444446
17 sky130_037:27 sky130_037:28 0.37528194444444446
18 sky130_037:28 sky130_037:2 0.37528194444444446
19 sky130_037:3 sky130_037:29 0.37835
20 sky130_037:29 sky130_037:30 0.37835
21 sky130_037:30 sky130_037:31 0.37835
22 sky130_037:31 sky130_037:32 0.37835
23 sky130_037:32 sky130_037:33 0.37835
24 sky130_037:33 sky130_037:34 0.37835
25 sky130_037:34 sky130_037:35 0.37835
26 sky130_037:35 sky130_037:36 0.37835
27 sky130_037:36 sky130_037:37 0.37835
28 sky130_037:37 sky130_037:38 0.37835
29 sky130_037:38 sky130_037:39 0.37835
30 sky130_037:39 sky130_037:40 0.37835
31 sky130_037:40 sky130_037:41 0.37835
32 sky130_037:41 sky130_037:42 0.37835
33 sky130_037:42 sky130_037:43 0.37835
34 sky130_037:43 sky130_037:44 0.37835
35 sky130_037:44 sky130_037:45 0.37835
36 sky130_037:45 sky130_037:46 0.37835
37 sky130_037:46 sky130_037:47 0.37835
38 sky130_037:47 sky130_037:4 0.37835
39 sky130_037:1 sky130_037:48 0.38985307971014493
40 sky130_037:48 sky130_037:49 0.38985307971014493
41 sky130_037:49 sky130_037:50 0.38985307971014493
42 sky130_037:50 sky130_037:51 0.38985307971014493
43 sky130_037:51 sky130_037:52 0.38985307971014493
44 sky130_037:52 sky130_037:53 0.38985307971014493
45 sky130_037:53 sky130_037:54 0.38985307971014493
46 sky130_037:54 sky130_037:55 0.38985307971014493
47 sky130_037:55 sky130_037:56 0.38985307971014493
48 sky130_037:56 sky130_037:57 0.38985307971014493
49 sky130_037:57 sky130_037:58 0.38985307971014493
50 sky130_037:58 sky130_037:59 0.38985307971014493
51 sky130_037:59 sky130_037:60 0.38985307971014493
52 sky130_037:60 sky130_037:61 0.38985307971014493
53 sky130_037:61 sky130_037:62 0.38985307971014493
54 sky130_037:62 sky130_037:63 0.38985307971014493
55 sky130_037:63 sky130_037:64 0.38985307971014493
56 sky130_037:64 sky130_037:65 0.38985307971014493
57 sky130_037:65 sky130_037:66 0.38985307971014493
58 sky130_037:66 sky130_037:67 0.38985307971014493
59 sky130_037:67 sky130_037:68 0.38985307971014493
60 sky130_037:68 sky130_037:69 0.38985307971014493
61 sky130_037:69 sky130_037:70 0.38985307971014493
62 sky130_037:70 sky130_037:71 0.38985307971014493
63 sky130_037:71 sky130_037:72 0.38985307971014493
64 sky130_037:72 sky130_037:73 0.38985307971014493
65 sky130_037:73 sky130_037:74 0.38985307971014493
66 sky130_037:74 sky130_037:75 0.38985307971014493
67 sky130_037:75 sky130_037:76 0.38985307971014493
68 sky130_037:76 sky130_037:77 0.38985307971014493
69 sky130_037:77 sky130_037:78 0.38985307971014493
70 sky130_037:78 sky130_037:79 0.38985307971014493
71 sky130_037:79 sky130_037:80 0.38985307971014493
72 sky130_037:80 sky130_037:81 0.38985307971014493
73 sky130_037:81 sky130_037:82 0.38985307971014493
74 sky130_037:82 sky130_037:83 0.38985307971014493
75 sky130_037:83 sky130_037:84 0.38985307971014493
76 sky130_037:84 sky130_037:85 0.38985307971014493
77 sky130_037:85 sky130_037:86 0.38985307971014493
78 sky130_037:86 sky130_037:87 0.38985307971014493
79 sky130_037:87 sky130_037:88 0.38985307971014493
80 sky130_037:88 sky130_037:89 0.38985307971014493
81 sky130_037:89 sky130_037:90 0.38985307971014493
82 sky130_037:90 sky130_037:91 0.38985307971014493
83 sky130_037:91 sky130_037:92 0.38985307971014493
84 sky130_037:92 sky130_037:5 0.38985307971014493
85 sky130_037:6 sky130_037:93 0.37239666666666665
86 sky130_037:93 sky130_037:94 0.37239666666666665
87 sky130_037:94 sky130_037:95 0.37239666666666665
88 sky130_037:95 sky130_037:96 0.37239666666666665
89 sky130_037:96 sky130_037:7 0.37239666666666665
90 drv:Y sky130_037:8 4.5
91 sky130_037:8 sky130_037:9 3.41
92 sky130_037:9 sky130_037:1 3.41
93 ld1:A1 sky130_037:10 4.5
94 sky130_037:10 sky130_037:4 3.41
95 ld2:A sky130_037:11 4.5
96 sky130_037:11 sky130_037:7 3.41
97 sky130_037:3 sky130_037:2 3.41
98 sky130_037:6 sky130_037:5 3.41
*END
