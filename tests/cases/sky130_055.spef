*SPEF "IEEE 1481-1998"
*DESIGN "sky130_055"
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

*D_NET sky130_055 116.40852231038015
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A I *D sky130_fd_sc_hd__nor2_2
*I ld3:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:B I *D sky130_fd_sc_hd__nor2_2
*I ld5:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld6:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld7:B I *D sky130_fd_sc_hd__nor2_2
*I ld8:B I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_055:2 0.31261163732
2 sky130_055:39 0.3696034029155556
3 sky130_055:40 0.3696034029155556
4 sky130_055:41 0.3696034029155556
5 sky130_055:42 0.3696034029155556
6 sky130_055:43 0.3696034029155556
7 sky130_055:44 0.3696034029155556
8 sky130_055:45 0.3696034029155556
9 sky130_055:46 0.3696034029155556
10 sky130_055:47 0.3696034029155556
11 sky130_055:48 0.3696034029155556
12 sky130_055:49 0.3696034029155556
13 sky130_055:50 0.3696034029155556
14 sky130_055:51 0.3696034029155556
15 sky130_055:52 0.3696034029155556
16 sky130_055:53 0.3696034029155556
17 sky130_055:54 0.3696034029155556
18 sky130_055:55 0.3696034029155556
19 sky130_055:3 0.3696034029155556
20 sky130_055:56 0.21679537109999997
21 sky130_055:5 0.21679537109999997
22 sky130_055:57 0.42379169093709673
23 sky130_055:58 0.42379169093709673
24 sky130_055:59 0.42379169093709673
25 sky130_055:60 0.42379169093709673
26 sky130_055:61 0.42379169093709673
27 sky130_055:62 0.42379169093709673
28 sky130_055:63 0.42379169093709673
29 sky130_055:64 0.42379169093709673
30 sky130_055:65 0.42379169093709673
31 sky130_055:66 0.42379169093709673
32 sky130_055:67 0.42379169093709673
33 sky130_055:68 0.42379169093709673
34 sky130_055:69 0.42379169093709673
35 sky130_055:70 0.42379169093709673
36 sky130_055:71 0.42379169093709673
37 sky130_055:72 0.42379169093709673
38 sky130_055:73 0.42379169093709673
39 sky130_055:74 0.42379169093709673
40 sky130_055:75 0.42379169093709673
41 sky130_055:76 0.42379169093709673
42 sky130_055:77 0.42379169093709673
43 sky130_055:78 0.42379169093709673
44 sky130_055:79 0.42379169093709673
45 sky130_055:80 0.42379169093709673
46 sky130_055:81 0.42379169093709673
47 sky130_055:82 0.42379169093709673
48 sky130_055:83 0.42379169093709673
49 sky130_055:84 0.42379169093709673
50 sky130_055:85 0.42379169093709673
51 sky130_055:86 0.42379169093709673
52 sky130_055:7 0.42379169093709673
53 sky130_055:9 0.37360783319999996
54 sky130_055:87 0.4268579667
55 sky130_055:88 0.4268579667
56 sky130_055:89 0.4268579667
57 sky130_055:90 0.4268579667
58 sky130_055:91 0.4268579667
59 sky130_055:92 0.4268579667
60 sky130_055:93 0.4268579667
61 sky130_055:94 0.4268579667
62 sky130_055:95 0.4268579667
63 sky130_055:96 0.4268579667
64 sky130_055:97 0.4268579667
65 sky130_055:98 0.4268579667
66 sky130_055:99 0.4268579667
67 sky130_055:100 0.4268579667
68 sky130_055:101 0.4268579667
69 sky130_055:102 0.4268579667
70 sky130_055:103 0.4268579667
71 sky130_055:104 0.4268579667
72 sky130_055:105 0.4268579667
73 sky130_055:106 0.4268579667
74 sky130_055:107 0.4268579667
75 sky130_055:108 0.4268579667
76 sky130_055:109 0.4268579667
77 sky130_055:110 0.4268579667
78 sky130_055:111 0.4268579667
79 sky130_055:112 0.4268579667
80 sky130_055:113 0.4268579667
81 sky130_055:10 0.4268579667
82 sky130_055:114 0.34785977206636365
83 sky130_055:115 0.34785977206636365
84 sky130_055:116 0.34785977206636365
85 sky130_055:117 0.34785977206636365
86 sky130_055:118 0.34785977206636365
87 sky130_055:119 0.34785977206636365
88 sky130_055:120 0.34785977206636365
89 sky130_055:121 0.34785977206636365
90 sky130_055:122 0.34785977206636365
91 sky130_055:123 0.34785977206636365
92 sky130_055:12 0.34785977206636365
93 sky130_055:124 0.35542772495571423
94 sky130_055:125 0.35542772495571423
95 sky130_055:126 0.35542772495571423
96 sky130_055:127 0.35542772495571423
97 sky130_055:128 0.35542772495571423
98 sky130_055:129 0.35542772495571423
99 sky130_055:130 0.35542772495571423
100 sky130_055:131 0.35542772495571423
101 sky130_055:132 0.35542772495571423
102 sky130_055:133 0.35542772495571423
103 sky130_055:134 0.35542772495571423
104 sky130_055:135 0.35542772495571423
105 sky130_055:136 0.35542772495571423
106 sky130_055:13 0.35542772495571423
107 sky130_055:137 0.3767411693624545
108 sky130_055:138 0.3767411693624545
109 sky130_055:139 0.3767411693624545
110 sky130_055:140 0.3767411693624545
111 sky130_055:141 0.3767411693624545
112 sky130_055:142 0.3767411693624545
113 sky130_055:143 0.3767411693624545
114 sky130_055:144 0.3767411693624545
115 sky130_055:145 0.3767411693624545
116 sky130_055:146 0.3767411693624545
117 sky130_055:147 0.3767411693624545
118 sky130_055:148 0.3767411693624545
119 sky130_055:149 0.3767411693624545
120 sky130_055:150 0.3767411693624545
121 sky130_055:151 0.3767411693624545
122 sky130_055:152 0.3767411693624545
123 sky130_055:153 0.3767411693624545
124 sky130_055:154 0.3767411693624545
125 sky130_055:155 0.3767411693624545
126 sky130_055:156 0.3767411693624545
127 sky130_055:157 0.3767411693624545
128 sky130_055:158 0.3767411693624545
129 sky130_055:159 0.3767411693624545
130 sky130_055:160 0.3767411693624545
131 sky130_055:161 0.3767411693624545
132 sky130_055:162 0.3767411693624545
133 sky130_055:163 0.3767411693624545
134 sky130_055:164 0.3767411693624545
135 sky130_055:165 0.3767411693624545
136 sky130_055:166 0.3767411693624545
137 sky130_055:167 0.3767411693624545
138 sky130_055:168 0.3767411693624545
139 sky130_055:169 0.3767411693624545
140 sky130_055:170 0.3767411693624545
141 sky130_055:171 0.3767411693624545
142 sky130_055:172 0.3767411693624545
143 sky130_055:173 0.3767411693624545
144 sky130_055:174 0.3767411693624545
145 sky130_055:175 0.3767411693624545
146 sky130_055:176 0.3767411693624545
147 sky130_055:177 0.3767411693624545
148 sky130_055:178 0.3767411693624545
149 sky130_055:179 0.3767411693624545
150 sky130_055:180 0.3767411693624545
151 sky130_055:181 0.3767411693624545
152 sky130_055:182 0.3767411693624545
153 sky130_055:183 0.3767411693624545
154 sky130_055:184 0.3767411693624545
155 sky130_055:185 0.3767411693624545
156 sky130_055:186 0.3767411693624545
157 sky130_055:187 0.3767411693624545
158 sky130_055:188 0.3767411693624545
159 sky130_055:189 0.3767411693624545
160 sky130_055:190 0.3767411693624545
161 sky130_055:15 0.3767411693624545
162 sky130_055:191 0.3687856216636667
163 sky130_055:192 0.3687856216636667
164 sky130_055:193 0.3687856216636667
165 sky130_055:194 0.3687856216636667
166 sky130_055:195 0.3687856216636667
167 sky130_055:196 0.3687856216636667
168 sky130_055:197 0.3687856216636667
169 sky130_055:198 0.3687856216636667
170 sky130_055:199 0.3687856216636667
171 sky130_055:200 0.3687856216636667
172 sky130_055:201 0.3687856216636667
173 sky130_055:202 0.3687856216636667
174 sky130_055:203 0.3687856216636667
175 sky130_055:204 0.3687856216636667
176 sky130_055:205 0.3687856216636667
177 sky130_055:206 0.3687856216636667
178 sky130_055:207 0.3687856216636667
179 sky130_055:208 0.3687856216636667
180 sky130_055:209 0.3687856216636667
181 sky130_055:210 0.3687856216636667
182 sky130_055:211 0.3687856216636667
183 sky130_055:212 0.3687856216636667
184 sky130_055:213 0.3687856216636667
185 sky130_055:214 0.3687856216636667
186 sky130_055:215 0.3687856216636667
187 sky130_055:216 0.3687856216636667
188 sky130_055:217 0.3687856216636667
189 sky130_055:218 0.3687856216636667
190 sky130_055:219 0.3687856216636667
191 sky130_055:16 0.3687856216636667
192 sky130_055:220 0.33977546405799997
193 sky130_055:221 0.33977546405799997
194 sky130_055:222 0.33977546405799997
195 sky130_055:223 0.33977546405799997
196 sky130_055:17 0.33977546405799997
197 sky130_055:224 0.4134179186375
198 sky130_055:225 0.4134179186375
199 sky130_055:226 0.4134179186375
200 sky130_055:227 0.4134179186375
201 sky130_055:228 0.4134179186375
202 sky130_055:229 0.4134179186375
203 sky130_055:230 0.4134179186375
204 sky130_055:231 0.4134179186375
205 sky130_055:232 0.4134179186375
206 sky130_055:233 0.4134179186375
207 sky130_055:234 0.4134179186375
208 sky130_055:19 0.4134179186375
209 sky130_055:235 0.42447334003199994
210 sky130_055:236 0.42447334003199994
211 sky130_055:237 0.42447334003199994
212 sky130_055:238 0.42447334003199994
213 sky130_055:239 0.42447334003199994
214 sky130_055:240 0.42447334003199994
215 sky130_055:241 0.42447334003199994
216 sky130_055:242 0.42447334003199994
217 sky130_055:243 0.42447334003199994
218 sky130_055:244 0.42447334003199994
219 sky130_055:245 0.42447334003199994
220 sky130_055:246 0.42447334003199994
221 sky130_055:247 0.42447334003199994
222 sky130_055:248 0.42447334003199994
223 sky130_055:249 0.42447334003199994
224 sky130_055:250 0.42447334003199994
225 sky130_055:251 0.42447334003199994
226 sky130_055:252 0.42447334003199994
227 sky130_055:253 0.42447334003199994
228 sky130_055:254 0.42447334003199994
229 sky130_055:255 0.42447334003199994
230 sky130_055:256 0.42447334003199994
231 sky130_055:257 0.42447334003199994
232 sky130_055:258 0.42447334003199994
233 sky130_055:21 0.42447334003199994
234 sky130_055:259 0.4098907281552632
235 sky130_055:260 0.4098907281552632
236 sky130_055:261 0.4098907281552632
237 sky130_055:262 0.4098907281552632
238 sky130_055:263 0.4098907281552632
239 sky130_055:264 0.4098907281552632
240 sky130_055:265 0.4098907281552632
241 sky130_055:266 0.4098907281552632
242 sky130_055:267 0.4098907281552632
243 sky130_055:268 0.4098907281552632
244 sky130_055:269 0.4098907281552632
245 sky130_055:270 0.4098907281552632
246 sky130_055:271 0.4098907281552632
247 sky130_055:272 0.4098907281552632
248 sky130_055:273 0.4098907281552632
249 sky130_055:274 0.4098907281552632
250 sky130_055:275 0.4098907281552632
251 sky130_055:276 0.4098907281552632
252 sky130_055:23 0.4098907281552632
253 sky130_055:277 0.42001960903874996
254 sky130_055:278 0.42001960903874996
255 sky130_055:279 0.42001960903874996
256 sky130_055:280 0.42001960903874996
257 sky130_055:281 0.42001960903874996
258 sky130_055:282 0.42001960903874996
259 sky130_055:283 0.42001960903874996
260 sky130_055:284 0.42001960903874996
261 sky130_055:285 0.42001960903874996
262 sky130_055:286 0.42001960903874996
263 sky130_055:287 0.42001960903874996
264 sky130_055:288 0.42001960903874996
265 sky130_055:289 0.42001960903874996
266 sky130_055:290 0.42001960903874996
267 sky130_055:291 0.42001960903874996
268 sky130_055:292 0.42001960903874996
269 sky130_055:293 0.42001960903874996
270 sky130_055:294 0.42001960903874996
271 sky130_055:295 0.42001960903874996
272 sky130_055:296 0.42001960903874996
273 sky130_055:297 0.42001960903874996
274 sky130_055:298 0.42001960903874996
275 sky130_055:299 0.42001960903874996
276 sky130_055:300 0.42001960903874996
277 sky130_055:301 0.42001960903874996
278 sky130_055:302 0.42001960903874996
279 sky130_055:303 0.42001960903874996
280 sky130_055:304 0.42001960903874996
281 sky130_055:305 0.42001960903874996
282 sky130_055:306 0.42001960903874996
283 sky130_055:307 0.42001960903874996
284 sky130_055:308 0.42001960903874996
285 sky130_055:309 0.42001960903874996
286 sky130_055:310 0.42001960903874996
287 sky130_055:311 0.42001960903874996
288 sky130_055:312 0.42001960903874996
289 sky130_055:313 0.42001960903874996
290 sky130_055:314 0.42001960903874996
291 sky130_055:315 0.42001960903874996
292 sky130_055:24 0.42001960903874996
293 sky130_055:316 0.3663575701116666
294 sky130_055:317 0.3663575701116666
295 sky130_055:26 0.3663575701116666
*RES
1 sky130_055:1 sky130_055:2 0.6454666666666667
2 sky130_055:2 sky130_055:39 0.7631407407407409
3 sky130_055:39 sky130_055:40 0.7631407407407409
4 sky130_055:40 sky130_055:41 0.7631407407407409
5 sky130_055:41 sky130_055:42 0.7631407407407409
6 sky130_055:42 sky130_055:43 0.7631407407407409
7 sky130_055:43 sky130_055:44 0.7631407407407409
8 sky130_055:44 sky130_055:45 0.7631407407407409
9 sky130_055:45 sky130_055:46 0.7631407407407409
10 sky130_055:46 sky130_055:47 0.7631407407407409
11 sky130_055:47 sky130_055:48 0.7631407407407409
12 sky130_055:48 sky130_055:49 0.7631407407407409
13 sky130_055:49 sky130_055:50 0.7631407407407409
14 sky130_055:50 sky130_055:51 0.7631407407407409
15 sky130_055:51 sky130_055:52 0.7631407407407409
16 sky130_055:52 sky130_055:53 0.7631407407407409
17 sky130_055:53 sky130_055:54 0.7631407407407409
18 sky130_055:54 sky130_055:55 0.7631407407407409
19 sky130_055:55 sky130_055:3 0.7631407407407409
20 sky130_055:4 sky130_055:56 0.39636666666666664
21 sky130_055:56 sky130_055:5 0.39636666666666664
22 sky130_055:6 sky130_055:57 0.7748177419354839
23 sky130_055:57 sky130_055:58 0.7748177419354839
24 sky130_055:58 sky130_055:59 0.7748177419354839
25 sky130_055:59 sky130_055:60 0.7748177419354839
26 sky130_055:60 sky130_055:61 0.7748177419354839
27 sky130_055:61 sky130_055:62 0.7748177419354839
28 sky130_055:62 sky130_055:63 0.7748177419354839
29 sky130_055:63 sky130_055:64 0.7748177419354839
30 sky130_055:64 sky130_055:65 0.7748177419354839
31 sky130_055:65 sky130_055:66 0.7748177419354839
32 sky130_055:66 sky130_055:67 0.7748177419354839
33 sky130_055:67 sky130_055:68 0.7748177419354839
34 sky130_055:68 sky130_055:69 0.7748177419354839
35 sky130_055:69 sky130_055:70 0.7748177419354839
36 sky130_055:70 sky130_055:71 0.7748177419354839
37 sky130_055:71 sky130_055:72 0.7748177419354839
38 sky130_055:72 sky130_055:73 0.7748177419354839
39 sky130_055:73 sky130_055:74 0.7748177419354839
40 sky130_055:74 sky130_055:75 0.7748177419354839
41 sky130_055:75 sky130_055:76 0.7748177419354839
42 sky130_055:76 sky130_055:77 0.7748177419354839
43 sky130_055:77 sky130_055:78 0.7748177419354839
44 sky130_055:78 sky130_055:79 0.7748177419354839
45 sky130_055:79 sky130_055:80 0.7748177419354839
46 sky130_055:80 sky130_055:81 0.7748177419354839
47 sky130_055:81 sky130_055:82 0.7748177419354839
48 sky130_055:82 sky130_055:83 0.7748177419354839
49 sky130_055:83 sky130_055:84 0.7748177419354839
50 sky130_055:84 sky130_055:85 0.7748177419354839
51 sky130_055:85 sky130_055:86 0.7748177419354839
52 sky130_055:86 sky130_055:7 0.7748177419354839
53 sky130_055:8 sky130_055:9 0.6830666666666667
54 sky130_055:9 sky130_055:87 0.7804238095238095
55 sky130_055:87 sky130_055:88 0.7804238095238095
56 sky130_055:88 sky130_055:89 0.7804238095238095
57 sky130_055:89 sky130_055:90 0.7804238095238095
58 sky130_055:90 sky130_055:91 0.7804238095238095
59 sky130_055:91 sky130_055:92 0.7804238095238095
60 sky130_055:92 sky130_055:93 0.7804238095238095
61 sky130_055:93 sky130_055:94 0.7804238095238095
62 sky130_055:94 sky130_055:95 0.7804238095238095
63 sky130_055:95 sky130_055:96 0.7804238095238095
64 sky130_055:96 sky130_055:97 0.7804238095238095
65 sky130_055:97 sky130_055:98 0.7804238095238095
66 sky130_055:98 sky130_055:99 0.7804238095238095
67 sky130_055:99 sky130_055:100 0.7804238095238095
68 sky130_055:100 sky130_055:101 0.7804238095238095
69 sky130_055:101 sky130_055:102 0.7804238095238095
70 sky130_055:102 sky130_055:103 0.7804238095238095
71 sky130_055:103 sky130_055:104 0.7804238095238095
72 sky130_055:104 sky130_055:105 0.7804238095238095
73 sky130_055:105 sky130_055:106 0.7804238095238095
74 sky130_055:106 sky130_055:107 0.7804238095238095
75 sky130_055:107 sky130_055:108 0.7804238095238095
76 sky130_055:108 sky130_055:109 0.7804238095238095
77 sky130_055:109 sky130_055:110 0.7804238095238095
78 sky130_055:110 sky130_055:111 0.7804238095238095
79 sky130_055:111 sky130_055:112 0.7804238095238095
80 sky130_055:112 sky130_055:113 0.7804238095238095
81 sky130_055:113 sky130_055:10 0.7804238095238095
82 sky130_055:11 sky130_055:114 0.7182454545454546
83 sky130_055:114 sky130_055:115 0.7182454545454546
84 sky130_055:115 sky130_055:116 0.7182454545454546
85 sky130_055:116 sky130_055:117 0.7182454545454546
86 sky130_055:117 sky130_055:118 0.7182454545454546
87 sky130_055:118 sky130_055:119 0.7182454545454546
88 sky130_055:119 sky130_055:120 0.7182454545454546
89 sky130_055:120 sky130_055:121 0.7182454545454546
90 sky130_055:121 sky130_055:122 0.7182454545454546
91 sky130_055:122 sky130_055:123 0.7182454545454546
92 sky130_055:123 sky130_055:12 0.7182454545454546
93 sky130_055:12 sky130_055:124 0.7338714285714286
94 sky130_055:124 sky130_055:125 0.7338714285714286
95 sky130_055:125 sky130_055:126 0.7338714285714286
96 sky130_055:126 sky130_055:127 0.7338714285714286
97 sky130_055:127 sky130_055:128 0.7338714285714286
98 sky130_055:128 sky130_055:129 0.7338714285714286
99 sky130_055:129 sky130_055:130 0.7338714285714286
100 sky130_055:130 sky130_055:131 0.7338714285714286
101 sky130_055:131 sky130_055:132 0.7338714285714286
102 sky130_055:132 sky130_055:133 0.7338714285714286
103 sky130_055:133 sky130_055:134 0.7338714285714286
104 sky130_055:134 sky130_055:135 0.7338714285714286
105 sky130_055:135 sky130_055:136 0.7338714285714286
106 sky130_055:136 sky130_055:13 0.7338714285714286
107 sky130_055:14 sky130_055:137 0.7778784848484848
108 sky130_055:137 sky130_055:138 0.7778784848484848
109 sky130_055:138 sky130_055:139 0.7778784848484848
110 sky130_055:139 sky130_055:140 0.7778784848484848
111 sky130_055:140 sky130_055:141 0.7778784848484848
112 sky130_055:141 sky130_055:142 0.7778784848484848
113 sky130_055:142 sky130_055:143 0.7778784848484848
114 sky130_055:143 sky130_055:144 0.7778784848484848
115 sky130_055:144 sky130_055:145 0.7778784848484848
116 sky130_055:145 sky130_055:146 0.7778784848484848
117 sky130_055:146 sky130_055:147 0.7778784848484848
118 sky130_055:147 sky130_055:148 0.7778784848484848
119 sky130_055:148 sky130_055:149 0.7778784848484848
120 sky130_055:149 sky130_055:150 0.7778784848484848
121 sky130_055:150 sky130_055:151 0.7778784848484848
122 sky130_055:151 sky130_055:152 0.7778784848484848
123 sky130_055:152 sky130_055:153 0.7778784848484848
124 sky130_055:153 sky130_055:154 0.7778784848484848
125 sky130_055:154 sky130_055:155 0.7778784848484848
126 sky130_055:155 sky130_055:156 0.7778784848484848
127 sky130_055:156 sky130_055:157 0.7778784848484848
128 sky130_055:157 sky130_055:158 0.7778784848484848
129 sky130_055:158 sky130_055:159 0.7778784848484848
130 sky130_055:159 sky130_055:160 0.7778784848484848
131 sky130_055:160 sky130_055:161 0.7778784848484848
132 sky130_055:161 sky130_055:162 0.7778784848484848
133 sky130_055:162 sky130_055:163 0.7778784848484848
134 sky130_055:163 sky130_055:164 0.7778784848484848
135 sky130_055:164 sky130_055:165 0.7778784848484848
136 sky130_055:165 sky130_055:166 0.7778784848484848
137 sky130_055:166 sky130_055:167 0.7778784848484848
138 sky130_055:167 sky130_055:168 0.7778784848484848
139 sky130_055:168 sky130_055:169 0.7778784848484848
140 sky130_055:169 sky130_055:170 0.7778784848484848
141 sky130_055:170 sky130_055:171 0.7778784848484848
142 sky130_055:171 sky130_055:172 0.7778784848484848
143 sky130_055:172 sky130_055:173 0.7778784848484848
144 sky130_055:173 sky130_055:174 0.7778784848484848
145 sky130_055:174 sky130_055:175 0.7778784848484848
146 sky130_055:175 sky130_055:176 0.7778784848484848
147 sky130_055:176 sky130_055:177 0.7778784848484848
148 sky130_055:177 sky130_055:178 0.7778784848484848
149 sky130_055:178 sky130_055:179 0.7778784848484848
150 sky130_055:179 sky130_055:180 0.7778784848484848
151 sky130_055:180 sky130_055:181 0.7778784848484848
152 sky130_055:181 sky130_055:182 0.7778784848484848
153 sky130_055:182 sky130_055:183 0.7778784848484848
154 sky130_055:183 sky130_055:184 0.7778784848484848
155 sky130_055:184 sky130_055:185 0.7778784848484848
156 sky130_055:185 sky130_055:186 0.7778784848484848
157 sky130_055:186 sky130_055:187 0.7778784848484848
158 sky130_055:187 sky130_055:188 0.7778784848484848
159 sky130_055:188 sky130_055:189 0.7778784848484848
160 sky130_055:189 sky130_055:190 0.7778784848484848
161 sky130_055:190 sky130_055:15 0.7778784848484848
162 sky130_055:3 sky130_055:191 0.7614522222222223
163 sky130_055:191 sky130_055:192 0.7614522222222223
164 sky130_055:192 sky130_055:193 0.7614522222222223
165 sky130_055:193 sky130_055:194 0.7614522222222223
166 sky130_055:194 sky130_055:195 0.7614522222222223
167 sky130_055:195 sky130_055:196 0.7614522222222223
168 sky130_055:196 sky130_055:197 0.7614522222222223
169 sky130_055:197 sky130_055:198 0.7614522222222223
170 sky130_055:198 sky130_055:199 0.7614522222222223
171 sky130_055:199 sky130_055:200 0.7614522222222223
172 sky130_055:200 sky130_055:201 0.7614522222222223
173 sky130_055:201 sky130_055:202 0.7614522222222223
174 sky130_055:202 sky130_055:203 0.7614522222222223
175 sky130_055:203 sky130_055:204 0.7614522222222223
176 sky130_055:204 sky130_055:205 0.7614522222222223
177 sky130_055:205 sky130_055:206 0.7614522222222223
178 sky130_055:206 sky130_055:207 0.7614522222222223
179 sky130_055:207 sky130_055:208 0.7614522222222223
180 sky130_055:208 sky130_055:209 0.7614522222222223
181 sky130_055:209 sky130_055:210 0.7614522222222223
182 sky130_055:210 sky130_055:211 0.7614522222222223
183 sky130_055:211 sky130_055:212 0.7614522222222223
184 sky130_055:212 sky130_055:213 0.7614522222222223
185 sky130_055:213 sky130_055:214 0.7614522222222223
186 sky130_055:214 sky130_055:215 0.7614522222222223
187 sky130_055:215 sky130_055:216 0.7614522222222223
188 sky130_055:216 sky130_055:217 0.7614522222222223
189 sky130_055:217 sky130_055:218 0.7614522222222223
190 sky130_055:218 sky130_055:219 0.7614522222222223
191 sky130_055:219 sky130_055:16 0.7614522222222223
192 sky130_055:16 sky130_055:220 0.7015533333333334
193 sky130_055:220 sky130_055:221 0.7015533333333334
194 sky130_055:221 sky130_055:222 0.7015533333333334
195 sky130_055:222 sky130_055:223 0.7015533333333334
196 sky130_055:223 sky130_055:17 0.7015533333333334
197 sky130_055:18 sky130_055:224 0.7558513888888889
198 sky130_055:224 sky130_055:225 0.7558513888888889
199 sky130_055:225 sky130_055:226 0.7558513888888889
200 sky130_055:226 sky130_055:227 0.7558513888888889
201 sky130_055:227 sky130_055:228 0.7558513888888889
202 sky130_055:228 sky130_055:229 0.7558513888888889
203 sky130_055:229 sky130_055:230 0.7558513888888889
204 sky130_055:230 sky130_055:231 0.7558513888888889
205 sky130_055:231 sky130_055:232 0.7558513888888889
206 sky130_055:232 sky130_055:233 0.7558513888888889
207 sky130_055:233 sky130_055:234 0.7558513888888889
208 sky130_055:234 sky130_055:19 0.7558513888888889
209 sky130_055:20 sky130_055:235 0.7760640000000001
210 sky130_055:235 sky130_055:236 0.7760640000000001
211 sky130_055:236 sky130_055:237 0.7760640000000001
212 sky130_055:237 sky130_055:238 0.7760640000000001
213 sky130_055:238 sky130_055:239 0.7760640000000001
214 sky130_055:239 sky130_055:240 0.7760640000000001
215 sky130_055:240 sky130_055:241 0.7760640000000001
216 sky130_055:241 sky130_055:242 0.7760640000000001
217 sky130_055:242 sky130_055:243 0.7760640000000001
218 sky130_055:243 sky130_055:244 0.7760640000000001
219 sky130_055:244 sky130_055:245 0.7760640000000001
220 sky130_055:245 sky130_055:246 0.7760640000000001
221 sky130_055:246 sky130_055:247 0.7760640000000001
222 sky130_055:247 sky130_055:248 0.7760640000000001
223 sky130_055:248 sky130_055:249 0.7760640000000001
224 sky130_055:249 sky130_055:250 0.7760640000000001
225 sky130_055:250 sky130_055:251 0.7760640000000001
226 sky130_055:251 sky130_055:252 0.7760640000000001
227 sky130_055:252 sky130_055:253 0.7760640000000001
228 sky130_055:253 sky130_055:254 0.7760640000000001
229 sky130_055:254 sky130_055:255 0.7760640000000001
230 sky130_055:255 sky130_055:256 0.7760640000000001
231 sky130_055:256 sky130_055:257 0.7760640000000001
232 sky130_055:257 sky130_055:258 0.7760640000000001
233 sky130_055:258 sky130_055:21 0.7760640000000001
234 sky130_055:22 sky130_055:259 0.7494026315789475
235 sky130_055:259 sky130_055:260 0.7494026315789475
236 sky130_055:260 sky130_055:261 0.7494026315789475
237 sky130_055:261 sky130_055:262 0.7494026315789475
238 sky130_055:262 sky130_055:263 0.7494026315789475
239 sky130_055:263 sky130_055:264 0.7494026315789475
240 sky130_055:264 sky130_055:265 0.7494026315789475
241 sky130_055:265 sky130_055:266 0.7494026315789475
242 sky130_055:266 sky130_055:267 0.7494026315789475
243 sky130_055:267 sky130_055:268 0.7494026315789475
244 sky130_055:268 sky130_055:269 0.7494026315789475
245 sky130_055:269 sky130_055:270 0.7494026315789475
246 sky130_055:270 sky130_055:271 0.7494026315789475
247 sky130_055:271 sky130_055:272 0.7494026315789475
248 sky130_055:272 sky130_055:273 0.7494026315789475
249 sky130_055:273 sky130_055:274 0.7494026315789475
250 sky130_055:274 sky130_055:275 0.7494026315789475
251 sky130_055:275 sky130_055:276 0.7494026315789475
252 sky130_055:276 sky130_055:23 0.7494026315789475
253 sky130_055:19 sky130_055:277 0.76792125
254 sky130_055:277 sky130_055:278 0.76792125
255 sky130_055:278 sky130_055:279 0.76792125
256 sky130_055:279 sky130_055:280 0.76792125
257 sky130_055:280 sky130_055:281 0.76792125
258 sky130_055:281 sky130_055:282 0.76792125
259 sky130_055:282 sky130_055:283 0.76792125
260 sky130_055:283 sky130_055:284 0.76792125
261 sky130_055:284 sky130_055:285 0.76792125
262 sky130_055:285 sky130_055:286 0.76792125
263 sky130_055:286 sky130_055:287 0.76792125
264 sky130_055:287 sky130_055:288 0.76792125
265 sky130_055:288 sky130_055:289 0.76792125
266 sky130_055:289 sky130_055:290 0.76792125
267 sky130_055:290 sky130_055:291 0.76792125
268 sky130_055:291 sky130_055:292 0.76792125
269 sky130_055:292 sky130_055:293 0.76792125
270 sky130_055:293 sky130_055:294 0.76792125
271 sky130_055:294 sky130_055:295 0.76792125
272 sky130_055:295 sky130_055:296 0.76792125
273 sky130_055:296 sky130_055:297 0.76792125
274 sky130_055:297 sky130_055:298 0.76792125
275 sky130_055:298 sky130_055:299 0.76792125
276 sky130_055:299 sky130_055:300 0.76792125
277 sky130_055:300 sky130_055:301 0.76792125
278 sky130_055:301 sky130_055:302 0.76792125
279 sky130_055:302 sky130_055:303 0.76792125
280 sky130_055:303 sky130_055:304 0.76792125
281 sky130_055:304 sky130_055:305 0.76792125
282 sky130_055:305 sky130_055:306 0.76792125
283 sky130_055:306 sky130_055:307 0.76792125
284 sky130_055:307 sky130_055:308 0.76792125
285 sky130_055:308 sky130_055:309 0.76792125
286 sky130_055:309 sky130_055:310 0.76792125
287 sky130_055:310 sky130_055:311 0.76792125
288 sky130_055:311 sky130_055:312 0.76792125
289 sky130_055:312 sky130_055:313 0.76792125
290 sky130_055:313 sky130_055:314 0.76792125
291 sky130_055:314 sky130_055:315 0.76792125
292 sky130_055:315 sky130_055:24 0.76792125
293 sky130_055:25 sky130_055:316 0.7564388888888889
294 sky130_055:316 sky130_055:317 0.7564388888888889
295 sky130_055:317 sky130_055:26 0.7564388888888889
296 drv:X sky130_055:27 4.5
297 sky130_055:27 sky130_055:8 3.41
298 sky130_055:8 sky130_055:1 3.41
299 ld1:A2 sky130_055:28 4.5
300 sky130_055:28 sky130_055:7 3.41
301 ld2:A sky130_055:29 4.5
302 sky130_055:29 sky130_055:30 3.41
303 sky130_055:30 sky130_055:13 3.41
304 ld3:A2 sky130_055:31 4.5
305 sky130_055:31 sky130_055:32 3.41
306 sky130_055:32 sky130_055:26 3.41
307 ld4:B sky130_055:33 4.5
308 sky130_055:33 sky130_055:5 3.41
309 ld5:A sky130_055:34 4.5
310 sky130_055:34 sky130_055:19 3.41
311 ld6:B1 sky130_055:35 4.5
312 sky130_055:35 sky130_055:23 3.41
313 ld7:B sky130_055:36 4.5
314 sky130_055:36 sky130_055:21 3.41
315 ld8:B sky130_055:37 4.5
316 sky130_055:37 sky130_055:38 3.41
317 sky130_055:38 sky130_055:15 3.41
318 sky130_055:4 sky130_055:3 3.41
319 sky130_055:6 sky130_055:2 3.41
320 sky130_055:10 sky130_055:11 3.41
321 sky130_055:9 sky130_055:14 3.41
322 sky130_055:18 sky130_055:17 3.41
323 sky130_055:20 sky130_055:12 3.41
324 sky130_055:22 sky130_055:16 3.41
325 sky130_055:24 sky130_055:25 3.41
*END
