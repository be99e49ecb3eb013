*SPEF "IEEE 1481-1998"
*DESIGN "sky130_018"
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

*D_NET sky130_018 48.71771245265998
*CONN
*I drv:Y O *D sky130_fd_sc_hd__inv_1
*I ld1:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld5:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld6:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld7:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld8:B I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_018:31 0.3937449526499999
2 sky130_018:32 0.3937449526499999
3 sky130_018:33 0.3937449526499999
4 sky130_018:2 0.3937449526499999
5 sky130_018:3 0.31919476575
6 sky130_018:34 0.275925048685
7 sky130_018:5 0.275925048685
8 sky130_018:35 0.35045596779875005
9 sky130_018:36 0.35045596779875005
10 sky130_018:37 0.35045596779875005
11 sky130_018:38 0.35045596779875005
12 sky130_018:39 0.35045596779875005
13 sky130_018:40 0.35045596779875005
14 sky130_018:41 0.35045596779875005
15 sky130_018:7 0.35045596779875005
16 sky130_018:42 0.21439201030500002
17 sky130_018:8 0.21439201030500002
18 sky130_018:43 0.3825440625
19 sky130_018:44 0.3825440625
20 sky130_018:45 0.3825440625
21 sky130_018:46 0.3825440625
22 sky130_018:47 0.3825440625
23 sky130_018:48 0.3825440625
24 sky130_018:10 0.3825440625
25 sky130_018:49 0.4228989834204545
26 sky130_018:50 0.4228989834204545
27 sky130_018:51 0.4228989834204545
28 sky130_018:52 0.4228989834204545
29 sky130_018:53 0.4228989834204545
30 sky130_018:54 0.4228989834204545
31 sky130_018:55 0.4228989834204545
32 sky130_018:56 0.4228989834204545
33 sky130_018:57 0.4228989834204545
34 sky130_018:58 0.4228989834204545
35 sky130_018:59 0.4228989834204545
36 sky130_018:60 0.4228989834204545
37 sky130_018:61 0.4228989834204545
38 sky130_018:62 0.4228989834204545
39 sky130_018:63 0.4228989834204545
40 sky130_018:64 0.4228989834204545
41 sky130_018:65 0.4228989834204545
42 sky130_018:66 0.4228989834204545
43 sky130_018:67 0.4228989834204545
44 sky130_018:68 0.4228989834204545
45 sky130_018:69 0.4228989834204545
46 sky130_018:11 0.4228989834204545
47 sky130_018:70 0.37953634720000007
48 sky130_018:71 0.37953634720000007
49 sky130_018:72 0.37953634720000007
50 sky130_018:73 0.37953634720000007
51 sky130_018:74 0.37953634720000007
52 sky130_018:75 0.37953634720000007
53 sky130_018:76 0.37953634720000007
54 sky130_018:77 0.37953634720000007
55 sky130_018:78 0.37953634720000007
56 sky130_018:79 0.37953634720000007
57 sky130_018:13 0.37953634720000007
58 sky130_018:80 0.3717869247464706
59 sky130_018:81 0.3717869247464706
60 sky130_018:82 0.3717869247464706
61 sky130_018:83 0.3717869247464706
62 sky130_018:84 0.3717869247464706
63 sky130_018:85 0.3717869247464706
64 sky130_018:86 0.3717869247464706
65 sky130_018:87 0.3717869247464706
66 sky130_018:88 0.3717869247464706
67 sky130_018:89 0.3717869247464706
68 sky130_018:90 0.3717869247464706
69 sky130_018:91 0.3717869247464706
70 sky130_018:92 0.3717869247464706
71 sky130_018:93 0.3717869247464706
72 sky130_018:94 0.3717869247464706
73 sky130_018:95 0.3717869247464706
74 sky130_018:15 0.3717869247464706
75 sky130_018:96 0.39181693057499994
76 sky130_018:97 0.39181693057499994
77 sky130_018:98 0.39181693057499994
78 sky130_018:17 0.39181693057499994
79 sky130_018:99 0.39831507904999996
80 sky130_018:100 0.39831507904999996
81 sky130_018:101 0.39831507904999996
82 sky130_018:102 0.39831507904999996
83 sky130_018:103 0.39831507904999996
84 sky130_018:18 0.39831507904999996
85 sky130_018:104 0.38079826509214293
86 sky130_018:105 0.38079826509214293
87 sky130_018:106 0.38079826509214293
88 sky130_018:107 0.38079826509214293
89 sky130_018:108 0.38079826509214293
90 sky130_018:109 0.38079826509214293
91 sky130_018:110 0.38079826509214293
92 sky130_018:111 0.38079826509214293
93 sky130_018:112 0.38079826509214293
94 sky130_018:113 0.38079826509214293
95 sky130_018:114 0.38079826509214293
96 sky130_018:115 0.38079826509214293
97 sky130_018:116 0.38079826509214293
98 sky130_018:20 0.38079826509214293
99 sky130_018:117 0.3055881273133333
100 sky130_018:118 0.3055881273133333
101 sky130_018:22 0.3055881273133333
102 sky130_018:119 0.4172144559333333
103 sky130_018:120 0.4172144559333333
104 sky130_018:121 0.4172144559333333
105 sky130_018:122 0.4172144559333333
106 sky130_018:123 0.4172144559333333
107 sky130_018:124 0.4172144559333333
108 sky130_018:125 0.4172144559333333
109 sky130_018:126 0.4172144559333333
110 sky130_018:24 0.4172144559333333
111 sky130_018:127 0.3707282108907144
112 sky130_018:128 0.3707282108907144
113 sky130_018:129 0.3707282108907144
114 sky130_018:130 0.3707282108907144
115 sky130_018:131 0.3707282108907144
116 sky130_018:132 0.3707282108907144
117 sky130_018:133 0.3707282108907144
118 sky130_018:134 0.3707282108907144
119 sky130_018:135 0.3707282108907144
120 sky130_018:136 0.3707282108907144
121 sky130_018:137 0.3707282108907144
122 sky130_018:138 0.3707282108907144
123 sky130_018:139 0.3707282108907144
124 sky130_018:25 0.3707282108907144
125 sky130_018:140 0.35304226439999997
126 sky130_018:141 0.35304226439999997
127 sky130_018:142 0.35304226439999997
128 sky130_018:27 0.35304226439999997
*RES
1 sky130_018:1 sky130_018:31 0.7198833333333333
2 sky130_018:31 sky130_018:32 0.7198833333333333
3 sky130_018:32 sky130_018:33 0.7198833333333333
4 sky130_018:33 sky130_018:2 0.7198833333333333
5 sky130_018:2 sky130_018:3 0.5835833333333333
6 sky130_018:4 sky130_018:34 3.1629464285714284
7 sky130_018:34 sky130_018:5 3.1629464285714284
8 sky130_018:6 sky130_018:35 4.017299107142857
9 sky130_018:35 sky130_018:36 4.017299107142857
10 sky130_018:36 sky130_018:37 4.017299107142857
11 sky130_018:37 sky130_018:38 4.017299107142857
12 sky130_018:38 sky130_018:39 4.017299107142857
13 sky130_018:39 sky130_018:40 4.017299107142857
14 sky130_018:40 sky130_018:41 4.017299107142857
15 sky130_018:41 sky130_018:7 4.017299107142857
16 sky130_018:7 sky130_018:42 2.4575892857142856
17 sky130_018:42 sky130_018:8 2.4575892857142856
18 sky130_018:9 sky130_018:43 0.699404761904762
19 sky130_018:43 sky130_018:44 0.699404761904762
20 sky130_018:44 sky130_018:45 0.699404761904762
21 sky130_018:45 sky130_018:46 0.699404761904762
22 sky130_018:46 sky130_018:47 0.699404761904762
23 sky130_018:47 sky130_018:48 0.699404761904762
24 sky130_018:48 sky130_018:10 0.699404761904762
25 sky130_018:1 sky130_018:49 0.773185606060606
26 sky130_018:49 sky130_018:50 0.773185606060606
27 sky130_018:50 sky130_018:51 0.773185606060606
28 sky130_018:51 sky130_018:52 0.773185606060606
29 sky130_018:52 sky130_018:53 0.773185606060606
30 sky130_018:53 sky130_018:54 0.773185606060606
31 sky130_018:54 sky130_018:55 0.773185606060606
32 sky130_018:55 sky130_018:56 0.773185606060606
33 sky130_018:56 sky130_018:57 0.773185606060606
34 sky130_018:57 sky130_018:58 0.773185606060606
35 sky130_018:58 sky130_018:59 0.773185606060606
36 sky130_018:59 sky130_018:60 0.773185606060606
37 sky130_018:60 sky130_018:61 0.773185606060606
38 sky130_018:61 sky130_018:62 0.773185606060606
39 sky130_018:62 sky130_018:63 0.773185606060606
40 sky130_018:63 sky130_018:64 0.773185606060606
41 sky130_018:64 sky130_018:65 0.773185606060606
42 sky130_018:65 sky130_018:66 0.773185606060606
43 sky130_018:66 sky130_018:67 0.773185606060606
44 sky130_018:67 sky130_018:68 0.773185606060606
45 sky130_018:68 sky130_018:69 0.773185606060606
46 sky130_018:69 sky130_018:11 0.773185606060606
47 sky130_018:12 sky130_018:70 4.35064935064935
48 sky130_018:70 sky130_018:71 4.35064935064935
49 sky130_018:71 sky130_018:72 4.35064935064935
50 sky130_018:72 sky130_018:73 4.35064935064935
51 sky130_018:73 sky130_018:74 4.35064935064935
52 sky130_018:74 sky130_018:75 4.35064935064935
53 sky130_018:75 sky130_018:76 4.35064935064935
54 sky130_018:76 sky130_018:77 4.35064935064935
55 sky130_018:77 sky130_018:78 4.35064935064935
56 sky130_018:78 sky130_018:79 4.35064935064935
57 sky130_018:79 sky130_018:13 4.35064935064935
58 sky130_018:14 sky130_018:80 4.261817226890756
59 sky130_018:80 sky130_018:81 4.261817226890756
60 sky130_018:81 sky130_018:82 4.261817226890756
61 sky130_018:82 sky130_018:83 4.261817226890756
62 sky130_018:83 sky130_018:84 4.261817226890756
63 sky130_018:84 sky130_018:85 4.261817226890756
64 sky130_018:85 sky130_018:86 4.261817226890756
65 sky130_018:86 sky130_018:87 4.261817226890756
66 sky130_018:87 sky130_018:88 4.261817226890756
67 sky130_018:88 sky130_018:89 4.261817226890756
68 sky130_018:89 sky130_018:90 4.261817226890756
69 sky130_018:90 sky130_018:91 4.261817226890756
70 sky130_018:91 sky130_018:92 4.261817226890756
71 sky130_018:92 sky130_018:93 4.261817226890756
72 sky130_018:93 sky130_018:94 4.261817226890756
73 sky130_018:94 sky130_018:95 4.261817226890756
74 sky130_018:95 sky130_018:15 4.261817226890756
75 sky130_018:16 sky130_018:96 0.7163583333333333
76 sky130_018:96 sky130_018:97 0.7163583333333333
77 sky130_018:97 sky130_018:98 0.7163583333333333
78 sky130_018:98 sky130_018:17 0.7163583333333333
79 sky130_018:11 sky130_018:99 0.7282388888888889
80 sky130_018:99 sky130_018:100 0.7282388888888889
81 sky130_018:100 sky130_018:101 0.7282388888888889
82 sky130_018:101 sky130_018:102 0.7282388888888889
83 sky130_018:102 sky130_018:103 0.7282388888888889
84 sky130_018:103 sky130_018:18 0.7282388888888889
85 sky130_018:19 sky130_018:104 4.365114795918367
86 sky130_018:104 sky130_018:105 4.365114795918367
87 sky130_018:105 sky130_018:106 4.365114795918367
88 sky130_018:106 sky130_018:107 4.365114795918367
89 sky130_018:107 sky130_018:108 4.365114795918367
90 sky130_018:108 sky130_018:109 4.365114795918367
91 sky130_018:109 sky130_018:110 4.365114795918367
92 sky130_018:110 sky130_018:111 4.365114795918367
93 sky130_018:111 sky130_018:112 4.365114795918367
94 sky130_018:112 sky130_018:113 4.365114795918367
95 sky130_018:113 sky130_018:114 4.365114795918367
96 sky130_018:114 sky130_018:115 4.365114795918367
97 sky130_018:115 sky130_018:116 4.365114795918367
98 sky130_018:116 sky130_018:20 4.365114795918367
99 sky130_018:21 sky130_018:117 3.5029761904761902
100 sky130_018:117 sky130_018:118 3.5029761904761902
101 sky130_018:118 sky130_018:22 3.5029761904761902
102 sky130_018:23 sky130_018:119 0.7627925925925926
103 sky130_018:119 sky130_018:120 0.7627925925925926
104 sky130_018:120 sky130_018:121 0.7627925925925926
105 sky130_018:121 sky130_018:122 0.7627925925925926
106 sky130_018:122 sky130_018:123 0.7627925925925926
107 sky130_018:123 sky130_018:124 0.7627925925925926
108 sky130_018:124 sky130_018:125 0.7627925925925926
109 sky130_018:125 sky130_018:126 0.7627925925925926
110 sky130_018:126 sky130_018:24 0.7627925925925926
111 sky130_018:20 sky130_018:127 4.24968112244898
112 sky130_018:127 sky130_018:128 4.24968112244898
113 sky130_018:128 sky130_018:129 4.24968112244898
114 sky130_018:129 sky130_018:130 4.24968112244898
115 sky130_018:130 sky130_018:131 4.24968112244898
116 sky130_018:131 sky130_018:132 4.24968112244898
117 sky130_018:132 sky130_018:133 4.24968112244898
118 sky130_018:133 sky130_018:134 4.24968112244898
119 sky130_018:134 sky130_018:135 4.24968112244898
120 sky130_018:135 sky130_018:136 4.24968112244898
121 sky130_018:136 sky130_018:137 4.24968112244898
122 sky130_018:137 sky130_018:138 4.24968112244898
123 sky130_018:138 sky130_018:139 4.24968112244898
124 sky130_018:139 sky130_018:25 4.24968112244898
125 sky130_018:26 sky130_018:140 0.6454666666666667
126 sky130_018:140 sky130_018:141 0.6454666666666667
127 sky130_018:141 sky130_018:142 0.6454666666666667
128 sky130_018:142 sky130_018:27 0.6454666666666667
129 drv:Y sky130_018:28 4.5
130 sky130_018:28 sky130_018:1 3.41
131 ld1:B1 sky130_018:29 4.5
132 sky130_018:29 sky130_018:27 3.41
133 ld2:A1 sky130_018:8 4.5
134 ld3:B1 sky130_018:5 4.5
135 ld4:A2 sky130_018:13 4.5
136 ld5:A1 sky130_018:21 4.5
137 sky130_018:21 sky130_018:17 3.41
138 ld6:A1 sky130_018:30 4.5
139 sky130_018:30 sky130_018:24 3.41
140 ld7:A sky130_018:20 4.5
141 ld8:B sky130_018:14 4.5
142 sky130_018:14 sky130_018:10 3.41
143 sky130_018:4 sky130_018:3 3.41
144 sky130_018:6 sky130_018:2 3.41
145 sky130_018:7 sky130_018:9 3.41
146 sky130_018:12 sky130_018:11 3.41
147 sky130_018:15 sky130_018:16 3.41
148 sky130_018:19 sky130_018:18 3.41
149 sky130_018:22 sky130_018:23 3.41
150 sky130_018:25 sky130_018:26 3.41
*END
