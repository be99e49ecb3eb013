*SPEF "IEEE 1481-1998"
*DESIGN "sky130_047"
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

*D_NET sky130_047 59.16802608698514
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:B1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_047:8 0.3776141815060625
2 sky130_047:9 0.3776141815060625
3 sky130_047:10 0.3776141815060625
4 sky130_047:11 0.3776141815060625
5 sky130_047:12 0.3776141815060625
6 sky130_047:13 0.3776141815060625
7 sky130_047:14 0.3776141815060625
8 sky130_047:15 0.3776141815060625
9 sky130_047:16 0.3776141815060625
10 sky130_047:17 0.3776141815060625
11 sky130_047:18 0.3776141815060625
12 sky130_047:19 0.3776141815060625
13 sky130_047:20 0.3776141815060625
14 sky130_047:21 0.3776141815060625
15 sky130_047:22 0.3776141815060625
16 sky130_047:23 0.3776141815060625
17 sky130_047:24 0.3776141815060625
18 sky130_047:25 0.3776141815060625
19 sky130_047:26 0.3776141815060625
20 sky130_047:27 0.3776141815060625
21 sky130_047:28 0.3776141815060625
22 sky130_047:29 0.3776141815060625
23 sky130_047:30 0.3776141815060625
24 sky130_047:31 0.3776141815060625
25 sky130_047:32 0.3776141815060625
26 sky130_047:33 0.3776141815060625
27 sky130_047:34 0.3776141815060625
28 sky130_047:35 0.3776141815060625
29 sky130_047:36 0.3776141815060625
30 sky130_047:37 0.3776141815060625
31 sky130_047:38 0.3776141815060625
32 sky130_047:39 0.3776141815060625
33 sky130_047:40 0.3776141815060625
34 sky130_047:41 0.3776141815060625
35 sky130_047:42 0.3776141815060625
36 sky130_047:43 0.3776141815060625
37 sky130_047:44 0.3776141815060625
38 sky130_047:45 0.3776141815060625
39 sky130_047:46 0.3776141815060625
40 sky130_047:47 0.3776141815060625
41 sky130_047:48 0.3776141815060625
42 sky130_047:49 0.3776141815060625
43 sky130_047:50 0.3776141815060625
44 sky130_047:51 0.3776141815060625
45 sky130_047:52 0.3776141815060625
46 sky130_047:53 0.3776141815060625
47 sky130_047:54 0.3776141815060625
48 sky130_047:55 0.3776141815060625
49 sky130_047:56 0.3776141815060625
50 sky130_047:57 0.3776141815060625
51 sky130_047:58 0.3776141815060625
52 sky130_047:59 0.3776141815060625
53 sky130_047:60 0.3776141815060625
54 sky130_047:61 0.3776141815060625
55 sky130_047:62 0.3776141815060625
56 sky130_047:63 0.3776141815060625
57 sky130_047:64 0.3776141815060625
58 sky130_047:65 0.3776141815060625
59 sky130_047:66 0.3776141815060625
60 sky130_047:67 0.3776141815060625
61 sky130_047:68 0.3776141815060625
62 sky130_047:69 0.3776141815060625
63 sky130_047:70 0.3776141815060625
64 sky130_047:71 0.3776141815060625
65 sky130_047:72 0.3776141815060625
66 sky130_047:73 0.3776141815060625
67 sky130_047:74 0.3776141815060625
68 sky130_047:75 0.3776141815060625
69 sky130_047:76 0.3776141815060625
70 sky130_047:77 0.3776141815060625
71 sky130_047:78 0.3776141815060625
72 sky130_047:79 0.3776141815060625
73 sky130_047:80 0.3776141815060625
74 sky130_047:81 0.3776141815060625
75 sky130_047:82 0.3776141815060625
76 sky130_047:83 0.3776141815060625
77 sky130_047:84 0.3776141815060625
78 sky130_047:85 0.3776141815060625
79 sky130_047:86 0.3776141815060625
80 sky130_047:2 0.3776141815060625
81 sky130_047:87 0.4258660524485293
82 sky130_047:88 0.4258660524485293
83 sky130_047:89 0.4258660524485293
84 sky130_047:90 0.4258660524485293
85 sky130_047:91 0.4258660524485293
86 sky130_047:92 0.4258660524485293
87 sky130_047:93 0.4258660524485293
88 sky130_047:94 0.4258660524485293
89 sky130_047:95 0.4258660524485293
90 sky130_047:96 0.4258660524485293
91 sky130_047:97 0.4258660524485293
92 sky130_047:98 0.4258660524485293
93 sky130_047:99 0.4258660524485293
94 sky130_047:100 0.4258660524485293
95 sky130_047:101 0.4258660524485293
96 sky130_047:102 0.4258660524485293
97 sky130_047:103 0.4258660524485293
98 sky130_047:104 0.4258660524485293
99 sky130_047:105 0.4258660524485293
100 sky130_047:106 0.4258660524485293
101 sky130_047:107 0.4258660524485293
102 sky130_047:108 0.4258660524485293
103 sky130_047:109 0.4258660524485293
104 sky130_047:110 0.4258660524485293
105 sky130_047:111 0.4258660524485293
106 sky130_047:112 0.4258660524485293
107 sky130_047:113 0.4258660524485293
108 sky130_047:114 0.4258660524485293
109 sky130_047:115 0.4258660524485293
110 sky130_047:116 0.4258660524485293
111 sky130_047:117 0.4258660524485293
112 sky130_047:118 0.4258660524485293
113 sky130_047:119 0.4258660524485293
114 sky130_047:120 0.4258660524485293
115 sky130_047:121 0.4258660524485293
116 sky130_047:122 0.4258660524485293
117 sky130_047:123 0.4258660524485293
118 sky130_047:124 0.4258660524485293
119 sky130_047:125 0.4258660524485293
120 sky130_047:126 0.4258660524485293
121 sky130_047:127 0.4258660524485293
122 sky130_047:128 0.4258660524485293
123 sky130_047:129 0.4258660524485293
124 sky130_047:130 0.4258660524485293
125 sky130_047:131 0.4258660524485293
126 sky130_047:132 0.4258660524485293
127 sky130_047:133 0.4258660524485293
128 sky130_047:134 0.4258660524485293
129 sky130_047:135 0.4258660524485293
130 sky130_047:136 0.4258660524485293
131 sky130_047:137 0.4258660524485293
132 sky130_047:138 0.4258660524485293
133 sky130_047:139 0.4258660524485293
134 sky130_047:140 0.4258660524485293
135 sky130_047:141 0.4258660524485293
136 sky130_047:142 0.4258660524485293
137 sky130_047:143 0.4258660524485293
138 sky130_047:144 0.4258660524485293
139 sky130_047:145 0.4258660524485293
140 sky130_047:146 0.4258660524485293
141 sky130_047:147 0.4258660524485293
142 sky130_047:148 0.4258660524485293
143 sky130_047:149 0.4258660524485293
144 sky130_047:150 0.4258660524485293
145 sky130_047:151 0.4258660524485293
146 sky130_047:152 0.4258660524485293
147 sky130_047:153 0.4258660524485293
148 sky130_047:4 0.4258660524485293
*RES
1 sky130_047:1 sky130_047:8 0.7796810416666667
2 sky130_047:8 sky130_047:9 0.7796810416666667
3 sky130_047:9 sky130_047:10 0.7796810416666667
4 sky130_047:10 sky130_047:11 0.7796810416666667
5 sky130_047:11 sky130_047:12 0.7796810416666667
6 sky130_047:12 sky130_047:13 0.7796810416666667
7 sky130_047:13 sky130_047:14 0.7796810416666667
8 sky130_047:14 sky130_047:15 0.7796810416666667
9 sky130_047:15 sky130_047:16 0.7796810416666667
10 sky130_047:16 sky130_047:17 0.7796810416666667
11 sky130_047:17 sky130_047:18 0.7796810416666667
12 sky130_047:18 sky130_047:19 0.7796810416666667
13 sky130_047:19 sky130_047:20 0.7796810416666667
14 sky130_047:20 sky130_047:21 0.7796810416666667
15 sky130_047:21 sky130_047:22 0.7796810416666667
16 sky130_047:22 sky130_047:23 0.7796810416666667
17 sky130_047:23 sky130_047:24 0.7796810416666667
18 sky130_047:24 sky130_047:25 0.7796810416666667
19 sky130_047:25 sky130_047:26 0.7796810416666667
20 sky130_047:26 sky130_047:27 0.7796810416666667
21 sky130_047:27 sky130_047:28 0.7796810416666667
22 sky130_047:28 sky130_047:29 0.7796810416666667
23 sky130_047:29 sky130_047:30 0.7796810416666667
24 sky130_047:30 sky130_047:31 0.7796810416666667
25 sky130_047:31 sky130_047:32 0.7796810416666667
26 sky130_047:32 sky130_047:33 0.7796810416666667
27 sky130_047:33 sky130_047:34 0.7796810416666667
28 sky130_047:34 sky130_047:35 0.7796810416666667
29 sky130_047:35 sky130_047:36 0.7796810416666667
30 sky130_047:36 sky130_047:37 0.7796810416666667
31 sky130_047:37 sky130_047:38 0.7796810416666667
32 sky130_047:38 sky130_047:39 0.7796810416666667
33 sky130_047:39 sky130_047:40 0.7796810416666667
34 sky130_047:40 sky130_047:41 0.7796810416666667
35 sky130_047:41 sky130_047:42 0.7796810416666667
36 sky130_047:42 sky130_047:43 0.7796810416666667
37 sky130_047:43 sky130_047:44 0.7796810416666667
38 sky130_047:44 sky130_047:45 0.7796810416666667
39 sky130_047:45 sky130_047:46 0.7796810416666667
40 sky130_047:46 sky130_047:47 0.7796810416666667
41 sky130_047:47 sky130_047:48 0.7796810416666667
42 sky130_047:48 sky130_047:49 0.7796810416666667
43 sky130_047:49 sky130_047:50 0.7796810416666667
44 sky130_047:50 sky130_047:51 0.7796810416666667
45 sky130_047:51 sky130_047:52 0.7796810416666667
46 sky130_047:52 sky130_047:53 0.7796810416666667
47 sky130_047:53 sky130_047:54 0.7796810416666667
48 sky130_047:54 sky130_047:55 0.7796810416666667
49 sky130_047:55 sky130_047:56 0.7796810416666667
50 sky130_047:56 sky130_047:57 0.7796810416666667
51 sky130_047:57 sky130_047:58 0.7796810416666667
52 sky130_047:58 sky130_047:59 0.7796810416666667
53 sky130_047:59 sky130_047:60 0.7796810416666667
54 sky130_047:60 sky130_047:61 0.7796810416666667
55 sky130_047:61 sky130_047:62 0.7796810416666667
56 sky130_047:62 sky130_047:63 0.7796810416666667
57 sky130_047:63 sky130_047:64 0.7796810416666667
58 sky130_047:64 sky130_047:65 0.7796810416666667
59 sky130_047:65 sky130_047:66 0.7796810416666667
60 sky130_047:66 sky130_047:67 0.7796810416666667
61 sky130_047:67 sky130_047:68 0.7796810416666667
62 sky130_047:68 sky130_047:69 0.7796810416666667
63 sky130_047:69 sky130_047:70 0.7796810416666667
64 sky130_047:70 sky130_047:71 0.7796810416666667
65 sky130_047:71 sky130_047:72 0.7796810416666667
66 sky130_047:72 sky130_047:73 0.7796810416666667
67 sky130_047:73 sky130_047:74 0.7796810416666667
68 sky130_047:74 sky130_047:75 0.7796810416666667
69 sky130_047:75 sky130_047:76 0.7796810416666667
70 sky130_047:76 sky130_047:77 0.7796810416666667
71 sky130_047:77 sky130_047:78 0.7796810416666667
72 sky130_047:78 sky130_047:79 0.7796810416666667
73 sky130_047:79 sky130_047:80 0.7796810416666667
74 sky130_047:80 sky130_047:81 0.7796810416666667
75 sky130_047:81 sky130_047:82 0.7796810416666667
76 sky130_047:82 sky130_047:83 0.7796810416666667
77 sky130_047:83 sky130_047:84 0.7796810416666667
78 sky130_047:84 sky130_047:85 0.7796810416666667
79 sky130_047:85 sky130_047:86 0.7796810416666667
80 sky130_047:86 sky130_047:2 0.7796810416666667
81 sky130_047:3 sky130_047:87 0.7786102941176472
82 sky130_047:87 sky130_047:88 0.7786102941176472
83 sky130_047:88 sky130_047:89 0.7786102941176472
84 sky130_047:89 sky130_047:90 0.7786102941176472
85 sky130_047:90 sky130_047:91 0.7786102941176472
86 sky130_047:91 sky130_047:92 0.7786102941176472
87 sky130_047:92 sky130_047:93 0.7786102941176472
88 sky130_047:93 sky130_047:94 0.7786102941176472
89 sky130_047:94 sky130_047:95 0.7786102941176472
90 sky130_047:95 sky130_047:96 0.7786102941176472
91 sky130_047:96 sky130_047:97 0.7786102941176472
92 sky130_047:97 sky130_047:98 0.7786102941176472
93 sky130_047:98 sky130_047:99 0.7786102941176472
94 sky130_047:99 sky130_047:100 0.7786102941176472
95 sky130_047:100 sky130_047:101 0.7786102941176472
96 sky130_047:101 sky130_047:102 0.7786102941176472
97 sky130_047:102 sky130_047:103 0.7786102941176472
98 sky130_047:103 sky130_047:104 0.7786102941176472
99 sky130_047:104 sky130_047:105 0.7786102941176472
100 sky130_047:105 sky130_047:106 0.7786102941176472
101 sky130_047:106 sky130_047:107 0.7786102941176472
102 sky130_047:107 sky130_047:108 0.7786102941176472
103 sky130_047:108 sky130_047:109 0.7786102941176472
104 sky130_047:109 sky130_047:110 0.7786102941176472
105 sky130_047:110 sky130_047:111 0.7786102941176472
106 sky130_047:111 sky130_047:112 0.7786102941176472
107 sky130_047:112 sky130_047:113 0.7786102941176472
108 sky130_047:113 sky130_047:114 0.7786102941176472
109 sky130_047:114 sky130_047:115 0.7786102941176472
110 sky130_047:115 sky130_047:116 0.7786102941176472
111 sky130_047:116 sky130_047:117 0.7786102941176472
112 sky130_047:117 sky130_047:118 0.7786102941176472
113 sky130_047:118 sky130_047:119 0.7786102941176472
114 sky130_047:119 sky130_047:120 0.7786102941176472
115 sky130_047:120 sky130_047:121 0.7786102941176472
116 sky130_047:121 sky130_047:122 0.7786102941176472
117 sky130_047:122 sky130_047:123 0.7786102941176472
118 sky130_047:123 sky130_047:124 0.7786102941176472
119 sky130_047:124 sky130_047:125 0.7786102941176472
120 sky130_047:125 sky130_047:126 0.7786102941176472
121 sky130_047:126 sky130_047:127 0.7786102941176472
122 sky130_047:127 sky130_047:128 0.7786102941176472
123 sky130_047:128 sky130_047:129 0.7786102941176472
124 sky130_047:129 sky130_047:130 0.7786102941176472
125 sky130_047:130 sky130_047:131 0.7786102941176472
126 sky130_047:131 sky130_047:132 0.7786102941176472
127 sky130_047:132 sky130_047:133 0.7786102941176472
128 sky130_047:133 sky130_047:134 0.7786102941176472
129 sky130_047:134 sky130_047:135 0.7786102941176472
130 sky130_047:135 sky130_047:136 0.7786102941176472
131 sky130_047:136 sky130_047:137 0.7786102941176472
132 sky130_047:137 sky130_047:138 0.7786102941176472
133 sky130_047:138 sky130_047:139 0.7786102941176472
134 sky130_047:139 sky130_047:140 0.7786102941176472
135 sky130_047:140 sky130_047:141 0.7786102941176472
136 sky130_047:141 sky130_047:142 0.7786102941176472
137 sky130_047:142 sky130_047:143 0.7786102941176472
138 sky130_047:143 sky130_047:144 0.7786102941176472
139 sky130_047:144 sky130_047:145 0.7786102941176472
140 sky130_047:145 sky130_047:146 0.7786102941176472
141 sky130_047:146 sky130_047:147 0.7786102941176472
142 sky130_047:147 sky130_047:148 0.7786102941176472
143 sky130_047:148 sky130_047:149 0.7786102941176472
144 sky130_047:149 sky130_047:150 0.7786102941176472
145 sky130_047:150 sky130_047:151 0.7786102941176472
146 sky130_047:151 sky130_047:152 0.7786102941176472
147 sky130_047:152 sky130_047:153 0.7786102941176472
148 sky130_047:153 sky130_047:4 0.7786102941176472
149 drv:Y sky130_047:5 4.5
150 sky130_047:5 sky130_047:6 3.41
151 sky130_047:6 sky130_047:1 3.41
152 ld1:B1 sky130_047:7 4.5
153 sky130_047:7 sky130_047:4 3.41
154 sky130_047:3 sky130_047:2 3.41
*END
