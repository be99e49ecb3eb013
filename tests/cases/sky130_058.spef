*SPEF "IEEE 1481-1998"
*DESIGN "sky130_058"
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

*D_NET sky130_058 123.49467638637027
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld2:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:A I *D sky130_fd_sc_hd__clkbuf_4
*CAP
1 sky130_058:15 0.34135258316500006
2 sky130_058:16 0.34135258316500006
3 sky130_058:17 0.34135258316500006
4 sky130_058:18 0.34135258316500006
5 sky130_058:19 0.34135258316500006
6 sky130_058:2 0.34135258316500006
7 sky130_058:20 0.4215597784551724
8 sky130_058:21 0.4215597784551724
9 sky130_058:22 0.4215597784551724
10 sky130_058:23 0.4215597784551724
11 sky130_058:24 0.4215597784551724
12 sky130_058:25 0.4215597784551724
13 sky130_058:26 0.4215597784551724
14 sky130_058:27 0.4215597784551724
15 sky130_058:28 0.4215597784551724
16 sky130_058:29 0.4215597784551724
17 sky130_058:30 0.4215597784551724
18 sky130_058:31 0.4215597784551724
19 sky130_058:32 0.4215597784551724
20 sky130_058:33 0.4215597784551724
21 sky130_058:34 0.4215597784551724
22 sky130_058:35 0.4215597784551724
23 sky130_058:36 0.4215597784551724
24 sky130_058:37 0.4215597784551724
25 sky130_058:38 0.4215597784551724
26 sky130_058:39 0.4215597784551724
27 sky130_058:40 0.4215597784551724
28 sky130_058:41 0.4215597784551724
29 sky130_058:42 0.4215597784551724
30 sky130_058:43 0.4215597784551724
31 sky130_058:44 0.4215597784551724
32 sky130_058:45 0.4215597784551724
33 sky130_058:46 0.4215597784551724
34 sky130_058:47 0.4215597784551724
35 sky130_058:48 0.4215597784551724
36 sky130_058:49 0.4215597784551724
37 sky130_058:50 0.4215597784551724
38 sky130_058:51 0.4215597784551724
39 sky130_058:52 0.4215597784551724
40 sky130_058:53 0.4215597784551724
41 sky130_058:54 0.4215597784551724
42 sky130_058:55 0.4215597784551724
43 sky130_058:56 0.4215597784551724
44 sky130_058:57 0.4215597784551724
45 sky130_058:58 0.4215597784551724
46 sky130_058:59 0.4215597784551724
47 sky130_058:60 0.4215597784551724
48 sky130_058:61 0.4215597784551724
49 sky130_058:62 0.4215597784551724
50 sky130_058:63 0.4215597784551724
51 sky130_058:64 0.4215597784551724
52 sky130_058:65 0.4215597784551724
53 sky130_058:66 0.4215597784551724
54 sky130_058:67 0.4215597784551724
55 sky130_058:68 0.4215597784551724
56 sky130_058:69 0.4215597784551724
57 sky130_058:70 0.4215597784551724
58 sky130_058:71 0.4215597784551724
59 sky130_058:72 0.4215597784551724
60 sky130_058:73 0.4215597784551724
61 sky130_058:74 0.4215597784551724
62 sky130_058:75 0.4215597784551724
63 sky130_058:76 0.4215597784551724
64 sky130_058:4 0.4215597784551724
65 sky130_058:77 0.4063728352685715
66 sky130_058:78 0.4063728352685715
67 sky130_058:79 0.4063728352685715
68 sky130_058:80 0.4063728352685715
69 sky130_058:81 0.4063728352685715
70 sky130_058:82 0.4063728352685715
71 sky130_058:83 0.4063728352685715
72 sky130_058:84 0.4063728352685715
73 sky130_058:85 0.4063728352685715
74 sky130_058:86 0.4063728352685715
75 sky130_058:87 0.4063728352685715
76 sky130_058:88 0.4063728352685715
77 sky130_058:89 0.4063728352685715
78 sky130_058:5 0.4063728352685715
79 ld3:A1 0.17541796031999998
80 sky130_058:90 0.29753950204
81 sky130_058:6 0.29753950204
82 sky130_058:91 0.4192883057242353
83 sky130_058:92 0.4192883057242353
84 sky130_058:93 0.4192883057242353
85 sky130_058:94 0.4192883057242353
86 sky130_058:95 0.4192883057242353
87 sky130_058:96 0.4192883057242353
88 sky130_058:97 0.4192883057242353
89 sky130_058:98 0.4192883057242353
90 sky130_058:99 0.4192883057242353
91 sky130_058:100 0.4192883057242353
92 sky130_058:101 0.4192883057242353
93 sky130_058:102 0.4192883057242353
94 sky130_058:103 0.4192883057242353
95 sky130_058:104 0.4192883057242353
96 sky130_058:105 0.4192883057242353
97 sky130_058:106 0.4192883057242353
98 sky130_058:107 0.4192883057242353
99 sky130_058:108 0.4192883057242353
100 sky130_058:109 0.4192883057242353
101 sky130_058:110 0.4192883057242353
102 sky130_058:111 0.4192883057242353
103 sky130_058:112 0.4192883057242353
104 sky130_058:113 0.4192883057242353
105 sky130_058:114 0.4192883057242353
106 sky130_058:115 0.4192883057242353
107 sky130_058:116 0.4192883057242353
108 sky130_058:117 0.4192883057242353
109 sky130_058:118 0.4192883057242353
110 sky130_058:119 0.4192883057242353
111 sky130_058:120 0.4192883057242353
112 sky130_058:121 0.4192883057242353
113 sky130_058:122 0.4192883057242353
114 sky130_058:123 0.4192883057242353
115 sky130_058:124 0.4192883057242353
116 sky130_058:125 0.4192883057242353
117 sky130_058:126 0.4192883057242353
118 sky130_058:127 0.4192883057242353
119 sky130_058:128 0.4192883057242353
120 sky130_058:129 0.4192883057242353
121 sky130_058:130 0.4192883057242353
122 sky130_058:131 0.4192883057242353
123 sky130_058:132 0.4192883057242353
124 sky130_058:133 0.4192883057242353
125 sky130_058:134 0.4192883057242353
126 sky130_058:135 0.4192883057242353
127 sky130_058:136 0.4192883057242353
128 sky130_058:137 0.4192883057242353
129 sky130_058:138 0.4192883057242353
130 sky130_058:139 0.4192883057242353
131 sky130_058:140 0.4192883057242353
132 sky130_058:141 0.4192883057242353
133 sky130_058:142 0.4192883057242353
134 sky130_058:143 0.4192883057242353
135 sky130_058:144 0.4192883057242353
136 sky130_058:145 0.4192883057242353
137 sky130_058:146 0.4192883057242353
138 sky130_058:147 0.4192883057242353
139 sky130_058:148 0.4192883057242353
140 sky130_058:149 0.4192883057242353
141 sky130_058:150 0.4192883057242353
142 sky130_058:151 0.4192883057242353
143 sky130_058:152 0.4192883057242353
144 sky130_058:153 0.4192883057242353
145 sky130_058:154 0.4192883057242353
146 sky130_058:155 0.4192883057242353
147 sky130_058:156 0.4192883057242353
148 sky130_058:157 0.4192883057242353
149 sky130_058:158 0.4192883057242353
150 sky130_058:159 0.4192883057242353
151 sky130_058:160 0.4192883057242353
152 sky130_058:161 0.4192883057242353
153 sky130_058:162 0.4192883057242353
154 sky130_058:163 0.4192883057242353
155 sky130_058:164 0.4192883057242353
156 sky130_058:165 0.4192883057242353
157 sky130_058:166 0.4192883057242353
158 sky130_058:167 0.4192883057242353
159 sky130_058:168 0.4192883057242353
160 sky130_058:169 0.4192883057242353
161 sky130_058:170 0.4192883057242353
162 sky130_058:171 0.4192883057242353
163 sky130_058:172 0.4192883057242353
164 sky130_058:173 0.4192883057242353
165 sky130_058:174 0.4192883057242353
166 ld4:A 0.4192883057242353
167 sky130_058:175 0.38753776646000004
168 sky130_058:176 0.38753776646000004
169 sky130_058:177 0.38753776646000004
170 sky130_058:178 0.38753776646000004
171 sky130_058:179 0.38753776646000004
172 sky130_058:180 0.38753776646000004
173 sky130_058:181 0.38753776646000004
174 sky130_058:182 0.38753776646000004
175 sky130_058:183 0.38753776646000004
176 sky130_058:184 0.38753776646000004
177 sky130_058:185 0.38753776646000004
178 sky130_058:186 0.38753776646000004
179 sky130_058:187 0.38753776646000004
180 sky130_058:188 0.38753776646000004
181 sky130_058:189 0.38753776646000004
182 sky130_058:190 0.38753776646000004
183 sky130_058:191 0.38753776646000004
184 sky130_058:192 0.38753776646000004
185 sky130_058:193 0.38753776646000004
186 sky130_058:194 0.38753776646000004
187 sky130_058:195 0.38753776646000004
188 sky130_058:196 0.38753776646000004
189 sky130_058:197 0.38753776646000004
190 sky130_058:198 0.38753776646000004
191 sky130_058:199 0.38753776646000004
192 sky130_058:200 0.38753776646000004
193 sky130_058:201 0.38753776646000004
194 sky130_058:202 0.38753776646000004
195 sky130_058:203 0.38753776646000004
196 sky130_058:204 0.38753776646000004
197 sky130_058:205 0.38753776646000004
198 sky130_058:206 0.38753776646000004
199 sky130_058:207 0.38753776646000004
200 sky130_058:208 0.38753776646000004
201 sky130_058:209 0.38753776646000004
202 sky130_058:210 0.38753776646000004
203 sky130_058:211 0.38753776646000004
204 sky130_058:212 0.38753776646000004
205 sky130_058:213 0.38753776646000004
206 sky130_058:214 0.38753776646000004
207 sky130_058:215 0.38753776646000004
208 sky130_058:216 0.38753776646000004
209 sky130_058:217 0.38753776646000004
210 sky130_058:9 0.38753776646000004
211 sky130_058:218 0.3844537017217188
212 sky130_058:219 0.3844537017217188
213 sky130_058:220 0.3844537017217188
214 sky130_058:221 0.3844537017217188
215 sky130_058:222 0.3844537017217188
216 sky130_058:223 0.3844537017217188
217 sky130_058:224 0.3844537017217188
218 sky130_058:225 0.3844537017217188
219 sky130_058:226 0.3844537017217188
220 sky130_058:227 0.3844537017217188
221 sky130_058:228 0.3844537017217188
222 sky130_058:229 0.3844537017217188
223 sky130_058:230 0.3844537017217188
224 sky130_058:231 0.3844537017217188
225 sky130_058:232 0.3844537017217188
226 sky130_058:233 0.3844537017217188
227 sky130_058:234 0.3844537017217188
228 sky130_058:235 0.3844537017217188
229 sky130_058:236 0.3844537017217188
230 sky130_058:237 0.3844537017217188
231 sky130_058:238 0.3844537017217188
232 sky130_058:239 0.3844537017217188
233 sky130_058:240 0.3844537017217188
234 sky130_058:241 0.3844537017217188
235 sky130_058:242 0.3844537017217188
236 sky130_058:243 0.3844537017217188
237 sky130_058:244 0.3844537017217188
238 sky130_058:245 0.3844537017217188
239 sky130_058:246 0.3844537017217188
240 sky130_058:247 0.3844537017217188
241 sky130_058:248 0.3844537017217188
242 sky130_058:249 0.3844537017217188
243 sky130_058:250 0.3844537017217188
244 sky130_058:251 0.3844537017217188
245 sky130_058:252 0.3844537017217188
246 sky130_058:253 0.3844537017217188
247 sky130_058:254 0.3844537017217188
248 sky130_058:255 0.3844537017217188
249 sky130_058:256 0.3844537017217188
250 sky130_058:257 0.3844537017217188
251 sky130_058:258 0.3844537017217188
252 sky130_058:259 0.3844537017217188
253 sky130_058:260 0.3844537017217188
254 sky130_058:261 0.3844537017217188
255 sky130_058:262 0.3844537017217188
256 sky130_058:263 0.3844537017217188
257 sky130_058:264 0.3844537017217188
258 sky130_058:265 0.3844537017217188
259 sky130_058:266 0.3844537017217188
260 sky130_058:267 0.3844537017217188
261 sky130_058:268 0.3844537017217188
262 sky130_058:269 0.3844537017217188
263 sky130_058:270 0.3844537017217188
264 sky130_058:271 0.3844537017217188
265 sky130_058:272 0.3844537017217188
266 sky130_058:273 0.3844537017217188
267 sky130_058:274 0.3844537017217188
268 sky130_058:275 0.3844537017217188
269 sky130_058:276 0.3844537017217188
270 sky130_058:277 0.3844537017217188
271 sky130_058:278 0.3844537017217188
272 sky130_058:279 0.3844537017217188
273 sky130_058:280 0.3844537017217188
274 sky130_058:11 0.3844537017217188
275 sky130_058:281 0.39754233779692305
276 sky130_058:282 0.39754233779692305
277 sky130_058:283 0.39754233779692305
278 sky130_058:284 0.39754233779692305
279 sky130_058:285 0.39754233779692305
280 sky130_058:286 0.39754233779692305
281 sky130_058:287 0.39754233779692305
282 sky130_058:288 0.39754233779692305
283 sky130_058:289 0.39754233779692305
284 sky130_058:290 0.39754233779692305
285 sky130_058:291 0.39754233779692305
286 sky130_058:292 0.39754233779692305
287 sky130_058:12 0.39754233779692305
288 sky130_058:293 0.38438676507
289 sky130_058:294 0.38438676507
290 sky130_058:295 0.38438676507
291 sky130_058:296 0.38438676507
292 sky130_058:297 0.38438676507
293 sky130_058:298 0.38438676507
294 sky130_058:299 0.38438676507
295 sky130_058:300 0.38438676507
296 sky130_058:301 0.38438676507
297 sky130_058:302 0.38438676507
298 sky130_058:303 0.38438676507
299 sky130_058:304 0.38438676507
300 sky130_058:305 0.38438676507
301 sky130_058:306 0.38438676507
302 sky130_058:307 0.38438676507
303 sky130_058:308 0.38438676507
304 sky130_058:309 0.38438676507
305 sky130_058:310 0.38438676507
306 sky130_058:311 0.38438676507
307 sky130_058:312 0.38438676507
308 sky130_058:14 0.38438676507
*RES
1 sky130_058:1 sky130_058:15 3.912946428571429
2 sky130_058:15 sky130_058:16 3.912946428571429
3 sky130_058:16 sky130_058:17 3.912946428571429
4 sky130_058:17 sky130_058:18 3.912946428571429
5 sky130_058:18 sky130_058:19 3.912946428571429
6 sky130_058:19 sky130_058:2 3.912946428571429
7 sky130_058:3 sky130_058:20 4.4415794334975365
8 sky130_058:20 sky130_058:21 4.4415794334975365
9 sky130_058:21 sky130_058:22 4.4415794334975365
10 sky130_058:22 sky130_058:23 4.4415794334975365
11 sky130_058:23 sky130_058:24 4.4415794334975365
12 sky130_058:24 sky130_058:25 4.4415794334975365
13 sky130_058:25 sky130_058:26 4.4415794334975365
14 sky130_058:26 sky130_058:27 4.4415794334975365
15 sky130_058:27 sky130_058:28 4.4415794334975365
16 sky130_058:28 sky130_058:29 4.4415794334975365
17 sky130_058:29 sky130_058:30 4.4415794334975365
18 sky130_058:30 sky130_058:31 4.4415794334975365
19 sky130_058:31 sky130_058:32 4.4415794334975365
20 sky130_058:32 sky130_058:33 4.4415794334975365
21 sky130_058:33 sky130_058:34 4.4415794334975365
22 sky130_058:34 sky130_058:35 4.4415794334975365
23 sky130_058:35 sky130_058:36 4.4415794334975365
24 sky130_058:36 sky130_058:37 4.4415794334975365
25 sky130_058:37 sky130_058:38 4.4415794334975365
26 sky130_058:38 sky130_058:39 4.4415794334975365
27 sky130_058:39 sky130_058:40 4.4415794334975365
28 sky130_058:40 sky130_058:41 4.4415794334975365
29 sky130_058:41 sky130_058:42 4.4415794334975365
30 sky130_058:42 sky130_058:43 4.4415794334975365
31 sky130_058:43 sky130_058:44 4.4415794334975365
32 sky130_058:44 sky130_058:45 4.4415794334975365
33 sky130_058:45 sky130_058:46 4.4415794334975365
34 sky130_058:46 sky130_058:47 4.4415794334975365
35 sky130_058:47 sky130_058:48 4.4415794334975365
36 sky130_058:48 sky130_058:49 4.4415794334975365
37 sky130_058:49 sky130_058:50 4.4415794334975365
38 sky130_058:50 sky130_058:51 4.4415794334975365
39 sky130_058:51 sky130_058:52 4.4415794334975365
40 sky130_058:52 sky130_058:53 4.4415794334975365
41 sky130_058:53 sky130_058:54 4.4415794334975365
42 sky130_058:54 sky130_058:55 4.4415794334975365
43 sky130_058:55 sky130_058:56 4.4415794334975365
44 sky130_058:56 sky130_058:57 4.4415794334975365
45 sky130_058:57 sky130_058:58 4.4415794334975365
46 sky130_058:58 sky130_058:59 4.4415794334975365
47 sky130_058:59 sky130_058:60 4.4415794334975365
48 sky130_058:60 sky130_058:61 4.4415794334975365
49 sky130_058:61 sky130_058:62 4.4415794334975365
50 sky130_058:62 sky130_058:63 4.4415794334975365
51 sky130_058:63 sky130_058:64 4.4415794334975365
52 sky130_058:64 sky130_058:65 4.4415794334975365
53 sky130_058:65 sky130_058:66 4.4415794334975365
54 sky130_058:66 sky130_058:67 4.4415794334975365
55 sky130_058:67 sky130_058:68 4.4415794334975365
56 sky130_058:68 sky130_058:69 4.4415794334975365
57 sky130_058:69 sky130_058:70 4.4415794334975365
58 sky130_058:70 sky130_058:71 4.4415794334975365
59 sky130_058:71 sky130_058:72 4.4415794334975365
60 sky130_058:72 sky130_058:73 4.4415794334975365
61 sky130_058:73 sky130_058:74 4.4415794334975365
62 sky130_058:74 sky130_058:75 4.4415794334975365
63 sky130_058:75 sky130_058:76 4.4415794334975365
64 sky130_058:76 sky130_058:4 4.4415794334975365
65 sky130_058:4 sky130_058:77 4.28156887755102
66 sky130_058:77 sky130_058:78 4.28156887755102
67 sky130_058:78 sky130_058:79 4.28156887755102
68 sky130_058:79 sky130_058:80 4.28156887755102
69 sky130_058:80 sky130_058:81 4.28156887755102
70 sky130_058:81 sky130_058:82 4.28156887755102
71 sky130_058:82 sky130_058:83 4.28156887755102
72 sky130_058:83 sky130_058:84 4.28156887755102
73 sky130_058:84 sky130_058:85 4.28156887755102
74 sky130_058:85 sky130_058:86 4.28156887755102
75 sky130_058:86 sky130_058:87 4.28156887755102
76 sky130_058:87 sky130_058:88 4.28156887755102
77 sky130_058:88 sky130_058:89 4.28156887755102
78 sky130_058:89 sky130_058:5 4.28156887755102
79 sky130_058:5 ld3:A1 1.8482142857142854
80 sky130_058:2 sky130_058:90 3.410714285714285
81 sky130_058:90 sky130_058:6 3.410714285714285
82 sky130_058:7 sky130_058:91 4.41764705882353
83 sky130_058:91 sky130_058:92 4.41764705882353
84 sky130_058:92 sky130_058:93 4.41764705882353
85 sky130_058:93 sky130_058:94 4.41764705882353
86 sky130_058:94 sky130_058:95 4.41764705882353
87 sky130_058:95 sky130_058:96 4.41764705882353
88 sky130_058:96 sky130_058:97 4.41764705882353
89 sky130_058:97 sky130_058:98 4.41764705882353
90 sky130_058:98 sky130_058:99 4.41764705882353
91 sky130_058:99 sky130_058:100 4.41764705882353
92 sky130_058:100 sky130_058:101 4.41764705882353
93 sky130_058:101 sky130_058:102 4.41764705882353
94 sky130_058:102 sky130_058:103 4.41764705882353
95 sky130_058:103 sky130_058:104 4.41764705882353
96 sky130_058:104 sky130_058:105 4.41764705882353
97 sky130_058:105 sky130_058:106 4.41764705882353
98 sky130_058:106 sky130_058:107 4.41764705882353
99 sky130_058:107 sky130_058:108 4.41764705882353
100 sky130_058:108 sky130_058:109 4.41764705882353
101 sky130_058:109 sky130_058:110 4.41764705882353
102 sky130_058:110 sky130_058:111 4.41764705882353
103 sky130_058:111 sky130_058:112 4.41764705882353
104 sky130_058:112 sky130_058:113 4.41764705882353
105 sky130_058:113 sky130_058:114 4.41764705882353
106 sky130_058:114 sky130_058:115 4.41764705882353
107 sky130_058:115 sky130_058:116 4.41764705882353
108 sky130_058:116 sky130_058:117 4.41764705882353
109 sky130_058:117 sky130_058:118 4.41764705882353
110 sky130_058:118 sky130_058:119 4.41764705882353
111 sky130_058:119 sky130_058:120 4.41764705882353
112 sky130_058:120 sky130_058:121 4.41764705882353
113 sky130_058:121 sky130_058:122 4.41764705882353
114 sky130_058:122 sky130_058:123 4.41764705882353
115 sky130_058:123 sky130_058:124 4.41764705882353
116 sky130_058:124 sky130_058:125 4.41764705882353
117 sky130_058:125 sky130_058:126 4.41764705882353
118 sky130_058:126 sky130_058:127 4.41764705882353
119 sky130_058:127 sky130_058:128 4.41764705882353
120 sky130_058:128 sky130_058:129 4.41764705882353
121 sky130_058:129 sky130_058:130 4.41764705882353
122 sky130_058:130 sky130_058:131 4.41764705882353
123 sky130_058:131 sky130_058:132 4.41764705882353
124 sky130_058:132 sky130_058:133 4.41764705882353
125 sky130_058:133 sky130_058:134 4.41764705882353
126 sky130_058:134 sky130_058:135 4.41764705882353
127 sky130_058:135 sky130_058:136 4.41764705882353
128 sky130_058:136 sky130_058:137 4.41764705882353
129 sky130_058:137 sky130_058:138 4.41764705882353
130 sky130_058:138 sky130_058:139 4.41764705882353
131 sky130_058:139 sky130_058:140 4.41764705882353
132 sky130_058:140 sky130_058:141 4.41764705882353
133 sky130_058:141 sky130_058:142 4.41764705882353
134 sky130_058:142 sky130_058:143 4.41764705882353
135 sky130_058:143 sky130_058:144 4.41764705882353
136 sky130_058:144 sky130_058:145 4.41764705882353
137 sky130_058:145 sky130_058:146 4.41764705882353
138 sky130_058:146 sky130_058:147 4.41764705882353
139 sky130_058:147 sky130_058:148 4.41764705882353
140 sky130_058:148 sky130_058:149 4.41764705882353
141 sky130_058:149 sky130_058:150 4.41764705882353
142 sky130_058:150 sky130_058:151 4.41764705882353
143 sky130_058:151 sky130_058:152 4.41764705882353
144 sky130_058:152 sky130_058:153 4.41764705882353
145 sky130_058:153 sky130_058:154 4.41764705882353
146 sky130_058:154 sky130_058:155 4.41764705882353
147 sky130_058:155 sky130_058:156 4.41764705882353
148 sky130_058:156 sky130_058:157 4.41764705882353
149 sky130_058:157 sky130_058:158 4.41764705882353
150 sky130_058:158 sky130_058:159 4.41764705882353
151 sky130_058:159 sky130_058:160 4.41764705882353
152 sky130_058:160 sky130_058:161 4.41764705882353
153 sky130_058:161 sky130_058:162 4.41764705882353
154 sky130_058:162 sky130_058:163 4.41764705882353
155 sky130_058:163 sky130_058:164 4.41764705882353
156 sky130_058:164 sky130_058:165 4.41764705882353
157 sky130_058:165 sky130_058:166 4.41764705882353
158 sky130_058:166 sky130_058:167 4.41764705882353
159 sky130_058:167 sky130_058:168 4.41764705882353
160 sky130_058:168 sky130_058:169 4.41764705882353
161 sky130_058:169 sky130_058:170 4.41764705882353
162 sky130_058:170 sky130_058:171 4.41764705882353
163 sky130_058:171 sky130_058:172 4.41764705882353
164 sky130_058:172 sky130_058:173 4.41764705882353
165 sky130_058:173 sky130_058:174 4.41764705882353
166 sky130_058:174 ld4:A 4.41764705882353
167 sky130_058:8 sky130_058:175 4.442370129870129
168 sky130_058:175 sky130_058:176 4.442370129870129
169 sky130_058:176 sky130_058:177 4.442370129870129
170 sky130_058:177 sky130_058:178 4.442370129870129
171 sky130_058:178 sky130_058:179 4.442370129870129
172 sky130_058:179 sky130_058:180 4.442370129870129
173 sky130_058:180 sky130_058:181 4.442370129870129
174 sky130_058:181 sky130_058:182 4.442370129870129
175 sky130_058:182 sky130_058:183 4.442370129870129
176 sky130_058:183 sky130_058:184 4.442370129870129
177 sky130_058:184 sky130_058:185 4.442370129870129
178 sky130_058:185 sky130_058:186 4.442370129870129
179 sky130_058:186 sky130_058:187 4.442370129870129
180 sky130_058:187 sky130_058:188 4.442370129870129
181 sky130_058:188 sky130_058:189 4.442370129870129
182 sky130_058:189 sky130_058:190 4.442370129870129
183 sky130_058:190 sky130_058:191 4.442370129870129
184 sky130_058:191 sky130_058:192 4.442370129870129
185 sky130_058:192 sky130_058:193 4.442370129870129
186 sky130_058:193 sky130_058:194 4.442370129870129
187 sky130_058:194 sky130_058:195 4.442370129870129
188 sky130_058:195 sky130_058:196 4.442370129870129
189 sky130_058:196 sky130_058:197 4.442370129870129
190 sky130_058:197 sky130_058:198 4.442370129870129
191 sky130_058:198 sky130_058:199 4.442370129870129
192 sky130_058:199 sky130_058:200 4.442370129870129
193 sky130_058:200 sky130_058:201 4.442370129870129
194 sky130_058:201 sky130_058:202 4.442370129870129
195 sky130_058:202 sky130_058:203 4.442370129870129
196 sky130_058:203 sky130_058:204 4.442370129870129
197 sky130_058:204 sky130_058:205 4.442370129870129
198 sky130_058:205 sky130_058:206 4.442370129870129
199 sky130_058:206 sky130_058:207 4.442370129870129
200 sky130_058:207 sky130_058:208 4.442370129870129
201 sky130_058:208 sky130_058:209 4.442370129870129
202 sky130_058:209 sky130_058:210 4.442370129870129
203 sky130_058:210 sky130_058:211 4.442370129870129
204 sky130_058:211 sky130_058:212 4.442370129870129
205 sky130_058:212 sky130_058:213 4.442370129870129
206 sky130_058:213 sky130_058:214 4.442370129870129
207 sky130_058:214 sky130_058:215 4.442370129870129
208 sky130_058:215 sky130_058:216 4.442370129870129
209 sky130_058:216 sky130_058:217 4.442370129870129
210 sky130_058:217 sky130_058:9 4.442370129870129
211 sky130_058:10 sky130_058:218 4.407017299107142
212 sky130_058:218 sky130_058:219 4.407017299107142
213 sky130_058:219 sky130_058:220 4.407017299107142
214 sky130_058:220 sky130_058:221 4.407017299107142
215 sky130_058:221 sky130_058:222 4.407017299107142
216 sky130_058:222 sky130_058:223 4.407017299107142
217 sky130_058:223 sky130_058:224 4.407017299107142
218 sky130_058:224 sky130_058:225 4.407017299107142
219 sky130_058:225 sky130_058:226 4.407017299107142
220 sky130_058:226 sky130_058:227 4.407017299107142
221 sky130_058:227 sky130_058:228 4.407017299107142
222 sky130_058:228 sky130_058:229 4.407017299107142
223 sky130_058:229 sky130_058:230 4.407017299107142
224 sky130_058:230 sky130_058:231 4.407017299107142
225 sky130_058:231 sky130_058:232 4.407017299107142
226 sky130_058:232 sky130_058:233 4.407017299107142
227 sky130_058:233 sky130_058:234 4.407017299107142
228 sky130_058:234 sky130_058:235 4.407017299107142
229 sky130_058:235 sky130_058:236 4.407017299107142
230 sky130_058:236 sky130_058:237 4.407017299107142
231 sky130_058:237 sky130_058:238 4.407017299107142
232 sky130_058:238 sky130_058:239 4.407017299107142
233 sky130_058:239 sky130_058:240 4.407017299107142
234 sky130_058:240 sky130_058:241 4.407017299107142
235 sky130_058:241 sky130_058:242 4.407017299107142
236 sky130_058:242 sky130_058:243 4.407017299107142
237 sky130_058:243 sky130_058:244 4.407017299107142
238 sky130_058:244 sky130_058:245 4.407017299107142
239 sky130_058:245 sky130_058:246 4.407017299107142
240 sky130_058:246 sky130_058:247 4.407017299107142
241 sky130_058:247 sky130_058:248 4.407017299107142
242 sky130_058:248 sky130_058:249 4.407017299107142
243 sky130_058:249 sky130_058:250 4.407017299107142
244 sky130_058:250 sky130_058:251 4.407017299107142
245 sky130_058:251 sky130_058:252 4.407017299107142
246 sky130_058:252 sky130_058:253 4.407017299107142
247 sky130_058:253 sky130_058:254 4.407017299107142
248 sky130_058:254 sky130_058:255 4.407017299107142
249 sky130_058:255 sky130_058:256 4.407017299107142
250 sky130_058:256 sky130_058:257 4.407017299107142
251 sky130_058:257 sky130_058:258 4.407017299107142
252 sky130_058:258 sky130_058:259 4.407017299107142
253 sky130_058:259 sky130_058:260 4.407017299107142
254 sky130_058:260 sky130_058:261 4.407017299107142
255 sky130_058:261 sky130_058:262 4.407017299107142
256 sky130_058:262 sky130_058:263 4.407017299107142
257 sky130_058:263 sky130_058:264 4.407017299107142
258 sky130_058:264 sky130_058:265 4.407017299107142
259 sky130_058:265 sky130_058:266 4.407017299107142
260 sky130_058:266 sky130_058:267 4.407017299107142
261 sky130_058:267 sky130_058:268 4.407017299107142
262 sky130_058:268 sky130_058:269 4.407017299107142
263 sky130_058:269 sky130_058:270 4.407017299107142
264 sky130_058:270 sky130_058:271 4.407017299107142
265 sky130_058:271 sky130_058:272 4.407017299107142
266 sky130_058:272 sky130_058:273 4.407017299107142
267 sky130_058:273 sky130_058:274 4.407017299107142
268 sky130_058:274 sky130_058:275 4.407017299107142
269 sky130_058:275 sky130_058:276 4.407017299107142
270 sky130_058:276 sky130_058:277 4.407017299107142
271 sky130_058:277 sky130_058:278 4.407017299107142
272 sky130_058:278 sky130_058:279 4.407017299107142
273 sky130_058:279 sky130_058:280 4.407017299107142
274 sky130_058:280 sky130_058:11 4.407017299107142
275 ld1:A sky130_058:281 4.18853021978022
276 sky130_058:281 sky130_058:282 4.18853021978022
277 sky130_058:282 sky130_058:283 4.18853021978022
278 sky130_058:283 sky130_058:284 4.18853021978022
279 sky130_058:284 sky130_058:285 4.18853021978022
280 sky130_058:285 sky130_058:286 4.18853021978022
281 sky130_058:286 sky130_058:287 4.18853021978022
282 sky130_058:287 sky130_058:288 4.18853021978022
283 sky130_058:288 sky130_058:289 4.18853021978022
284 sky130_058:289 sky130_058:290 4.18853021978022
285 sky130_058:290 sky130_058:291 4.18853021978022
286 sky130_058:291 sky130_058:292 4.18853021978022
287 sky130_058:292 sky130_058:12 4.18853021978022
288 sky130_058:13 sky130_058:293 4.40625
289 sky130_058:293 sky130_058:294 4.40625
290 sky130_058:294 sky130_058:295 4.40625
291 sky130_058:295 sky130_058:296 4.40625
292 sky130_058:296 sky130_058:297 4.40625
293 sky130_058:297 sky130_058:298 4.40625
294 sky130_058:298 sky130_058:299 4.40625
295 sky130_058:299 sky130_058:300 4.40625
296 sky130_058:300 sky130_058:301 4.40625
297 sky130_058:301 sky130_058:302 4.40625
298 sky130_058:302 sky130_058:303 4.40625
299 sky130_058:303 sky130_058:304 4.40625
300 sky130_058:304 sky130_058:305 4.40625
301 sky130_058:305 sky130_058:306 4.40625
302 sky130_058:306 sky130_058:307 4.40625
303 sky130_058:307 sky130_058:308 4.40625
304 sky130_058:308 sky130_058:309 4.40625
305 sky130_058:309 sky130_058:310 4.40625
306 sky130_058:310 sky130_058:311 4.40625
307 sky130_058:311 sky130_058:312 4.40625
308 sky130_058:312 sky130_058:14 4.40625
309 drv:X sky130_058:1 4.5
310 ld1:A sky130_058:11 4.5
311 ld2:A1 sky130_058:9 4.5
312 ld5:A sky130_058:14 4.5
313 sky130_058:3 sky130_058:2 4.5
314 sky130_058:7 sky130_058:6 4.5
315 sky130_058:5 sky130_058:8 4.5
316 sky130_058:4 sky130_058:10 4.5
317 sky130_058:12 sky130_058:13 4.5
*END
