*SPEF "IEEE 1481-1998"
*DESIGN "ihp_022"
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

*D_NET ihp_022 154.02513919999996
*CONN
*I drv:Y O *D sg13g2_nand2b_1
*I ld1:A1 I *D sg13g2_mux2_1
*I ld2:A_N I *D sg13g2_nand2b_1
*I ld3:A0 I *D sg13g2_mux2_1
*I ld4:A I *D sg13g2_nand2_1
*I ld5:A I *D sg13g2_inv_1
*I ld6:A I *D sg13g2_nand2_1
*I ld7:A_N I *D sg13g2_nand2b_1
*CAP
1 ihp_022:20 0.39126537499999997
2 ihp_022:21 0.39126537499999997
3 ihp_022:22 0.39126537499999997
4 ihp_022:2 0.39126537499999997
5 ihp_022:23 0.3423772731428572
6 ihp_022:24 0.3423772731428572
7 ihp_022:25 0.3423772731428572
8 ihp_022:26 0.3423772731428572
9 ihp_022:27 0.3423772731428572
10 ihp_022:28 0.3423772731428572
11 ihp_022:29 0.3423772731428572
12 ihp_022:30 0.3423772731428572
13 ihp_022:31 0.3423772731428572
14 ihp_022:32 0.3423772731428572
15 ihp_022:33 0.3423772731428572
16 ihp_022:34 0.3423772731428572
17 ihp_022:35 0.3423772731428572
18 ihp_022:36 0.3423772731428572
19 ihp_022:37 0.3423772731428572
20 ihp_022:38 0.3423772731428572
21 ihp_022:39 0.3423772731428572
22 ihp_022:40 0.3423772731428572
23 ihp_022:41 0.3423772731428572
24 ihp_022:42 0.3423772731428572
25 ihp_022:43 0.3423772731428572
26 ihp_022:44 0.3423772731428572
27 ihp_022:45 0.3423772731428572
28 ihp_022:46 0.3423772731428572
29 ihp_022:47 0.3423772731428572
30 ihp_022:48 0.3423772731428572
31 ihp_022:49 0.3423772731428572
32 ihp_022:50 0.3423772731428572
33 ihp_022:51 0.3423772731428572
34 ihp_022:52 0.3423772731428572
35 ihp_022:53 0.3423772731428572
36 ihp_022:54 0.3423772731428572
37 ihp_022:55 0.3423772731428572
38 ihp_022:56 0.3423772731428572
39 ld1:A1 0.3423772731428572
40 ihp_022:57 0.3403303350000001
41 ihp_022:58 0.3403303350000001
42 ihp_022:59 0.3403303350000001
43 ihp_022:60 0.3403303350000001
44 ihp_022:61 0.3403303350000001
45 ihp_022:62 0.3403303350000001
46 ihp_022:63 0.3403303350000001
47 ihp_022:64 0.3403303350000001
48 ihp_022:65 0.3403303350000001
49 ihp_022:66 0.3403303350000001
50 ihp_022:67 0.3403303350000001
51 ihp_022:68 0.3403303350000001
52 ihp_022:69 0.3403303350000001
53 ihp_022:70 0.3403303350000001
54 ihp_022:71 0.3403303350000001
55 ihp_022:4 0.3403303350000001
56 ihp_022:72 0.3193985040000001
57 ihp_022:73 0.3193985040000001
58 ihp_022:74 0.3193985040000001
59 ihp_022:75 0.3193985040000001
60 ihp_022:76 0.3193985040000001
61 ihp_022:77 0.3193985040000001
62 ihp_022:78 0.3193985040000001
63 ihp_022:79 0.3193985040000001
64 ihp_022:80 0.3193985040000001
65 ihp_022:5 0.3193985040000001
66 ihp_022:81 0.45435619000000005
67 ihp_022:82 0.45435619000000005
68 ihp_022:83 0.45435619000000005
69 ihp_022:84 0.45435619000000005
70 ihp_022:85 0.45435619000000005
71 ihp_022:86 0.45435619000000005
72 ihp_022:87 0.45435619000000005
73 ihp_022:88 0.45435619000000005
74 ihp_022:89 0.45435619000000005
75 ihp_022:90 0.45435619000000005
76 ihp_022:91 0.45435619000000005
77 ihp_022:92 0.45435619000000005
78 ihp_022:93 0.45435619000000005
79 ihp_022:94 0.45435619000000005
80 ihp_022:95 0.45435619000000005
81 ihp_022:96 0.45435619000000005
82 ihp_022:97 0.45435619000000005
83 ihp_022:98 0.45435619000000005
84 ihp_022:99 0.45435619000000005
85 ihp_022:100 0.45435619000000005
86 ihp_022:101 0.45435619000000005
87 ihp_022:102 0.45435619000000005
88 ihp_022:103 0.45435619000000005
89 ihp_022:104 0.45435619000000005
90 ihp_022:105 0.45435619000000005
91 ihp_022:106 0.45435619000000005
92 ihp_022:107 0.45435619000000005
93 ihp_022:108 0.45435619000000005
94 ihp_022:109 0.45435619000000005
95 ihp_022:7 0.45435619000000005
96 ihp_022:110 0.4611947637931035
97 ihp_022:111 0.4611947637931035
98 ihp_022:112 0.4611947637931035
99 ihp_022:113 0.4611947637931035
100 ihp_022:114 0.4611947637931035
101 ihp_022:115 0.4611947637931035
102 ihp_022:116 0.4611947637931035
103 ihp_022:117 0.4611947637931035
104 ihp_022:118 0.4611947637931035
105 ihp_022:119 0.4611947637931035
106 ihp_022:120 0.4611947637931035
107 ihp_022:121 0.4611947637931035
108 ihp_022:122 0.4611947637931035
109 ihp_022:123 0.4611947637931035
110 ihp_022:124 0.4611947637931035
111 ihp_022:125 0.4611947637931035
112 ihp_022:126 0.4611947637931035
113 ihp_022:127 0.4611947637931035
114 ihp_022:128 0.4611947637931035
115 ihp_022:129 0.4611947637931035
116 ihp_022:130 0.4611947637931035
117 ihp_022:131 0.4611947637931035
118 ihp_022:132 0.4611947637931035
119 ihp_022:133 0.4611947637931035
120 ihp_022:134 0.4611947637931035
121 ihp_022:135 0.4611947637931035
122 ihp_022:136 0.4611947637931035
123 ihp_022:137 0.4611947637931035
124 ihp_022:138 0.4611947637931035
125 ihp_022:139 0.4611947637931035
126 ihp_022:140 0.4611947637931035
127 ihp_022:141 0.4611947637931035
128 ihp_022:142 0.4611947637931035
129 ihp_022:143 0.4611947637931035
130 ihp_022:144 0.4611947637931035
131 ihp_022:145 0.4611947637931035
132 ihp_022:146 0.4611947637931035
133 ihp_022:147 0.4611947637931035
134 ihp_022:148 0.4611947637931035
135 ihp_022:149 0.4611947637931035
136 ihp_022:150 0.4611947637931035
137 ihp_022:151 0.4611947637931035
138 ihp_022:152 0.4611947637931035
139 ihp_022:153 0.4611947637931035
140 ihp_022:154 0.4611947637931035
141 ihp_022:155 0.4611947637931035
142 ihp_022:156 0.4611947637931035
143 ihp_022:157 0.4611947637931035
144 ihp_022:158 0.4611947637931035
145 ihp_022:159 0.4611947637931035
146 ihp_022:160 0.4611947637931035
147 ihp_022:161 0.4611947637931035
148 ihp_022:162 0.4611947637931035
149 ihp_022:163 0.4611947637931035
150 ihp_022:164 0.4611947637931035
151 ihp_022:165 0.4611947637931035
152 ihp_022:166 0.4611947637931035
153 ihp_022:9 0.4611947637931035
154 ihp_022:167 0.46267114444444446
155 ihp_022:168 0.46267114444444446
156 ihp_022:169 0.46267114444444446
157 ihp_022:170 0.46267114444444446
158 ihp_022:171 0.46267114444444446
159 ihp_022:172 0.46267114444444446
160 ihp_022:173 0.46267114444444446
161 ihp_022:174 0.46267114444444446
162 ihp_022:175 0.46267114444444446
163 ihp_022:176 0.46267114444444446
164 ihp_022:177 0.46267114444444446
165 ihp_022:178 0.46267114444444446
166 ihp_022:179 0.46267114444444446
167 ihp_022:180 0.46267114444444446
168 ihp_022:181 0.46267114444444446
169 ihp_022:182 0.46267114444444446
170 ihp_022:183 0.46267114444444446
171 ihp_022:184 0.46267114444444446
172 ihp_022:185 0.46267114444444446
173 ihp_022:186 0.46267114444444446
174 ihp_022:187 0.46267114444444446
175 ihp_022:188 0.46267114444444446
176 ihp_022:189 0.46267114444444446
177 ihp_022:190 0.46267114444444446
178 ihp_022:191 0.46267114444444446
179 ihp_022:192 0.46267114444444446
180 ihp_022:193 0.46267114444444446
181 ihp_022:194 0.46267114444444446
182 ihp_022:195 0.46267114444444446
183 ihp_022:196 0.46267114444444446
184 ihp_022:197 0.46267114444444446
185 ihp_022:198 0.46267114444444446
186 ihp_022:199 0.46267114444444446
187 ihp_022:200 0.46267114444444446
188 ihp_022:201 0.46267114444444446
189 ihp_022:202 0.46267114444444446
190 ihp_022:203 0.46267114444444446
191 ihp_022:204 0.46267114444444446
192 ihp_022:205 0.46267114444444446
193 ihp_022:206 0.46267114444444446
194 ihp_022:207 0.46267114444444446
195 ihp_022:208 0.46267114444444446
196 ihp_022:209 0.46267114444444446
197 ihp_022:210 0.46267114444444446
198 ihp_022:211 0.46267114444444446
199 ihp_022:212 0.46267114444444446
200 ihp_022:213 0.46267114444444446
201 ihp_022:214 0.46267114444444446
202 ihp_022:215 0.46267114444444446
203 ihp_022:216 0.46267114444444446
204 ihp_022:217 0.46267114444444446
205 ihp_022:218 0.46267114444444446
206 ihp_022:219 0.46267114444444446
207 ihp_022:220 0.46267114444444446
208 ihp_022:221 0.46267114444444446
209 ihp_022:222 0.46267114444444446
210 ihp_022:223 0.46267114444444446
211 ihp_022:224 0.46267114444444446
212 ihp_022:225 0.46267114444444446
213 ihp_022:226 0.46267114444444446
214 ihp_022:227 0.46267114444444446
215 ihp_022:228 0.46267114444444446
216 ihp_022:229 0.46267114444444446
217 ihp_022:230 0.46267114444444446
218 ihp_022:231 0.46267114444444446
219 ihp_022:232 0.46267114444444446
220 ihp_022:233 0.46267114444444446
221 ihp_022:234 0.46267114444444446
222 ihp_022:235 0.46267114444444446
223 ihp_022:236 0.46267114444444446
224 ihp_022:237 0.46267114444444446
225 ihp_022:238 0.46267114444444446
226 ihp_022:239 0.46267114444444446
227 ihp_022:240 0.46267114444444446
228 ihp_022:241 0.46267114444444446
229 ihp_022:242 0.46267114444444446
230 ihp_022:243 0.46267114444444446
231 ihp_022:244 0.46267114444444446
232 ihp_022:245 0.46267114444444446
233 ihp_022:246 0.46267114444444446
234 ihp_022:10 0.46267114444444446
235 ihp_022:247 0.44068225000000005
236 ihp_022:248 0.44068225000000005
237 ihp_022:249 0.44068225000000005
238 ihp_022:250 0.44068225000000005
239 ihp_022:251 0.44068225000000005
240 ihp_022:11 0.44068225000000005
241 ihp_022:252 0.33968622620689665
242 ihp_022:253 0.33968622620689665
243 ihp_022:254 0.33968622620689665
244 ihp_022:255 0.33968622620689665
245 ihp_022:256 0.33968622620689665
246 ihp_022:257 0.33968622620689665
247 ihp_022:258 0.33968622620689665
248 ihp_022:259 0.33968622620689665
249 ihp_022:260 0.33968622620689665
250 ihp_022:261 0.33968622620689665
251 ihp_022:262 0.33968622620689665
252 ihp_022:263 0.33968622620689665
253 ihp_022:264 0.33968622620689665
254 ihp_022:265 0.33968622620689665
255 ihp_022:266 0.33968622620689665
256 ihp_022:267 0.33968622620689665
257 ihp_022:268 0.33968622620689665
258 ihp_022:269 0.33968622620689665
259 ihp_022:270 0.33968622620689665
260 ihp_022:271 0.33968622620689665
261 ihp_022:272 0.33968622620689665
262 ihp_022:273 0.33968622620689665
263 ihp_022:274 0.33968622620689665
264 ihp_022:275 0.33968622620689665
265 ihp_022:276 0.33968622620689665
266 ihp_022:277 0.33968622620689665
267 ihp_022:278 0.33968622620689665
268 ihp_022:279 0.33968622620689665
269 ld3:A0 0.33968622620689665
270 ihp_022:280 0.3091840800000001
271 ihp_022:281 0.3091840800000001
272 ihp_022:282 0.3091840800000001
273 ihp_022:283 0.3091840800000001
274 ihp_022:284 0.3091840800000001
275 ihp_022:285 0.3091840800000001
276 ihp_022:286 0.3091840800000001
277 ihp_022:13 0.3091840800000001
278 ihp_022:287 0.4603908625
279 ihp_022:288 0.4603908625
280 ihp_022:289 0.4603908625
281 ihp_022:290 0.4603908625
282 ihp_022:291 0.4603908625
283 ihp_022:292 0.4603908625
284 ihp_022:293 0.4603908625
285 ihp_022:15 0.4603908625
286 ihp_022:294 0.3424941650000001
287 ihp_022:295 0.3424941650000001
288 ihp_022:296 0.3424941650000001
289 ihp_022:297 0.3424941650000001
290 ihp_022:298 0.3424941650000001
291 ihp_022:299 0.3424941650000001
292 ihp_022:300 0.3424941650000001
293 ihp_022:301 0.3424941650000001
294 ihp_022:302 0.3424941650000001
295 ihp_022:303 0.3424941650000001
296 ihp_022:304 0.3424941650000001
297 ihp_022:305 0.3424941650000001
298 ihp_022:306 0.3424941650000001
299 ihp_022:307 0.3424941650000001
300 ihp_022:308 0.3424941650000001
301 ihp_022:309 0.3424941650000001
302 ihp_022:310 0.3424941650000001
303 ihp_022:311 0.3424941650000001
304 ihp_022:312 0.3424941650000001
305 ihp_022:313 0.3424941650000001
306 ihp_022:314 0.3424941650000001
307 ihp_022:315 0.3424941650000001
308 ihp_022:316 0.3424941650000001
309 ihp_022:317 0.3424941650000001
310 ihp_022:318 0.3424941650000001
311 ihp_022:319 0.3424941650000001
312 ihp_022:320 0.3424941650000001
313 ihp_022:321 0.3424941650000001
314 ihp_022:322 0.3424941650000001
315 ihp_022:323 0.3424941650000001
316 ihp_022:324 0.3424941650000001
317 ihp_022:325 0.3424941650000001
318 ihp_022:326 0.3424941650000001
319 ihp_022:327 0.3424941650000001
320 ihp_022:328 0.3424941650000001
321 ihp_022:329 0.3424941650000001
322 ihp_022:330 0.3424941650000001
323 ihp_022:331 0.3424941650000001
324 ihp_022:332 0.3424941650000001
325 ihp_022:333 0.3424941650000001
326 ihp_022:334 0.3424941650000001
327 ihp_022:335 0.3424941650000001
328 ihp_022:336 0.3424941650000001
329 ihp_022:337 0.3424941650000001
330 ihp_022:338 0.3424941650000001
331 ihp_022:339 0.3424941650000001
332 ihp_022:340 0.3424941650000001
333 ld6:A 0.3424941650000001
334 ihp_022:341 0.33726729750000006
335 ihp_022:342 0.33726729750000006
336 ihp_022:343 0.33726729750000006
337 ihp_022:344 0.33726729750000006
338 ihp_022:345 0.33726729750000006
339 ihp_022:346 0.33726729750000006
340 ihp_022:347 0.33726729750000006
341 ihp_022:348 0.33726729750000006
342 ihp_022:349 0.33726729750000006
343 ihp_022:350 0.33726729750000006
344 ihp_022:351 0.33726729750000006
345 ihp_022:352 0.33726729750000006
346 ihp_022:353 0.33726729750000006
347 ihp_022:354 0.33726729750000006
348 ihp_022:355 0.33726729750000006
349 ihp_022:356 0.33726729750000006
350 ihp_022:357 0.33726729750000006
351 ihp_022:358 0.33726729750000006
352 ihp_022:359 0.33726729750000006
353 ihp_022:360 0.33726729750000006
354 ihp_022:361 0.33726729750000006
355 ihp_022:362 0.33726729750000006
356 ihp_022:363 0.33726729750000006
357 ihp_022:364 0.33726729750000006
358 ihp_022:365 0.33726729750000006
359 ihp_022:366 0.33726729750000006
360 ihp_022:367 0.33726729750000006
361 ihp_022:368 0.33726729750000006
362 ihp_022:369 0.33726729750000006
363 ihp_022:370 0.33726729750000006
364 ihp_022:371 0.33726729750000006
365 ihp_022:17 0.33726729750000006
366 ihp_022:372 0.44985505555555555
367 ihp_022:373 0.44985505555555555
368 ihp_022:374 0.44985505555555555
369 ihp_022:375 0.44985505555555555
370 ihp_022:376 0.44985505555555555
371 ihp_022:377 0.44985505555555555
372 ihp_022:378 0.44985505555555555
373 ihp_022:379 0.44985505555555555
374 ihp_022:380 0.44985505555555555
375 ihp_022:381 0.44985505555555555
376 ihp_022:382 0.44985505555555555
377 ihp_022:383 0.44985505555555555
378 ihp_022:384 0.44985505555555555
379 ihp_022:385 0.44985505555555555
380 ihp_022:386 0.44985505555555555
381 ihp_022:387 0.44985505555555555
382 ihp_022:388 0.44985505555555555
383 ihp_022:19 0.44985505555555555
*RES
1 ihp_022:1 ihp_022:20 2.1662187499999996
2 ihp_022:20 ihp_022:21 2.1662187499999996
3 ihp_022:21 ihp_022:22 2.1662187499999996
4 ihp_022:22 ihp_022:2 2.1662187499999996
5 ihp_022:3 ihp_022:23 4.1998258928571435
6 ihp_022:23 ihp_022:24 4.1998258928571435
7 ihp_022:24 ihp_022:25 4.1998258928571435
8 ihp_022:25 ihp_022:26 4.1998258928571435
9 ihp_022:26 ihp_022:27 4.1998258928571435
10 ihp_022:27 ihp_022:28 4.1998258928571435
11 ihp_022:28 ihp_022:29 4.1998258928571435
12 ihp_022:29 ihp_022:30 4.1998258928571435
13 ihp_022:30 ihp_022:31 4.1998258928571435
14 ihp_022:31 ihp_022:32 4.1998258928571435
15 ihp_022:32 ihp_022:33 4.1998258928571435
16 ihp_022:33 ihp_022:34 4.1998258928571435
17 ihp_022:34 ihp_022:35 4.1998258928571435
18 ihp_022:35 ihp_022:36 4.1998258928571435
19 ihp_022:36 ihp_022:37 4.1998258928571435
20 ihp_022:37 ihp_022:38 4.1998258928571435
21 ihp_022:38 ihp_022:39 4.1998258928571435
22 ihp_022:39 ihp_022:40 4.1998258928571435
23 ihp_022:40 ihp_022:41 4.1998258928571435
24 ihp_022:41 ihp_022:42 4.1998258928571435
25 ihp_022:42 ihp_022:43 4.1998258928571435
26 ihp_022:43 ihp_022:44 4.1998258928571435
27 ihp_022:44 ihp_022:45 4.1998258928571435
28 ihp_022:45 ihp_022:46 4.1998258928571435
29 ihp_022:46 ihp_022:47 4.1998258928571435
30 ihp_022:47 ihp_022:48 4.1998258928571435
31 ihp_022:48 ihp_022:49 4.1998258928571435
32 ihp_022:49 ihp_022:50 4.1998258928571435
33 ihp_022:50 ihp_022:51 4.1998258928571435
34 ihp_022:51 ihp_022:52 4.1998258928571435
35 ihp_022:52 ihp_022:53 4.1998258928571435
36 ihp_022:53 ihp_022:54 4.1998258928571435
37 ihp_022:54 ihp_022:55 4.1998258928571435
38 ihp_022:55 ihp_022:56 4.1998258928571435
39 ihp_022:56 ld1:A1 4.1998258928571435
40 ld1:A1 ihp_022:57 4.174716796875001
41 ihp_022:57 ihp_022:58 4.174716796875001
42 ihp_022:58 ihp_022:59 4.174716796875001
43 ihp_022:59 ihp_022:60 4.174716796875001
44 ihp_022:60 ihp_022:61 4.174716796875001
45 ihp_022:61 ihp_022:62 4.174716796875001
46 ihp_022:62 ihp_022:63 4.174716796875001
47 ihp_022:63 ihp_022:64 4.174716796875001
48 ihp_022:64 ihp_022:65 4.174716796875001
49 ihp_022:65 ihp_022:66 4.174716796875001
50 ihp_022:66 ihp_022:67 4.174716796875001
51 ihp_022:67 ihp_022:68 4.174716796875001
52 ihp_022:68 ihp_022:69 4.174716796875001
53 ihp_022:69 ihp_022:70 4.174716796875001
54 ihp_022:70 ihp_022:71 4.174716796875001
55 ihp_022:71 ihp_022:4 4.174716796875001
56 ihp_022:4 ihp_022:72 3.9179531250000004
57 ihp_022:72 ihp_022:73 3.9179531250000004
58 ihp_022:73 ihp_022:74 3.9179531250000004
59 ihp_022:74 ihp_022:75 3.9179531250000004
60 ihp_022:75 ihp_022:76 3.9179531250000004
61 ihp_022:76 ihp_022:77 3.9179531250000004
62 ihp_022:77 ihp_022:78 3.9179531250000004
63 ihp_022:78 ihp_022:79 3.9179531250000004
64 ihp_022:79 ihp_022:80 3.9179531250000004
65 ihp_022:80 ihp_022:5 3.9179531250000004
66 ihp_022:6 ihp_022:81 2.5155174999999996
67 ihp_022:81 ihp_022:82 2.5155174999999996
68 ihp_022:82 ihp_022:83 2.5155174999999996
69 ihp_022:83 ihp_022:84 2.5155174999999996
70 ihp_022:84 ihp_022:85 2.5155174999999996
71 ihp_022:85 ihp_022:86 2.5155174999999996
72 ihp_022:86 ihp_022:87 2.5155174999999996
73 ihp_022:87 ihp_022:88 2.5155174999999996
74 ihp_022:88 ihp_022:89 2.5155174999999996
75 ihp_022:89 ihp_022:90 2.5155174999999996
76 ihp_022:90 ihp_022:91 2.5155174999999996
77 ihp_022:91 ihp_022:92 2.5155174999999996
78 ihp_022:92 ihp_022:93 2.5155174999999996
79 ihp_022:93 ihp_022:94 2.5155174999999996
80 ihp_022:94 ihp_022:95 2.5155174999999996
81 ihp_022:95 ihp_022:96 2.5155174999999996
82 ihp_022:96 ihp_022:97 2.5155174999999996
83 ihp_022:97 ihp_022:98 2.5155174999999996
84 ihp_022:98 ihp_022:99 2.5155174999999996
85 ihp_022:99 ihp_022:100 2.5155174999999996
86 ihp_022:100 ihp_022:101 2.5155174999999996
87 ihp_022:101 ihp_022:102 2.5155174999999996
88 ihp_022:102 ihp_022:103 2.5155174999999996
89 ihp_022:103 ihp_022:104 2.5155174999999996
90 ihp_022:104 ihp_022:105 2.5155174999999996
91 ihp_022:105 ihp_022:106 2.5155174999999996
92 ihp_022:106 ihp_022:107 2.5155174999999996
93 ihp_022:107 ihp_022:108 2.5155174999999996
94 ihp_022:108 ihp_022:109 2.5155174999999996
95 ihp_022:109 ihp_022:7 2.5155174999999996
96 ihp_022:8 ihp_022:110 2.5533788793103445
97 ihp_022:110 ihp_022:111 2.5533788793103445
98 ihp_022:111 ihp_022:112 2.5533788793103445
99 ihp_022:112 ihp_022:113 2.5533788793103445
100 ihp_022:113 ihp_022:114 2.5533788793103445
101 ihp_022:114 ihp_022:115 2.5533788793103445
102 ihp_022:115 ihp_022:116 2.5533788793103445
103 ihp_022:116 ihp_022:117 2.5533788793103445
104 ihp_022:117 ihp_022:118 2.5533788793103445
105 ihp_022:118 ihp_022:119 2.5533788793103445
106 ihp_022:119 ihp_022:120 2.5533788793103445
107 ihp_022:120 ihp_022:121 2.5533788793103445
108 ihp_022:121 ihp_022:122 2.5533788793103445
109 ihp_022:122 ihp_022:123 2.5533788793103445
110 ihp_022:123 ihp_022:124 2.5533788793103445
111 ihp_022:124 ihp_022:125 2.5533788793103445
112 ihp_022:125 ihp_022:126 2.5533788793103445
113 ihp_022:126 ihp_022:127 2.5533788793103445
114 ihp_022:127 ihp_022:128 2.5533788793103445
115 ihp_022:128 ihp_022:129 2.5533788793103445
116 ihp_022:129 ihp_022:130 2.5533788793103445
117 ihp_022:130 ihp_022:131 2.5533788793103445
118 ihp_022:131 ihp_022:132 2.5533788793103445
119 ihp_022:132 ihp_022:133 2.5533788793103445
120 ihp_022:133 ihp_022:134 2.5533788793103445
121 ihp_022:134 ihp_022:135 2.5533788793103445
122 ihp_022:135 ihp_022:136 2.5533788793103445
123 ihp_022:136 ihp_022:137 2.5533788793103445
124 ihp_022:137 ihp_022:138 2.5533788793103445
125 ihp_022:138 ihp_022:139 2.5533788793103445
126 ihp_022:139 ihp_022:140 2.5533788793103445
127 ihp_022:140 ihp_022:141 2.5533788793103445
128 ihp_022:141 ihp_022:142 2.5533788793103445
129 ihp_022:142 ihp_022:143 2.5533788793103445
130 ihp_022:143 ihp_022:144 2.5533788793103445
131 ihp_022:144 ihp_022:145 2.5533788793103445
132 ihp_022:145 ihp_022:146 2.5533788793103445
133 ihp_022:146 ihp_022:147 2.5533788793103445
134 ihp_022:147 ihp_022:148 2.5533788793103445
135 ihp_022:148 ihp_022:149 2.5533788793103445
136 ihp_022:149 ihp_022:150 2.5533788793103445
137 ihp_022:150 ihp_022:151 2.5533788793103445
138 ihp_022:151 ihp_022:152 2.5533788793103445
139 ihp_022:152 ihp_022:153 2.5533788793103445
140 ihp_022:153 ihp_022:154 2.5533788793103445
141 ihp_022:154 ihp_022:155 2.5533788793103445
142 ihp_022:155 ihp_022:156 2.5533788793103445
143 ihp_022:156 ihp_022:157 2.5533788793103445
144 ihp_022:157 ihp_022:158 2.5533788793103445
145 ihp_022:158 ihp_022:159 2.5533788793103445
146 ihp_022:159 ihp_022:160 2.5533788793103445
147 ihp_022:160 ihp_022:161 2.5533788793103445
148 ihp_022:161 ihp_022:162 2.5533788793103445
149 ihp_022:162 ihp_022:163 2.5533788793103445
150 ihp_022:163 ihp_022:164 2.5533788793103445
151 ihp_022:164 ihp_022:165 2.5533788793103445
152 ihp_022:165 ihp_022:166 2.5533788793103445
153 ihp_022:166 ihp_022:9 2.5533788793103445
154 ihp_022:1 ihp_022:167 2.561552777777777
155 ihp_022:167 ihp_022:168 2.561552777777777
156 ihp_022:168 ihp_022:169 2.561552777777777
157 ihp_022:169 ihp_022:170 2.561552777777777
158 ihp_022:170 ihp_022:171 2.561552777777777
159 ihp_022:171 ihp_022:172 2.561552777777777
160 ihp_022:172 ihp_022:173 2.561552777777777
161 ihp_022:173 ihp_022:174 2.561552777777777
162 ihp_022:174 ihp_022:175 2.561552777777777
163 ihp_022:175 ihp_022:176 2.561552777777777
164 ihp_022:176 ihp_022:177 2.561552777777777
165 ihp_022:177 ihp_022:178 2.561552777777777
166 ihp_022:178 ihp_022:179 2.561552777777777
167 ihp_022:179 ihp_022:180 2.561552777777777
168 ihp_022:180 ihp_022:181 2.561552777777777
169 ihp_022:181 ihp_022:182 2.561552777777777
170 ihp_022:182 ihp_022:183 2.561552777777777
171 ihp_022:183 ihp_022:184 2.561552777777777
172 ihp_022:184 ihp_022:185 2.561552777777777
173 ihp_022:185 ihp_022:186 2.561552777777777
174 ihp_022:186 ihp_022:187 2.561552777777777
175 ihp_022:187 ihp_022:188 2.561552777777777
176 ihp_022:188 ihp_022:189 2.561552777777777
177 ihp_022:189 ihp_022:190 2.561552777777777
178 ihp_022:190 ihp_022:191 2.561552777777777
179 ihp_022:191 ihp_022:192 2.561552777777777
180 ihp_022:192 ihp_022:193 2.561552777777777
181 ihp_022:193 ihp_022:194 2.561552777777777
182 ihp_022:194 ihp_022:195 2.561552777777777
183 ihp_022:195 ihp_022:196 2.561552777777777
184 ihp_022:196 ihp_022:197 2.561552777777777
185 ihp_022:197 ihp_022:198 2.561552777777777
186 ihp_022:198 ihp_022:199 2.561552777777777
187 ihp_022:199 ihp_022:200 2.561552777777777
188 ihp_022:200 ihp_022:201 2.561552777777777
189 ihp_022:201 ihp_022:202 2.561552777777777
190 ihp_022:202 ihp_022:203 2.561552777777777
191 ihp_022:203 ihp_022:204 2.561552777777777
192 ihp_022:204 ihp_022:205 2.561552777777777
193 ihp_022:205 ihp_022:206 2.561552777777777
194 ihp_022:206 ihp_022:207 2.561552777777777
195 ihp_022:207 ihp_022:208 2.561552777777777
196 ihp_022:208 ihp_022:209 2.561552777777777
197 ihp_022:209 ihp_022:210 2.561552777777777
198 ihp_022:210 ihp_022:211 2.561552777777777
199 ihp_022:211 ihp_022:212 2.561552777777777
200 ihp_022:212 ihp_022:213 2.561552777777777
201 ihp_022:213 ihp_022:214 2.561552777777777
202 ihp_022:214 ihp_022:215 2.561552777777777
203 ihp_022:215 ihp_022:216 2.561552777777777
204 ihp_022:216 ihp_022:217 2.561552777777777
205 ihp_022:217 ihp_022:218 2.561552777777777
206 ihp_022:218 ihp_022:219 2.561552777777777
207 ihp_022:219 ihp_022:220 2.561552777777777
208 ihp_022:220 ihp_022:221 2.561552777777777
209 ihp_022:221 ihp_022:222 2.561552777777777
210 ihp_022:222 ihp_022:223 2.561552777777777
211 ihp_022:223 ihp_022:224 2.561552777777777
212 ihp_022:224 ihp_022:225 2.561552777777777
213 ihp_022:225 ihp_022:226 2.561552777777777
214 ihp_022:226 ihp_022:227 2.561552777777777
215 ihp_022:227 ihp_022:228 2.561552777777777
216 ihp_022:228 ihp_022:229 2.561552777777777
217 ihp_022:229 ihp_022:230 2.561552777777777
218 ihp_022:230 ihp_022:231 2.561552777777777
219 ihp_022:231 ihp_022:232 2.561552777777777
220 ihp_022:232 ihp_022:233 2.561552777777777
221 ihp_022:233 ihp_022:234 2.561552777777777
222 ihp_022:234 ihp_022:235 2.561552777777777
223 ihp_022:235 ihp_022:236 2.561552777777777
224 ihp_022:236 ihp_022:237 2.561552777777777
225 ihp_022:237 ihp_022:238 2.561552777777777
226 ihp_022:238 ihp_022:239 2.561552777777777
227 ihp_022:239 ihp_022:240 2.561552777777777
228 ihp_022:240 ihp_022:241 2.561552777777777
229 ihp_022:241 ihp_022:242 2.561552777777777
230 ihp_022:242 ihp_022:243 2.561552777777777
231 ihp_022:243 ihp_022:244 2.561552777777777
232 ihp_022:244 ihp_022:245 2.561552777777777
233 ihp_022:245 ihp_022:246 2.561552777777777
234 ihp_022:246 ihp_022:10 2.561552777777777
235 ihp_022:10 ihp_022:247 2.4398124999999995
236 ihp_022:247 ihp_022:248 2.4398124999999995
237 ihp_022:248 ihp_022:249 2.4398124999999995
238 ihp_022:249 ihp_022:250 2.4398124999999995
239 ihp_022:250 ihp_022:251 2.4398124999999995
240 ihp_022:251 ihp_022:11 2.4398124999999995
241 ihp_022:12 ihp_022:252 4.166815732758621
242 ihp_022:252 ihp_022:253 4.166815732758621
243 ihp_022:253 ihp_022:254 4.166815732758621
244 ihp_022:254 ihp_022:255 4.166815732758621
245 ihp_022:255 ihp_022:256 4.166815732758621
246 ihp_022:256 ihp_022:257 4.166815732758621
247 ihp_022:257 ihp_022:258 4.166815732758621
248 ihp_022:258 ihp_022:259 4.166815732758621
249 ihp_022:259 ihp_022:260 4.166815732758621
250 ihp_022:260 ihp_022:261 4.166815732758621
251 ihp_022:261 ihp_022:262 4.166815732758621
252 ihp_022:262 ihp_022:263 4.166815732758621
253 ihp_022:263 ihp_022:264 4.166815732758621
254 ihp_022:264 ihp_022:265 4.166815732758621
255 ihp_022:265 ihp_022:266 4.166815732758621
256 ihp_022:266 ihp_022:267 4.166815732758621
257 ihp_022:267 ihp_022:268 4.166815732758621
258 ihp_022:268 ihp_022:269 4.166815732758621
259 ihp_022:269 ihp_022:270 4.166815732758621
260 ihp_022:270 ihp_022:271 4.166815732758621
261 ihp_022:271 ihp_022:272 4.166815732758621
262 ihp_022:272 ihp_022:273 4.166815732758621
263 ihp_022:273 ihp_022:274 4.166815732758621
264 ihp_022:274 ihp_022:275 4.166815732758621
265 ihp_022:275 ihp_022:276 4.166815732758621
266 ihp_022:276 ihp_022:277 4.166815732758621
267 ihp_022:277 ihp_022:278 4.166815732758621
268 ihp_022:278 ihp_022:279 4.166815732758621
269 ihp_022:279 ld3:A0 4.166815732758621
270 ld7:A_N ihp_022:280 3.7926562500000003
271 ihp_022:280 ihp_022:281 3.7926562500000003
272 ihp_022:281 ihp_022:282 3.7926562500000003
273 ihp_022:282 ihp_022:283 3.7926562500000003
274 ihp_022:283 ihp_022:284 3.7926562500000003
275 ihp_022:284 ihp_022:285 3.7926562500000003
276 ihp_022:285 ihp_022:286 3.7926562500000003
277 ihp_022:286 ihp_022:13 3.7926562500000003
278 ihp_022:14 ihp_022:287 2.5489281249999993
279 ihp_022:287 ihp_022:288 2.5489281249999993
280 ihp_022:288 ihp_022:289 2.5489281249999993
281 ihp_022:289 ihp_022:290 2.5489281249999993
282 ihp_022:290 ihp_022:291 2.5489281249999993
283 ihp_022:291 ihp_022:292 2.5489281249999993
284 ihp_022:292 ihp_022:293 2.5489281249999993
285 ihp_022:293 ihp_022:15 2.5489281249999993
286 ihp_022:16 ihp_022:294 4.201259765625
287 ihp_022:294 ihp_022:295 4.201259765625
288 ihp_022:295 ihp_022:296 4.201259765625
289 ihp_022:296 ihp_022:297 4.201259765625
290 ihp_022:297 ihp_022:298 4.201259765625
291 ihp_022:298 ihp_022:299 4.201259765625
292 ihp_022:299 ihp_022:300 4.201259765625
293 ihp_022:300 ihp_022:301 4.201259765625
294 ihp_022:301 ihp_022:302 4.201259765625
295 ihp_022:302 ihp_022:303 4.201259765625
296 ihp_022:303 ihp_022:304 4.201259765625
297 ihp_022:304 ihp_022:305 4.201259765625
298 ihp_022:305 ihp_022:306 4.201259765625
299 ihp_022:306 ihp_022:307 4.201259765625
300 ihp_022:307 ihp_022:308 4.201259765625
301 ihp_022:308 ihp_022:309 4.201259765625
302 ihp_022:309 ihp_022:310 4.201259765625
303 ihp_022:310 ihp_022:311 4.201259765625
304 ihp_022:311 ihp_022:312 4.201259765625
305 ihp_022:312 ihp_022:313 4.201259765625
306 ihp_022:313 ihp_022:314 4.201259765625
307 ihp_022:314 ihp_022:315 4.201259765625
308 ihp_022:315 ihp_022:316 4.201259765625
309 ihp_022:316 ihp_022:317 4.201259765625
310 ihp_022:317 ihp_022:318 4.201259765625
311 ihp_022:318 ihp_022:319 4.201259765625
312 ihp_022:319 ihp_022:320 4.201259765625
313 ihp_022:320 ihp_022:321 4.201259765625
314 ihp_022:321 ihp_022:322 4.201259765625
315 ihp_022:322 ihp_022:323 4.201259765625
316 ihp_022:323 ihp_022:324 4.201259765625
317 ihp_022:324 ihp_022:325 4.201259765625
318 ihp_022:325 ihp_022:326 4.201259765625
319 ihp_022:326 ihp_022:327 4.201259765625
320 ihp_022:327 ihp_022:328 4.201259765625
321 ihp_022:328 ihp_022:329 4.201259765625
322 ihp_022:329 ihp_022:330 4.201259765625
323 ihp_022:330 ihp_022:331 4.201259765625
324 ihp_022:331 ihp_022:332 4.201259765625
325 ihp_022:332 ihp_022:333 4.201259765625
326 ihp_022:333 ihp_022:334 4.201259765625
327 ihp_022:334 ihp_022:335 4.201259765625
328 ihp_022:335 ihp_022:336 4.201259765625
329 ihp_022:336 ihp_022:337 4.201259765625
330 ihp_022:337 ihp_022:338 4.201259765625
331 ihp_022:338 ihp_022:339 4.201259765625
332 ihp_022:339 ihp_022:340 4.201259765625
333 ihp_022:340 ld6:A 4.201259765625
334 ld2:A_N ihp_022:341 4.1371435546875
335 ihp_022:341 ihp_022:342 4.1371435546875
336 ihp_022:342 ihp_022:343 4.1371435546875
337 ihp_022:343 ihp_022:344 4.1371435546875
338 ihp_022:344 ihp_022:345 4.1371435546875
339 ihp_022:345 ihp_022:346 4.1371435546875
340 ihp_022:346 ihp_022:347 4.1371435546875
341 ihp_022:347 ihp_022:348 4.1371435546875
342 ihp_022:348 ihp_022:349 4.1371435546875
343 ihp_022:349 ihp_022:350 4.1371435546875
344 ihp_022:350 ihp_022:351 4.1371435546875
345 ihp_022:351 ihp_022:352 4.1371435546875
346 ihp_022:352 ihp_022:353 4.1371435546875
347 ihp_022:353 ihp_022:354 4.1371435546875
348 ihp_022:354 ihp_022:355 4.1371435546875
349 ihp_022:355 ihp_022:356 4.1371435546875
350 ihp_022:356 ihp_022:357 4.1371435546875
351 ihp_022:357 ihp_022:358 4.1371435546875
352 ihp_022:358 ihp_022:359 4.1371435546875
353 ihp_022:359 ihp_022:360 4.1371435546875
354 ihp_022:360 ihp_022:361 4.1371435546875
355 ihp_022:361 ihp_022:362 4.1371435546875
356 ihp_022:362 ihp_022:363 4.1371435546875
357 ihp_022:363 ihp_022:364 4.1371435546875
358 ihp_022:364 ihp_022:365 4.1371435546875
359 ihp_022:365 ihp_022:366 4.1371435546875
360 ihp_022:366 ihp_022:367 4.1371435546875
361 ihp_022:367 ihp_022:368 4.1371435546875
362 ihp_022:368 ihp_022:369 4.1371435546875
363 ihp_022:369 ihp_022:370 4.1371435546875
364 ihp_022:370 ihp_022:371 4.1371435546875
365 ihp_022:371 ihp_022:17 4.1371435546875
366 ihp_022:18 ihp_022:372 2.4905972222222217
367 ihp_022:372 ihp_022:373 2.4905972222222217
368 ihp_022:373 ihp_022:374 2.4905972222222217
369 ihp_022:374 ihp_022:375 2.4905972222222217
370 ihp_022:375 ihp_022:376 2.4905972222222217
371 ihp_022:376 ihp_022:377 2.4905972222222217
372 ihp_022:377 ihp_022:378 2.4905972222222217
373 ihp_022:378 ihp_022:379 2.4905972222222217
374 ihp_022:379 ihp_022:380 2.4905972222222217
375 ihp_022:380 ihp_022:381 2.4905972222222217
376 ihp_022:381 ihp_022:382 2.4905972222222217
377 ihp_022:382 ihp_022:383 2.4905972222222217
378 ihp_022:383 ihp_022:384 2.4905972222222217
379 ihp_022:384 ihp_022:385 2.4905972222222217
380 ihp_022:385 ihp_022:386 2.4905972222222217
381 ihp_022:386 ihp_022:387 2.4905972222222217
382 ihp_022:387 ihp_022:388 2.4905972222222217
383 ihp_022:388 ihp_022:19 2.4905972222222217
384 drv:Y ihp_022:1 20.0
385 ld2:A_N ihp_022:15 20.0
386 ld4:A ihp_022:7 20.0
387 ld5:A ihp_022:19 20.0
388 ld7:A_N ihp_022:9 20.0
389 ihp_022:3 ihp_022:2 20.0
390 ihp_022:5 ihp_022:6 20.0
391 ihp_022:4 ihp_022:8 20.0
392 ihp_022:12 ihp_022:11 20.0
393 ihp_022:13 ihp_022:14 20.0
394 ihp_022:16 ihp_022:10 20.0
395 ihp_022:17 ihp_022:18 20.0
*END
