*SPEF "IEEE 1481-1998"
*DESIGN "ihp_044"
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

*D_NET ihp_044 111.39732672000058
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:B I *D sg13g2_nand2b_1
*I ld2:S I *D sg13g2_mux2_1
*I ld3:A1 I *D sg13g2_mux2_1
*CAP
1 ihp_044:10 0.47974512
2 ihp_044:11 0.47974512
3 ihp_044:12 0.47974512
4 ihp_044:13 0.47974512
5 ihp_044:14 0.47974512
6 ihp_044:15 0.47974512
7 ihp_044:16 0.47974512
8 ihp_044:17 0.47974512
9 ihp_044:18 0.47974512
10 ihp_044:19 0.47974512
11 ihp_044:20 0.47974512
12 ihp_044:21 0.47974512
13 ihp_044:22 0.47974512
14 ihp_044:23 0.47974512
15 ihp_044:24 0.47974512
16 ihp_044:25 0.47974512
17 ihp_044:26 0.47974512
18 ihp_044:27 0.47974512
19 ihp_044:28 0.47974512
20 ihp_044:29 0.47974512
21 ihp_044:30 0.47974512
22 ihp_044:31 0.47974512
23 ihp_044:32 0.47974512
24 ihp_044:33 0.47974512
25 ihp_044:34 0.47974512
26 ihp_044:35 0.47974512
27 ihp_044:36 0.47974512
28 ihp_044:37 0.47974512
29 ihp_044:38 0.47974512
30 ihp_044:39 0.47974512
31 ihp_044:40 0.47974512
32 ihp_044:41 0.47974512
33 ihp_044:42 0.47974512
34 ihp_044:43 0.47974512
35 ihp_044:44 0.47974512
36 ihp_044:45 0.47974512
37 ihp_044:46 0.47974512
38 ihp_044:47 0.47974512
39 ihp_044:48 0.47974512
40 ihp_044:49 0.47974512
41 ihp_044:50 0.47974512
42 ihp_044:51 0.47974512
43 ihp_044:52 0.47974512
44 ihp_044:53 0.47974512
45 ihp_044:54 0.47974512
46 ihp_044:55 0.47974512
47 ihp_044:56 0.47974512
48 ihp_044:57 0.47974512
49 ihp_044:58 0.47974512
50 ihp_044:59 0.47974512
51 ihp_044:60 0.47974512
52 ihp_044:61 0.47974512
53 ihp_044:62 0.47974512
54 ihp_044:63 0.47974512
55 ihp_044:64 0.47974512
56 ihp_044:65 0.47974512
57 ihp_044:66 0.47974512
58 ihp_044:67 0.47974512
59 ihp_044:68 0.47974512
60 ihp_044:2 0.47974512
61 ihp_044:69 0.3657751613793103
62 ihp_044:70 0.3657751613793103
63 ihp_044:71 0.3657751613793103
64 ihp_044:72 0.3657751613793103
65 ihp_044:73 0.3657751613793103
66 ihp_044:74 0.3657751613793103
67 ihp_044:75 0.3657751613793103
68 ihp_044:76 0.3657751613793103
69 ihp_044:77 0.3657751613793103
70 ihp_044:78 0.3657751613793103
71 ihp_044:79 0.3657751613793103
72 ihp_044:80 0.3657751613793103
73 ihp_044:81 0.3657751613793103
74 ihp_044:82 0.3657751613793103
75 ihp_044:83 0.3657751613793103
76 ihp_044:84 0.3657751613793103
77 ihp_044:85 0.3657751613793103
78 ihp_044:86 0.3657751613793103
79 ihp_044:87 0.3657751613793103
80 ihp_044:88 0.3657751613793103
81 ihp_044:89 0.3657751613793103
82 ihp_044:90 0.3657751613793103
83 ihp_044:91 0.3657751613793103
84 ihp_044:92 0.3657751613793103
85 ihp_044:93 0.3657751613793103
86 ihp_044:94 0.3657751613793103
87 ihp_044:95 0.3657751613793103
88 ihp_044:96 0.3657751613793103
89 ihp_044:97 0.3657751613793103
90 ihp_044:98 0.3657751613793103
91 ihp_044:99 0.3657751613793103
92 ihp_044:100 0.3657751613793103
93 ihp_044:101 0.3657751613793103
94 ihp_044:102 0.3657751613793103
95 ihp_044:103 0.3657751613793103
96 ihp_044:104 0.3657751613793103
97 ihp_044:105 0.3657751613793103
98 ihp_044:106 0.3657751613793103
99 ihp_044:107 0.3657751613793103
100 ihp_044:108 0.3657751613793103
101 ihp_044:109 0.3657751613793103
102 ihp_044:110 0.3657751613793103
103 ihp_044:111 0.3657751613793103
104 ihp_044:112 0.3657751613793103
105 ihp_044:113 0.3657751613793103
106 ihp_044:114 0.3657751613793103
107 ihp_044:115 0.3657751613793103
108 ihp_044:116 0.3657751613793103
109 ihp_044:117 0.3657751613793103
110 ihp_044:118 0.3657751613793103
111 ihp_044:119 0.3657751613793103
112 ihp_044:120 0.3657751613793103
113 ihp_044:121 0.3657751613793103
114 ihp_044:122 0.3657751613793103
115 ihp_044:123 0.3657751613793103
116 ihp_044:124 0.3657751613793103
117 ihp_044:125 0.3657751613793103
118 ld3:A1 0.3657751613793103
119 ihp_044:5 0.164288
120 ihp_044:126 0.36741848436363644
121 ihp_044:127 0.36741848436363644
122 ihp_044:128 0.36741848436363644
123 ihp_044:129 0.36741848436363644
124 ihp_044:130 0.36741848436363644
125 ihp_044:131 0.36741848436363644
126 ihp_044:132 0.36741848436363644
127 ihp_044:133 0.36741848436363644
128 ihp_044:134 0.36741848436363644
129 ihp_044:135 0.36741848436363644
130 ihp_044:136 0.36741848436363644
131 ihp_044:137 0.36741848436363644
132 ihp_044:138 0.36741848436363644
133 ihp_044:139 0.36741848436363644
134 ihp_044:140 0.36741848436363644
135 ihp_044:141 0.36741848436363644
136 ihp_044:142 0.36741848436363644
137 ihp_044:143 0.36741848436363644
138 ihp_044:144 0.36741848436363644
139 ihp_044:145 0.36741848436363644
140 ihp_044:146 0.36741848436363644
141 ihp_044:147 0.36741848436363644
142 ihp_044:148 0.36741848436363644
143 ihp_044:149 0.36741848436363644
144 ihp_044:150 0.36741848436363644
145 ihp_044:151 0.36741848436363644
146 ihp_044:152 0.36741848436363644
147 ihp_044:153 0.36741848436363644
148 ihp_044:154 0.36741848436363644
149 ihp_044:155 0.36741848436363644
150 ihp_044:156 0.36741848436363644
151 ihp_044:157 0.36741848436363644
152 ihp_044:158 0.36741848436363644
153 ihp_044:159 0.36741848436363644
154 ihp_044:160 0.36741848436363644
155 ihp_044:161 0.36741848436363644
156 ihp_044:162 0.36741848436363644
157 ihp_044:163 0.36741848436363644
158 ihp_044:164 0.36741848436363644
159 ihp_044:165 0.36741848436363644
160 ihp_044:166 0.36741848436363644
161 ihp_044:167 0.36741848436363644
162 ihp_044:168 0.36741848436363644
163 ihp_044:169 0.36741848436363644
164 ihp_044:170 0.36741848436363644
165 ihp_044:171 0.36741848436363644
166 ihp_044:172 0.36741848436363644
167 ihp_044:173 0.36741848436363644
168 ihp_044:174 0.36741848436363644
169 ihp_044:175 0.36741848436363644
170 ihp_044:176 0.36741848436363644
171 ihp_044:177 0.36741848436363644
172 ihp_044:178 0.36741848436363644
173 ihp_044:179 0.36741848436363644
174 ld2:S 0.36741848436363644
175 ihp_044:180 0.48048585531914895
176 ihp_044:181 0.48048585531914895
177 ihp_044:182 0.48048585531914895
178 ihp_044:183 0.48048585531914895
179 ihp_044:184 0.48048585531914895
180 ihp_044:185 0.48048585531914895
181 ihp_044:186 0.48048585531914895
182 ihp_044:187 0.48048585531914895
183 ihp_044:188 0.48048585531914895
184 ihp_044:189 0.48048585531914895
185 ihp_044:190 0.48048585531914895
186 ihp_044:191 0.48048585531914895
187 ihp_044:192 0.48048585531914895
188 ihp_044:193 0.48048585531914895
189 ihp_044:194 0.48048585531914895
190 ihp_044:195 0.48048585531914895
191 ihp_044:196 0.48048585531914895
192 ihp_044:197 0.48048585531914895
193 ihp_044:198 0.48048585531914895
194 ihp_044:199 0.48048585531914895
195 ihp_044:200 0.48048585531914895
196 ihp_044:201 0.48048585531914895
197 ihp_044:202 0.48048585531914895
198 ihp_044:203 0.48048585531914895
199 ihp_044:204 0.48048585531914895
200 ihp_044:205 0.48048585531914895
201 ihp_044:206 0.48048585531914895
202 ihp_044:207 0.48048585531914895
203 ihp_044:208 0.48048585531914895
204 ihp_044:209 0.48048585531914895
205 ihp_044:210 0.48048585531914895
206 ihp_044:211 0.48048585531914895
207 ihp_044:212 0.48048585531914895
208 ihp_044:213 0.48048585531914895
209 ihp_044:214 0.48048585531914895
210 ihp_044:215 0.48048585531914895
211 ihp_044:216 0.48048585531914895
212 ihp_044:217 0.48048585531914895
213 ihp_044:218 0.48048585531914895
214 ihp_044:219 0.48048585531914895
215 ihp_044:220 0.48048585531914895
216 ihp_044:221 0.48048585531914895
217 ihp_044:222 0.48048585531914895
218 ihp_044:223 0.48048585531914895
219 ihp_044:224 0.48048585531914895
220 ihp_044:225 0.48048585531914895
221 ihp_044:8 0.48048585531914895
222 ihp_044:226 0.3688504064
223 ihp_044:227 0.3688504064
224 ihp_044:228 0.3688504064
225 ihp_044:229 0.3688504064
226 ihp_044:230 0.3688504064
227 ihp_044:231 0.3688504064
228 ihp_044:232 0.3688504064
229 ihp_044:233 0.3688504064
230 ihp_044:234 0.3688504064
231 ihp_044:235 0.3688504064
232 ihp_044:236 0.3688504064
233 ihp_044:237 0.3688504064
234 ihp_044:238 0.3688504064
235 ihp_044:239 0.3688504064
236 ihp_044:240 0.3688504064
237 ihp_044:241 0.3688504064
238 ihp_044:242 0.3688504064
239 ihp_044:243 0.3688504064
240 ihp_044:244 0.3688504064
241 ihp_044:245 0.3688504064
242 ihp_044:246 0.3688504064
243 ihp_044:247 0.3688504064
244 ihp_044:248 0.3688504064
245 ihp_044:249 0.3688504064
246 ihp_044:250 0.3688504064
247 ihp_044:251 0.3688504064
248 ihp_044:252 0.3688504064
249 ihp_044:253 0.3688504064
250 ihp_044:254 0.3688504064
251 ihp_044:255 0.3688504064
252 ihp_044:256 0.3688504064
253 ihp_044:257 0.3688504064
254 ihp_044:258 0.3688504064
255 ihp_044:259 0.3688504064
256 ihp_044:260 0.3688504064
257 ihp_044:261 0.3688504064
258 ihp_044:262 0.3688504064
259 ihp_044:263 0.3688504064
260 ihp_044:264 0.3688504064
261 ihp_044:265 0.3688504064
262 ihp_044:266 0.3688504064
263 ihp_044:267 0.3688504064
264 ihp_044:268 0.3688504064
265 ihp_044:269 0.3688504064
266 ihp_044:270 0.3688504064
267 ihp_044:271 0.3688504064
268 ihp_044:272 0.3688504064
269 ihp_044:273 0.3688504064
270 ihp_044:274 0.3688504064
271 ld1:B 0.3688504064
*RES
1 ihp_044:1 ihp_044:10 1.278294375
2 ihp_044:10 ihp_044:11 1.278294375
3 ihp_044:11 ihp_044:12 1.278294375
4 ihp_044:12 ihp_044:13 1.278294375
5 ihp_044:13 ihp_044:14 1.278294375
6 ihp_044:14 ihp_044:15 1.278294375
7 ihp_044:15 ihp_044:16 1.278294375
8 ihp_044:16 ihp_044:17 1.278294375
9 ihp_044:17 ihp_044:18 1.278294375
10 ihp_044:18 ihp_044:19 1.278294375
11 ihp_044:19 ihp_044:20 1.278294375
12 ihp_044:20 ihp_044:21 1.278294375
13 ihp_044:21 ihp_044:22 1.278294375
14 ihp_044:22 ihp_044:23 1.278294375
15 ihp_044:23 ihp_044:24 1.278294375
16 ihp_044:24 ihp_044:25 1.278294375
17 ihp_044:25 ihp_044:26 1.278294375
18 ihp_044:26 ihp_044:27 1.278294375
19 ihp_044:27 ihp_044:28 1.278294375
20 ihp_044:28 ihp_044:29 1.278294375
21 ihp_044:29 ihp_044:30 1.278294375
22 ihp_044:30 ihp_044:31 1.278294375
23 ihp_044:31 ihp_044:32 1.278294375
24 ihp_044:32 ihp_044:33 1.278294375
25 ihp_044:33 ihp_044:34 1.278294375
26 ihp_044:34 ihp_044:35 1.278294375
27 ihp_044:35 ihp_044:36 1.278294375
28 ihp_044:36 ihp_044:37 1.278294375
29 ihp_044:37 ihp_044:38 1.278294375
30 ihp_044:38 ihp_044:39 1.278294375
31 ihp_044:39 ihp_044:40 1.278294375
32 ihp_044:40 ihp_044:41 1.278294375
33 ihp_044:41 ihp_044:42 1.278294375
34 ihp_044:42 ihp_044:43 1.278294375
35 ihp_044:43 ihp_044:44 1.278294375
36 ihp_044:44 ihp_044:45 1.278294375
37 ihp_044:45 ihp_044:46 1.278294375
38 ihp_044:46 ihp_044:47 1.278294375
39 ihp_044:47 ihp_044:48 1.278294375
40 ihp_044:48 ihp_044:49 1.278294375
41 ihp_044:49 ihp_044:50 1.278294375
42 ihp_044:50 ihp_044:51 1.278294375
43 ihp_044:51 ihp_044:52 1.278294375
44 ihp_044:52 ihp_044:53 1.278294375
45 ihp_044:53 ihp_044:54 1.278294375
46 ihp_044:54 ihp_044:55 1.278294375
47 ihp_044:55 ihp_044:56 1.278294375
48 ihp_044:56 ihp_044:57 1.278294375
49 ihp_044:57 ihp_044:58 1.278294375
50 ihp_044:58 ihp_044:59 1.278294375
51 ihp_044:59 ihp_044:60 1.278294375
52 ihp_044:60 ihp_044:61 1.278294375
53 ihp_044:61 ihp_044:62 1.278294375
54 ihp_044:62 ihp_044:63 1.278294375
55 ihp_044:63 ihp_044:64 1.278294375
56 ihp_044:64 ihp_044:65 1.278294375
57 ihp_044:65 ihp_044:66 1.278294375
58 ihp_044:66 ihp_044:67 1.278294375
59 ihp_044:67 ihp_044:68 1.278294375
60 ihp_044:68 ihp_044:2 1.278294375
61 ihp_044:3 ihp_044:69 2.07497036637931
62 ihp_044:69 ihp_044:70 2.07497036637931
63 ihp_044:70 ihp_044:71 2.07497036637931
64 ihp_044:71 ihp_044:72 2.07497036637931
65 ihp_044:72 ihp_044:73 2.07497036637931
66 ihp_044:73 ihp_044:74 2.07497036637931
67 ihp_044:74 ihp_044:75 2.07497036637931
68 ihp_044:75 ihp_044:76 2.07497036637931
69 ihp_044:76 ihp_044:77 2.07497036637931
70 ihp_044:77 ihp_044:78 2.07497036637931
71 ihp_044:78 ihp_044:79 2.07497036637931
72 ihp_044:79 ihp_044:80 2.07497036637931
73 ihp_044:80 ihp_044:81 2.07497036637931
74 ihp_044:81 ihp_044:82 2.07497036637931
75 ihp_044:82 ihp_044:83 2.07497036637931
76 ihp_044:83 ihp_044:84 2.07497036637931
77 ihp_044:84 ihp_044:85 2.07497036637931
78 ihp_044:85 ihp_044:86 2.07497036637931
79 ihp_044:86 ihp_044:87 2.07497036637931
80 ihp_044:87 ihp_044:88 2.07497036637931
81 ihp_044:88 ihp_044:89 2.07497036637931
82 ihp_044:89 ihp_044:90 2.07497036637931
83 ihp_044:90 ihp_044:91 2.07497036637931
84 ihp_044:91 ihp_044:92 2.07497036637931
85 ihp_044:92 ihp_044:93 2.07497036637931
86 ihp_044:93 ihp_044:94 2.07497036637931
87 ihp_044:94 ihp_044:95 2.07497036637931
88 ihp_044:95 ihp_044:96 2.07497036637931
89 ihp_044:96 ihp_044:97 2.07497036637931
90 ihp_044:97 ihp_044:98 2.07497036637931
91 ihp_044:98 ihp_044:99 2.07497036637931
92 ihp_044:99 ihp_044:100 2.07497036637931
93 ihp_044:100 ihp_044:101 2.07497036637931
94 ihp_044:101 ihp_044:102 2.07497036637931
95 ihp_044:102 ihp_044:103 2.07497036637931
96 ihp_044:103 ihp_044:104 2.07497036637931
97 ihp_044:104 ihp_044:105 2.07497036637931
98 ihp_044:105 ihp_044:106 2.07497036637931
99 ihp_044:106 ihp_044:107 2.07497036637931
100 ihp_044:107 ihp_044:108 2.07497036637931
101 ihp_044:108 ihp_044:109 2.07497036637931
102 ihp_044:109 ihp_044:110 2.07497036637931
103 ihp_044:110 ihp_044:111 2.07497036637931
104 ihp_044:111 ihp_044:112 2.07497036637931
105 ihp_044:112 ihp_044:113 2.07497036637931
106 ihp_044:113 ihp_044:114 2.07497036637931
107 ihp_044:114 ihp_044:115 2.07497036637931
108 ihp_044:115 ihp_044:116 2.07497036637931
109 ihp_044:116 ihp_044:117 2.07497036637931
110 ihp_044:117 ihp_044:118 2.07497036637931
111 ihp_044:118 ihp_044:119 2.07497036637931
112 ihp_044:119 ihp_044:120 2.07497036637931
113 ihp_044:120 ihp_044:121 2.07497036637931
114 ihp_044:121 ihp_044:122 2.07497036637931
115 ihp_044:122 ihp_044:123 2.07497036637931
116 ihp_044:123 ihp_044:124 2.07497036637931
117 ihp_044:124 ihp_044:125 2.07497036637931
118 ihp_044:125 ld3:A1 2.07497036637931
119 ihp_044:4 ihp_044:5 0.4377499999999999
120 ihp_044:6 ihp_044:126 2.084292613636364
121 ihp_044:126 ihp_044:127 2.084292613636364
122 ihp_044:127 ihp_044:128 2.084292613636364
123 ihp_044:128 ihp_044:129 2.084292613636364
124 ihp_044:129 ihp_044:130 2.084292613636364
125 ihp_044:130 ihp_044:131 2.084292613636364
126 ihp_044:131 ihp_044:132 2.084292613636364
127 ihp_044:132 ihp_044:133 2.084292613636364
128 ihp_044:133 ihp_044:134 2.084292613636364
129 ihp_044:134 ihp_044:135 2.084292613636364
130 ihp_044:135 ihp_044:136 2.084292613636364
131 ihp_044:136 ihp_044:137 2.084292613636364
132 ihp_044:137 ihp_044:138 2.084292613636364
133 ihp_044:138 ihp_044:139 2.084292613636364
134 ihp_044:139 ihp_044:140 2.084292613636364
135 ihp_044:140 ihp_044:141 2.084292613636364
136 ihp_044:141 ihp_044:142 2.084292613636364
137 ihp_044:142 ihp_044:143 2.084292613636364
138 ihp_044:143 ihp_044:144 2.084292613636364
139 ihp_044:144 ihp_044:145 2.084292613636364
140 ihp_044:145 ihp_044:146 2.084292613636364
141 ihp_044:146 ihp_044:147 2.084292613636364
142 ihp_044:147 ihp_044:148 2.084292613636364
143 ihp_044:148 ihp_044:149 2.084292613636364
144 ihp_044:149 ihp_044:150 2.084292613636364
145 ihp_044:150 ihp_044:151 2.084292613636364
146 ihp_044:151 ihp_044:152 2.084292613636364
147 ihp_044:152 ihp_044:153 2.084292613636364
148 ihp_044:153 ihp_044:154 2.084292613636364
149 ihp_044:154 ihp_044:155 2.084292613636364
150 ihp_044:155 ihp_044:156 2.084292613636364
151 ihp_044:156 ihp_044:157 2.084292613636364
152 ihp_044:157 ihp_044:158 2.084292613636364
153 ihp_044:158 ihp_044:159 2.084292613636364
154 ihp_044:159 ihp_044:160 2.084292613636364
155 ihp_044:160 ihp_044:161 2.084292613636364
156 ihp_044:161 ihp_044:162 2.084292613636364
157 ihp_044:162 ihp_044:163 2.084292613636364
158 ihp_044:163 ihp_044:164 2.084292613636364
159 ihp_044:164 ihp_044:165 2.084292613636364
160 ihp_044:165 ihp_044:166 2.084292613636364
161 ihp_044:166 ihp_044:167 2.084292613636364
162 ihp_044:167 ihp_044:168 2.084292613636364
163 ihp_044:168 ihp_044:169 2.084292613636364
164 ihp_044:169 ihp_044:170 2.084292613636364
165 ihp_044:170 ihp_044:171 2.084292613636364
166 ihp_044:171 ihp_044:172 2.084292613636364
167 ihp_044:172 ihp_044:173 2.084292613636364
168 ihp_044:173 ihp_044:174 2.084292613636364
169 ihp_044:174 ihp_044:175 2.084292613636364
170 ihp_044:175 ihp_044:176 2.084292613636364
171 ihp_044:176 ihp_044:177 2.084292613636364
172 ihp_044:177 ihp_044:178 2.084292613636364
173 ihp_044:178 ihp_044:179 2.084292613636364
174 ihp_044:179 ld2:S 2.084292613636364
175 ihp_044:7 ihp_044:180 1.2802680851063828
176 ihp_044:180 ihp_044:181 1.2802680851063828
177 ihp_044:181 ihp_044:182 1.2802680851063828
178 ihp_044:182 ihp_044:183 1.2802680851063828
179 ihp_044:183 ihp_044:184 1.2802680851063828
180 ihp_044:184 ihp_044:185 1.2802680851063828
181 ihp_044:185 ihp_044:186 1.2802680851063828
182 ihp_044:186 ihp_044:187 1.2802680851063828
183 ihp_044:187 ihp_044:188 1.2802680851063828
184 ihp_044:188 ihp_044:189 1.2802680851063828
185 ihp_044:189 ihp_044:190 1.2802680851063828
186 ihp_044:190 ihp_044:191 1.2802680851063828
187 ihp_044:191 ihp_044:192 1.2802680851063828
188 ihp_044:192 ihp_044:193 1.2802680851063828
189 ihp_044:193 ihp_044:194 1.2802680851063828
190 ihp_044:194 ihp_044:195 1.2802680851063828
191 ihp_044:195 ihp_044:196 1.2802680851063828
192 ihp_044:196 ihp_044:197 1.2802680851063828
193 ihp_044:197 ihp_044:198 1.2802680851063828
194 ihp_044:198 ihp_044:199 1.2802680851063828
195 ihp_044:199 ihp_044:200 1.2802680851063828
196 ihp_044:200 ihp_044:201 1.2802680851063828
197 ihp_044:201 ihp_044:202 1.2802680851063828
198 ihp_044:202 ihp_044:203 1.2802680851063828
199 ihp_044:203 ihp_044:204 1.2802680851063828
200 ihp_044:204 ihp_044:205 1.2802680851063828
201 ihp_044:205 ihp_044:206 1.2802680851063828
202 ihp_044:206 ihp_044:207 1.2802680851063828
203 ihp_044:207 ihp_044:208 1.2802680851063828
204 ihp_044:208 ihp_044:209 1.2802680851063828
205 ihp_044:209 ihp_044:210 1.2802680851063828
206 ihp_044:210 ihp_044:211 1.2802680851063828
207 ihp_044:211 ihp_044:212 1.2802680851063828
208 ihp_044:212 ihp_044:213 1.2802680851063828
209 ihp_044:213 ihp_044:214 1.2802680851063828
210 ihp_044:214 ihp_044:215 1.2802680851063828
211 ihp_044:215 ihp_044:216 1.2802680851063828
212 ihp_044:216 ihp_044:217 1.2802680851063828
213 ihp_044:217 ihp_044:218 1.2802680851063828
214 ihp_044:218 ihp_044:219 1.2802680851063828
215 ihp_044:219 ihp_044:220 1.2802680851063828
216 ihp_044:220 ihp_044:221 1.2802680851063828
217 ihp_044:221 ihp_044:222 1.2802680851063828
218 ihp_044:222 ihp_044:223 1.2802680851063828
219 ihp_044:223 ihp_044:224 1.2802680851063828
220 ihp_044:224 ihp_044:225 1.2802680851063828
221 ihp_044:225 ihp_044:8 1.2802680851063828
222 ihp_044:9 ihp_044:226 2.092415625
223 ihp_044:226 ihp_044:227 2.092415625
224 ihp_044:227 ihp_044:228 2.092415625
225 ihp_044:228 ihp_044:229 2.092415625
226 ihp_044:229 ihp_044:230 2.092415625
227 ihp_044:230 ihp_044:231 2.092415625
228 ihp_044:231 ihp_044:232 2.092415625
229 ihp_044:232 ihp_044:233 2.092415625
230 ihp_044:233 ihp_044:234 2.092415625
231 ihp_044:234 ihp_044:235 2.092415625
232 ihp_044:235 ihp_044:236 2.092415625
233 ihp_044:236 ihp_044:237 2.092415625
234 ihp_044:237 ihp_044:238 2.092415625
235 ihp_044:238 ihp_044:239 2.092415625
236 ihp_044:239 ihp_044:240 2.092415625
237 ihp_044:240 ihp_044:241 2.092415625
238 ihp_044:241 ihp_044:242 2.092415625
239 ihp_044:242 ihp_044:243 2.092415625
240 ihp_044:243 ihp_044:244 2.092415625
241 ihp_044:244 ihp_044:245 2.092415625
242 ihp_044:245 ihp_044:246 2.092415625
243 ihp_044:246 ihp_044:247 2.092415625
244 ihp_044:247 ihp_044:248 2.092415625
245 ihp_044:248 ihp_044:249 2.092415625
246 ihp_044:249 ihp_044:250 2.092415625
247 ihp_044:250 ihp_044:251 2.092415625
248 ihp_044:251 ihp_044:252 2.092415625
249 ihp_044:252 ihp_044:253 2.092415625
250 ihp_044:253 ihp_044:254 2.092415625
251 ihp_044:254 ihp_044:255 2.092415625
252 ihp_044:255 ihp_044:256 2.092415625
253 ihp_044:256 ihp_044:257 2.092415625
254 ihp_044:257 ihp_044:258 2.092415625
255 ihp_044:258 ihp_044:259 2.092415625
256 ihp_044:259 ihp_044:260 2.092415625
257 ihp_044:260 ihp_044:261 2.092415625
258 ihp_044:261 ihp_044:262 2.092415625
259 ihp_044:262 ihp_044:263 2.092415625
260 ihp_044:263 ihp_044:264 2.092415625
261 ihp_044:264 ihp_044:265 2.092415625
262 ihp_044:265 ihp_044:266 2.092415625
263 ihp_044:266 ihp_044:267 2.092415625
264 ihp_044:267 ihp_044:268 2.092415625
265 ihp_044:268 ihp_044:269 2.092415625
266 ihp_044:269 ihp_044:270 2.092415625
267 ihp_044:270 ihp_044:271 2.092415625
268 ihp_044:271 ihp_044:272 2.092415625
269 ihp_044:272 ihp_044:273 2.092415625
270 ihp_044:273 ihp_044:274 2.092415625
271 ihp_044:274 ld1:B 2.092415625
272 drv:X ihp_044:1 20.0
273 ld2:S ihp_044:7 20.0
274 ld3:A1 ihp_044:4 20.0
275 ihp_044:3 ihp_044:2 20.0
276 ihp_044:6 ihp_044:5 20.0
277 ihp_044:9 ihp_044:8 20.0
*END
