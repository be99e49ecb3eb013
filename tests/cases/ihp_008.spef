*SPEF "IEEE 1481-1998"
*DESIGN "ihp_008"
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

*D_NET ihp_008 82.52729481999987
*CONN
*I drv:Y O *D sg13g2_inv_1
*I ld1:B I *D sg13g2_nand2_1
*I ld2:A0 I *D sg13g2_mux2_1
*I ld3:A I *D sg13g2_buf_8
*CAP
1 ihp_008:9 0.4558755166666667
2 ihp_008:10 0.4558755166666667
3 ihp_008:11 0.4558755166666667
4 ihp_008:12 0.4558755166666667
5 ihp_008:13 0.4558755166666667
6 ihp_008:14 0.4558755166666667
7 ihp_008:15 0.4558755166666667
8 ihp_008:16 0.4558755166666667
9 ihp_008:17 0.4558755166666667
10 ihp_008:18 0.4558755166666667
11 ihp_008:19 0.4558755166666667
12 ihp_008:2 0.4558755166666667
13 ihp_008:20 0.335900792195122
14 ihp_008:21 0.335900792195122
15 ihp_008:22 0.335900792195122
16 ihp_008:23 0.335900792195122
17 ihp_008:24 0.335900792195122
18 ihp_008:25 0.335900792195122
19 ihp_008:26 0.335900792195122
20 ihp_008:27 0.335900792195122
21 ihp_008:28 0.335900792195122
22 ihp_008:29 0.335900792195122
23 ihp_008:30 0.335900792195122
24 ihp_008:31 0.335900792195122
25 ihp_008:32 0.335900792195122
26 ihp_008:33 0.335900792195122
27 ihp_008:34 0.335900792195122
28 ihp_008:35 0.335900792195122
29 ihp_008:36 0.335900792195122
30 ihp_008:37 0.335900792195122
31 ihp_008:38 0.335900792195122
32 ihp_008:39 0.335900792195122
33 ihp_008:40 0.335900792195122
34 ihp_008:41 0.335900792195122
35 ihp_008:42 0.335900792195122
36 ihp_008:43 0.335900792195122
37 ihp_008:44 0.335900792195122
38 ihp_008:45 0.335900792195122
39 ihp_008:46 0.335900792195122
40 ihp_008:47 0.335900792195122
41 ihp_008:48 0.335900792195122
42 ihp_008:49 0.335900792195122
43 ihp_008:50 0.335900792195122
44 ihp_008:51 0.335900792195122
45 ihp_008:52 0.335900792195122
46 ihp_008:53 0.335900792195122
47 ihp_008:54 0.335900792195122
48 ihp_008:55 0.335900792195122
49 ihp_008:56 0.335900792195122
50 ihp_008:57 0.335900792195122
51 ihp_008:58 0.335900792195122
52 ihp_008:59 0.335900792195122
53 ld2:A0 0.335900792195122
54 ihp_008:60 0.4377172375
55 ihp_008:61 0.4377172375
56 ihp_008:62 0.4377172375
57 ihp_008:63 0.4377172375
58 ihp_008:64 0.4377172375
59 ihp_008:65 0.4377172375
60 ihp_008:66 0.4377172375
61 ihp_008:67 0.4377172375
62 ihp_008:68 0.4377172375
63 ihp_008:69 0.4377172375
64 ihp_008:70 0.4377172375
65 ihp_008:71 0.4377172375
66 ihp_008:72 0.4377172375
67 ihp_008:73 0.4377172375
68 ihp_008:74 0.4377172375
69 ihp_008:4 0.4377172375
70 ihp_008:75 0.3409229828571429
71 ihp_008:76 0.3409229828571429
72 ihp_008:77 0.3409229828571429
73 ihp_008:78 0.3409229828571429
74 ihp_008:79 0.3409229828571429
75 ihp_008:80 0.3409229828571429
76 ihp_008:81 0.3409229828571429
77 ihp_008:82 0.3409229828571429
78 ihp_008:83 0.3409229828571429
79 ihp_008:84 0.3409229828571429
80 ihp_008:85 0.3409229828571429
81 ihp_008:86 0.3409229828571429
82 ihp_008:87 0.3409229828571429
83 ihp_008:88 0.3409229828571429
84 ihp_008:89 0.3409229828571429
85 ihp_008:90 0.3409229828571429
86 ihp_008:91 0.3409229828571429
87 ihp_008:92 0.3409229828571429
88 ihp_008:93 0.3409229828571429
89 ihp_008:94 0.3409229828571429
90 ihp_008:95 0.3409229828571429
91 ihp_008:96 0.3409229828571429
92 ihp_008:97 0.3409229828571429
93 ihp_008:98 0.3409229828571429
94 ihp_008:99 0.3409229828571429
95 ihp_008:100 0.3409229828571429
96 ihp_008:101 0.3409229828571429
97 ihp_008:102 0.3409229828571429
98 ihp_008:103 0.3409229828571429
99 ihp_008:104 0.3409229828571429
100 ihp_008:105 0.3409229828571429
101 ihp_008:106 0.3409229828571429
102 ihp_008:107 0.3409229828571429
103 ihp_008:108 0.3409229828571429
104 ihp_008:109 0.3409229828571429
105 ihp_008:110 0.3409229828571429
106 ihp_008:111 0.3409229828571429
107 ihp_008:112 0.3409229828571429
108 ihp_008:113 0.3409229828571429
109 ihp_008:114 0.3409229828571429
110 ihp_008:115 0.3409229828571429
111 ihp_008:116 0.3409229828571429
112 ihp_008:117 0.3409229828571429
113 ihp_008:118 0.3409229828571429
114 ihp_008:119 0.3409229828571429
115 ihp_008:120 0.3409229828571429
116 ihp_008:121 0.3409229828571429
117 ihp_008:122 0.3409229828571429
118 ihp_008:123 0.3409229828571429
119 ihp_008:124 0.3409229828571429
120 ihp_008:125 0.3409229828571429
121 ihp_008:126 0.3409229828571429
122 ihp_008:127 0.3409229828571429
123 ihp_008:128 0.3409229828571429
124 ihp_008:129 0.3409229828571429
125 ld3:A 0.3409229828571429
126 ihp_008:130 0.46484693088235296
127 ihp_008:131 0.46484693088235296
128 ihp_008:132 0.46484693088235296
129 ihp_008:133 0.46484693088235296
130 ihp_008:134 0.46484693088235296
131 ihp_008:135 0.46484693088235296
132 ihp_008:136 0.46484693088235296
133 ihp_008:137 0.46484693088235296
134 ihp_008:138 0.46484693088235296
135 ihp_008:139 0.46484693088235296
136 ihp_008:140 0.46484693088235296
137 ihp_008:141 0.46484693088235296
138 ihp_008:142 0.46484693088235296
139 ihp_008:143 0.46484693088235296
140 ihp_008:144 0.46484693088235296
141 ihp_008:145 0.46484693088235296
142 ihp_008:146 0.46484693088235296
143 ihp_008:147 0.46484693088235296
144 ihp_008:148 0.46484693088235296
145 ihp_008:149 0.46484693088235296
146 ihp_008:150 0.46484693088235296
147 ihp_008:151 0.46484693088235296
148 ihp_008:152 0.46484693088235296
149 ihp_008:153 0.46484693088235296
150 ihp_008:154 0.46484693088235296
151 ihp_008:155 0.46484693088235296
152 ihp_008:156 0.46484693088235296
153 ihp_008:157 0.46484693088235296
154 ihp_008:158 0.46484693088235296
155 ihp_008:159 0.46484693088235296
156 ihp_008:160 0.46484693088235296
157 ihp_008:161 0.46484693088235296
158 ihp_008:162 0.46484693088235296
159 ihp_008:163 0.46484693088235296
160 ihp_008:164 0.46484693088235296
161 ihp_008:165 0.46484693088235296
162 ihp_008:166 0.46484693088235296
163 ihp_008:167 0.46484693088235296
164 ihp_008:168 0.46484693088235296
165 ihp_008:169 0.46484693088235296
166 ihp_008:170 0.46484693088235296
167 ihp_008:171 0.46484693088235296
168 ihp_008:172 0.46484693088235296
169 ihp_008:173 0.46484693088235296
170 ihp_008:174 0.46484693088235296
171 ihp_008:175 0.46484693088235296
172 ihp_008:176 0.46484693088235296
173 ihp_008:177 0.46484693088235296
174 ihp_008:178 0.46484693088235296
175 ihp_008:179 0.46484693088235296
176 ihp_008:180 0.46484693088235296
177 ihp_008:181 0.46484693088235296
178 ihp_008:182 0.46484693088235296
179 ihp_008:183 0.46484693088235296
180 ihp_008:184 0.46484693088235296
181 ihp_008:185 0.46484693088235296
182 ihp_008:186 0.46484693088235296
183 ihp_008:187 0.46484693088235296
184 ihp_008:188 0.46484693088235296
185 ihp_008:189 0.46484693088235296
186 ihp_008:190 0.46484693088235296
187 ihp_008:191 0.46484693088235296
188 ihp_008:192 0.46484693088235296
189 ihp_008:193 0.46484693088235296
190 ihp_008:194 0.46484693088235296
191 ihp_008:195 0.46484693088235296
192 ihp_008:196 0.46484693088235296
193 ihp_008:7 0.46484693088235296
194 ihp_008:197 0.32824129411764713
195 ihp_008:198 0.32824129411764713
196 ihp_008:199 0.32824129411764713
197 ihp_008:200 0.32824129411764713
198 ihp_008:201 0.32824129411764713
199 ihp_008:202 0.32824129411764713
200 ihp_008:203 0.32824129411764713
201 ihp_008:204 0.32824129411764713
202 ihp_008:205 0.32824129411764713
203 ihp_008:206 0.32824129411764713
204 ihp_008:207 0.32824129411764713
205 ihp_008:208 0.32824129411764713
206 ihp_008:209 0.32824129411764713
207 ihp_008:210 0.32824129411764713
208 ihp_008:211 0.32824129411764713
209 ihp_008:212 0.32824129411764713
210 ld1:B 0.32824129411764713
*RES
1 ihp_008:1 ihp_008:9 2.5239291666666666
2 ihp_008:9 ihp_008:10 2.5239291666666666
3 ihp_008:10 ihp_008:11 2.5239291666666666
4 ihp_008:11 ihp_008:12 2.5239291666666666
5 ihp_008:12 ihp_008:13 2.5239291666666666
6 ihp_008:13 ihp_008:14 2.5239291666666666
7 ihp_008:14 ihp_008:15 2.5239291666666666
8 ihp_008:15 ihp_008:16 2.5239291666666666
9 ihp_008:16 ihp_008:17 2.5239291666666666
10 ihp_008:17 ihp_008:18 2.5239291666666666
11 ihp_008:18 ihp_008:19 2.5239291666666666
12 ihp_008:19 ihp_008:2 2.5239291666666666
13 ihp_008:3 ihp_008:20 4.120381097560975
14 ihp_008:20 ihp_008:21 4.120381097560975
15 ihp_008:21 ihp_008:22 4.120381097560975
16 ihp_008:22 ihp_008:23 4.120381097560975
17 ihp_008:23 ihp_008:24 4.120381097560975
18 ihp_008:24 ihp_008:25 4.120381097560975
19 ihp_008:25 ihp_008:26 4.120381097560975
20 ihp_008:26 ihp_008:27 4.120381097560975
21 ihp_008:27 ihp_008:28 4.120381097560975
22 ihp_008:28 ihp_008:29 4.120381097560975
23 ihp_008:29 ihp_008:30 4.120381097560975
24 ihp_008:30 ihp_008:31 4.120381097560975
25 ihp_008:31 ihp_008:32 4.120381097560975
26 ihp_008:32 ihp_008:33 4.120381097560975
27 ihp_008:33 ihp_008:34 4.120381097560975
28 ihp_008:34 ihp_008:35 4.120381097560975
29 ihp_008:35 ihp_008:36 4.120381097560975
30 ihp_008:36 ihp_008:37 4.120381097560975
31 ihp_008:37 ihp_008:38 4.120381097560975
32 ihp_008:38 ihp_008:39 4.120381097560975
33 ihp_008:39 ihp_008:40 4.120381097560975
34 ihp_008:40 ihp_008:41 4.120381097560975
35 ihp_008:41 ihp_008:42 4.120381097560975
36 ihp_008:42 ihp_008:43 4.120381097560975
37 ihp_008:43 ihp_008:44 4.120381097560975
38 ihp_008:44 ihp_008:45 4.120381097560975
39 ihp_008:45 ihp_008:46 4.120381097560975
40 ihp_008:46 ihp_008:47 4.120381097560975
41 ihp_008:47 ihp_008:48 4.120381097560975
42 ihp_008:48 ihp_008:49 4.120381097560975
43 ihp_008:49 ihp_008:50 4.120381097560975
44 ihp_008:50 ihp_008:51 4.120381097560975
45 ihp_008:51 ihp_008:52 4.120381097560975
46 ihp_008:52 ihp_008:53 4.120381097560975
47 ihp_008:53 ihp_008:54 4.120381097560975
48 ihp_008:54 ihp_008:55 4.120381097560975
49 ihp_008:55 ihp_008:56 4.120381097560975
50 ihp_008:56 ihp_008:57 4.120381097560975
51 ihp_008:57 ihp_008:58 4.120381097560975
52 ihp_008:58 ihp_008:59 4.120381097560975
53 ihp_008:59 ld2:A0 4.120381097560975
54 ihp_008:2 ihp_008:60 2.423396875
55 ihp_008:60 ihp_008:61 2.423396875
56 ihp_008:61 ihp_008:62 2.423396875
57 ihp_008:62 ihp_008:63 2.423396875
58 ihp_008:63 ihp_008:64 2.423396875
59 ihp_008:64 ihp_008:65 2.423396875
60 ihp_008:65 ihp_008:66 2.423396875
61 ihp_008:66 ihp_008:67 2.423396875
62 ihp_008:67 ihp_008:68 2.423396875
63 ihp_008:68 ihp_008:69 2.423396875
64 ihp_008:69 ihp_008:70 2.423396875
65 ihp_008:70 ihp_008:71 2.423396875
66 ihp_008:71 ihp_008:72 2.423396875
67 ihp_008:72 ihp_008:73 2.423396875
68 ihp_008:73 ihp_008:74 2.423396875
69 ihp_008:74 ihp_008:4 2.423396875
70 ihp_008:5 ihp_008:75 4.181986607142857
71 ihp_008:75 ihp_008:76 4.181986607142857
72 ihp_008:76 ihp_008:77 4.181986607142857
73 ihp_008:77 ihp_008:78 4.181986607142857
74 ihp_008:78 ihp_008:79 4.181986607142857
75 ihp_008:79 ihp_008:80 4.181986607142857
76 ihp_008:80 ihp_008:81 4.181986607142857
77 ihp_008:81 ihp_008:82 4.181986607142857
78 ihp_008:82 ihp_008:83 4.181986607142857
79 ihp_008:83 ihp_008:84 4.181986607142857
80 ihp_008:84 ihp_008:85 4.181986607142857
81 ihp_008:85 ihp_008:86 4.181986607142857
82 ihp_008:86 ihp_008:87 4.181986607142857
83 ihp_008:87 ihp_008:88 4.181986607142857
84 ihp_008:88 ihp_008:89 4.181986607142857
85 ihp_008:89 ihp_008:90 4.181986607142857
86 ihp_008:90 ihp_008:91 4.181986607142857
87 ihp_008:91 ihp_008:92 4.181986607142857
88 ihp_008:92 ihp_008:93 4.181986607142857
89 ihp_008:93 ihp_008:94 4.181986607142857
90 ihp_008:94 ihp_008:95 4.181986607142857
91 ihp_008:95 ihp_008:96 4.181986607142857
92 ihp_008:96 ihp_008:97 4.181986607142857
93 ihp_008:97 ihp_008:98 4.181986607142857
94 ihp_008:98 ihp_008:99 4.181986607142857
95 ihp_008:99 ihp_008:100 4.181986607142857
96 ihp_008:100 ihp_008:101 4.181986607142857
97 ihp_008:101 ihp_008:102 4.181986607142857
98 ihp_008:102 ihp_008:103 4.181986607142857
99 ihp_008:103 ihp_008:104 4.181986607142857
100 ihp_008:104 ihp_008:105 4.181986607142857
101 ihp_008:105 ihp_008:106 4.181986607142857
102 ihp_008:106 ihp_008:107 4.181986607142857
103 ihp_008:107 ihp_008:108 4.181986607142857
104 ihp_008:108 ihp_008:109 4.181986607142857
105 ihp_008:109 ihp_008:110 4.181986607142857
106 ihp_008:110 ihp_008:111 4.181986607142857
107 ihp_008:111 ihp_008:112 4.181986607142857
108 ihp_008:112 ihp_008:113 4.181986607142857
109 ihp_008:113 ihp_008:114 4.181986607142857
110 ihp_008:114 ihp_008:115 4.181986607142857
111 ihp_008:115 ihp_008:116 4.181986607142857
112 ihp_008:116 ihp_008:117 4.181986607142857
113 ihp_008:117 ihp_008:118 4.181986607142857
114 ihp_008:118 ihp_008:119 4.181986607142857
115 ihp_008:119 ihp_008:120 4.181986607142857
116 ihp_008:120 ihp_008:121 4.181986607142857
117 ihp_008:121 ihp_008:122 4.181986607142857
118 ihp_008:122 ihp_008:123 4.181986607142857
119 ihp_008:123 ihp_008:124 4.181986607142857
120 ihp_008:124 ihp_008:125 4.181986607142857
121 ihp_008:125 ihp_008:126 4.181986607142857
122 ihp_008:126 ihp_008:127 4.181986607142857
123 ihp_008:127 ihp_008:128 4.181986607142857
124 ihp_008:128 ihp_008:129 4.181986607142857
125 ihp_008:129 ld3:A 4.181986607142857
126 ihp_008:6 ihp_008:130 2.5735988970588233
127 ihp_008:130 ihp_008:131 2.5735988970588233
128 ihp_008:131 ihp_008:132 2.5735988970588233
129 ihp_008:132 ihp_008:133 2.5735988970588233
130 ihp_008:133 ihp_008:134 2.5735988970588233
131 ihp_008:134 ihp_008:135 2.5735988970588233
132 ihp_008:135 ihp_008:136 2.5735988970588233
133 ihp_008:136 ihp_008:137 2.5735988970588233
134 ihp_008:137 ihp_008:138 2.5735988970588233
135 ihp_008:138 ihp_008:139 2.5735988970588233
136 ihp_008:139 ihp_008:140 2.5735988970588233
137 ihp_008:140 ihp_008:141 2.5735988970588233
138 ihp_008:141 ihp_008:142 2.5735988970588233
139 ihp_008:142 ihp_008:143 2.5735988970588233
140 ihp_008:143 ihp_008:144 2.5735988970588233
141 ihp_008:144 ihp_008:145 2.5735988970588233
142 ihp_008:145 ihp_008:146 2.5735988970588233
143 ihp_008:146 ihp_008:147 2.5735988970588233
144 ihp_008:147 ihp_008:148 2.5735988970588233
145 ihp_008:148 ihp_008:149 2.5735988970588233
146 ihp_008:149 ihp_008:150 2.5735988970588233
147 ihp_008:150 ihp_008:151 2.5735988970588233
148 ihp_008:151 ihp_008:152 2.5735988970588233
149 ihp_008:152 ihp_008:153 2.5735988970588233
150 ihp_008:153 ihp_008:154 2.5735988970588233
151 ihp_008:154 ihp_008:155 2.5735988970588233
152 ihp_008:155 ihp_008:156 2.5735988970588233
153 ihp_008:156 ihp_008:157 2.5735988970588233
154 ihp_008:157 ihp_008:158 2.5735988970588233
155 ihp_008:158 ihp_008:159 2.5735988970588233
156 ihp_008:159 ihp_008:160 2.5735988970588233
157 ihp_008:160 ihp_008:161 2.5735988970588233
158 ihp_008:161 ihp_008:162 2.5735988970588233
159 ihp_008:162 ihp_008:163 2.5735988970588233
160 ihp_008:163 ihp_008:164 2.5735988970588233
161 ihp_008:164 ihp_008:165 2.5735988970588233
162 ihp_008:165 ihp_008:166 2.5735988970588233
163 ihp_008:166 ihp_008:167 2.5735988970588233
164 ihp_008:167 ihp_008:168 2.5735988970588233
165 ihp_008:168 ihp_008:169 2.5735988970588233
166 ihp_008:169 ihp_008:170 2.5735988970588233
167 ihp_008:170 ihp_008:171 2.5735988970588233
168 ihp_008:171 ihp_008:172 2.5735988970588233
169 ihp_008:172 ihp_008:173 2.5735988970588233
170 ihp_008:173 ihp_008:174 2.5735988970588233
171 ihp_008:174 ihp_008:175 2.5735988970588233
172 ihp_008:175 ihp_008:176 2.5735988970588233
173 ihp_008:176 ihp_008:177 2.5735988970588233
174 ihp_008:177 ihp_008:178 2.5735988970588233
175 ihp_008:178 ihp_008:179 2.5735988970588233
176 ihp_008:179 ihp_008:180 2.5735988970588233
177 ihp_008:180 ihp_008:181 2.5735988970588233
178 ihp_008:181 ihp_008:182 2.5735988970588233
179 ihp_008:182 ihp_008:183 2.5735988970588233
180 ihp_008:183 ihp_008:184 2.5735988970588233
181 ihp_008:184 ihp_008:185 2.5735988970588233
182 ihp_008:185 ihp_008:186 2.5735988970588233
183 ihp_008:186 ihp_008:187 2.5735988970588233
184 ihp_008:187 ihp_008:188 2.5735988970588233
185 ihp_008:188 ihp_008:189 2.5735988970588233
186 ihp_008:189 ihp_008:190 2.5735988970588233
187 ihp_008:190 ihp_008:191 2.5735988970588233
188 ihp_008:191 ihp_008:192 2.5735988970588233
189 ihp_008:192 ihp_008:193 2.5735988970588233
190 ihp_008:193 ihp_008:194 2.5735988970588233
191 ihp_008:194 ihp_008:195 2.5735988970588233
192 ihp_008:195 ihp_008:196 2.5735988970588233
193 ihp_008:196 ihp_008:7 2.5735988970588233
194 ihp_008:8 ihp_008:197 4.026424632352941
195 ihp_008:197 ihp_008:198 4.026424632352941
196 ihp_008:198 ihp_008:199 4.026424632352941
197 ihp_008:199 ihp_008:200 4.026424632352941
198 ihp_008:200 ihp_008:201 4.026424632352941
199 ihp_008:201 ihp_008:202 4.026424632352941
200 ihp_008:202 ihp_008:203 4.026424632352941
201 ihp_008:203 ihp_008:204 4.026424632352941
202 ihp_008:204 ihp_008:205 4.026424632352941
203 ihp_008:205 ihp_008:206 4.026424632352941
204 ihp_008:206 ihp_008:207 4.026424632352941
205 ihp_008:207 ihp_008:208 4.026424632352941
206 ihp_008:208 ihp_008:209 4.026424632352941
207 ihp_008:209 ihp_008:210 4.026424632352941
208 ihp_008:210 ihp_008:211 4.026424632352941
209 ihp_008:211 ihp_008:212 4.026424632352941
210 ihp_008:212 ld1:B 4.026424632352941
211 drv:Y ihp_008:1 20.0
212 ld2:A0 ihp_008:6 20.0
213 ihp_008:3 ihp_008:2 20.0
214 ihp_008:5 ihp_008:4 20.0
215 ihp_008:8 ihp_008:7 20.0
*END
