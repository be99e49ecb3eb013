*SPEF "IEEE 1481-1998"
*DESIGN "ihp_046"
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

*D_NET ihp_046 92.6027688800004
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:B I *D sg13g2_nand2b_1
*CAP
1 ihp_046:4 0.4627901775280899
2 ihp_046:5 0.4627901775280899
3 ihp_046:6 0.4627901775280899
4 ihp_046:7 0.4627901775280899
5 ihp_046:8 0.4627901775280899
6 ihp_046:9 0.4627901775280899
7 ihp_046:10 0.4627901775280899
8 ihp_046:11 0.4627901775280899
9 ihp_046:12 0.4627901775280899
10 ihp_046:13 0.4627901775280899
11 ihp_046:14 0.4627901775280899
12 ihp_046:15 0.4627901775280899
13 ihp_046:16 0.4627901775280899
14 ihp_046:17 0.4627901775280899
15 ihp_046:18 0.4627901775280899
16 ihp_046:19 0.4627901775280899
17 ihp_046:20 0.4627901775280899
18 ihp_046:21 0.4627901775280899
19 ihp_046:22 0.4627901775280899
20 ihp_046:23 0.4627901775280899
21 ihp_046:24 0.4627901775280899
22 ihp_046:25 0.4627901775280899
23 ihp_046:26 0.4627901775280899
24 ihp_046:27 0.4627901775280899
25 ihp_046:28 0.4627901775280899
26 ihp_046:29 0.4627901775280899
27 ihp_046:30 0.4627901775280899
28 ihp_046:31 0.4627901775280899
29 ihp_046:32 0.4627901775280899
30 ihp_046:33 0.4627901775280899
31 ihp_046:34 0.4627901775280899
32 ihp_046:35 0.4627901775280899
33 ihp_046:36 0.4627901775280899
34 ihp_046:37 0.4627901775280899
35 ihp_046:38 0.4627901775280899
36 ihp_046:39 0.4627901775280899
37 ihp_046:40 0.4627901775280899
38 ihp_046:41 0.4627901775280899
39 ihp_046:42 0.4627901775280899
40 ihp_046:43 0.4627901775280899
41 ihp_046:44 0.4627901775280899
42 ihp_046:45 0.4627901775280899
43 ihp_046:46 0.4627901775280899
44 ihp_046:47 0.4627901775280899
45 ihp_046:48 0.4627901775280899
46 ihp_046:49 0.4627901775280899
47 ihp_046:50 0.4627901775280899
48 ihp_046:51 0.4627901775280899
49 ihp_046:52 0.4627901775280899
50 ihp_046:53 0.4627901775280899
51 ihp_046:54 0.4627901775280899
52 ihp_046:55 0.4627901775280899
53 ihp_046:56 0.4627901775280899
54 ihp_046:57 0.4627901775280899
55 ihp_046:58 0.4627901775280899
56 ihp_046:59 0.4627901775280899
57 ihp_046:60 0.4627901775280899
58 ihp_046:61 0.4627901775280899
59 ihp_046:62 0.4627901775280899
60 ihp_046:63 0.4627901775280899
61 ihp_046:64 0.4627901775280899
62 ihp_046:65 0.4627901775280899
63 ihp_046:66 0.4627901775280899
64 ihp_046:67 0.4627901775280899
65 ihp_046:68 0.4627901775280899
66 ihp_046:69 0.4627901775280899
67 ihp_046:70 0.4627901775280899
68 ihp_046:71 0.4627901775280899
69 ihp_046:72 0.4627901775280899
70 ihp_046:73 0.4627901775280899
71 ihp_046:74 0.4627901775280899
72 ihp_046:75 0.4627901775280899
73 ihp_046:76 0.4627901775280899
74 ihp_046:77 0.4627901775280899
75 ihp_046:78 0.4627901775280899
76 ihp_046:79 0.4627901775280899
77 ihp_046:80 0.4627901775280899
78 ihp_046:81 0.4627901775280899
79 ihp_046:82 0.4627901775280899
80 ihp_046:83 0.4627901775280899
81 ihp_046:84 0.4627901775280899
82 ihp_046:85 0.4627901775280899
83 ihp_046:86 0.4627901775280899
84 ihp_046:87 0.4627901775280899
85 ihp_046:88 0.4627901775280899
86 ihp_046:89 0.4627901775280899
87 ihp_046:90 0.4627901775280899
88 ihp_046:91 0.4627901775280899
89 ihp_046:92 0.4627901775280899
90 ihp_046:93 0.4627901775280899
91 ihp_046:94 0.4627901775280899
92 ihp_046:95 0.4627901775280899
93 ihp_046:96 0.4627901775280899
94 ihp_046:97 0.4627901775280899
95 ihp_046:98 0.4627901775280899
96 ihp_046:99 0.4627901775280899
97 ihp_046:100 0.4627901775280899
98 ihp_046:101 0.4627901775280899
99 ihp_046:102 0.4627901775280899
100 ihp_046:103 0.4627901775280899
101 ihp_046:104 0.4627901775280899
102 ihp_046:105 0.4627901775280899
103 ihp_046:106 0.4627901775280899
104 ihp_046:107 0.4627901775280899
105 ihp_046:108 0.4627901775280899
106 ihp_046:109 0.4627901775280899
107 ihp_046:110 0.4627901775280899
108 ihp_046:111 0.4627901775280899
109 ihp_046:112 0.4627901775280899
110 ihp_046:113 0.4627901775280899
111 ihp_046:114 0.4627901775280899
112 ihp_046:115 0.4627901775280899
113 ihp_046:116 0.4627901775280899
114 ihp_046:117 0.4627901775280899
115 ihp_046:118 0.4627901775280899
116 ihp_046:119 0.4627901775280899
117 ihp_046:120 0.4627901775280899
118 ihp_046:121 0.4627901775280899
119 ihp_046:122 0.4627901775280899
120 ihp_046:123 0.4627901775280899
121 ihp_046:124 0.4627901775280899
122 ihp_046:125 0.4627901775280899
123 ihp_046:126 0.4627901775280899
124 ihp_046:127 0.4627901775280899
125 ihp_046:128 0.4627901775280899
126 ihp_046:129 0.4627901775280899
127 ihp_046:130 0.4627901775280899
128 ihp_046:131 0.4627901775280899
129 ihp_046:132 0.4627901775280899
130 ihp_046:133 0.4627901775280899
131 ihp_046:134 0.4627901775280899
132 ihp_046:135 0.4627901775280899
133 ihp_046:136 0.4627901775280899
134 ihp_046:137 0.4627901775280899
135 ihp_046:138 0.4627901775280899
136 ihp_046:139 0.4627901775280899
137 ihp_046:140 0.4627901775280899
138 ihp_046:141 0.4627901775280899
139 ihp_046:142 0.4627901775280899
140 ihp_046:143 0.4627901775280899
141 ihp_046:144 0.4627901775280899
142 ihp_046:145 0.4627901775280899
143 ihp_046:146 0.4627901775280899
144 ihp_046:147 0.4627901775280899
145 ihp_046:148 0.4627901775280899
146 ihp_046:149 0.4627901775280899
147 ihp_046:150 0.4627901775280899
148 ihp_046:151 0.4627901775280899
149 ihp_046:152 0.4627901775280899
150 ihp_046:153 0.4627901775280899
151 ihp_046:154 0.4627901775280899
152 ihp_046:155 0.4627901775280899
153 ihp_046:156 0.4627901775280899
154 ihp_046:157 0.4627901775280899
155 ihp_046:158 0.4627901775280899
156 ihp_046:159 0.4627901775280899
157 ihp_046:160 0.4627901775280899
158 ihp_046:161 0.4627901775280899
159 ihp_046:162 0.4627901775280899
160 ihp_046:163 0.4627901775280899
161 ihp_046:164 0.4627901775280899
162 ihp_046:165 0.4627901775280899
163 ihp_046:166 0.4627901775280899
164 ihp_046:167 0.4627901775280899
165 ihp_046:168 0.4627901775280899
166 ihp_046:169 0.4627901775280899
167 ihp_046:170 0.4627901775280899
168 ihp_046:171 0.4627901775280899
169 ihp_046:172 0.4627901775280899
170 ihp_046:173 0.4627901775280899
171 ihp_046:174 0.4627901775280899
172 ihp_046:175 0.4627901775280899
173 ihp_046:176 0.4627901775280899
174 ihp_046:177 0.4627901775280899
175 ihp_046:178 0.4627901775280899
176 ihp_046:179 0.4627901775280899
177 ihp_046:180 0.4627901775280899
178 ihp_046:2 0.4627901775280899
179 ihp_046:181 0.34087057600000004
180 ihp_046:182 0.34087057600000004
181 ihp_046:183 0.34087057600000004
182 ihp_046:184 0.34087057600000004
183 ihp_046:185 0.34087057600000004
184 ihp_046:186 0.34087057600000004
185 ihp_046:187 0.34087057600000004
186 ihp_046:188 0.34087057600000004
187 ihp_046:189 0.34087057600000004
188 ihp_046:190 0.34087057600000004
189 ihp_046:191 0.34087057600000004
190 ihp_046:192 0.34087057600000004
191 ihp_046:193 0.34087057600000004
192 ihp_046:194 0.34087057600000004
193 ihp_046:195 0.34087057600000004
194 ihp_046:196 0.34087057600000004
195 ihp_046:197 0.34087057600000004
196 ihp_046:198 0.34087057600000004
197 ihp_046:199 0.34087057600000004
198 ihp_046:200 0.34087057600000004
199 ihp_046:201 0.34087057600000004
200 ihp_046:202 0.34087057600000004
201 ihp_046:203 0.34087057600000004
202 ihp_046:204 0.34087057600000004
203 ihp_046:205 0.34087057600000004
204 ihp_046:206 0.34087057600000004
205 ihp_046:207 0.34087057600000004
206 ihp_046:208 0.34087057600000004
207 ihp_046:209 0.34087057600000004
208 ld1:B 0.34087057600000004
*RES
1 ihp_046:1 ihp_046:4 2.5622117977528087
2 ihp_046:4 ihp_046:5 2.5622117977528087
3 ihp_046:5 ihp_046:6 2.5622117977528087
4 ihp_046:6 ihp_046:7 2.5622117977528087
5 ihp_046:7 ihp_046:8 2.5622117977528087
6 ihp_046:8 ihp_046:9 2.5622117977528087
7 ihp_046:9 ihp_046:10 2.5622117977528087
8 ihp_046:10 ihp_046:11 2.5622117977528087
9 ihp_046:11 ihp_046:12 2.5622117977528087
10 ihp_046:12 ihp_046:13 2.5622117977528087
11 ihp_046:13 ihp_046:14 2.5622117977528087
12 ihp_046:14 ihp_046:15 2.5622117977528087
13 ihp_046:15 ihp_046:16 2.5622117977528087
14 ihp_046:16 ihp_046:17 2.5622117977528087
15 ihp_046:17 ihp_046:18 2.5622117977528087
16 ihp_046:18 ihp_046:19 2.5622117977528087
17 ihp_046:19 ihp_046:20 2.5622117977528087
18 ihp_046:20 ihp_046:21 2.5622117977528087
19 ihp_046:21 ihp_046:22 2.5622117977528087
20 ihp_046:22 ihp_046:23 2.5622117977528087
21 ihp_046:23 ihp_046:24 2.5622117977528087
22 ihp_046:24 ihp_046:25 2.5622117977528087
23 ihp_046:25 ihp_046:26 2.5622117977528087
24 ihp_046:26 ihp_046:27 2.5622117977528087
25 ihp_046:27 ihp_046:28 2.5622117977528087
26 ihp_046:28 ihp_046:29 2.5622117977528087
27 ihp_046:29 ihp_046:30 2.5622117977528087
28 ihp_046:30 ihp_046:31 2.5622117977528087
29 ihp_046:31 ihp_046:32 2.5622117977528087
30 ihp_046:32 ihp_046:33 2.5622117977528087
31 ihp_046:33 ihp_046:34 2.5622117977528087
32 ihp_046:34 ihp_046:35 2.5622117977528087
33 ihp_046:35 ihp_046:36 2.5622117977528087
34 ihp_046:36 ihp_046:37 2.5622117977528087
35 ihp_046:37 ihp_046:38 2.5622117977528087
36 ihp_046:38 ihp_046:39 2.5622117977528087
37 ihp_046:39 ihp_046:40 2.5622117977528087
38 ihp_046:40 ihp_046:41 2.5622117977528087
39 ihp_046:41 ihp_046:42 2.5622117977528087
40 ihp_046:42 ihp_046:43 2.5622117977528087
41 ihp_046:43 ihp_046:44 2.5622117977528087
42 ihp_046:44 ihp_046:45 2.5622117977528087
43 ihp_046:45 ihp_046:46 2.5622117977528087
44 ihp_046:46 ihp_046:47 2.5622117977528087
45 ihp_046:47 ihp_046:48 2.5622117977528087
46 ihp_046:48 ihp_046:49 2.5622117977528087
47 ihp_046:49 ihp_046:50 2.5622117977528087
48 ihp_046:50 ihp_046:51 2.5622117977528087
49 ihp_046:51 ihp_046:52 2.5622117977528087
50 ihp_046:52 ihp_046:53 2.5622117977528087
51 ihp_046:53 ihp_046:54 2.5622117977528087
52 ihp_046:54 ihp_046:55 2.5622117977528087
53 ihp_046:55 ihp_046:56 2.5622117977528087
54 ihp_046:56 ihp_046:57 2.5622117977528087
55 ihp_046:57 ihp_046:58 2.5622117977528087
56 ihp_046:58 ihp_046:59 2.5622117977528087
57 ihp_046:59 ihp_046:60 2.5622117977528087
58 ihp_046:60 ihp_046:61 2.5622117977528087
59 ihp_046:61 ihp_046:62 2.5622117977528087
60 ihp_046:62 ihp_046:63 2.5622117977528087
61 ihp_046:63 ihp_046:64 2.5622117977528087
62 ihp_046:64 ihp_046:65 2.5622117977528087
63 ihp_046:65 ihp_046:66 2.5622117977528087
64 ihp_046:66 ihp_046:67 2.5622117977528087
65 ihp_046:67 ihp_046:68 2.5622117977528087
66 ihp_046:68 ihp_046:69 2.5622117977528087
67 ihp_046:69 ihp_046:70 2.5622117977528087
68 ihp_046:70 ihp_046:71 2.5622117977528087
69 ihp_046:71 ihp_046:72 2.5622117977528087
70 ihp_046:72 ihp_046:73 2.5622117977528087
71 ihp_046:73 ihp_046:74 2.5622117977528087
72 ihp_046:74 ihp_046:75 2.5622117977528087
73 ihp_046:75 ihp_046:76 2.5622117977528087
74 ihp_046:76 ihp_046:77 2.5622117977528087
75 ihp_046:77 ihp_046:78 2.5622117977528087
76 ihp_046:78 ihp_046:79 2.5622117977528087
77 ihp_046:79 ihp_046:80 2.5622117977528087
78 ihp_046:80 ihp_046:81 2.5622117977528087
79 ihp_046:81 ihp_046:82 2.5622117977528087
80 ihp_046:82 ihp_046:83 2.5622117977528087
81 ihp_046:83 ihp_046:84 2.5622117977528087
82 ihp_046:84 ihp_046:85 2.5622117977528087
83 ihp_046:85 ihp_046:86 2.5622117977528087
84 ihp_046:86 ihp_046:87 2.5622117977528087
85 ihp_046:87 ihp_046:88 2.5622117977528087
86 ihp_046:88 ihp_046:89 2.5622117977528087
87 ihp_046:89 ihp_046:90 2.5622117977528087
88 ihp_046:90 ihp_046:91 2.5622117977528087
89 ihp_046:91 ihp_046:92 2.5622117977528087
90 ihp_046:92 ihp_046:93 2.5622117977528087
91 ihp_046:93 ihp_046:94 2.5622117977528087
92 ihp_046:94 ihp_046:95 2.5622117977528087
93 ihp_046:95 ihp_046:96 2.5622117977528087
94 ihp_046:96 ihp_046:97 2.5622117977528087
95 ihp_046:97 ihp_046:98 2.5622117977528087
96 ihp_046:98 ihp_046:99 2.5622117977528087
97 ihp_046:99 ihp_046:100 2.5622117977528087
98 ihp_046:100 ihp_046:101 2.5622117977528087
99 ihp_046:101 ihp_046:102 2.5622117977528087
100 ihp_046:102 ihp_046:103 2.5622117977528087
101 ihp_046:103 ihp_046:104 2.5622117977528087
102 ihp_046:104 ihp_046:105 2.5622117977528087
103 ihp_046:105 ihp_046:106 2.5622117977528087
104 ihp_046:106 ihp_046:107 2.5622117977528087
105 ihp_046:107 ihp_046:108 2.5622117977528087
106 ihp_046:108 ihp_046:109 2.5622117977528087
107 ihp_046:109 ihp_046:110 2.5622117977528087
108 ihp_046:110 ihp_046:111 2.5622117977528087
109 ihp_046:111 ihp_046:112 2.5622117977528087
110 ihp_046:112 ihp_046:113 2.5622117977528087
111 ihp_046:113 ihp_046:114 2.5622117977528087
112 ihp_046:114 ihp_046:115 2.5622117977528087
113 ihp_046:115 ihp_046:116 2.5622117977528087
114 ihp_046:116 ihp_046:117 2.5622117977528087
115 ihp_046:117 ihp_046:118 2.5622117977528087
116 ihp_046:118 ihp_046:119 2.5622117977528087
117 ihp_046:119 ihp_046:120 2.5622117977528087
118 ihp_046:120 ihp_046:121 2.5622117977528087
119 ihp_046:121 ihp_046:122 2.5622117977528087
120 ihp_046:122 ihp_046:123 2.5622117977528087
121 ihp_046:123 ihp_046:124 2.5622117977528087
122 ihp_046:124 ihp_046:125 2.5622117977528087
123 ihp_046:125 ihp_046:126 2.5622117977528087
124 ihp_046:126 ihp_046:127 2.5622117977528087
125 ihp_046:127 ihp_046:128 2.5622117977528087
126 ihp_046:128 ihp_046:129 2.5622117977528087
127 ihp_046:129 ihp_046:130 2.5622117977528087
128 ihp_046:130 ihp_046:131 2.5622117977528087
129 ihp_046:131 ihp_046:132 2.5622117977528087
130 ihp_046:132 ihp_046:133 2.5622117977528087
131 ihp_046:133 ihp_046:134 2.5622117977528087
132 ihp_046:134 ihp_046:135 2.5622117977528087
133 ihp_046:135 ihp_046:136 2.5622117977528087
134 ihp_046:136 ihp_046:137 2.5622117977528087
135 ihp_046:137 ihp_046:138 2.5622117977528087
136 ihp_046:138 ihp_046:139 2.5622117977528087
137 ihp_046:139 ihp_046:140 2.5622117977528087
138 ihp_046:140 ihp_046:141 2.5622117977528087
139 ihp_046:141 ihp_046:142 2.5622117977528087
140 ihp_046:142 ihp_046:143 2.5622117977528087
141 ihp_046:143 ihp_046:144 2.5622117977528087
142 ihp_046:144 ihp_046:145 2.5622117977528087
143 ihp_046:145 ihp_046:146 2.5622117977528087
144 ihp_046:146 ihp_046:147 2.5622117977528087
145 ihp_046:147 ihp_046:148 2.5622117977528087
146 ihp_046:148 ihp_046:149 2.5622117977528087
147 ihp_046:149 ihp_046:150 2.5622117977528087
148 ihp_046:150 ihp_046:151 2.5622117977528087
149 ihp_046:151 ihp_046:152 2.5622117977528087
150 ihp_046:152 ihp_046:153 2.5622117977528087
151 ihp_046:153 ihp_046:154 2.5622117977528087
152 ihp_046:154 ihp_046:155 2.5622117977528087
153 ihp_046:155 ihp_046:156 2.5622117977528087
154 ihp_046:156 ihp_046:157 2.5622117977528087
155 ihp_046:157 ihp_046:158 2.5622117977528087
156 ihp_046:158 ihp_046:159 2.5622117977528087
157 ihp_046:159 ihp_046:160 2.5622117977528087
158 ihp_046:160 ihp_046:161 2.5622117977528087
159 ihp_046:161 ihp_046:162 2.5622117977528087
160 ihp_046:162 ihp_046:163 2.5622117977528087
161 ihp_046:163 ihp_046:164 2.5622117977528087
162 ihp_046:164 ihp_046:165 2.5622117977528087
163 ihp_046:165 ihp_046:166 2.5622117977528087
164 ihp_046:166 ihp_046:167 2.5622117977528087
165 ihp_046:167 ihp_046:168 2.5622117977528087
166 ihp_046:168 ihp_046:169 2.5622117977528087
167 ihp_046:169 ihp_046:170 2.5622117977528087
168 ihp_046:170 ihp_046:171 2.5622117977528087
169 ihp_046:171 ihp_046:172 2.5622117977528087
170 ihp_046:172 ihp_046:173 2.5622117977528087
171 ihp_046:173 ihp_046:174 2.5622117977528087
172 ihp_046:174 ihp_046:175 2.5622117977528087
173 ihp_046:175 ihp_046:176 2.5622117977528087
174 ihp_046:176 ihp_046:177 2.5622117977528087
175 ihp_046:177 ihp_046:178 2.5622117977528087
176 ihp_046:178 ihp_046:179 2.5622117977528087
177 ihp_046:179 ihp_046:180 2.5622117977528087
178 ihp_046:180 ihp_046:2 2.5622117977528087
179 ihp_046:3 ihp_046:181 4.18134375
180 ihp_046:181 ihp_046:182 4.18134375
181 ihp_046:182 ihp_046:183 4.18134375
182 ihp_046:183 ihp_046:184 4.18134375
183 ihp_046:184 ihp_046:185 4.18134375
184 ihp_046:185 ihp_046:186 4.18134375
185 ihp_046:186 ihp_046:187 4.18134375
186 ihp_046:187 ihp_046:188 4.18134375
187 ihp_046:188 ihp_046:189 4.18134375
188 ihp_046:189 ihp_046:190 4.18134375
189 ihp_046:190 ihp_046:191 4.18134375
190 ihp_046:191 ihp_046:192 4.18134375
191 ihp_046:192 ihp_046:193 4.18134375
192 ihp_046:193 ihp_046:194 4.18134375
193 ihp_046:194 ihp_046:195 4.18134375
194 ihp_046:195 ihp_046:196 4.18134375
195 ihp_046:196 ihp_046:197 4.18134375
196 ihp_046:197 ihp_046:198 4.18134375
197 ihp_046:198 ihp_046:199 4.18134375
198 ihp_046:199 ihp_046:200 4.18134375
199 ihp_046:200 ihp_046:201 4.18134375
200 ihp_046:201 ihp_046:202 4.18134375
201 ihp_046:202 ihp_046:203 4.18134375
202 ihp_046:203 ihp_046:204 4.18134375
203 ihp_046:204 ihp_046:205 4.18134375
204 ihp_046:205 ihp_046:206 4.18134375
205 ihp_046:206 ihp_046:207 4.18134375
206 ihp_046:207 ihp_046:208 4.18134375
207 ihp_046:208 ihp_046:209 4.18134375
208 ihp_046:209 ld1:B 4.18134375
209 drv:X ihp_046:1 20.0
210 ihp_046:3 ihp_046:2 20.0
*END
