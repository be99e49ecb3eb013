*SPEF "IEEE 1481-1998"
*DESIGN "ihp_031"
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

*D_NET ihp_031 207.8653426599996
*CONN
*I drv:X O *D sg13g2_buf_8
*I ld1:A1 I *D sg13g2_mux2_1
*I ld2:A I *D sg13g2_nand2_1
*I ld3:S I *D sg13g2_mux2_1
*I ld4:B I *D sg13g2_nand2b_1
*I ld5:A I *D sg13g2_buf_8
*I ld6:S I *D sg13g2_mux2_1
*I ld7:A I *D sg13g2_nand2_1
*I ld8:A0 I *D sg13g2_mux2_1
*CAP
1 ihp_031:40 0.45312676000000013
2 ihp_031:41 0.45312676000000013
3 ihp_031:42 0.45312676000000013
4 ihp_031:43 0.45312676000000013
5 ihp_031:44 0.45312676000000013
6 ihp_031:45 0.45312676000000013
7 ihp_031:46 0.45312676000000013
8 ihp_031:47 0.45312676000000013
9 ihp_031:48 0.45312676000000013
10 ihp_031:49 0.45312676000000013
11 ihp_031:50 0.45312676000000013
12 ihp_031:51 0.45312676000000013
13 ihp_031:52 0.45312676000000013
14 ihp_031:53 0.45312676000000013
15 ihp_031:54 0.45312676000000013
16 ihp_031:55 0.45312676000000013
17 ihp_031:56 0.45312676000000013
18 ihp_031:57 0.45312676000000013
19 ihp_031:58 0.45312676000000013
20 ihp_031:59 0.45312676000000013
21 ihp_031:60 0.45312676000000013
22 ihp_031:61 0.45312676000000013
23 ihp_031:62 0.45312676000000013
24 ihp_031:63 0.45312676000000013
25 ihp_031:64 0.45312676000000013
26 ihp_031:65 0.45312676000000013
27 ihp_031:66 0.45312676000000013
28 ihp_031:67 0.45312676000000013
29 ihp_031:68 0.45312676000000013
30 ihp_031:69 0.45312676000000013
31 ihp_031:70 0.45312676000000013
32 ihp_031:71 0.45312676000000013
33 ihp_031:72 0.45312676000000013
34 ihp_031:73 0.45312676000000013
35 ihp_031:74 0.45312676000000013
36 ihp_031:75 0.45312676000000013
37 ihp_031:76 0.45312676000000013
38 ihp_031:77 0.45312676000000013
39 ihp_031:78 0.45312676000000013
40 ihp_031:79 0.45312676000000013
41 ihp_031:80 0.45312676000000013
42 ihp_031:2 0.45312676000000013
43 ihp_031:81 0.4349476366666667
44 ihp_031:82 0.4349476366666667
45 ihp_031:83 0.4349476366666667
46 ihp_031:84 0.4349476366666667
47 ihp_031:85 0.4349476366666667
48 ihp_031:86 0.4349476366666667
49 ihp_031:87 0.4349476366666667
50 ihp_031:88 0.4349476366666667
51 ihp_031:89 0.4349476366666667
52 ihp_031:90 0.4349476366666667
53 ihp_031:91 0.4349476366666667
54 ihp_031:92 0.4349476366666667
55 ihp_031:93 0.4349476366666667
56 ihp_031:94 0.4349476366666667
57 ihp_031:95 0.4349476366666667
58 ihp_031:96 0.4349476366666667
59 ihp_031:97 0.4349476366666667
60 ihp_031:3 0.4349476366666667
61 ihp_031:98 0.45453257142857134
62 ihp_031:99 0.45453257142857134
63 ihp_031:100 0.45453257142857134
64 ihp_031:101 0.45453257142857134
65 ihp_031:102 0.45453257142857134
66 ihp_031:103 0.45453257142857134
67 ihp_031:104 0.45453257142857134
68 ihp_031:105 0.45453257142857134
69 ihp_031:106 0.45453257142857134
70 ihp_031:107 0.45453257142857134
71 ihp_031:108 0.45453257142857134
72 ihp_031:109 0.45453257142857134
73 ihp_031:110 0.45453257142857134
74 ihp_031:111 0.45453257142857134
75 ihp_031:112 0.45453257142857134
76 ihp_031:113 0.45453257142857134
77 ihp_031:114 0.45453257142857134
78 ihp_031:115 0.45453257142857134
79 ihp_031:116 0.45453257142857134
80 ihp_031:117 0.45453257142857134
81 ihp_031:118 0.45453257142857134
82 ihp_031:119 0.45453257142857134
83 ihp_031:120 0.45453257142857134
84 ihp_031:121 0.45453257142857134
85 ihp_031:122 0.45453257142857134
86 ihp_031:123 0.45453257142857134
87 ihp_031:124 0.45453257142857134
88 ihp_031:125 0.45453257142857134
89 ihp_031:126 0.45453257142857134
90 ihp_031:127 0.45453257142857134
91 ihp_031:128 0.45453257142857134
92 ihp_031:129 0.45453257142857134
93 ihp_031:130 0.45453257142857134
94 ihp_031:131 0.45453257142857134
95 ihp_031:5 0.45453257142857134
96 ihp_031:132 0.44660249999999996
97 ihp_031:133 0.44660249999999996
98 ihp_031:134 0.44660249999999996
99 ihp_031:135 0.44660249999999996
100 ihp_031:136 0.44660249999999996
101 ihp_031:137 0.44660249999999996
102 ihp_031:138 0.44660249999999996
103 ihp_031:139 0.44660249999999996
104 ihp_031:140 0.44660249999999996
105 ihp_031:141 0.44660249999999996
106 ihp_031:142 0.44660249999999996
107 ihp_031:143 0.44660249999999996
108 ihp_031:144 0.44660249999999996
109 ihp_031:145 0.44660249999999996
110 ihp_031:146 0.44660249999999996
111 ihp_031:147 0.44660249999999996
112 ihp_031:148 0.44660249999999996
113 ihp_031:149 0.44660249999999996
114 ihp_031:150 0.44660249999999996
115 ihp_031:151 0.44660249999999996
116 ihp_031:152 0.44660249999999996
117 ihp_031:153 0.44660249999999996
118 ihp_031:154 0.44660249999999996
119 ihp_031:7 0.44660249999999996
120 ihp_031:155 0.455847143478261
121 ihp_031:156 0.455847143478261
122 ihp_031:157 0.455847143478261
123 ihp_031:158 0.455847143478261
124 ihp_031:159 0.455847143478261
125 ihp_031:160 0.455847143478261
126 ihp_031:161 0.455847143478261
127 ihp_031:162 0.455847143478261
128 ihp_031:163 0.455847143478261
129 ihp_031:164 0.455847143478261
130 ihp_031:165 0.455847143478261
131 ihp_031:166 0.455847143478261
132 ihp_031:167 0.455847143478261
133 ihp_031:168 0.455847143478261
134 ihp_031:169 0.455847143478261
135 ihp_031:170 0.455847143478261
136 ihp_031:171 0.455847143478261
137 ihp_031:172 0.455847143478261
138 ihp_031:173 0.455847143478261
139 ihp_031:174 0.455847143478261
140 ihp_031:175 0.455847143478261
141 ihp_031:176 0.455847143478261
142 ihp_031:177 0.455847143478261
143 ihp_031:178 0.455847143478261
144 ihp_031:179 0.455847143478261
145 ihp_031:180 0.455847143478261
146 ihp_031:181 0.455847143478261
147 ihp_031:182 0.455847143478261
148 ihp_031:183 0.455847143478261
149 ihp_031:184 0.455847143478261
150 ihp_031:185 0.455847143478261
151 ihp_031:186 0.455847143478261
152 ihp_031:187 0.455847143478261
153 ihp_031:188 0.455847143478261
154 ihp_031:189 0.455847143478261
155 ihp_031:190 0.455847143478261
156 ihp_031:191 0.455847143478261
157 ihp_031:192 0.455847143478261
158 ihp_031:193 0.455847143478261
159 ihp_031:194 0.455847143478261
160 ihp_031:195 0.455847143478261
161 ihp_031:196 0.455847143478261
162 ihp_031:197 0.455847143478261
163 ihp_031:198 0.455847143478261
164 ihp_031:199 0.455847143478261
165 ihp_031:200 0.455847143478261
166 ihp_031:201 0.455847143478261
167 ihp_031:202 0.455847143478261
168 ihp_031:203 0.455847143478261
169 ihp_031:204 0.455847143478261
170 ihp_031:205 0.455847143478261
171 ihp_031:206 0.455847143478261
172 ihp_031:207 0.455847143478261
173 ihp_031:208 0.455847143478261
174 ihp_031:209 0.455847143478261
175 ihp_031:210 0.455847143478261
176 ihp_031:211 0.455847143478261
177 ihp_031:212 0.455847143478261
178 ihp_031:213 0.455847143478261
179 ihp_031:214 0.455847143478261
180 ihp_031:215 0.455847143478261
181 ihp_031:216 0.455847143478261
182 ihp_031:217 0.455847143478261
183 ihp_031:218 0.455847143478261
184 ihp_031:219 0.455847143478261
185 ihp_031:220 0.455847143478261
186 ihp_031:221 0.455847143478261
187 ihp_031:222 0.455847143478261
188 ihp_031:9 0.455847143478261
189 ihp_031:223 0.41506533600000006
190 ihp_031:224 0.41506533600000006
191 ihp_031:225 0.41506533600000006
192 ihp_031:226 0.41506533600000006
193 ihp_031:227 0.41506533600000006
194 ihp_031:228 0.41506533600000006
195 ihp_031:229 0.41506533600000006
196 ihp_031:230 0.41506533600000006
197 ihp_031:231 0.41506533600000006
198 ihp_031:10 0.41506533600000006
199 ihp_031:232 0.458386567164179
200 ihp_031:233 0.458386567164179
201 ihp_031:234 0.458386567164179
202 ihp_031:235 0.458386567164179
203 ihp_031:236 0.458386567164179
204 ihp_031:237 0.458386567164179
205 ihp_031:238 0.458386567164179
206 ihp_031:239 0.458386567164179
207 ihp_031:240 0.458386567164179
208 ihp_031:241 0.458386567164179
209 ihp_031:242 0.458386567164179
210 ihp_031:243 0.458386567164179
211 ihp_031:244 0.458386567164179
212 ihp_031:245 0.458386567164179
213 ihp_031:246 0.458386567164179
214 ihp_031:247 0.458386567164179
215 ihp_031:248 0.458386567164179
216 ihp_031:249 0.458386567164179
217 ihp_031:250 0.458386567164179
218 ihp_031:251 0.458386567164179
219 ihp_031:252 0.458386567164179
220 ihp_031:253 0.458386567164179
221 ihp_031:254 0.458386567164179
222 ihp_031:255 0.458386567164179
223 ihp_031:256 0.458386567164179
224 ihp_031:257 0.458386567164179
225 ihp_031:258 0.458386567164179
226 ihp_031:259 0.458386567164179
227 ihp_031:260 0.458386567164179
228 ihp_031:261 0.458386567164179
229 ihp_031:262 0.458386567164179
230 ihp_031:263 0.458386567164179
231 ihp_031:264 0.458386567164179
232 ihp_031:265 0.458386567164179
233 ihp_031:266 0.458386567164179
234 ihp_031:267 0.458386567164179
235 ihp_031:268 0.458386567164179
236 ihp_031:269 0.458386567164179
237 ihp_031:270 0.458386567164179
238 ihp_031:271 0.458386567164179
239 ihp_031:272 0.458386567164179
240 ihp_031:273 0.458386567164179
241 ihp_031:274 0.458386567164179
242 ihp_031:275 0.458386567164179
243 ihp_031:276 0.458386567164179
244 ihp_031:277 0.458386567164179
245 ihp_031:278 0.458386567164179
246 ihp_031:279 0.458386567164179
247 ihp_031:280 0.458386567164179
248 ihp_031:281 0.458386567164179
249 ihp_031:282 0.458386567164179
250 ihp_031:283 0.458386567164179
251 ihp_031:284 0.458386567164179
252 ihp_031:285 0.458386567164179
253 ihp_031:286 0.458386567164179
254 ihp_031:287 0.458386567164179
255 ihp_031:288 0.458386567164179
256 ihp_031:289 0.458386567164179
257 ihp_031:290 0.458386567164179
258 ihp_031:291 0.458386567164179
259 ihp_031:292 0.458386567164179
260 ihp_031:293 0.458386567164179
261 ihp_031:294 0.458386567164179
262 ihp_031:295 0.458386567164179
263 ihp_031:296 0.458386567164179
264 ihp_031:297 0.458386567164179
265 ihp_031:12 0.458386567164179
266 ihp_031:298 0.4534517647058824
267 ihp_031:299 0.4534517647058824
268 ihp_031:300 0.4534517647058824
269 ihp_031:301 0.4534517647058824
270 ihp_031:302 0.4534517647058824
271 ihp_031:303 0.4534517647058824
272 ihp_031:304 0.4534517647058824
273 ihp_031:305 0.4534517647058824
274 ihp_031:306 0.4534517647058824
275 ihp_031:307 0.4534517647058824
276 ihp_031:308 0.4534517647058824
277 ihp_031:309 0.4534517647058824
278 ihp_031:310 0.4534517647058824
279 ihp_031:311 0.4534517647058824
280 ihp_031:312 0.4534517647058824
281 ihp_031:313 0.4534517647058824
282 ihp_031:14 0.4534517647058824
283 ihp_031:314 0.44988636545454547
284 ihp_031:315 0.44988636545454547
285 ihp_031:316 0.44988636545454547
286 ihp_031:317 0.44988636545454547
287 ihp_031:318 0.44988636545454547
288 ihp_031:319 0.44988636545454547
289 ihp_031:320 0.44988636545454547
290 ihp_031:321 0.44988636545454547
291 ihp_031:322 0.44988636545454547
292 ihp_031:323 0.44988636545454547
293 ihp_031:324 0.44988636545454547
294 ihp_031:325 0.44988636545454547
295 ihp_031:326 0.44988636545454547
296 ihp_031:327 0.44988636545454547
297 ihp_031:328 0.44988636545454547
298 ihp_031:329 0.44988636545454547
299 ihp_031:330 0.44988636545454547
300 ihp_031:331 0.44988636545454547
301 ihp_031:332 0.44988636545454547
302 ihp_031:333 0.44988636545454547
303 ihp_031:334 0.44988636545454547
304 ihp_031:16 0.44988636545454547
305 ihp_031:335 0.4218969857142857
306 ihp_031:336 0.4218969857142857
307 ihp_031:337 0.4218969857142857
308 ihp_031:338 0.4218969857142857
309 ihp_031:339 0.4218969857142857
310 ihp_031:340 0.4218969857142857
311 ihp_031:17 0.4218969857142857
312 ihp_031:341 0.4050628571428571
313 ihp_031:342 0.4050628571428571
314 ihp_031:343 0.4050628571428571
315 ihp_031:344 0.4050628571428571
316 ihp_031:345 0.4050628571428571
317 ihp_031:346 0.4050628571428571
318 ihp_031:19 0.4050628571428571
319 ihp_031:347 0.44026467230769234
320 ihp_031:348 0.44026467230769234
321 ihp_031:349 0.44026467230769234
322 ihp_031:350 0.44026467230769234
323 ihp_031:351 0.44026467230769234
324 ihp_031:352 0.44026467230769234
325 ihp_031:353 0.44026467230769234
326 ihp_031:354 0.44026467230769234
327 ihp_031:355 0.44026467230769234
328 ihp_031:356 0.44026467230769234
329 ihp_031:357 0.44026467230769234
330 ihp_031:358 0.44026467230769234
331 ihp_031:21 0.44026467230769234
332 ihp_031:359 0.45311586206896554
333 ihp_031:360 0.45311586206896554
334 ihp_031:361 0.45311586206896554
335 ihp_031:362 0.45311586206896554
336 ihp_031:363 0.45311586206896554
337 ihp_031:364 0.45311586206896554
338 ihp_031:365 0.45311586206896554
339 ihp_031:366 0.45311586206896554
340 ihp_031:367 0.45311586206896554
341 ihp_031:368 0.45311586206896554
342 ihp_031:369 0.45311586206896554
343 ihp_031:370 0.45311586206896554
344 ihp_031:371 0.45311586206896554
345 ihp_031:372 0.45311586206896554
346 ihp_031:373 0.45311586206896554
347 ihp_031:374 0.45311586206896554
348 ihp_031:375 0.45311586206896554
349 ihp_031:376 0.45311586206896554
350 ihp_031:377 0.45311586206896554
351 ihp_031:378 0.45311586206896554
352 ihp_031:379 0.45311586206896554
353 ihp_031:380 0.45311586206896554
354 ihp_031:381 0.45311586206896554
355 ihp_031:382 0.45311586206896554
356 ihp_031:383 0.45311586206896554
357 ihp_031:384 0.45311586206896554
358 ihp_031:385 0.45311586206896554
359 ihp_031:386 0.45311586206896554
360 ihp_031:23 0.45311586206896554
361 ihp_031:387 0.42141111111111107
362 ihp_031:388 0.42141111111111107
363 ihp_031:389 0.42141111111111107
364 ihp_031:390 0.42141111111111107
365 ihp_031:391 0.42141111111111107
366 ihp_031:392 0.42141111111111107
367 ihp_031:393 0.42141111111111107
368 ihp_031:394 0.42141111111111107
369 ihp_031:24 0.42141111111111107
370 ihp_031:395 0.4489180311627908
371 ihp_031:396 0.4489180311627908
372 ihp_031:397 0.4489180311627908
373 ihp_031:398 0.4489180311627908
374 ihp_031:399 0.4489180311627908
375 ihp_031:400 0.4489180311627908
376 ihp_031:401 0.4489180311627908
377 ihp_031:402 0.4489180311627908
378 ihp_031:403 0.4489180311627908
379 ihp_031:404 0.4489180311627908
380 ihp_031:405 0.4489180311627908
381 ihp_031:406 0.4489180311627908
382 ihp_031:407 0.4489180311627908
383 ihp_031:408 0.4489180311627908
384 ihp_031:409 0.4489180311627908
385 ihp_031:410 0.4489180311627908
386 ihp_031:411 0.4489180311627908
387 ihp_031:412 0.4489180311627908
388 ihp_031:413 0.4489180311627908
389 ihp_031:414 0.4489180311627908
390 ihp_031:415 0.4489180311627908
391 ihp_031:416 0.4489180311627908
392 ihp_031:417 0.4489180311627908
393 ihp_031:418 0.4489180311627908
394 ihp_031:419 0.4489180311627908
395 ihp_031:420 0.4489180311627908
396 ihp_031:421 0.4489180311627908
397 ihp_031:422 0.4489180311627908
398 ihp_031:423 0.4489180311627908
399 ihp_031:424 0.4489180311627908
400 ihp_031:425 0.4489180311627908
401 ihp_031:426 0.4489180311627908
402 ihp_031:427 0.4489180311627908
403 ihp_031:428 0.4489180311627908
404 ihp_031:429 0.4489180311627908
405 ihp_031:430 0.4489180311627908
406 ihp_031:431 0.4489180311627908
407 ihp_031:432 0.4489180311627908
408 ihp_031:433 0.4489180311627908
409 ihp_031:434 0.4489180311627908
410 ihp_031:435 0.4489180311627908
411 ihp_031:436 0.4489180311627908
412 ihp_031:26 0.4489180311627908
413 ihp_031:437 0.4541395999999999
414 ihp_031:438 0.4541395999999999
415 ihp_031:439 0.4541395999999999
416 ihp_031:440 0.4541395999999999
417 ihp_031:441 0.4541395999999999
418 ihp_031:442 0.4541395999999999
419 ihp_031:443 0.4541395999999999
420 ihp_031:444 0.4541395999999999
421 ihp_031:445 0.4541395999999999
422 ihp_031:446 0.4541395999999999
423 ihp_031:447 0.4541395999999999
424 ihp_031:448 0.4541395999999999
425 ihp_031:449 0.4541395999999999
426 ihp_031:450 0.4541395999999999
427 ihp_031:451 0.4541395999999999
428 ihp_031:452 0.4541395999999999
429 ihp_031:453 0.4541395999999999
430 ihp_031:454 0.4541395999999999
431 ihp_031:455 0.4541395999999999
432 ihp_031:456 0.4541395999999999
433 ihp_031:457 0.4541395999999999
434 ihp_031:458 0.4541395999999999
435 ihp_031:459 0.4541395999999999
436 ihp_031:460 0.4541395999999999
437 ihp_031:461 0.4541395999999999
438 ihp_031:462 0.4541395999999999
439 ihp_031:463 0.4541395999999999
440 ihp_031:464 0.4541395999999999
441 ihp_031:465 0.4541395999999999
442 ihp_031:466 0.4541395999999999
443 ihp_031:467 0.4541395999999999
444 ihp_031:468 0.4541395999999999
445 ihp_031:469 0.4541395999999999
446 ihp_031:470 0.4541395999999999
447 ihp_031:471 0.4541395999999999
448 ihp_031:472 0.4541395999999999
449 ihp_031:473 0.4541395999999999
450 ihp_031:474 0.4541395999999999
451 ihp_031:475 0.4541395999999999
452 ihp_031:476 0.4541395999999999
453 ihp_031:477 0.4541395999999999
454 ihp_031:478 0.4541395999999999
455 ihp_031:479 0.4541395999999999
456 ihp_031:480 0.4541395999999999
457 ihp_031:481 0.4541395999999999
458 ihp_031:482 0.4541395999999999
459 ihp_031:483 0.4541395999999999
460 ihp_031:484 0.4541395999999999
461 ihp_031:485 0.4541395999999999
462 ihp_031:28 0.4541395999999999
*RES
1 ihp_031:1 ihp_031:40 2.5423833333333326
2 ihp_031:40 ihp_031:41 2.5423833333333326
3 ihp_031:41 ihp_031:42 2.5423833333333326
4 ihp_031:42 ihp_031:43 2.5423833333333326
5 ihp_031:43 ihp_031:44 2.5423833333333326
6 ihp_031:44 ihp_031:45 2.5423833333333326
7 ihp_031:45 ihp_031:46 2.5423833333333326
8 ihp_031:46 ihp_031:47 2.5423833333333326
9 ihp_031:47 ihp_031:48 2.5423833333333326
10 ihp_031:48 ihp_031:49 2.5423833333333326
11 ihp_031:49 ihp_031:50 2.5423833333333326
12 ihp_031:50 ihp_031:51 2.5423833333333326
13 ihp_031:51 ihp_031:52 2.5423833333333326
14 ihp_031:52 ihp_031:53 2.5423833333333326
15 ihp_031:53 ihp_031:54 2.5423833333333326
16 ihp_031:54 ihp_031:55 2.5423833333333326
17 ihp_031:55 ihp_031:56 2.5423833333333326
18 ihp_031:56 ihp_031:57 2.5423833333333326
19 ihp_031:57 ihp_031:58 2.5423833333333326
20 ihp_031:58 ihp_031:59 2.5423833333333326
21 ihp_031:59 ihp_031:60 2.5423833333333326
22 ihp_031:60 ihp_031:61 2.5423833333333326
23 ihp_031:61 ihp_031:62 2.5423833333333326
24 ihp_031:62 ihp_031:63 2.5423833333333326
25 ihp_031:63 ihp_031:64 2.5423833333333326
26 ihp_031:64 ihp_031:65 2.5423833333333326
27 ihp_031:65 ihp_031:66 2.5423833333333326
28 ihp_031:66 ihp_031:67 2.5423833333333326
29 ihp_031:67 ihp_031:68 2.5423833333333326
30 ihp_031:68 ihp_031:69 2.5423833333333326
31 ihp_031:69 ihp_031:70 2.5423833333333326
32 ihp_031:70 ihp_031:71 2.5423833333333326
33 ihp_031:71 ihp_031:72 2.5423833333333326
34 ihp_031:72 ihp_031:73 2.5423833333333326
35 ihp_031:73 ihp_031:74 2.5423833333333326
36 ihp_031:74 ihp_031:75 2.5423833333333326
37 ihp_031:75 ihp_031:76 2.5423833333333326
38 ihp_031:76 ihp_031:77 2.5423833333333326
39 ihp_031:77 ihp_031:78 2.5423833333333326
40 ihp_031:78 ihp_031:79 2.5423833333333326
41 ihp_031:79 ihp_031:80 2.5423833333333326
42 ihp_031:80 ihp_031:2 2.5423833333333326
43 ihp_031:2 ihp_031:81 2.4403847222222215
44 ihp_031:81 ihp_031:82 2.4403847222222215
45 ihp_031:82 ihp_031:83 2.4403847222222215
46 ihp_031:83 ihp_031:84 2.4403847222222215
47 ihp_031:84 ihp_031:85 2.4403847222222215
48 ihp_031:85 ihp_031:86 2.4403847222222215
49 ihp_031:86 ihp_031:87 2.4403847222222215
50 ihp_031:87 ihp_031:88 2.4403847222222215
51 ihp_031:88 ihp_031:89 2.4403847222222215
52 ihp_031:89 ihp_031:90 2.4403847222222215
53 ihp_031:90 ihp_031:91 2.4403847222222215
54 ihp_031:91 ihp_031:92 2.4403847222222215
55 ihp_031:92 ihp_031:93 2.4403847222222215
56 ihp_031:93 ihp_031:94 2.4403847222222215
57 ihp_031:94 ihp_031:95 2.4403847222222215
58 ihp_031:95 ihp_031:96 2.4403847222222215
59 ihp_031:96 ihp_031:97 2.4403847222222215
60 ihp_031:97 ihp_031:3 2.4403847222222215
61 ihp_031:4 ihp_031:98 2.544394285714285
62 ihp_031:98 ihp_031:99 2.544394285714285
63 ihp_031:99 ihp_031:100 2.544394285714285
64 ihp_031:100 ihp_031:101 2.544394285714285
65 ihp_031:101 ihp_031:102 2.544394285714285
66 ihp_031:102 ihp_031:103 2.544394285714285
67 ihp_031:103 ihp_031:104 2.544394285714285
68 ihp_031:104 ihp_031:105 2.544394285714285
69 ihp_031:105 ihp_031:106 2.544394285714285
70 ihp_031:106 ihp_031:107 2.544394285714285
71 ihp_031:107 ihp_031:108 2.544394285714285
72 ihp_031:108 ihp_031:109 2.544394285714285
73 ihp_031:109 ihp_031:110 2.544394285714285
74 ihp_031:110 ihp_031:111 2.544394285714285
75 ihp_031:111 ihp_031:112 2.544394285714285
76 ihp_031:112 ihp_031:113 2.544394285714285
77 ihp_031:113 ihp_031:114 2.544394285714285
78 ihp_031:114 ihp_031:115 2.544394285714285
79 ihp_031:115 ihp_031:116 2.544394285714285
80 ihp_031:116 ihp_031:117 2.544394285714285
81 ihp_031:117 ihp_031:118 2.544394285714285
82 ihp_031:118 ihp_031:119 2.544394285714285
83 ihp_031:119 ihp_031:120 2.544394285714285
84 ihp_031:120 ihp_031:121 2.544394285714285
85 ihp_031:121 ihp_031:122 2.544394285714285
86 ihp_031:122 ihp_031:123 2.544394285714285
87 ihp_031:123 ihp_031:124 2.544394285714285
88 ihp_031:124 ihp_031:125 2.544394285714285
89 ihp_031:125 ihp_031:126 2.544394285714285
90 ihp_031:126 ihp_031:127 2.544394285714285
91 ihp_031:127 ihp_031:128 2.544394285714285
92 ihp_031:128 ihp_031:129 2.544394285714285
93 ihp_031:129 ihp_031:130 2.544394285714285
94 ihp_031:130 ihp_031:131 2.544394285714285
95 ihp_031:131 ihp_031:5 2.544394285714285
96 ihp_031:6 ihp_031:132 2.5000031249999997
97 ihp_031:132 ihp_031:133 2.5000031249999997
98 ihp_031:133 ihp_031:134 2.5000031249999997
99 ihp_031:134 ihp_031:135 2.5000031249999997
100 ihp_031:135 ihp_031:136 2.5000031249999997
101 ihp_031:136 ihp_031:137 2.5000031249999997
102 ihp_031:137 ihp_031:138 2.5000031249999997
103 ihp_031:138 ihp_031:139 2.5000031249999997
104 ihp_031:139 ihp_031:140 2.5000031249999997
105 ihp_031:140 ihp_031:141 2.5000031249999997
106 ihp_031:141 ihp_031:142 2.5000031249999997
107 ihp_031:142 ihp_031:143 2.5000031249999997
108 ihp_031:143 ihp_031:144 2.5000031249999997
109 ihp_031:144 ihp_031:145 2.5000031249999997
110 ihp_031:145 ihp_031:146 2.5000031249999997
111 ihp_031:146 ihp_031:147 2.5000031249999997
112 ihp_031:147 ihp_031:148 2.5000031249999997
113 ihp_031:148 ihp_031:149 2.5000031249999997
114 ihp_031:149 ihp_031:150 2.5000031249999997
115 ihp_031:150 ihp_031:151 2.5000031249999997
116 ihp_031:151 ihp_031:152 2.5000031249999997
117 ihp_031:152 ihp_031:153 2.5000031249999997
118 ihp_031:153 ihp_031:154 2.5000031249999997
119 ihp_031:154 ihp_031:7 2.5000031249999997
120 ihp_031:8 ihp_031:155 2.5576467391304343
121 ihp_031:155 ihp_031:156 2.5576467391304343
122 ihp_031:156 ihp_031:157 2.5576467391304343
123 ihp_031:157 ihp_031:158 2.5576467391304343
124 ihp_031:158 ihp_031:159 2.5576467391304343
125 ihp_031:159 ihp_031:160 2.5576467391304343
126 ihp_031:160 ihp_031:161 2.5576467391304343
127 ihp_031:161 ihp_031:162 2.5576467391304343
128 ihp_031:162 ihp_031:163 2.5576467391304343
129 ihp_031:163 ihp_031:164 2.5576467391304343
130 ihp_031:164 ihp_031:165 2.5576467391304343
131 ihp_031:165 ihp_031:166 2.5576467391304343
132 ihp_031:166 ihp_031:167 2.5576467391304343
133 ihp_031:167 ihp_031:168 2.5576467391304343
134 ihp_031:168 ihp_031:169 2.5576467391304343
135 ihp_031:169 ihp_031:170 2.5576467391304343
136 ihp_031:170 ihp_031:171 2.5576467391304343
137 ihp_031:171 ihp_031:172 2.5576467391304343
138 ihp_031:172 ihp_031:173 2.5576467391304343
139 ihp_031:173 ihp_031:174 2.5576467391304343
140 ihp_031:174 ihp_031:175 2.5576467391304343
141 ihp_031:175 ihp_031:176 2.5576467391304343
142 ihp_031:176 ihp_031:177 2.5576467391304343
143 ihp_031:177 ihp_031:178 2.5576467391304343
144 ihp_031:178 ihp_031:179 2.5576467391304343
145 ihp_031:179 ihp_031:180 2.5576467391304343
146 ihp_031:180 ihp_031:181 2.5576467391304343
147 ihp_031:181 ihp_031:182 2.5576467391304343
148 ihp_031:182 ihp_031:183 2.5576467391304343
149 ihp_031:183 ihp_031:184 2.5576467391304343
150 ihp_031:184 ihp_031:185 2.5576467391304343
151 ihp_031:185 ihp_031:186 2.5576467391304343
152 ihp_031:186 ihp_031:187 2.5576467391304343
153 ihp_031:187 ihp_031:188 2.5576467391304343
154 ihp_031:188 ihp_031:189 2.5576467391304343
155 ihp_031:189 ihp_031:190 2.5576467391304343
156 ihp_031:190 ihp_031:191 2.5576467391304343
157 ihp_031:191 ihp_031:192 2.5576467391304343
158 ihp_031:192 ihp_031:193 2.5576467391304343
159 ihp_031:193 ihp_031:194 2.5576467391304343
160 ihp_031:194 ihp_031:195 2.5576467391304343
161 ihp_031:195 ihp_031:196 2.5576467391304343
162 ihp_031:196 ihp_031:197 2.5576467391304343
163 ihp_031:197 ihp_031:198 2.5576467391304343
164 ihp_031:198 ihp_031:199 2.5576467391304343
165 ihp_031:199 ihp_031:200 2.5576467391304343
166 ihp_031:200 ihp_031:201 2.5576467391304343
167 ihp_031:201 ihp_031:202 2.5576467391304343
168 ihp_031:202 ihp_031:203 2.5576467391304343
169 ihp_031:203 ihp_031:204 2.5576467391304343
170 ihp_031:204 ihp_031:205 2.5576467391304343
171 ihp_031:205 ihp_031:206 2.5576467391304343
172 ihp_031:206 ihp_031:207 2.5576467391304343
173 ihp_031:207 ihp_031:208 2.5576467391304343
174 ihp_031:208 ihp_031:209 2.5576467391304343
175 ihp_031:209 ihp_031:210 2.5576467391304343
176 ihp_031:210 ihp_031:211 2.5576467391304343
177 ihp_031:211 ihp_031:212 2.5576467391304343
178 ihp_031:212 ihp_031:213 2.5576467391304343
179 ihp_031:213 ihp_031:214 2.5576467391304343
180 ihp_031:214 ihp_031:215 2.5576467391304343
181 ihp_031:215 ihp_031:216 2.5576467391304343
182 ihp_031:216 ihp_031:217 2.5576467391304343
183 ihp_031:217 ihp_031:218 2.5576467391304343
184 ihp_031:218 ihp_031:219 2.5576467391304343
185 ihp_031:219 ihp_031:220 2.5576467391304343
186 ihp_031:220 ihp_031:221 2.5576467391304343
187 ihp_031:221 ihp_031:222 2.5576467391304343
188 ihp_031:222 ihp_031:9 2.5576467391304343
189 ihp_031:9 ihp_031:223 2.3288299999999995
190 ihp_031:223 ihp_031:224 2.3288299999999995
191 ihp_031:224 ihp_031:225 2.3288299999999995
192 ihp_031:225 ihp_031:226 2.3288299999999995
193 ihp_031:226 ihp_031:227 2.3288299999999995
194 ihp_031:227 ihp_031:228 2.3288299999999995
195 ihp_031:228 ihp_031:229 2.3288299999999995
196 ihp_031:229 ihp_031:230 2.3288299999999995
197 ihp_031:230 ihp_031:231 2.3288299999999995
198 ihp_031:231 ihp_031:10 2.3288299999999995
199 ihp_031:11 ihp_031:232 2.565968283582089
200 ihp_031:232 ihp_031:233 2.565968283582089
201 ihp_031:233 ihp_031:234 2.565968283582089
202 ihp_031:234 ihp_031:235 2.565968283582089
203 ihp_031:235 ihp_031:236 2.565968283582089
204 ihp_031:236 ihp_031:237 2.565968283582089
205 ihp_031:237 ihp_031:238 2.565968283582089
206 ihp_031:238 ihp_031:239 2.565968283582089
207 ihp_031:239 ihp_031:240 2.565968283582089
208 ihp_031:240 ihp_031:241 2.565968283582089
209 ihp_031:241 ihp_031:242 2.565968283582089
210 ihp_031:242 ihp_031:243 2.565968283582089
211 ihp_031:243 ihp_031:244 2.565968283582089
212 ihp_031:244 ihp_031:245 2.565968283582089
213 ihp_031:245 ihp_031:246 2.565968283582089
214 ihp_031:246 ihp_031:247 2.565968283582089
215 ihp_031:247 ihp_031:248 2.565968283582089
216 ihp_031:248 ihp_031:249 2.565968283582089
217 ihp_031:249 ihp_031:250 2.565968283582089
218 ihp_031:250 ihp_031:251 2.565968283582089
219 ihp_031:251 ihp_031:252 2.565968283582089
220 ihp_031:252 ihp_031:253 2.565968283582089
221 ihp_031:253 ihp_031:254 2.565968283582089
222 ihp_031:254 ihp_031:255 2.565968283582089
223 ihp_031:255 ihp_031:256 2.565968283582089
224 ihp_031:256 ihp_031:257 2.565968283582089
225 ihp_031:257 ihp_031:258 2.565968283582089
226 ihp_031:258 ihp_031:259 2.565968283582089
227 ihp_031:259 ihp_031:260 2.565968283582089
228 ihp_031:260 ihp_031:261 2.565968283582089
229 ihp_031:261 ihp_031:262 2.565968283582089
230 ihp_031:262 ihp_031:263 2.565968283582089
231 ihp_031:263 ihp_031:264 2.565968283582089
232 ihp_031:264 ihp_031:265 2.565968283582089
233 ihp_031:265 ihp_031:266 2.565968283582089
234 ihp_031:266 ihp_031:267 2.565968283582089
235 ihp_031:267 ihp_031:268 2.565968283582089
236 ihp_031:268 ihp_031:269 2.565968283582089
237 ihp_031:269 ihp_031:270 2.565968283582089
238 ihp_031:270 ihp_031:271 2.565968283582089
239 ihp_031:271 ihp_031:272 2.565968283582089
240 ihp_031:272 ihp_031:273 2.565968283582089
241 ihp_031:273 ihp_031:274 2.565968283582089
242 ihp_031:274 ihp_031:275 2.565968283582089
243 ihp_031:275 ihp_031:276 2.565968283582089
244 ihp_031:276 ihp_031:277 2.565968283582089
245 ihp_031:277 ihp_031:278 2.565968283582089
246 ihp_031:278 ihp_031:279 2.565968283582089
247 ihp_031:279 ihp_031:280 2.565968283582089
248 ihp_031:280 ihp_031:281 2.565968283582089
249 ihp_031:281 ihp_031:282 2.565968283582089
250 ihp_031:282 ihp_031:283 2.565968283582089
251 ihp_031:283 ihp_031:284 2.565968283582089
252 ihp_031:284 ihp_031:285 2.565968283582089
253 ihp_031:285 ihp_031:286 2.565968283582089
254 ihp_031:286 ihp_031:287 2.565968283582089
255 ihp_031:287 ihp_031:288 2.565968283582089
256 ihp_031:288 ihp_031:289 2.565968283582089
257 ihp_031:289 ihp_031:290 2.565968283582089
258 ihp_031:290 ihp_031:291 2.565968283582089
259 ihp_031:291 ihp_031:292 2.565968283582089
260 ihp_031:292 ihp_031:293 2.565968283582089
261 ihp_031:293 ihp_031:294 2.565968283582089
262 ihp_031:294 ihp_031:295 2.565968283582089
263 ihp_031:295 ihp_031:296 2.565968283582089
264 ihp_031:296 ihp_031:297 2.565968283582089
265 ihp_031:297 ihp_031:12 2.565968283582089
266 ihp_031:13 ihp_031:298 2.5383441176470587
267 ihp_031:298 ihp_031:299 2.5383441176470587
268 ihp_031:299 ihp_031:300 2.5383441176470587
269 ihp_031:300 ihp_031:301 2.5383441176470587
270 ihp_031:301 ihp_031:302 2.5383441176470587
271 ihp_031:302 ihp_031:303 2.5383441176470587
272 ihp_031:303 ihp_031:304 2.5383441176470587
273 ihp_031:304 ihp_031:305 2.5383441176470587
274 ihp_031:305 ihp_031:306 2.5383441176470587
275 ihp_031:306 ihp_031:307 2.5383441176470587
276 ihp_031:307 ihp_031:308 2.5383441176470587
277 ihp_031:308 ihp_031:309 2.5383441176470587
278 ihp_031:309 ihp_031:310 2.5383441176470587
279 ihp_031:310 ihp_031:311 2.5383441176470587
280 ihp_031:311 ihp_031:312 2.5383441176470587
281 ihp_031:312 ihp_031:313 2.5383441176470587
282 ihp_031:313 ihp_031:14 2.5383441176470587
283 ihp_031:15 ihp_031:314 2.524202272727272
284 ihp_031:314 ihp_031:315 2.524202272727272
285 ihp_031:315 ihp_031:316 2.524202272727272
286 ihp_031:316 ihp_031:317 2.524202272727272
287 ihp_031:317 ihp_031:318 2.524202272727272
288 ihp_031:318 ihp_031:319 2.524202272727272
289 ihp_031:319 ihp_031:320 2.524202272727272
290 ihp_031:320 ihp_031:321 2.524202272727272
291 ihp_031:321 ihp_031:322 2.524202272727272
292 ihp_031:322 ihp_031:323 2.524202272727272
293 ihp_031:323 ihp_031:324 2.524202272727272
294 ihp_031:324 ihp_031:325 2.524202272727272
295 ihp_031:325 ihp_031:326 2.524202272727272
296 ihp_031:326 ihp_031:327 2.524202272727272
297 ihp_031:327 ihp_031:328 2.524202272727272
298 ihp_031:328 ihp_031:329 2.524202272727272
299 ihp_031:329 ihp_031:330 2.524202272727272
300 ihp_031:330 ihp_031:331 2.524202272727272
301 ihp_031:331 ihp_031:332 2.524202272727272
302 ihp_031:332 ihp_031:333 2.524202272727272
303 ihp_031:333 ihp_031:334 2.524202272727272
304 ihp_031:334 ihp_031:16 2.524202272727272
305 ihp_031:16 ihp_031:335 2.3671607142857134
306 ihp_031:335 ihp_031:336 2.3671607142857134
307 ihp_031:336 ihp_031:337 2.3671607142857134
308 ihp_031:337 ihp_031:338 2.3671607142857134
309 ihp_031:338 ihp_031:339 2.3671607142857134
310 ihp_031:339 ihp_031:340 2.3671607142857134
311 ihp_031:340 ihp_031:17 2.3671607142857134
312 ihp_031:18 ihp_031:341 2.267471428571428
313 ihp_031:341 ihp_031:342 2.267471428571428
314 ihp_031:342 ihp_031:343 2.267471428571428
315 ihp_031:343 ihp_031:344 2.267471428571428
316 ihp_031:344 ihp_031:345 2.267471428571428
317 ihp_031:345 ihp_031:346 2.267471428571428
318 ihp_031:346 ihp_031:19 2.267471428571428
319 ihp_031:20 ihp_031:347 2.470217307692307
320 ihp_031:347 ihp_031:348 2.470217307692307
321 ihp_031:348 ihp_031:349 2.470217307692307
322 ihp_031:349 ihp_031:350 2.470217307692307
323 ihp_031:350 ihp_031:351 2.470217307692307
324 ihp_031:351 ihp_031:352 2.470217307692307
325 ihp_031:352 ihp_031:353 2.470217307692307
326 ihp_031:353 ihp_031:354 2.470217307692307
327 ihp_031:354 ihp_031:355 2.470217307692307
328 ihp_031:355 ihp_031:356 2.470217307692307
329 ihp_031:356 ihp_031:357 2.470217307692307
330 ihp_031:357 ihp_031:358 2.470217307692307
331 ihp_031:358 ihp_031:21 2.470217307692307
332 ihp_031:22 ihp_031:359 2.5364637931034477
333 ihp_031:359 ihp_031:360 2.5364637931034477
334 ihp_031:360 ihp_031:361 2.5364637931034477
335 ihp_031:361 ihp_031:362 2.5364637931034477
336 ihp_031:362 ihp_031:363 2.5364637931034477
337 ihp_031:363 ihp_031:364 2.5364637931034477
338 ihp_031:364 ihp_031:365 2.5364637931034477
339 ihp_031:365 ihp_031:366 2.5364637931034477
340 ihp_031:366 ihp_031:367 2.5364637931034477
341 ihp_031:367 ihp_031:368 2.5364637931034477
342 ihp_031:368 ihp_031:369 2.5364637931034477
343 ihp_031:369 ihp_031:370 2.5364637931034477
344 ihp_031:370 ihp_031:371 2.5364637931034477
345 ihp_031:371 ihp_031:372 2.5364637931034477
346 ihp_031:372 ihp_031:373 2.5364637931034477
347 ihp_031:373 ihp_031:374 2.5364637931034477
348 ihp_031:374 ihp_031:375 2.5364637931034477
349 ihp_031:375 ihp_031:376 2.5364637931034477
350 ihp_031:376 ihp_031:377 2.5364637931034477
351 ihp_031:377 ihp_031:378 2.5364637931034477
352 ihp_031:378 ihp_031:379 2.5364637931034477
353 ihp_031:379 ihp_031:380 2.5364637931034477
354 ihp_031:380 ihp_031:381 2.5364637931034477
355 ihp_031:381 ihp_031:382 2.5364637931034477
356 ihp_031:382 ihp_031:383 2.5364637931034477
357 ihp_031:383 ihp_031:384 2.5364637931034477
358 ihp_031:384 ihp_031:385 2.5364637931034477
359 ihp_031:385 ihp_031:386 2.5364637931034477
360 ihp_031:386 ihp_031:23 2.5364637931034477
361 ihp_031:22 ihp_031:387 2.358986111111111
362 ihp_031:387 ihp_031:388 2.358986111111111
363 ihp_031:388 ihp_031:389 2.358986111111111
364 ihp_031:389 ihp_031:390 2.358986111111111
365 ihp_031:390 ihp_031:391 2.358986111111111
366 ihp_031:391 ihp_031:392 2.358986111111111
367 ihp_031:392 ihp_031:393 2.358986111111111
368 ihp_031:393 ihp_031:394 2.358986111111111
369 ihp_031:394 ihp_031:24 2.358986111111111
370 ihp_031:25 ihp_031:395 2.5187691860465113
371 ihp_031:395 ihp_031:396 2.5187691860465113
372 ihp_031:396 ihp_031:397 2.5187691860465113
373 ihp_031:397 ihp_031:398 2.5187691860465113
374 ihp_031:398 ihp_031:399 2.5187691860465113
375 ihp_031:399 ihp_031:400 2.5187691860465113
376 ihp_031:400 ihp_031:401 2.5187691860465113
377 ihp_031:401 ihp_031:402 2.5187691860465113
378 ihp_031:402 ihp_031:403 2.5187691860465113
379 ihp_031:403 ihp_031:404 2.5187691860465113
380 ihp_031:404 ihp_031:405 2.5187691860465113
381 ihp_031:405 ihp_031:406 2.5187691860465113
382 ihp_031:406 ihp_031:407 2.5187691860465113
383 ihp_031:407 ihp_031:408 2.5187691860465113
384 ihp_031:408 ihp_031:409 2.5187691860465113
385 ihp_031:409 ihp_031:410 2.5187691860465113
386 ihp_031:410 ihp_031:411 2.5187691860465113
387 ihp_031:411 ihp_031:412 2.5187691860465113
388 ihp_031:412 ihp_031:413 2.5187691860465113
389 ihp_031:413 ihp_031:414 2.5187691860465113
390 ihp_031:414 ihp_031:415 2.5187691860465113
391 ihp_031:415 ihp_031:416 2.5187691860465113
392 ihp_031:416 ihp_031:417 2.5187691860465113
393 ihp_031:417 ihp_031:418 2.5187691860465113
394 ihp_031:418 ihp_031:419 2.5187691860465113
395 ihp_031:419 ihp_031:420 2.5187691860465113
396 ihp_031:420 ihp_031:421 2.5187691860465113
397 ihp_031:421 ihp_031:422 2.5187691860465113
398 ihp_031:422 ihp_031:423 2.5187691860465113
399 ihp_031:423 ihp_031:424 2.5187691860465113
400 ihp_031:424 ihp_031:425 2.5187691860465113
401 ihp_031:425 ihp_031:426 2.5187691860465113
402 ihp_031:426 ihp_031:427 2.5187691860465113
403 ihp_031:427 ihp_031:428 2.5187691860465113
404 ihp_031:428 ihp_031:429 2.5187691860465113
405 ihp_031:429 ihp_031:430 2.5187691860465113
406 ihp_031:430 ihp_031:431 2.5187691860465113
407 ihp_031:431 ihp_031:432 2.5187691860465113
408 ihp_031:432 ihp_031:433 2.5187691860465113
409 ihp_031:433 ihp_031:434 2.5187691860465113
410 ihp_031:434 ihp_031:435 2.5187691860465113
411 ihp_031:435 ihp_031:436 2.5187691860465113
412 ihp_031:436 ihp_031:26 2.5187691860465113
413 ihp_031:27 ihp_031:437 2.5421944999999995
414 ihp_031:437 ihp_031:438 2.5421944999999995
415 ihp_031:438 ihp_031:439 2.5421944999999995
416 ihp_031:439 ihp_031:440 2.5421944999999995
417 ihp_031:440 ihp_031:441 2.5421944999999995
418 ihp_031:441 ihp_031:442 2.5421944999999995
419 ihp_031:442 ihp_031:443 2.5421944999999995
420 ihp_031:443 ihp_031:444 2.5421944999999995
421 ihp_031:444 ihp_031:445 2.5421944999999995
422 ihp_031:445 ihp_031:446 2.5421944999999995
423 ihp_031:446 ihp_031:447 2.5421944999999995
424 ihp_031:447 ihp_031:448 2.5421944999999995
425 ihp_031:448 ihp_031:449 2.5421944999999995
426 ihp_031:449 ihp_031:450 2.5421944999999995
427 ihp_031:450 ihp_031:451 2.5421944999999995
428 ihp_031:451 ihp_031:452 2.5421944999999995
429 ihp_031:452 ihp_031:453 2.5421944999999995
430 ihp_031:453 ihp_031:454 2.5421944999999995
431 ihp_031:454 ihp_031:455 2.5421944999999995
432 ihp_031:455 ihp_031:456 2.5421944999999995
433 ihp_031:456 ihp_031:457 2.5421944999999995
434 ihp_031:457 ihp_031:458 2.5421944999999995
435 ihp_031:458 ihp_031:459 2.5421944999999995
436 ihp_031:459 ihp_031:460 2.5421944999999995
437 ihp_031:460 ihp_031:461 2.5421944999999995
438 ihp_031:461 ihp_031:462 2.5421944999999995
439 ihp_031:462 ihp_031:463 2.5421944999999995
440 ihp_031:463 ihp_031:464 2.5421944999999995
441 ihp_031:464 ihp_031:465 2.5421944999999995
442 ihp_031:465 ihp_031:466 2.5421944999999995
443 ihp_031:466 ihp_031:467 2.5421944999999995
444 ihp_031:467 ihp_031:468 2.5421944999999995
445 ihp_031:468 ihp_031:469 2.5421944999999995
446 ihp_031:469 ihp_031:470 2.5421944999999995
447 ihp_031:470 ihp_031:471 2.5421944999999995
448 ihp_031:471 ihp_031:472 2.5421944999999995
449 ihp_031:472 ihp_031:473 2.5421944999999995
450 ihp_031:473 ihp_031:474 2.5421944999999995
451 ihp_031:474 ihp_031:475 2.5421944999999995
452 ihp_031:475 ihp_031:476 2.5421944999999995
453 ihp_031:476 ihp_031:477 2.5421944999999995
454 ihp_031:477 ihp_031:478 2.5421944999999995
455 ihp_031:478 ihp_031:479 2.5421944999999995
456 ihp_031:479 ihp_031:480 2.5421944999999995
457 ihp_031:480 ihp_031:481 2.5421944999999995
458 ihp_031:481 ihp_031:482 2.5421944999999995
459 ihp_031:482 ihp_031:483 2.5421944999999995
460 ihp_031:483 ihp_031:484 2.5421944999999995
461 ihp_031:484 ihp_031:485 2.5421944999999995
462 ihp_031:485 ihp_031:28 2.5421944999999995
463 drv:X ihp_031:29 20.0
464 ihp_031:29 ihp_031:6 20.0
465 ihp_031:6 ihp_031:1 20.0
466 ld1:A1 ihp_031:30 20.0
467 ihp_031:30 ihp_031:5 20.0
468 ihp_031:5 ihp_031:15 20.0
469 ld2:A ihp_031:31 20.0
470 ihp_031:31 ihp_031:19 20.0
471 ld3:S ihp_031:32 20.0
472 ihp_031:32 ihp_031:14 20.0
473 ld4:B ihp_031:33 20.0
474 ihp_031:33 ihp_031:23 20.0
475 ld5:A ihp_031:34 20.0
476 ihp_031:34 ihp_031:12 20.0
477 ihp_031:12 ihp_031:20 20.0
478 ld6:S ihp_031:35 20.0
479 ihp_031:35 ihp_031:28 20.0
480 ld7:A ihp_031:36 20.0
481 ihp_031:36 ihp_031:37 20.0
482 ihp_031:37 ihp_031:10 20.0
483 ld8:A0 ihp_031:38 20.0
484 ihp_031:38 ihp_031:39 20.0
485 ihp_031:39 ihp_031:26 20.0
486 ihp_031:4 ihp_031:3 20.0
487 ihp_031:7 ihp_031:8 20.0
488 ihp_031:11 ihp_031:2 20.0
489 ihp_031:13 ihp_031:9 20.0
490 ihp_031:18 ihp_031:17 20.0
491 ihp_031:22 ihp_031:21 20.0
492 ihp_031:24 ihp_031:25 20.0
493 ihp_031:27 ihp_031:16 20.0
*END
