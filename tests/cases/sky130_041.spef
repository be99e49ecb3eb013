*SPEF "IEEE 1481-1998"
*DESIGN "sky130_041"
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

*D_NET sky130_041 68.17840334949985
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A I *D sky130_fd_sc_hd__inv_1
*I ld2:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld5:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld6:A I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_041:32 0.4406947021125
2 sky130_041:33 0.4406947021125
3 sky130_041:34 0.4406947021125
4 sky130_041:35 0.4406947021125
5 sky130_041:36 0.4406947021125
6 sky130_041:37 0.4406947021125
7 sky130_041:38 0.4406947021125
8 sky130_041:2 0.4406947021125
9 sky130_041:39 0.4405022400333333
10 sky130_041:40 0.4405022400333333
11 sky130_041:41 0.4405022400333333
12 sky130_041:42 0.4405022400333333
13 sky130_041:43 0.4405022400333333
14 sky130_041:44 0.4405022400333333
15 sky130_041:45 0.4405022400333333
16 sky130_041:46 0.4405022400333333
17 sky130_041:3 0.4405022400333333
18 sky130_041:47 0.24951188901500002
19 sky130_041:5 0.24951188901500002
20 sky130_041:48 0.37436583504999993
21 sky130_041:49 0.37436583504999993
22 sky130_041:50 0.37436583504999993
23 sky130_041:51 0.37436583504999993
24 sky130_041:52 0.37436583504999993
25 sky130_041:53 0.37436583504999993
26 sky130_041:54 0.37436583504999993
27 sky130_041:55 0.37436583504999993
28 sky130_041:56 0.37436583504999993
29 sky130_041:57 0.37436583504999993
30 sky130_041:7 0.37436583504999993
31 sky130_041:58 0.3915052133038889
32 sky130_041:59 0.3915052133038889
33 sky130_041:60 0.3915052133038889
34 sky130_041:61 0.3915052133038889
35 sky130_041:62 0.3915052133038889
36 sky130_041:63 0.3915052133038889
37 sky130_041:64 0.3915052133038889
38 sky130_041:65 0.3915052133038889
39 sky130_041:66 0.3915052133038889
40 sky130_041:67 0.3915052133038889
41 sky130_041:68 0.3915052133038889
42 sky130_041:69 0.3915052133038889
43 sky130_041:70 0.3915052133038889
44 sky130_041:71 0.3915052133038889
45 sky130_041:72 0.3915052133038889
46 sky130_041:73 0.3915052133038889
47 sky130_041:74 0.3915052133038889
48 sky130_041:9 0.3915052133038889
49 sky130_041:75 0.4258875389249999
50 sky130_041:76 0.4258875389249999
51 sky130_041:77 0.4258875389249999
52 sky130_041:78 0.4258875389249999
53 sky130_041:79 0.4258875389249999
54 sky130_041:80 0.4258875389249999
55 sky130_041:81 0.4258875389249999
56 sky130_041:82 0.4258875389249999
57 sky130_041:83 0.4258875389249999
58 sky130_041:84 0.4258875389249999
59 sky130_041:85 0.4258875389249999
60 sky130_041:11 0.4258875389249999
61 sky130_041:86 0.4363211283545454
62 sky130_041:87 0.4363211283545454
63 sky130_041:88 0.4363211283545454
64 sky130_041:89 0.4363211283545454
65 sky130_041:90 0.4363211283545454
66 sky130_041:91 0.4363211283545454
67 sky130_041:92 0.4363211283545454
68 sky130_041:93 0.4363211283545454
69 sky130_041:94 0.4363211283545454
70 sky130_041:95 0.4363211283545454
71 sky130_041:96 0.4363211283545454
72 sky130_041:97 0.4363211283545454
73 sky130_041:98 0.4363211283545454
74 sky130_041:99 0.4363211283545454
75 sky130_041:100 0.4363211283545454
76 sky130_041:101 0.4363211283545454
77 sky130_041:102 0.4363211283545454
78 sky130_041:103 0.4363211283545454
79 sky130_041:104 0.4363211283545454
80 sky130_041:105 0.4363211283545454
81 sky130_041:106 0.4363211283545454
82 sky130_041:13 0.4363211283545454
83 sky130_041:107 0.37799189156749996
84 sky130_041:108 0.37799189156749996
85 sky130_041:109 0.37799189156749996
86 sky130_041:110 0.37799189156749996
87 sky130_041:111 0.37799189156749996
88 sky130_041:112 0.37799189156749996
89 sky130_041:113 0.37799189156749996
90 sky130_041:114 0.37799189156749996
91 sky130_041:115 0.37799189156749996
92 sky130_041:116 0.37799189156749996
93 sky130_041:117 0.37799189156749996
94 sky130_041:118 0.37799189156749996
95 sky130_041:119 0.37799189156749996
96 sky130_041:120 0.37799189156749996
97 sky130_041:121 0.37799189156749996
98 sky130_041:15 0.37799189156749996
99 sky130_041:17 0.044296690429999994
100 sky130_041:122 0.44461951556896545
101 sky130_041:123 0.44461951556896545
102 sky130_041:124 0.44461951556896545
103 sky130_041:125 0.44461951556896545
104 sky130_041:126 0.44461951556896545
105 sky130_041:127 0.44461951556896545
106 sky130_041:128 0.44461951556896545
107 sky130_041:129 0.44461951556896545
108 sky130_041:130 0.44461951556896545
109 sky130_041:131 0.44461951556896545
110 sky130_041:132 0.44461951556896545
111 sky130_041:133 0.44461951556896545
112 sky130_041:134 0.44461951556896545
113 sky130_041:135 0.44461951556896545
114 sky130_041:136 0.44461951556896545
115 sky130_041:137 0.44461951556896545
116 sky130_041:138 0.44461951556896545
117 sky130_041:139 0.44461951556896545
118 sky130_041:140 0.44461951556896545
119 sky130_041:141 0.44461951556896545
120 sky130_041:142 0.44461951556896545
121 sky130_041:143 0.44461951556896545
122 sky130_041:144 0.44461951556896545
123 sky130_041:145 0.44461951556896545
124 sky130_041:146 0.44461951556896545
125 sky130_041:147 0.44461951556896545
126 sky130_041:148 0.44461951556896545
127 sky130_041:149 0.44461951556896545
128 sky130_041:19 0.44461951556896545
129 sky130_041:150 0.3641176753171428
130 sky130_041:151 0.3641176753171428
131 sky130_041:152 0.3641176753171428
132 sky130_041:153 0.3641176753171428
133 sky130_041:154 0.3641176753171428
134 sky130_041:155 0.3641176753171428
135 sky130_041:156 0.3641176753171428
136 sky130_041:157 0.3641176753171428
137 sky130_041:158 0.3641176753171428
138 sky130_041:159 0.3641176753171428
139 sky130_041:160 0.3641176753171428
140 sky130_041:161 0.3641176753171428
141 sky130_041:162 0.3641176753171428
142 sky130_041:20 0.3641176753171428
143 sky130_041:163 0.4448125268217391
144 sky130_041:164 0.4448125268217391
145 sky130_041:165 0.4448125268217391
146 sky130_041:166 0.4448125268217391
147 sky130_041:167 0.4448125268217391
148 sky130_041:168 0.4448125268217391
149 sky130_041:169 0.4448125268217391
150 sky130_041:170 0.4448125268217391
151 sky130_041:171 0.4448125268217391
152 sky130_041:172 0.4448125268217391
153 sky130_041:173 0.4448125268217391
154 sky130_041:174 0.4448125268217391
155 sky130_041:175 0.4448125268217391
156 sky130_041:176 0.4448125268217391
157 sky130_041:177 0.4448125268217391
158 sky130_041:178 0.4448125268217391
159 sky130_041:179 0.4448125268217391
160 sky130_041:180 0.4448125268217391
161 sky130_041:181 0.4448125268217391
162 sky130_041:182 0.4448125268217391
163 sky130_041:183 0.4448125268217391
164 sky130_041:184 0.4448125268217391
165 sky130_041:22 0.4448125268217391
*RES
1 sky130_041:1 sky130_041:32 0.38613437500000003
2 sky130_041:32 sky130_041:33 0.38613437500000003
3 sky130_041:33 sky130_041:34 0.38613437500000003
4 sky130_041:34 sky130_041:35 0.38613437500000003
5 sky130_041:35 sky130_041:36 0.38613437500000003
6 sky130_041:36 sky130_041:37 0.38613437500000003
7 sky130_041:37 sky130_041:38 0.38613437500000003
8 sky130_041:38 sky130_041:2 0.38613437500000003
9 sky130_041:2 sky130_041:39 0.38596574074074075
10 sky130_041:39 sky130_041:40 0.38596574074074075
11 sky130_041:40 sky130_041:41 0.38596574074074075
12 sky130_041:41 sky130_041:42 0.38596574074074075
13 sky130_041:42 sky130_041:43 0.38596574074074075
14 sky130_041:43 sky130_041:44 0.38596574074074075
15 sky130_041:44 sky130_041:45 0.38596574074074075
16 sky130_041:45 sky130_041:46 0.38596574074074075
17 sky130_041:46 sky130_041:3 0.38596574074074075
18 sky130_041:4 sky130_041:47 0.24929583333333336
19 sky130_041:47 sky130_041:5 0.24929583333333336
20 sky130_041:6 sky130_041:48 0.37404166666666666
21 sky130_041:48 sky130_041:49 0.37404166666666666
22 sky130_041:49 sky130_041:50 0.37404166666666666
23 sky130_041:50 sky130_041:51 0.37404166666666666
24 sky130_041:51 sky130_041:52 0.37404166666666666
25 sky130_041:52 sky130_041:53 0.37404166666666666
26 sky130_041:53 sky130_041:54 0.37404166666666666
27 sky130_041:54 sky130_041:55 0.37404166666666666
28 sky130_041:55 sky130_041:56 0.37404166666666666
29 sky130_041:56 sky130_041:57 0.37404166666666666
30 sky130_041:57 sky130_041:7 0.37404166666666666
31 sky130_041:8 sky130_041:58 0.39116620370370375
32 sky130_041:58 sky130_041:59 0.39116620370370375
33 sky130_041:59 sky130_041:60 0.39116620370370375
34 sky130_041:60 sky130_041:61 0.39116620370370375
35 sky130_041:61 sky130_041:62 0.39116620370370375
36 sky130_041:62 sky130_041:63 0.39116620370370375
37 sky130_041:63 sky130_041:64 0.39116620370370375
38 sky130_041:64 sky130_041:65 0.39116620370370375
39 sky130_041:65 sky130_041:66 0.39116620370370375
40 sky130_041:66 sky130_041:67 0.39116620370370375
41 sky130_041:67 sky130_041:68 0.39116620370370375
42 sky130_041:68 sky130_041:69 0.39116620370370375
43 sky130_041:69 sky130_041:70 0.39116620370370375
44 sky130_041:70 sky130_041:71 0.39116620370370375
45 sky130_041:71 sky130_041:72 0.39116620370370375
46 sky130_041:72 sky130_041:73 0.39116620370370375
47 sky130_041:73 sky130_041:74 0.39116620370370375
48 sky130_041:74 sky130_041:9 0.39116620370370375
49 sky130_041:10 sky130_041:75 0.37316041666666666
50 sky130_041:75 sky130_041:76 0.37316041666666666
51 sky130_041:76 sky130_041:77 0.37316041666666666
52 sky130_041:77 sky130_041:78 0.37316041666666666
53 sky130_041:78 sky130_041:79 0.37316041666666666
54 sky130_041:79 sky130_041:80 0.37316041666666666
55 sky130_041:80 sky130_041:81 0.37316041666666666
56 sky130_041:81 sky130_041:82 0.37316041666666666
57 sky130_041:82 sky130_041:83 0.37316041666666666
58 sky130_041:83 sky130_041:84 0.37316041666666666
59 sky130_041:84 sky130_041:85 0.37316041666666666
60 sky130_041:85 sky130_041:11 0.37316041666666666
61 sky130_041:12 sky130_041:86 0.38230227272727274
62 sky130_041:86 sky130_041:87 0.38230227272727274
63 sky130_041:87 sky130_041:88 0.38230227272727274
64 sky130_041:88 sky130_041:89 0.38230227272727274
65 sky130_041:89 sky130_041:90 0.38230227272727274
66 sky130_041:90 sky130_041:91 0.38230227272727274
67 sky130_041:91 sky130_041:92 0.38230227272727274
68 sky130_041:92 sky130_041:93 0.38230227272727274
69 sky130_041:93 sky130_041:94 0.38230227272727274
70 sky130_041:94 sky130_041:95 0.38230227272727274
71 sky130_041:95 sky130_041:96 0.38230227272727274
72 sky130_041:96 sky130_041:97 0.38230227272727274
73 sky130_041:97 sky130_041:98 0.38230227272727274
74 sky130_041:98 sky130_041:99 0.38230227272727274
75 sky130_041:99 sky130_041:100 0.38230227272727274
76 sky130_041:100 sky130_041:101 0.38230227272727274
77 sky130_041:101 sky130_041:102 0.38230227272727274
78 sky130_041:102 sky130_041:103 0.38230227272727274
79 sky130_041:103 sky130_041:104 0.38230227272727274
80 sky130_041:104 sky130_041:105 0.38230227272727274
81 sky130_041:105 sky130_041:106 0.38230227272727274
82 sky130_041:106 sky130_041:13 0.38230227272727274
83 sky130_041:14 sky130_041:107 0.37766458333333336
84 sky130_041:107 sky130_041:108 0.37766458333333336
85 sky130_041:108 sky130_041:109 0.37766458333333336
86 sky130_041:109 sky130_041:110 0.37766458333333336
87 sky130_041:110 sky130_041:111 0.37766458333333336
88 sky130_041:111 sky130_041:112 0.37766458333333336
89 sky130_041:112 sky130_041:113 0.37766458333333336
90 sky130_041:113 sky130_041:114 0.37766458333333336
91 sky130_041:114 sky130_041:115 0.37766458333333336
92 sky130_041:115 sky130_041:116 0.37766458333333336
93 sky130_041:116 sky130_041:117 0.37766458333333336
94 sky130_041:117 sky130_041:118 0.37766458333333336
95 sky130_041:118 sky130_041:119 0.37766458333333336
96 sky130_041:119 sky130_041:120 0.37766458333333336
97 sky130_041:120 sky130_041:121 0.37766458333333336
98 sky130_041:121 sky130_041:15 0.37766458333333336
99 sky130_041:16 sky130_041:17 0.04425833333333333
100 sky130_041:18 sky130_041:122 0.38957327586206897
101 sky130_041:122 sky130_041:123 0.38957327586206897
102 sky130_041:123 sky130_041:124 0.38957327586206897
103 sky130_041:124 sky130_041:125 0.38957327586206897
104 sky130_041:125 sky130_041:126 0.38957327586206897
105 sky130_041:126 sky130_041:127 0.38957327586206897
106 sky130_041:127 sky130_041:128 0.38957327586206897
107 sky130_041:128 sky130_041:129 0.38957327586206897
108 sky130_041:129 sky130_041:130 0.38957327586206897
109 sky130_041:130 sky130_041:131 0.38957327586206897
110 sky130_041:131 sky130_041:132 0.38957327586206897
111 sky130_041:132 sky130_041:133 0.38957327586206897
112 sky130_041:133 sky130_041:134 0.38957327586206897
113 sky130_041:134 sky130_041:135 0.38957327586206897
114 sky130_041:135 sky130_041:136 0.38957327586206897
115 sky130_041:136 sky130_041:137 0.38957327586206897
116 sky130_041:137 sky130_041:138 0.38957327586206897
117 sky130_041:138 sky130_041:139 0.38957327586206897
118 sky130_041:139 sky130_041:140 0.38957327586206897
119 sky130_041:140 sky130_041:141 0.38957327586206897
120 sky130_041:141 sky130_041:142 0.38957327586206897
121 sky130_041:142 sky130_041:143 0.38957327586206897
122 sky130_041:143 sky130_041:144 0.38957327586206897
123 sky130_041:144 sky130_041:145 0.38957327586206897
124 sky130_041:145 sky130_041:146 0.38957327586206897
125 sky130_041:146 sky130_041:147 0.38957327586206897
126 sky130_041:147 sky130_041:148 0.38957327586206897
127 sky130_041:148 sky130_041:149 0.38957327586206897
128 sky130_041:149 sky130_041:19 0.38957327586206897
129 sky130_041:15 sky130_041:150 0.36380238095238093
130 sky130_041:150 sky130_041:151 0.36380238095238093
131 sky130_041:151 sky130_041:152 0.36380238095238093
132 sky130_041:152 sky130_041:153 0.36380238095238093
133 sky130_041:153 sky130_041:154 0.36380238095238093
134 sky130_041:154 sky130_041:155 0.36380238095238093
135 sky130_041:155 sky130_041:156 0.36380238095238093
136 sky130_041:156 sky130_041:157 0.36380238095238093
137 sky130_041:157 sky130_041:158 0.36380238095238093
138 sky130_041:158 sky130_041:159 0.36380238095238093
139 sky130_041:159 sky130_041:160 0.36380238095238093
140 sky130_041:160 sky130_041:161 0.36380238095238093
141 sky130_041:161 sky130_041:162 0.36380238095238093
142 sky130_041:162 sky130_041:20 0.36380238095238093
143 sky130_041:21 sky130_041:163 0.3897423913043479
144 sky130_041:163 sky130_041:164 0.3897423913043479
145 sky130_041:164 sky130_041:165 0.3897423913043479
146 sky130_041:165 sky130_041:166 0.3897423913043479
147 sky130_041:166 sky130_041:167 0.3897423913043479
148 sky130_041:167 sky130_041:168 0.3897423913043479
149 sky130_041:168 sky130_041:169 0.3897423913043479
150 sky130_041:169 sky130_041:170 0.3897423913043479
151 sky130_041:170 sky130_041:171 0.3897423913043479
152 sky130_041:171 sky130_041:172 0.3897423913043479
153 sky130_041:172 sky130_041:173 0.3897423913043479
154 sky130_041:173 sky130_041:174 0.3897423913043479
155 sky130_041:174 sky130_041:175 0.3897423913043479
156 sky130_041:175 sky130_041:176 0.3897423913043479
157 sky130_041:176 sky130_041:177 0.3897423913043479
158 sky130_041:177 sky130_041:178 0.3897423913043479
159 sky130_041:178 sky130_041:179 0.3897423913043479
160 sky130_041:179 sky130_041:180 0.3897423913043479
161 sky130_041:180 sky130_041:181 0.3897423913043479
162 sky130_041:181 sky130_041:182 0.3897423913043479
163 sky130_041:182 sky130_041:183 0.3897423913043479
164 sky130_041:183 sky130_041:184 0.3897423913043479
165 sky130_041:184 sky130_041:22 0.3897423913043479
166 drv:X sky130_041:23 4.5
167 sky130_041:23 sky130_041:1 3.41
168 sky130_041:1 sky130_041:8 3.41
169 ld1:A sky130_041:24 4.5
170 sky130_041:24 sky130_041:22 3.41
171 ld2:A2 sky130_041:25 4.5
172 sky130_041:25 sky130_041:26 3.41
173 sky130_041:26 sky130_041:5 3.41
174 ld3:A2 sky130_041:27 4.5
175 sky130_041:27 sky130_041:11 3.41
176 sky130_041:11 sky130_041:16 3.41
177 ld4:B1 sky130_041:28 4.5
178 sky130_041:28 sky130_041:29 3.41
179 sky130_041:29 sky130_041:15 3.41
180 ld5:A2 sky130_041:30 4.5
181 sky130_041:30 sky130_041:19 3.41
182 ld6:A sky130_041:31 4.5
183 sky130_041:31 sky130_041:12 3.41
184 sky130_041:12 sky130_041:7 3.41
185 sky130_041:3 sky130_041:4 3.41
186 sky130_041:2 sky130_041:6 3.41
187 sky130_041:10 sky130_041:9 3.41
188 sky130_041:13 sky130_041:14 3.41
189 sky130_041:18 sky130_041:17 3.41
190 sky130_041:21 sky130_041:20 3.41
*END
