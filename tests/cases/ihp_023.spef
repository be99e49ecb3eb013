*SPEF "IEEE 1481-1998"
*DESIGN "ihp_023"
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

*D_NET ihp_023 162.5478983999997
*CONN
*I drv:Y O *D sg13g2_nand2b_1
*I ld1:A I *D sg13g2_nand2_1
*I ld2:B I *D sg13g2_nand2b_1
*I ld3:A I *D sg13g2_buf_8
*CAP
1 ihp_023:13 0.4562406896551723
2 ihp_023:14 0.4562406896551723
3 ihp_023:15 0.4562406896551723
4 ihp_023:16 0.4562406896551723
5 ihp_023:17 0.4562406896551723
6 ihp_023:18 0.4562406896551723
7 ihp_023:19 0.4562406896551723
8 ihp_023:20 0.4562406896551723
9 ihp_023:21 0.4562406896551723
10 ihp_023:22 0.4562406896551723
11 ihp_023:23 0.4562406896551723
12 ihp_023:24 0.4562406896551723
13 ihp_023:25 0.4562406896551723
14 ihp_023:26 0.4562406896551723
15 ihp_023:27 0.4562406896551723
16 ihp_023:28 0.4562406896551723
17 ihp_023:29 0.4562406896551723
18 ihp_023:30 0.4562406896551723
19 ihp_023:31 0.4562406896551723
20 ihp_023:32 0.4562406896551723
21 ihp_023:33 0.4562406896551723
22 ihp_023:34 0.4562406896551723
23 ihp_023:35 0.4562406896551723
24 ihp_023:36 0.4562406896551723
25 ihp_023:37 0.4562406896551723
26 ihp_023:38 0.4562406896551723
27 ihp_023:39 0.4562406896551723
28 ihp_023:40 0.4562406896551723
29 ihp_023:41 0.4562406896551723
30 ihp_023:42 0.4562406896551723
31 ihp_023:43 0.4562406896551723
32 ihp_023:44 0.4562406896551723
33 ihp_023:45 0.4562406896551723
34 ihp_023:46 0.4562406896551723
35 ihp_023:47 0.4562406896551723
36 ihp_023:48 0.4562406896551723
37 ihp_023:49 0.4562406896551723
38 ihp_023:50 0.4562406896551723
39 ihp_023:51 0.4562406896551723
40 ihp_023:52 0.4562406896551723
41 ihp_023:53 0.4562406896551723
42 ihp_023:54 0.4562406896551723
43 ihp_023:55 0.4562406896551723
44 ihp_023:56 0.4562406896551723
45 ihp_023:57 0.4562406896551723
46 ihp_023:58 0.4562406896551723
47 ihp_023:59 0.4562406896551723
48 ihp_023:60 0.4562406896551723
49 ihp_023:61 0.4562406896551723
50 ihp_023:62 0.4562406896551723
51 ihp_023:63 0.4562406896551723
52 ihp_023:64 0.4562406896551723
53 ihp_023:65 0.4562406896551723
54 ihp_023:66 0.4562406896551723
55 ihp_023:67 0.4562406896551723
56 ihp_023:68 0.4562406896551723
57 ihp_023:69 0.4562406896551723
58 ihp_023:2 0.4562406896551723
59 ihp_023:3 0.035879999999999995
60 ihp_023:70 0.46437444400000005
61 ihp_023:71 0.46437444400000005
62 ihp_023:72 0.46437444400000005
63 ihp_023:73 0.46437444400000005
64 ihp_023:74 0.46437444400000005
65 ihp_023:75 0.46437444400000005
66 ihp_023:76 0.46437444400000005
67 ihp_023:77 0.46437444400000005
68 ihp_023:78 0.46437444400000005
69 ihp_023:79 0.46437444400000005
70 ihp_023:80 0.46437444400000005
71 ihp_023:81 0.46437444400000005
72 ihp_023:82 0.46437444400000005
73 ihp_023:83 0.46437444400000005
74 ihp_023:84 0.46437444400000005
75 ihp_023:85 0.46437444400000005
76 ihp_023:86 0.46437444400000005
77 ihp_023:87 0.46437444400000005
78 ihp_023:88 0.46437444400000005
79 ihp_023:89 0.46437444400000005
80 ihp_023:90 0.46437444400000005
81 ihp_023:91 0.46437444400000005
82 ihp_023:92 0.46437444400000005
83 ihp_023:93 0.46437444400000005
84 ihp_023:94 0.46437444400000005
85 ihp_023:95 0.46437444400000005
86 ihp_023:96 0.46437444400000005
87 ihp_023:97 0.46437444400000005
88 ihp_023:98 0.46437444400000005
89 ihp_023:99 0.46437444400000005
90 ihp_023:100 0.46437444400000005
91 ihp_023:101 0.46437444400000005
92 ihp_023:102 0.46437444400000005
93 ihp_023:103 0.46437444400000005
94 ihp_023:104 0.46437444400000005
95 ihp_023:105 0.46437444400000005
96 ihp_023:106 0.46437444400000005
97 ihp_023:107 0.46437444400000005
98 ihp_023:108 0.46437444400000005
99 ihp_023:109 0.46437444400000005
100 ihp_023:110 0.46437444400000005
101 ihp_023:111 0.46437444400000005
102 ihp_023:112 0.46437444400000005
103 ihp_023:113 0.46437444400000005
104 ihp_023:114 0.46437444400000005
105 ihp_023:115 0.46437444400000005
106 ihp_023:116 0.46437444400000005
107 ihp_023:117 0.46437444400000005
108 ihp_023:118 0.46437444400000005
109 ihp_023:5 0.46437444400000005
110 ihp_023:119 0.4650418625
111 ihp_023:120 0.4650418625
112 ihp_023:121 0.4650418625
113 ihp_023:122 0.4650418625
114 ihp_023:123 0.4650418625
115 ihp_023:124 0.4650418625
116 ihp_023:125 0.4650418625
117 ihp_023:126 0.4650418625
118 ihp_023:127 0.4650418625
119 ihp_023:128 0.4650418625
120 ihp_023:129 0.4650418625
121 ihp_023:130 0.4650418625
122 ihp_023:131 0.4650418625
123 ihp_023:132 0.4650418625
124 ihp_023:133 0.4650418625
125 ihp_023:134 0.4650418625
126 ihp_023:135 0.4650418625
127 ihp_023:136 0.4650418625
128 ihp_023:137 0.4650418625
129 ihp_023:138 0.4650418625
130 ihp_023:139 0.4650418625
131 ihp_023:140 0.4650418625
132 ihp_023:141 0.4650418625
133 ihp_023:142 0.4650418625
134 ihp_023:143 0.4650418625
135 ihp_023:144 0.4650418625
136 ihp_023:145 0.4650418625
137 ihp_023:146 0.4650418625
138 ihp_023:147 0.4650418625
139 ihp_023:148 0.4650418625
140 ihp_023:149 0.4650418625
141 ihp_023:150 0.4650418625
142 ihp_023:151 0.4650418625
143 ihp_023:152 0.4650418625
144 ihp_023:153 0.4650418625
145 ihp_023:154 0.4650418625
146 ihp_023:155 0.4650418625
147 ihp_023:156 0.4650418625
148 ihp_023:157 0.4650418625
149 ihp_023:158 0.4650418625
150 ihp_023:159 0.4650418625
151 ihp_023:160 0.4650418625
152 ihp_023:161 0.4650418625
153 ihp_023:162 0.4650418625
154 ihp_023:163 0.4650418625
155 ihp_023:164 0.4650418625
156 ihp_023:165 0.4650418625
157 ihp_023:166 0.4650418625
158 ihp_023:167 0.4650418625
159 ihp_023:168 0.4650418625
160 ihp_023:169 0.4650418625
161 ihp_023:170 0.4650418625
162 ihp_023:171 0.4650418625
163 ihp_023:172 0.4650418625
164 ihp_023:173 0.4650418625
165 ihp_023:174 0.4650418625
166 ihp_023:175 0.4650418625
167 ihp_023:176 0.4650418625
168 ihp_023:177 0.4650418625
169 ihp_023:178 0.4650418625
170 ihp_023:179 0.4650418625
171 ihp_023:180 0.4650418625
172 ihp_023:181 0.4650418625
173 ihp_023:182 0.4650418625
174 ihp_023:183 0.4650418625
175 ihp_023:184 0.4650418625
176 ihp_023:185 0.4650418625
177 ihp_023:186 0.4650418625
178 ihp_023:187 0.4650418625
179 ihp_023:188 0.4650418625
180 ihp_023:189 0.4650418625
181 ihp_023:190 0.4650418625
182 ihp_023:191 0.4650418625
183 ihp_023:192 0.4650418625
184 ihp_023:193 0.4650418625
185 ihp_023:194 0.4650418625
186 ihp_023:195 0.4650418625
187 ihp_023:196 0.4650418625
188 ihp_023:197 0.4650418625
189 ihp_023:7 0.4650418625
190 ihp_023:198 0.4541016129032257
191 ihp_023:199 0.4541016129032257
192 ihp_023:200 0.4541016129032257
193 ihp_023:201 0.4541016129032257
194 ihp_023:202 0.4541016129032257
195 ihp_023:203 0.4541016129032257
196 ihp_023:204 0.4541016129032257
197 ihp_023:205 0.4541016129032257
198 ihp_023:206 0.4541016129032257
199 ihp_023:207 0.4541016129032257
200 ihp_023:208 0.4541016129032257
201 ihp_023:209 0.4541016129032257
202 ihp_023:210 0.4541016129032257
203 ihp_023:211 0.4541016129032257
204 ihp_023:212 0.4541016129032257
205 ihp_023:213 0.4541016129032257
206 ihp_023:214 0.4541016129032257
207 ihp_023:215 0.4541016129032257
208 ihp_023:216 0.4541016129032257
209 ihp_023:217 0.4541016129032257
210 ihp_023:218 0.4541016129032257
211 ihp_023:219 0.4541016129032257
212 ihp_023:220 0.4541016129032257
213 ihp_023:221 0.4541016129032257
214 ihp_023:222 0.4541016129032257
215 ihp_023:223 0.4541016129032257
216 ihp_023:224 0.4541016129032257
217 ihp_023:225 0.4541016129032257
218 ihp_023:226 0.4541016129032257
219 ihp_023:227 0.4541016129032257
220 ihp_023:228 0.4541016129032257
221 ihp_023:229 0.4541016129032257
222 ihp_023:230 0.4541016129032257
223 ihp_023:231 0.4541016129032257
224 ihp_023:232 0.4541016129032257
225 ihp_023:233 0.4541016129032257
226 ihp_023:234 0.4541016129032257
227 ihp_023:235 0.4541016129032257
228 ihp_023:236 0.4541016129032257
229 ihp_023:237 0.4541016129032257
230 ihp_023:238 0.4541016129032257
231 ihp_023:239 0.4541016129032257
232 ihp_023:240 0.4541016129032257
233 ihp_023:241 0.4541016129032257
234 ihp_023:242 0.4541016129032257
235 ihp_023:243 0.4541016129032257
236 ihp_023:244 0.4541016129032257
237 ihp_023:245 0.4541016129032257
238 ihp_023:246 0.4541016129032257
239 ihp_023:247 0.4541016129032257
240 ihp_023:248 0.4541016129032257
241 ihp_023:249 0.4541016129032257
242 ihp_023:250 0.4541016129032257
243 ihp_023:251 0.4541016129032257
244 ihp_023:252 0.4541016129032257
245 ihp_023:253 0.4541016129032257
246 ihp_023:254 0.4541016129032257
247 ihp_023:255 0.4541016129032257
248 ihp_023:256 0.4541016129032257
249 ihp_023:257 0.4541016129032257
250 ihp_023:258 0.4541016129032257
251 ihp_023:9 0.4541016129032257
252 ihp_023:259 0.4609095844660195
253 ihp_023:260 0.4609095844660195
254 ihp_023:261 0.4609095844660195
255 ihp_023:262 0.4609095844660195
256 ihp_023:263 0.4609095844660195
257 ihp_023:264 0.4609095844660195
258 ihp_023:265 0.4609095844660195
259 ihp_023:266 0.4609095844660195
260 ihp_023:267 0.4609095844660195
261 ihp_023:268 0.4609095844660195
262 ihp_023:269 0.4609095844660195
263 ihp_023:270 0.4609095844660195
264 ihp_023:271 0.4609095844660195
265 ihp_023:272 0.4609095844660195
266 ihp_023:273 0.4609095844660195
267 ihp_023:274 0.4609095844660195
268 ihp_023:275 0.4609095844660195
269 ihp_023:276 0.4609095844660195
270 ihp_023:277 0.4609095844660195
271 ihp_023:278 0.4609095844660195
272 ihp_023:279 0.4609095844660195
273 ihp_023:280 0.4609095844660195
274 ihp_023:281 0.4609095844660195
275 ihp_023:282 0.4609095844660195
276 ihp_023:283 0.4609095844660195
277 ihp_023:284 0.4609095844660195
278 ihp_023:285 0.4609095844660195
279 ihp_023:286 0.4609095844660195
280 ihp_023:287 0.4609095844660195
281 ihp_023:288 0.4609095844660195
282 ihp_023:289 0.4609095844660195
283 ihp_023:290 0.4609095844660195
284 ihp_023:291 0.4609095844660195
285 ihp_023:292 0.4609095844660195
286 ihp_023:293 0.4609095844660195
287 ihp_023:294 0.4609095844660195
288 ihp_023:295 0.4609095844660195
289 ihp_023:296 0.4609095844660195
290 ihp_023:297 0.4609095844660195
291 ihp_023:298 0.4609095844660195
292 ihp_023:299 0.4609095844660195
293 ihp_023:300 0.4609095844660195
294 ihp_023:301 0.4609095844660195
295 ihp_023:302 0.4609095844660195
296 ihp_023:303 0.4609095844660195
297 ihp_023:304 0.4609095844660195
298 ihp_023:305 0.4609095844660195
299 ihp_023:306 0.4609095844660195
300 ihp_023:307 0.4609095844660195
301 ihp_023:308 0.4609095844660195
302 ihp_023:309 0.4609095844660195
303 ihp_023:310 0.4609095844660195
304 ihp_023:311 0.4609095844660195
305 ihp_023:312 0.4609095844660195
306 ihp_023:313 0.4609095844660195
307 ihp_023:314 0.4609095844660195
308 ihp_023:315 0.4609095844660195
309 ihp_023:316 0.4609095844660195
310 ihp_023:317 0.4609095844660195
311 ihp_023:318 0.4609095844660195
312 ihp_023:319 0.4609095844660195
313 ihp_023:320 0.4609095844660195
314 ihp_023:321 0.4609095844660195
315 ihp_023:322 0.4609095844660195
316 ihp_023:323 0.4609095844660195
317 ihp_023:324 0.4609095844660195
318 ihp_023:325 0.4609095844660195
319 ihp_023:326 0.4609095844660195
320 ihp_023:327 0.4609095844660195
321 ihp_023:328 0.4609095844660195
322 ihp_023:329 0.4609095844660195
323 ihp_023:330 0.4609095844660195
324 ihp_023:331 0.4609095844660195
325 ihp_023:332 0.4609095844660195
326 ihp_023:333 0.4609095844660195
327 ihp_023:334 0.4609095844660195
328 ihp_023:335 0.4609095844660195
329 ihp_023:336 0.4609095844660195
330 ihp_023:337 0.4609095844660195
331 ihp_023:338 0.4609095844660195
332 ihp_023:339 0.4609095844660195
333 ihp_023:340 0.4609095844660195
334 ihp_023:341 0.4609095844660195
335 ihp_023:342 0.4609095844660195
336 ihp_023:343 0.4609095844660195
337 ihp_023:344 0.4609095844660195
338 ihp_023:345 0.4609095844660195
339 ihp_023:346 0.4609095844660195
340 ihp_023:347 0.4609095844660195
341 ihp_023:348 0.4609095844660195
342 ihp_023:349 0.4609095844660195
343 ihp_023:350 0.4609095844660195
344 ihp_023:351 0.4609095844660195
345 ihp_023:352 0.4609095844660195
346 ihp_023:353 0.4609095844660195
347 ihp_023:354 0.4609095844660195
348 ihp_023:355 0.4609095844660195
349 ihp_023:356 0.4609095844660195
350 ihp_023:357 0.4609095844660195
351 ihp_023:358 0.4609095844660195
352 ihp_023:359 0.4609095844660195
353 ihp_023:360 0.4609095844660195
354 ihp_023:11 0.4609095844660195
*RES
1 ihp_023:1 ihp_023:13 2.553956034482758
2 ihp_023:13 ihp_023:14 2.553956034482758
3 ihp_023:14 ihp_023:15 2.553956034482758
4 ihp_023:15 ihp_023:16 2.553956034482758
5 ihp_023:16 ihp_023:17 2.553956034482758
6 ihp_023:17 ihp_023:18 2.553956034482758
7 ihp_023:18 ihp_023:19 2.553956034482758
8 ihp_023:19 ihp_023:20 2.553956034482758
9 ihp_023:20 ihp_023:21 2.553956034482758
10 ihp_023:21 ihp_023:22 2.553956034482758
11 ihp_023:22 ihp_023:23 2.553956034482758
12 ihp_023:23 ihp_023:24 2.553956034482758
13 ihp_023:24 ihp_023:25 2.553956034482758
14 ihp_023:25 ihp_023:26 2.553956034482758
15 ihp_023:26 ihp_023:27 2.553956034482758
16 ihp_023:27 ihp_023:28 2.553956034482758
17 ihp_023:28 ihp_023:29 2.553956034482758
18 ihp_023:29 ihp_023:30 2.553956034482758
19 ihp_023:30 ihp_023:31 2.553956034482758
20 ihp_023:31 ihp_023:32 2.553956034482758
21 ihp_023:32 ihp_023:33 2.553956034482758
22 ihp_023:33 ihp_023:34 2.553956034482758
23 ihp_023:34 ihp_023:35 2.553956034482758
24 ihp_023:35 ihp_023:36 2.553956034482758
25 ihp_023:36 ihp_023:37 2.553956034482758
26 ihp_023:37 ihp_023:38 2.553956034482758
27 ihp_023:38 ihp_023:39 2.553956034482758
28 ihp_023:39 ihp_023:40 2.553956034482758
29 ihp_023:40 ihp_023:41 2.553956034482758
30 ihp_023:41 ihp_023:42 2.553956034482758
31 ihp_023:42 ihp_023:43 2.553956034482758
32 ihp_023:43 ihp_023:44 2.553956034482758
33 ihp_023:44 ihp_023:45 2.553956034482758
34 ihp_023:45 ihp_023:46 2.553956034482758
35 ihp_023:46 ihp_023:47 2.553956034482758
36 ihp_023:47 ihp_023:48 2.553956034482758
37 ihp_023:48 ihp_023:49 2.553956034482758
38 ihp_023:49 ihp_023:50 2.553956034482758
39 ihp_023:50 ihp_023:51 2.553956034482758
40 ihp_023:51 ihp_023:52 2.553956034482758
41 ihp_023:52 ihp_023:53 2.553956034482758
42 ihp_023:53 ihp_023:54 2.553956034482758
43 ihp_023:54 ihp_023:55 2.553956034482758
44 ihp_023:55 ihp_023:56 2.553956034482758
45 ihp_023:56 ihp_023:57 2.553956034482758
46 ihp_023:57 ihp_023:58 2.553956034482758
47 ihp_023:58 ihp_023:59 2.553956034482758
48 ihp_023:59 ihp_023:60 2.553956034482758
49 ihp_023:60 ihp_023:61 2.553956034482758
50 ihp_023:61 ihp_023:62 2.553956034482758
51 ihp_023:62 ihp_023:63 2.553956034482758
52 ihp_023:63 ihp_023:64 2.553956034482758
53 ihp_023:64 ihp_023:65 2.553956034482758
54 ihp_023:65 ihp_023:66 2.553956034482758
55 ihp_023:66 ihp_023:67 2.553956034482758
56 ihp_023:67 ihp_023:68 2.553956034482758
57 ihp_023:68 ihp_023:69 2.553956034482758
58 ihp_023:69 ihp_023:2 2.553956034482758
59 ihp_023:2 ihp_023:3 0.20084999999999997
60 ihp_023:4 ihp_023:70 2.5709829999999996
61 ihp_023:70 ihp_023:71 2.5709829999999996
62 ihp_023:71 ihp_023:72 2.5709829999999996
63 ihp_023:72 ihp_023:73 2.5709829999999996
64 ihp_023:73 ihp_023:74 2.5709829999999996
65 ihp_023:74 ihp_023:75 2.5709829999999996
66 ihp_023:75 ihp_023:76 2.5709829999999996
67 ihp_023:76 ihp_023:77 2.5709829999999996
68 ihp_023:77 ihp_023:78 2.5709829999999996
69 ihp_023:78 ihp_023:79 2.5709829999999996
70 ihp_023:79 ihp_023:80 2.5709829999999996
71 ihp_023:80 ihp_023:81 2.5709829999999996
72 ihp_023:81 ihp_023:82 2.5709829999999996
73 ihp_023:82 ihp_023:83 2.5709829999999996
74 ihp_023:83 ihp_023:84 2.5709829999999996
75 ihp_023:84 ihp_023:85 2.5709829999999996
76 ihp_023:85 ihp_023:86 2.5709829999999996
77 ihp_023:86 ihp_023:87 2.5709829999999996
78 ihp_023:87 ihp_023:88 2.5709829999999996
79 ihp_023:88 ihp_023:89 2.5709829999999996
80 ihp_023:89 ihp_023:90 2.5709829999999996
81 ihp_023:90 ihp_023:91 2.5709829999999996
82 ihp_023:91 ihp_023:92 2.5709829999999996
83 ihp_023:92 ihp_023:93 2.5709829999999996
84 ihp_023:93 ihp_023:94 2.5709829999999996
85 ihp_023:94 ihp_023:95 2.5709829999999996
86 ihp_023:95 ihp_023:96 2.5709829999999996
87 ihp_023:96 ihp_023:97 2.5709829999999996
88 ihp_023:97 ihp_023:98 2.5709829999999996
89 ihp_023:98 ihp_023:99 2.5709829999999996
90 ihp_023:99 ihp_023:100 2.5709829999999996
91 ihp_023:100 ihp_023:101 2.5709829999999996
92 ihp_023:101 ihp_023:102 2.5709829999999996
93 ihp_023:102 ihp_023:103 2.5709829999999996
94 ihp_023:103 ihp_023:104 2.5709829999999996
95 ihp_023:104 ihp_023:105 2.5709829999999996
96 ihp_023:105 ihp_023:106 2.5709829999999996
97 ihp_023:106 ihp_023:107 2.5709829999999996
98 ihp_023:107 ihp_023:108 2.5709829999999996
99 ihp_023:108 ihp_023:109 2.5709829999999996
100 ihp_023:109 ihp_023:110 2.5709829999999996
101 ihp_023:110 ihp_023:111 2.5709829999999996
102 ihp_023:111 ihp_023:112 2.5709829999999996
103 ihp_023:112 ihp_023:113 2.5709829999999996
104 ihp_023:113 ihp_023:114 2.5709829999999996
105 ihp_023:114 ihp_023:115 2.5709829999999996
106 ihp_023:115 ihp_023:116 2.5709829999999996
107 ihp_023:116 ihp_023:117 2.5709829999999996
108 ihp_023:117 ihp_023:118 2.5709829999999996
109 ihp_023:118 ihp_023:5 2.5709829999999996
110 ihp_023:6 ihp_023:119 2.5746781249999993
111 ihp_023:119 ihp_023:120 2.5746781249999993
112 ihp_023:120 ihp_023:121 2.5746781249999993
113 ihp_023:121 ihp_023:122 2.5746781249999993
114 ihp_023:122 ihp_023:123 2.5746781249999993
115 ihp_023:123 ihp_023:124 2.5746781249999993
116 ihp_023:124 ihp_023:125 2.5746781249999993
117 ihp_023:125 ihp_023:126 2.5746781249999993
118 ihp_023:126 ihp_023:127 2.5746781249999993
119 ihp_023:127 ihp_023:128 2.5746781249999993
120 ihp_023:128 ihp_023:129 2.5746781249999993
121 ihp_023:129 ihp_023:130 2.5746781249999993
122 ihp_023:130 ihp_023:131 2.5746781249999993
123 ihp_023:131 ihp_023:132 2.5746781249999993
124 ihp_023:132 ihp_023:133 2.5746781249999993
125 ihp_023:133 ihp_023:134 2.5746781249999993
126 ihp_023:134 ihp_023:135 2.5746781249999993
127 ihp_023:135 ihp_023:136 2.5746781249999993
128 ihp_023:136 ihp_023:137 2.5746781249999993
129 ihp_023:137 ihp_023:138 2.5746781249999993
130 ihp_023:138 ihp_023:139 2.5746781249999993
131 ihp_023:139 ihp_023:140 2.5746781249999993
132 ihp_023:140 ihp_023:141 2.5746781249999993
133 ihp_023:141 ihp_023:142 2.5746781249999993
134 ihp_023:142 ihp_023:143 2.5746781249999993
135 ihp_023:143 ihp_023:144 2.5746781249999993
136 ihp_023:144 ihp_023:145 2.5746781249999993
137 ihp_023:145 ihp_023:146 2.5746781249999993
138 ihp_023:146 ihp_023:147 2.5746781249999993
139 ihp_023:147 ihp_023:148 2.5746781249999993
140 ihp_023:148 ihp_023:149 2.5746781249999993
141 ihp_023:149 ihp_023:150 2.5746781249999993
142 ihp_023:150 ihp_023:151 2.5746781249999993
143 ihp_023:151 ihp_023:152 2.5746781249999993
144 ihp_023:152 ihp_023:153 2.5746781249999993
145 ihp_023:153 ihp_023:154 2.5746781249999993
146 ihp_023:154 ihp_023:155 2.5746781249999993
147 ihp_023:155 ihp_023:156 2.5746781249999993
148 ihp_023:156 ihp_023:157 2.5746781249999993
149 ihp_023:157 ihp_023:158 2.5746781249999993
150 ihp_023:158 ihp_023:159 2.5746781249999993
151 ihp_023:159 ihp_023:160 2.5746781249999993
152 ihp_023:160 ihp_023:161 2.5746781249999993
153 ihp_023:161 ihp_023:162 2.5746781249999993
154 ihp_023:162 ihp_023:163 2.5746781249999993
155 ihp_023:163 ihp_023:164 2.5746781249999993
156 ihp_023:164 ihp_023:165 2.5746781249999993
157 ihp_023:165 ihp_023:166 2.5746781249999993
158 ihp_023:166 ihp_023:167 2.5746781249999993
159 ihp_023:167 ihp_023:168 2.5746781249999993
160 ihp_023:168 ihp_023:169 2.5746781249999993
161 ihp_023:169 ihp_023:170 2.5746781249999993
162 ihp_023:170 ihp_023:171 2.5746781249999993
163 ihp_023:171 ihp_023:172 2.5746781249999993
164 ihp_023:172 ihp_023:173 2.5746781249999993
165 ihp_023:173 ihp_023:174 2.5746781249999993
166 ihp_023:174 ihp_023:175 2.5746781249999993
167 ihp_023:175 ihp_023:176 2.5746781249999993
168 ihp_023:176 ihp_023:177 2.5746781249999993
169 ihp_023:177 ihp_023:178 2.5746781249999993
170 ihp_023:178 ihp_023:179 2.5746781249999993
171 ihp_023:179 ihp_023:180 2.5746781249999993
172 ihp_023:180 ihp_023:181 2.5746781249999993
173 ihp_023:181 ihp_023:182 2.5746781249999993
174 ihp_023:182 ihp_023:183 2.5746781249999993
175 ihp_023:183 ihp_023:184 2.5746781249999993
176 ihp_023:184 ihp_023:185 2.5746781249999993
177 ihp_023:185 ihp_023:186 2.5746781249999993
178 ihp_023:186 ihp_023:187 2.5746781249999993
179 ihp_023:187 ihp_023:188 2.5746781249999993
180 ihp_023:188 ihp_023:189 2.5746781249999993
181 ihp_023:189 ihp_023:190 2.5746781249999993
182 ihp_023:190 ihp_023:191 2.5746781249999993
183 ihp_023:191 ihp_023:192 2.5746781249999993
184 ihp_023:192 ihp_023:193 2.5746781249999993
185 ihp_023:193 ihp_023:194 2.5746781249999993
186 ihp_023:194 ihp_023:195 2.5746781249999993
187 ihp_023:195 ihp_023:196 2.5746781249999993
188 ihp_023:196 ihp_023:197 2.5746781249999993
189 ihp_023:197 ihp_023:7 2.5746781249999993
190 ihp_023:8 ihp_023:198 2.541981854838709
191 ihp_023:198 ihp_023:199 2.541981854838709
192 ihp_023:199 ihp_023:200 2.541981854838709
193 ihp_023:200 ihp_023:201 2.541981854838709
194 ihp_023:201 ihp_023:202 2.541981854838709
195 ihp_023:202 ihp_023:203 2.541981854838709
196 ihp_023:203 ihp_023:204 2.541981854838709
197 ihp_023:204 ihp_023:205 2.541981854838709
198 ihp_023:205 ihp_023:206 2.541981854838709
199 ihp_023:206 ihp_023:207 2.541981854838709
200 ihp_023:207 ihp_023:208 2.541981854838709
201 ihp_023:208 ihp_023:209 2.541981854838709
202 ihp_023:209 ihp_023:210 2.541981854838709
203 ihp_023:210 ihp_023:211 2.541981854838709
204 ihp_023:211 ihp_023:212 2.541981854838709
205 ihp_023:212 ihp_023:213 2.541981854838709
206 ihp_023:213 ihp_023:214 2.541981854838709
207 ihp_023:214 ihp_023:215 2.541981854838709
208 ihp_023:215 ihp_023:216 2.541981854838709
209 ihp_023:216 ihp_023:217 2.541981854838709
210 ihp_023:217 ihp_023:218 2.541981854838709
211 ihp_023:218 ihp_023:219 2.541981854838709
212 ihp_023:219 ihp_023:220 2.541981854838709
213 ihp_023:220 ihp_023:221 2.541981854838709
214 ihp_023:221 ihp_023:222 2.541981854838709
215 ihp_023:222 ihp_023:223 2.541981854838709
216 ihp_023:223 ihp_023:224 2.541981854838709
217 ihp_023:224 ihp_023:225 2.541981854838709
218 ihp_023:225 ihp_023:226 2.541981854838709
219 ihp_023:226 ihp_023:227 2.541981854838709
220 ihp_023:227 ihp_023:228 2.541981854838709
221 ihp_023:228 ihp_023:229 2.541981854838709
222 ihp_023:229 ihp_023:230 2.541981854838709
223 ihp_023:230 ihp_023:231 2.541981854838709
224 ihp_023:231 ihp_023:232 2.541981854838709
225 ihp_023:232 ihp_023:233 2.541981854838709
226 ihp_023:233 ihp_023:234 2.541981854838709
227 ihp_023:234 ihp_023:235 2.541981854838709
228 ihp_023:235 ihp_023:236 2.541981854838709
229 ihp_023:236 ihp_023:237 2.541981854838709
230 ihp_023:237 ihp_023:238 2.541981854838709
231 ihp_023:238 ihp_023:239 2.541981854838709
232 ihp_023:239 ihp_023:240 2.541981854838709
233 ihp_023:240 ihp_023:241 2.541981854838709
234 ihp_023:241 ihp_023:242 2.541981854838709
235 ihp_023:242 ihp_023:243 2.541981854838709
236 ihp_023:243 ihp_023:244 2.541981854838709
237 ihp_023:244 ihp_023:245 2.541981854838709
238 ihp_023:245 ihp_023:246 2.541981854838709
239 ihp_023:246 ihp_023:247 2.541981854838709
240 ihp_023:247 ihp_023:248 2.541981854838709
241 ihp_023:248 ihp_023:249 2.541981854838709
242 ihp_023:249 ihp_023:250 2.541981854838709
243 ihp_023:250 ihp_023:251 2.541981854838709
244 ihp_023:251 ihp_023:252 2.541981854838709
245 ihp_023:252 ihp_023:253 2.541981854838709
246 ihp_023:253 ihp_023:254 2.541981854838709
247 ihp_023:254 ihp_023:255 2.541981854838709
248 ihp_023:255 ihp_023:256 2.541981854838709
249 ihp_023:256 ihp_023:257 2.541981854838709
250 ihp_023:257 ihp_023:258 2.541981854838709
251 ihp_023:258 ihp_023:9 2.541981854838709
252 ihp_023:10 ihp_023:259 2.551799999999999
253 ihp_023:259 ihp_023:260 2.551799999999999
254 ihp_023:260 ihp_023:261 2.551799999999999
255 ihp_023:261 ihp_023:262 2.551799999999999
256 ihp_023:262 ihp_023:263 2.551799999999999
257 ihp_023:263 ihp_023:264 2.551799999999999
258 ihp_023:264 ihp_023:265 2.551799999999999
259 ihp_023:265 ihp_023:266 2.551799999999999
260 ihp_023:266 ihp_023:267 2.551799999999999
261 ihp_023:267 ihp_023:268 2.551799999999999
262 ihp_023:268 ihp_023:269 2.551799999999999
263 ihp_023:269 ihp_023:270 2.551799999999999
264 ihp_023:270 ihp_023:271 2.551799999999999
265 ihp_023:271 ihp_023:272 2.551799999999999
266 ihp_023:272 ihp_023:273 2.551799999999999
267 ihp_023:273 ihp_023:274 2.551799999999999
268 ihp_023:274 ihp_023:275 2.551799999999999
269 ihp_023:275 ihp_023:276 2.551799999999999
270 ihp_023:276 ihp_023:277 2.551799999999999
271 ihp_023:277 ihp_023:278 2.551799999999999
272 ihp_023:278 ihp_023:279 2.551799999999999
273 ihp_023:279 ihp_023:280 2.551799999999999
274 ihp_023:280 ihp_023:281 2.551799999999999
275 ihp_023:281 ihp_023:282 2.551799999999999
276 ihp_023:282 ihp_023:283 2.551799999999999
277 ihp_023:283 ihp_023:284 2.551799999999999
278 ihp_023:284 ihp_023:285 2.551799999999999
279 ihp_023:285 ihp_023:286 2.551799999999999
280 ihp_023:286 ihp_023:287 2.551799999999999
281 ihp_023:287 ihp_023:288 2.551799999999999
282 ihp_023:288 ihp_023:289 2.551799999999999
283 ihp_023:289 ihp_023:290 2.551799999999999
284 ihp_023:290 ihp_023:291 2.551799999999999
285 ihp_023:291 ihp_023:292 2.551799999999999
286 ihp_023:292 ihp_023:293 2.551799999999999
287 ihp_023:293 ihp_023:294 2.551799999999999
288 ihp_023:294 ihp_023:295 2.551799999999999
289 ihp_023:295 ihp_023:296 2.551799999999999
290 ihp_023:296 ihp_023:297 2.551799999999999
291 ihp_023:297 ihp_023:298 2.551799999999999
292 ihp_023:298 ihp_023:299 2.551799999999999
293 ihp_023:299 ihp_023:300 2.551799999999999
294 ihp_023:300 ihp_023:301 2.551799999999999
295 ihp_023:301 ihp_023:302 2.551799999999999
296 ihp_023:302 ihp_023:303 2.551799999999999
297 ihp_023:303 ihp_023:304 2.551799999999999
298 ihp_023:304 ihp_023:305 2.551799999999999
299 ihp_023:305 ihp_023:306 2.551799999999999
300 ihp_023:306 ihp_023:307 2.551799999999999
301 ihp_023:307 ihp_023:308 2.551799999999999
302 ihp_023:308 ihp_023:309 2.551799999999999
303 ihp_023:309 ihp_023:310 2.551799999999999
304 ihp_023:310 ihp_023:311 2.551799999999999
305 ihp_023:311 ihp_023:312 2.551799999999999
306 ihp_023:312 ihp_023:313 2.551799999999999
307 ihp_023:313 ihp_023:314 2.551799999999999
308 ihp_023:314 ihp_023:315 2.551799999999999
309 ihp_023:315 ihp_023:316 2.551799999999999
310 ihp_023:316 ihp_023:317 2.551799999999999
311 ihp_023:317 ihp_023:318 2.551799999999999
312 ihp_023:318 ihp_023:319 2.551799999999999
313 ihp_023:319 ihp_023:320 2.551799999999999
314 ihp_023:320 ihp_023:321 2.551799999999999
315 ihp_023:321 ihp_023:322 2.551799999999999
316 ihp_023:322 ihp_023:323 2.551799999999999
317 ihp_023:323 ihp_023:324 2.551799999999999
318 ihp_023:324 ihp_023:325 2.551799999999999
319 ihp_023:325 ihp_023:326 2.551799999999999
320 ihp_023:326 ihp_023:327 2.551799999999999
321 ihp_023:327 ihp_023:328 2.551799999999999
322 ihp_023:328 ihp_023:329 2.551799999999999
323 ihp_023:329 ihp_023:330 2.551799999999999
324 ihp_023:330 ihp_023:331 2.551799999999999
325 ihp_023:331 ihp_023:332 2.551799999999999
326 ihp_023:332 ihp_023:333 2.551799999999999
327 ihp_023:333 ihp_023:334 2.551799999999999
328 ihp_023:334 ihp_023:335 2.551799999999999
329 ihp_023:335 ihp_023:336 2.551799999999999
330 ihp_023:336 ihp_023:337 2.551799999999999
331 ihp_023:337 ihp_023:338 2.551799999999999
332 ihp_023:338 ihp_023:339 2.551799999999999
333 ihp_023:339 ihp_023:340 2.551799999999999
334 ihp_023:340 ihp_023:341 2.551799999999999
335 ihp_023:341 ihp_023:342 2.551799999999999
336 ihp_023:342 ihp_023:343 2.551799999999999
337 ihp_023:343 ihp_023:344 2.551799999999999
338 ihp_023:344 ihp_023:345 2.551799999999999
339 ihp_023:345 ihp_023:346 2.551799999999999
340 ihp_023:346 ihp_023:347 2.551799999999999
341 ihp_023:347 ihp_023:348 2.551799999999999
342 ihp_023:348 ihp_023:349 2.551799999999999
343 ihp_023:349 ihp_023:350 2.551799999999999
344 ihp_023:350 ihp_023:351 2.551799999999999
345 ihp_023:351 ihp_023:352 2.551799999999999
346 ihp_023:352 ihp_023:353 2.551799999999999
347 ihp_023:353 ihp_023:354 2.551799999999999
348 ihp_023:354 ihp_023:355 2.551799999999999
349 ihp_023:355 ihp_023:356 2.551799999999999
350 ihp_023:356 ihp_023:357 2.551799999999999
351 ihp_023:357 ihp_023:358 2.551799999999999
352 ihp_023:358 ihp_023:359 2.551799999999999
353 ihp_023:359 ihp_023:360 2.551799999999999
354 ihp_023:360 ihp_023:11 2.551799999999999
355 drv:Y ihp_023:6 20.0
356 ihp_023:6 ihp_023:1 20.0
357 ld1:A ihp_023:12 20.0
358 ihp_023:12 ihp_023:9 20.0
359 ld2:B ihp_023:11 20.0
360 ld3:A ihp_023:5 20.0
361 ihp_023:4 ihp_023:3 20.0
362 ihp_023:7 ihp_023:8 20.0
363 ihp_023:10 ihp_023:2 20.0
*END
