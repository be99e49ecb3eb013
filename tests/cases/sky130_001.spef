*SPEF "IEEE 1481-1998"
*DESIGN "sky130_001"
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

*D_NET sky130_001 194.84106637493744
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld2:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A I *D sky130_fd_sc_hd__inv_1
*I ld4:A I *D sky130_fd_sc_hd__clkbuf_4
*CAP
1 sky130_001:17 0.43626507710689644
2 sky130_001:18 0.43626507710689644
3 sky130_001:19 0.43626507710689644
4 sky130_001:20 0.43626507710689644
5 sky130_001:21 0.43626507710689644
6 sky130_001:22 0.43626507710689644
7 sky130_001:23 0.43626507710689644
8 sky130_001:24 0.43626507710689644
9 sky130_001:25 0.43626507710689644
10 sky130_001:26 0.43626507710689644
11 sky130_001:27 0.43626507710689644
12 sky130_001:28 0.43626507710689644
13 sky130_001:29 0.43626507710689644
14 sky130_001:30 0.43626507710689644
15 sky130_001:31 0.43626507710689644
16 sky130_001:32 0.43626507710689644
17 sky130_001:33 0.43626507710689644
18 sky130_001:34 0.43626507710689644
19 sky130_001:35 0.43626507710689644
20 sky130_001:36 0.43626507710689644
21 sky130_001:37 0.43626507710689644
22 sky130_001:38 0.43626507710689644
23 sky130_001:39 0.43626507710689644
24 sky130_001:40 0.43626507710689644
25 sky130_001:41 0.43626507710689644
26 sky130_001:42 0.43626507710689644
27 sky130_001:43 0.43626507710689644
28 sky130_001:44 0.43626507710689644
29 sky130_001:2 0.43626507710689644
30 sky130_001:45 0.38773995199875
31 sky130_001:46 0.38773995199875
32 sky130_001:47 0.38773995199875
33 sky130_001:48 0.38773995199875
34 sky130_001:49 0.38773995199875
35 sky130_001:50 0.38773995199875
36 sky130_001:51 0.38773995199875
37 sky130_001:52 0.38773995199875
38 sky130_001:53 0.38773995199875
39 sky130_001:54 0.38773995199875
40 sky130_001:55 0.38773995199875
41 sky130_001:56 0.38773995199875
42 sky130_001:57 0.38773995199875
43 sky130_001:58 0.38773995199875
44 sky130_001:59 0.38773995199875
45 sky130_001:4 0.38773995199875
46 sky130_001:60 0.3985690304821875
47 sky130_001:61 0.3985690304821875
48 sky130_001:62 0.3985690304821875
49 sky130_001:63 0.3985690304821875
50 sky130_001:64 0.3985690304821875
51 sky130_001:65 0.3985690304821875
52 sky130_001:66 0.3985690304821875
53 sky130_001:67 0.3985690304821875
54 sky130_001:68 0.3985690304821875
55 sky130_001:69 0.3985690304821875
56 sky130_001:70 0.3985690304821875
57 sky130_001:71 0.3985690304821875
58 sky130_001:72 0.3985690304821875
59 sky130_001:73 0.3985690304821875
60 sky130_001:74 0.3985690304821875
61 sky130_001:75 0.3985690304821875
62 sky130_001:76 0.3985690304821875
63 sky130_001:77 0.3985690304821875
64 sky130_001:78 0.3985690304821875
65 sky130_001:79 0.3985690304821875
66 sky130_001:80 0.3985690304821875
67 sky130_001:81 0.3985690304821875
68 sky130_001:82 0.3985690304821875
69 sky130_001:83 0.3985690304821875
70 sky130_001:84 0.3985690304821875
71 sky130_001:85 0.3985690304821875
72 sky130_001:86 0.3985690304821875
73 sky130_001:87 0.3985690304821875
74 sky130_001:88 0.3985690304821875
75 sky130_001:89 0.3985690304821875
76 sky130_001:90 0.3985690304821875
77 sky130_001:91 0.3985690304821875
78 sky130_001:92 0.3985690304821875
79 sky130_001:93 0.3985690304821875
80 sky130_001:94 0.3985690304821875
81 sky130_001:95 0.3985690304821875
82 sky130_001:96 0.3985690304821875
83 sky130_001:97 0.3985690304821875
84 sky130_001:98 0.3985690304821875
85 sky130_001:99 0.3985690304821875
86 sky130_001:100 0.3985690304821875
87 sky130_001:101 0.3985690304821875
88 sky130_001:102 0.3985690304821875
89 sky130_001:103 0.3985690304821875
90 sky130_001:104 0.3985690304821875
91 sky130_001:105 0.3985690304821875
92 sky130_001:106 0.3985690304821875
93 sky130_001:107 0.3985690304821875
94 sky130_001:108 0.3985690304821875
95 sky130_001:109 0.3985690304821875
96 sky130_001:110 0.3985690304821875
97 sky130_001:111 0.3985690304821875
98 sky130_001:112 0.3985690304821875
99 sky130_001:113 0.3985690304821875
100 sky130_001:114 0.3985690304821875
101 sky130_001:115 0.3985690304821875
102 sky130_001:116 0.3985690304821875
103 sky130_001:117 0.3985690304821875
104 sky130_001:118 0.3985690304821875
105 sky130_001:119 0.3985690304821875
106 sky130_001:120 0.3985690304821875
107 sky130_001:121 0.3985690304821875
108 sky130_001:122 0.3985690304821875
109 sky130_001:5 0.3985690304821875
110 sky130_001:123 0.386694875905
111 sky130_001:124 0.386694875905
112 sky130_001:125 0.386694875905
113 sky130_001:126 0.386694875905
114 sky130_001:127 0.386694875905
115 sky130_001:128 0.386694875905
116 sky130_001:129 0.386694875905
117 sky130_001:130 0.386694875905
118 sky130_001:131 0.386694875905
119 sky130_001:132 0.386694875905
120 sky130_001:133 0.386694875905
121 sky130_001:134 0.386694875905
122 sky130_001:135 0.386694875905
123 sky130_001:136 0.386694875905
124 sky130_001:137 0.386694875905
125 sky130_001:138 0.386694875905
126 sky130_001:139 0.386694875905
127 sky130_001:140 0.386694875905
128 sky130_001:141 0.386694875905
129 sky130_001:142 0.386694875905
130 sky130_001:143 0.386694875905
131 sky130_001:144 0.386694875905
132 sky130_001:145 0.386694875905
133 sky130_001:6 0.386694875905
134 sky130_001:146 0.39363586122
135 sky130_001:147 0.39363586122
136 sky130_001:148 0.39363586122
137 sky130_001:149 0.39363586122
138 sky130_001:8 0.39363586122
139 sky130_001:150 0.44652337626857136
140 sky130_001:151 0.44652337626857136
141 sky130_001:152 0.44652337626857136
142 sky130_001:153 0.44652337626857136
143 sky130_001:154 0.44652337626857136
144 sky130_001:155 0.44652337626857136
145 sky130_001:156 0.44652337626857136
146 sky130_001:157 0.44652337626857136
147 sky130_001:158 0.44652337626857136
148 sky130_001:159 0.44652337626857136
149 sky130_001:160 0.44652337626857136
150 sky130_001:161 0.44652337626857136
151 sky130_001:162 0.44652337626857136
152 sky130_001:163 0.44652337626857136
153 sky130_001:164 0.44652337626857136
154 sky130_001:165 0.44652337626857136
155 sky130_001:166 0.44652337626857136
156 sky130_001:167 0.44652337626857136
157 sky130_001:168 0.44652337626857136
158 sky130_001:169 0.44652337626857136
159 sky130_001:170 0.44652337626857136
160 sky130_001:171 0.44652337626857136
161 sky130_001:172 0.44652337626857136
162 sky130_001:173 0.44652337626857136
163 sky130_001:174 0.44652337626857136
164 sky130_001:175 0.44652337626857136
165 sky130_001:176 0.44652337626857136
166 sky130_001:177 0.44652337626857136
167 sky130_001:178 0.44652337626857136
168 sky130_001:179 0.44652337626857136
169 sky130_001:180 0.44652337626857136
170 sky130_001:181 0.44652337626857136
171 sky130_001:182 0.44652337626857136
172 sky130_001:183 0.44652337626857136
173 sky130_001:184 0.44652337626857136
174 sky130_001:185 0.44652337626857136
175 sky130_001:186 0.44652337626857136
176 sky130_001:187 0.44652337626857136
177 sky130_001:188 0.44652337626857136
178 sky130_001:189 0.44652337626857136
179 sky130_001:190 0.44652337626857136
180 sky130_001:191 0.44652337626857136
181 sky130_001:192 0.44652337626857136
182 sky130_001:193 0.44652337626857136
183 sky130_001:194 0.44652337626857136
184 sky130_001:195 0.44652337626857136
185 sky130_001:196 0.44652337626857136
186 sky130_001:197 0.44652337626857136
187 sky130_001:198 0.44652337626857136
188 sky130_001:199 0.44652337626857136
189 sky130_001:200 0.44652337626857136
190 sky130_001:201 0.44652337626857136
191 sky130_001:202 0.44652337626857136
192 sky130_001:203 0.44652337626857136
193 sky130_001:204 0.44652337626857136
194 sky130_001:205 0.44652337626857136
195 sky130_001:206 0.44652337626857136
196 sky130_001:207 0.44652337626857136
197 sky130_001:208 0.44652337626857136
198 sky130_001:209 0.44652337626857136
199 sky130_001:210 0.44652337626857136
200 sky130_001:211 0.44652337626857136
201 sky130_001:212 0.44652337626857136
202 sky130_001:213 0.44652337626857136
203 sky130_001:214 0.44652337626857136
204 sky130_001:215 0.44652337626857136
205 sky130_001:216 0.44652337626857136
206 sky130_001:217 0.44652337626857136
207 sky130_001:218 0.44652337626857136
208 sky130_001:219 0.44652337626857136
209 sky130_001:220 0.44652337626857136
210 sky130_001:221 0.44652337626857136
211 sky130_001:222 0.44652337626857136
212 sky130_001:223 0.44652337626857136
213 sky130_001:224 0.44652337626857136
214 sky130_001:225 0.44652337626857136
215 sky130_001:226 0.44652337626857136
216 sky130_001:227 0.44652337626857136
217 sky130_001:228 0.44652337626857136
218 sky130_001:229 0.44652337626857136
219 sky130_001:230 0.44652337626857136
220 sky130_001:231 0.44652337626857136
221 sky130_001:232 0.44652337626857136
222 sky130_001:233 0.44652337626857136
223 sky130_001:234 0.44652337626857136
224 sky130_001:235 0.44652337626857136
225 sky130_001:236 0.44652337626857136
226 sky130_001:237 0.44652337626857136
227 sky130_001:238 0.44652337626857136
228 sky130_001:239 0.44652337626857136
229 sky130_001:240 0.44652337626857136
230 sky130_001:241 0.44652337626857136
231 sky130_001:242 0.44652337626857136
232 sky130_001:243 0.44652337626857136
233 sky130_001:244 0.44652337626857136
234 sky130_001:245 0.44652337626857136
235 sky130_001:246 0.44652337626857136
236 sky130_001:247 0.44652337626857136
237 sky130_001:248 0.44652337626857136
238 sky130_001:249 0.44652337626857136
239 sky130_001:250 0.44652337626857136
240 sky130_001:251 0.44652337626857136
241 sky130_001:252 0.44652337626857136
242 sky130_001:253 0.44652337626857136
243 sky130_001:254 0.44652337626857136
244 sky130_001:255 0.44652337626857136
245 sky130_001:256 0.44652337626857136
246 sky130_001:257 0.44652337626857136
247 sky130_001:258 0.44652337626857136
248 sky130_001:259 0.44652337626857136
249 sky130_001:260 0.44652337626857136
250 sky130_001:261 0.44652337626857136
251 sky130_001:262 0.44652337626857136
252 sky130_001:263 0.44652337626857136
253 sky130_001:264 0.44652337626857136
254 sky130_001:265 0.44652337626857136
255 sky130_001:266 0.44652337626857136
256 sky130_001:267 0.44652337626857136
257 sky130_001:268 0.44652337626857136
258 sky130_001:269 0.44652337626857136
259 sky130_001:270 0.44652337626857136
260 sky130_001:271 0.44652337626857136
261 sky130_001:272 0.44652337626857136
262 sky130_001:273 0.44652337626857136
263 sky130_001:274 0.44652337626857136
264 sky130_001:275 0.44652337626857136
265 sky130_001:276 0.44652337626857136
266 sky130_001:277 0.44652337626857136
267 sky130_001:278 0.44652337626857136
268 sky130_001:279 0.44652337626857136
269 sky130_001:280 0.44652337626857136
270 sky130_001:281 0.44652337626857136
271 sky130_001:282 0.44652337626857136
272 sky130_001:283 0.44652337626857136
273 sky130_001:284 0.44652337626857136
274 sky130_001:285 0.44652337626857136
275 sky130_001:286 0.44652337626857136
276 sky130_001:287 0.44652337626857136
277 sky130_001:288 0.44652337626857136
278 sky130_001:9 0.44652337626857136
279 sky130_001:289 0.3989557794894915
280 sky130_001:290 0.3989557794894915
281 sky130_001:291 0.3989557794894915
282 sky130_001:292 0.3989557794894915
283 sky130_001:293 0.3989557794894915
284 sky130_001:294 0.3989557794894915
285 sky130_001:295 0.3989557794894915
286 sky130_001:296 0.3989557794894915
287 sky130_001:297 0.3989557794894915
288 sky130_001:298 0.3989557794894915
289 sky130_001:299 0.3989557794894915
290 sky130_001:300 0.3989557794894915
291 sky130_001:301 0.3989557794894915
292 sky130_001:302 0.3989557794894915
293 sky130_001:303 0.3989557794894915
294 sky130_001:304 0.3989557794894915
295 sky130_001:305 0.3989557794894915
296 sky130_001:306 0.3989557794894915
297 sky130_001:307 0.3989557794894915
298 sky130_001:308 0.3989557794894915
299 sky130_001:309 0.3989557794894915
300 sky130_001:310 0.3989557794894915
301 sky130_001:311 0.3989557794894915
302 sky130_001:312 0.3989557794894915
303 sky130_001:313 0.3989557794894915
304 sky130_001:314 0.3989557794894915
305 sky130_001:315 0.3989557794894915
306 sky130_001:316 0.3989557794894915
307 sky130_001:317 0.3989557794894915
308 sky130_001:318 0.3989557794894915
309 sky130_001:319 0.3989557794894915
310 sky130_001:320 0.3989557794894915
311 sky130_001:321 0.3989557794894915
312 sky130_001:322 0.3989557794894915
313 sky130_001:323 0.3989557794894915
314 sky130_001:324 0.3989557794894915
315 sky130_001:325 0.3989557794894915
316 sky130_001:326 0.3989557794894915
317 sky130_001:327 0.3989557794894915
318 sky130_001:328 0.3989557794894915
319 sky130_001:329 0.3989557794894915
320 sky130_001:330 0.3989557794894915
321 sky130_001:331 0.3989557794894915
322 sky130_001:332 0.3989557794894915
323 sky130_001:333 0.3989557794894915
324 sky130_001:334 0.3989557794894915
325 sky130_001:335 0.3989557794894915
326 sky130_001:336 0.3989557794894915
327 sky130_001:337 0.3989557794894915
328 sky130_001:338 0.3989557794894915
329 sky130_001:339 0.3989557794894915
330 sky130_001:340 0.3989557794894915
331 sky130_001:341 0.3989557794894915
332 sky130_001:342 0.3989557794894915
333 sky130_001:343 0.3989557794894915
334 sky130_001:344 0.3989557794894915
335 sky130_001:345 0.3989557794894915
336 sky130_001:346 0.3989557794894915
337 sky130_001:11 0.3989557794894915
338 sky130_001:347 0.44686220135042004
339 sky130_001:348 0.44686220135042004
340 sky130_001:349 0.44686220135042004
341 sky130_001:350 0.44686220135042004
342 sky130_001:351 0.44686220135042004
343 sky130_001:352 0.44686220135042004
344 sky130_001:353 0.44686220135042004
345 sky130_001:354 0.44686220135042004
346 sky130_001:355 0.44686220135042004
347 sky130_001:356 0.44686220135042004
348 sky130_001:357 0.44686220135042004
349 sky130_001:358 0.44686220135042004
350 sky130_001:359 0.44686220135042004
351 sky130_001:360 0.44686220135042004
352 sky130_001:361 0.44686220135042004
353 sky130_001:362 0.44686220135042004
354 sky130_001:363 0.44686220135042004
355 sky130_001:364 0.44686220135042004
356 sky130_001:365 0.44686220135042004
357 sky130_001:366 0.44686220135042004
358 sky130_001:367 0.44686220135042004
359 sky130_001:368 0.44686220135042004
360 sky130_001:369 0.44686220135042004
361 sky130_001:370 0.44686220135042004
362 sky130_001:371 0.44686220135042004
363 sky130_001:372 0.44686220135042004
364 sky130_001:373 0.44686220135042004
365 sky130_001:374 0.44686220135042004
366 sky130_001:375 0.44686220135042004
367 sky130_001:376 0.44686220135042004
368 sky130_001:377 0.44686220135042004
369 sky130_001:378 0.44686220135042004
370 sky130_001:379 0.44686220135042004
371 sky130_001:380 0.44686220135042004
372 sky130_001:381 0.44686220135042004
373 sky130_001:382 0.44686220135042004
374 sky130_001:383 0.44686220135042004
375 sky130_001:384 0.44686220135042004
376 sky130_001:385 0.44686220135042004
377 sky130_001:386 0.44686220135042004
378 sky130_001:387 0.44686220135042004
379 sky130_001:388 0.44686220135042004
380 sky130_001:389 0.44686220135042004
381 sky130_001:390 0.44686220135042004
382 sky130_001:391 0.44686220135042004
383 sky130_001:392 0.44686220135042004
384 sky130_001:393 0.44686220135042004
385 sky130_001:394 0.44686220135042004
386 sky130_001:395 0.44686220135042004
387 sky130_001:396 0.44686220135042004
388 sky130_001:397 0.44686220135042004
389 sky130_001:398 0.44686220135042004
390 sky130_001:399 0.44686220135042004
391 sky130_001:400 0.44686220135042004
392 sky130_001:401 0.44686220135042004
393 sky130_001:402 0.44686220135042004
394 sky130_001:403 0.44686220135042004
395 sky130_001:404 0.44686220135042004
396 sky130_001:405 0.44686220135042004
397 sky130_001:406 0.44686220135042004
398 sky130_001:407 0.44686220135042004
399 sky130_001:408 0.44686220135042004
400 sky130_001:409 0.44686220135042004
401 sky130_001:410 0.44686220135042004
402 sky130_001:411 0.44686220135042004
403 sky130_001:412 0.44686220135042004
404 sky130_001:413 0.44686220135042004
405 sky130_001:414 0.44686220135042004
406 sky130_001:415 0.44686220135042004
407 sky130_001:416 0.44686220135042004
408 sky130_001:417 0.44686220135042004
409 sky130_001:418 0.44686220135042004
410 sky130_001:419 0.44686220135042004
411 sky130_001:420 0.44686220135042004
412 sky130_001:421 0.44686220135042004
413 sky130_001:422 0.44686220135042004
414 sky130_001:423 0.44686220135042004
415 sky130_001:424 0.44686220135042004
416 sky130_001:425 0.44686220135042004
417 sky130_001:426 0.44686220135042004
418 sky130_001:427 0.44686220135042004
419 sky130_001:428 0.44686220135042004
420 sky130_001:429 0.44686220135042004
421 sky130_001:430 0.44686220135042004
422 sky130_001:431 0.44686220135042004
423 sky130_001:432 0.44686220135042004
424 sky130_001:433 0.44686220135042004
425 sky130_001:434 0.44686220135042004
426 sky130_001:435 0.44686220135042004
427 sky130_001:436 0.44686220135042004
428 sky130_001:437 0.44686220135042004
429 sky130_001:438 0.44686220135042004
430 sky130_001:439 0.44686220135042004
431 sky130_001:440 0.44686220135042004
432 sky130_001:441 0.44686220135042004
433 sky130_001:442 0.44686220135042004
434 sky130_001:443 0.44686220135042004
435 sky130_001:444 0.44686220135042004
436 sky130_001:445 0.44686220135042004
437 sky130_001:446 0.44686220135042004
438 sky130_001:447 0.44686220135042004
439 sky130_001:448 0.44686220135042004
440 sky130_001:449 0.44686220135042004
441 sky130_001:450 0.44686220135042004
442 sky130_001:451 0.44686220135042004
443 sky130_001:452 0.44686220135042004
444 sky130_001:453 0.44686220135042004
445 sky130_001:454 0.44686220135042004
446 sky130_001:455 0.44686220135042004
447 sky130_001:456 0.44686220135042004
448 sky130_001:457 0.44686220135042004
449 sky130_001:458 0.44686220135042004
450 sky130_001:459 0.44686220135042004
451 sky130_001:460 0.44686220135042004
452 sky130_001:461 0.44686220135042004
453 sky130_001:462 0.44686220135042004
454 sky130_001:463 0.44686220135042004
455 sky130_001:464 0.44686220135042004
456 sky130_001:13 0.44686220135042004
*RES
1 sky130_001:1 sky130_001:17 0.3822531609195402
2 sky130_001:17 sky130_001:18 0.3822531609195402
3 sky130_001:18 sky130_001:19 0.3822531609195402
4 sky130_001:19 sky130_001:20 0.3822531609195402
5 sky130_001:20 sky130_001:21 0.3822531609195402
6 sky130_001:21 sky130_001:22 0.3822531609195402
7 sky130_001:22 sky130_001:23 0.3822531609195402
8 sky130_001:23 sky130_001:24 0.3822531609195402
9 sky130_001:24 sky130_001:25 0.3822531609195402
10 sky130_001:25 sky130_001:26 0.3822531609195402
11 sky130_001:26 sky130_001:27 0.3822531609195402
12 sky130_001:27 sky130_001:28 0.3822531609195402
13 sky130_001:28 sky130_001:29 0.3822531609195402
14 sky130_001:29 sky130_001:30 0.3822531609195402
15 sky130_001:30 sky130_001:31 0.3822531609195402
16 sky130_001:31 sky130_001:32 0.3822531609195402
17 sky130_001:32 sky130_001:33 0.3822531609195402
18 sky130_001:33 sky130_001:34 0.3822531609195402
19 sky130_001:34 sky130_001:35 0.3822531609195402
20 sky130_001:35 sky130_001:36 0.3822531609195402
21 sky130_001:36 sky130_001:37 0.3822531609195402
22 sky130_001:37 sky130_001:38 0.3822531609195402
23 sky130_001:38 sky130_001:39 0.3822531609195402
24 sky130_001:39 sky130_001:40 0.3822531609195402
25 sky130_001:40 sky130_001:41 0.3822531609195402
26 sky130_001:41 sky130_001:42 0.3822531609195402
27 sky130_001:42 sky130_001:43 0.3822531609195402
28 sky130_001:43 sky130_001:44 0.3822531609195402
29 sky130_001:44 sky130_001:2 0.3822531609195402
30 sky130_001:3 sky130_001:45 2.156668526785714
31 sky130_001:45 sky130_001:46 2.156668526785714
32 sky130_001:46 sky130_001:47 2.156668526785714
33 sky130_001:47 sky130_001:48 2.156668526785714
34 sky130_001:48 sky130_001:49 2.156668526785714
35 sky130_001:49 sky130_001:50 2.156668526785714
36 sky130_001:50 sky130_001:51 2.156668526785714
37 sky130_001:51 sky130_001:52 2.156668526785714
38 sky130_001:52 sky130_001:53 2.156668526785714
39 sky130_001:53 sky130_001:54 2.156668526785714
40 sky130_001:54 sky130_001:55 2.156668526785714
41 sky130_001:55 sky130_001:56 2.156668526785714
42 sky130_001:56 sky130_001:57 2.156668526785714
43 sky130_001:57 sky130_001:58 2.156668526785714
44 sky130_001:58 sky130_001:59 2.156668526785714
45 sky130_001:59 sky130_001:4 2.156668526785714
46 sky130_001:4 sky130_001:60 2.2169015066964284
47 sky130_001:60 sky130_001:61 2.2169015066964284
48 sky130_001:61 sky130_001:62 2.2169015066964284
49 sky130_001:62 sky130_001:63 2.2169015066964284
50 sky130_001:63 sky130_001:64 2.2169015066964284
51 sky130_001:64 sky130_001:65 2.2169015066964284
52 sky130_001:65 sky130_001:66 2.2169015066964284
53 sky130_001:66 sky130_001:67 2.2169015066964284
54 sky130_001:67 sky130_001:68 2.2169015066964284
55 sky130_001:68 sky130_001:69 2.2169015066964284
56 sky130_001:69 sky130_001:70 2.2169015066964284
57 sky130_001:70 sky130_001:71 2.2169015066964284
58 sky130_001:71 sky130_001:72 2.2169015066964284
59 sky130_001:72 sky130_001:73 2.2169015066964284
60 sky130_001:73 sky130_001:74 2.2169015066964284
61 sky130_001:74 sky130_001:75 2.2169015066964284
62 sky130_001:75 sky130_001:76 2.2169015066964284
63 sky130_001:76 sky130_001:77 2.2169015066964284
64 sky130_001:77 sky130_001:78 2.2169015066964284
65 sky130_001:78 sky130_001:79 2.2169015066964284
66 sky130_001:79 sky130_001:80 2.2169015066964284
67 sky130_001:80 sky130_001:81 2.2169015066964284
68 sky130_001:81 sky130_001:82 2.2169015066964284
69 sky130_001:82 sky130_001:83 2.2169015066964284
70 sky130_001:83 sky130_001:84 2.2169015066964284
71 sky130_001:84 sky130_001:85 2.2169015066964284
72 sky130_001:85 sky130_001:86 2.2169015066964284
73 sky130_001:86 sky130_001:87 2.2169015066964284
74 sky130_001:87 sky130_001:88 2.2169015066964284
75 sky130_001:88 sky130_001:89 2.2169015066964284
76 sky130_001:89 sky130_001:90 2.2169015066964284
77 sky130_001:90 sky130_001:91 2.2169015066964284
78 sky130_001:91 sky130_001:92 2.2169015066964284
79 sky130_001:92 sky130_001:93 2.2169015066964284
80 sky130_001:93 sky130_001:94 2.2169015066964284
81 sky130_001:94 sky130_001:95 2.2169015066964284
82 sky130_001:95 sky130_001:96 2.2169015066964284
83 sky130_001:96 sky130_001:97 2.2169015066964284
84 sky130_001:97 sky130_001:98 2.2169015066964284
85 sky130_001:98 sky130_001:99 2.2169015066964284
86 sky130_001:99 sky130_001:100 2.2169015066964284
87 sky130_001:100 sky130_001:101 2.2169015066964284
88 sky130_001:101 sky130_001:102 2.2169015066964284
89 sky130_001:102 sky130_001:103 2.2169015066964284
90 sky130_001:103 sky130_001:104 2.2169015066964284
91 sky130_001:104 sky130_001:105 2.2169015066964284
92 sky130_001:105 sky130_001:106 2.2169015066964284
93 sky130_001:106 sky130_001:107 2.2169015066964284
94 sky130_001:107 sky130_001:108 2.2169015066964284
95 sky130_001:108 sky130_001:109 2.2169015066964284
96 sky130_001:109 sky130_001:110 2.2169015066964284
97 sky130_001:110 sky130_001:111 2.2169015066964284
98 sky130_001:111 sky130_001:112 2.2169015066964284
99 sky130_001:112 sky130_001:113 2.2169015066964284
100 sky130_001:113 sky130_001:114 2.2169015066964284
101 sky130_001:114 sky130_001:115 2.2169015066964284
102 sky130_001:115 sky130_001:116 2.2169015066964284
103 sky130_001:116 sky130_001:117 2.2169015066964284
104 sky130_001:117 sky130_001:118 2.2169015066964284
105 sky130_001:118 sky130_001:119 2.2169015066964284
106 sky130_001:119 sky130_001:120 2.2169015066964284
107 sky130_001:120 sky130_001:121 2.2169015066964284
108 sky130_001:121 sky130_001:122 2.2169015066964284
109 sky130_001:122 sky130_001:5 2.2169015066964284
110 sky130_001:5 sky130_001:123 2.1508556547619047
111 sky130_001:123 sky130_001:124 2.1508556547619047
112 sky130_001:124 sky130_001:125 2.1508556547619047
113 sky130_001:125 sky130_001:126 2.1508556547619047
114 sky130_001:126 sky130_001:127 2.1508556547619047
115 sky130_001:127 sky130_001:128 2.1508556547619047
116 sky130_001:128 sky130_001:129 2.1508556547619047
117 sky130_001:129 sky130_001:130 2.1508556547619047
118 sky130_001:130 sky130_001:131 2.1508556547619047
119 sky130_001:131 sky130_001:132 2.1508556547619047
120 sky130_001:132 sky130_001:133 2.1508556547619047
121 sky130_001:133 sky130_001:134 2.1508556547619047
122 sky130_001:134 sky130_001:135 2.1508556547619047
123 sky130_001:135 sky130_001:136 2.1508556547619047
124 sky130_001:136 sky130_001:137 2.1508556547619047
125 sky130_001:137 sky130_001:138 2.1508556547619047
126 sky130_001:138 sky130_001:139 2.1508556547619047
127 sky130_001:139 sky130_001:140 2.1508556547619047
128 sky130_001:140 sky130_001:141 2.1508556547619047
129 sky130_001:141 sky130_001:142 2.1508556547619047
130 sky130_001:142 sky130_001:143 2.1508556547619047
131 sky130_001:143 sky130_001:144 2.1508556547619047
132 sky130_001:144 sky130_001:145 2.1508556547619047
133 sky130_001:145 sky130_001:6 2.1508556547619047
134 sky130_001:7 sky130_001:146 0.3449016666666667
135 sky130_001:146 sky130_001:147 0.3449016666666667
136 sky130_001:147 sky130_001:148 0.3449016666666667
137 sky130_001:148 sky130_001:149 0.3449016666666667
138 sky130_001:149 sky130_001:8 0.3449016666666667
139 sky130_001:1 sky130_001:150 0.3912414285714286
140 sky130_001:150 sky130_001:151 0.3912414285714286
141 sky130_001:151 sky130_001:152 0.3912414285714286
142 sky130_001:152 sky130_001:153 0.3912414285714286
143 sky130_001:153 sky130_001:154 0.3912414285714286
144 sky130_001:154 sky130_001:155 0.3912414285714286
145 sky130_001:155 sky130_001:156 0.3912414285714286
146 sky130_001:156 sky130_001:157 0.3912414285714286
147 sky130_001:157 sky130_001:158 0.3912414285714286
148 sky130_001:158 sky130_001:159 0.3912414285714286
149 sky130_001:159 sky130_001:160 0.3912414285714286
150 sky130_001:160 sky130_001:161 0.3912414285714286
151 sky130_001:161 sky130_001:162 0.3912414285714286
152 sky130_001:162 sky130_001:163 0.3912414285714286
153 sky130_001:163 sky130_001:164 0.3912414285714286
154 sky130_001:164 sky130_001:165 0.3912414285714286
155 sky130_001:165 sky130_001:166 0.3912414285714286
156 sky130_001:166 sky130_001:167 0.3912414285714286
157 sky130_001:167 sky130_001:168 0.3912414285714286
158 sky130_001:168 sky130_001:169 0.3912414285714286
159 sky130_001:169 sky130_001:170 0.3912414285714286
160 sky130_001:170 sky130_001:171 0.3912414285714286
161 sky130_001:171 sky130_001:172 0.3912414285714286
162 sky130_001:172 sky130_001:173 0.3912414285714286
163 sky130_001:173 sky130_001:174 0.3912414285714286
164 sky130_001:174 sky130_001:175 0.3912414285714286
165 sky130_001:175 sky130_001:176 0.3912414285714286
166 sky130_001:176 sky130_001:177 0.3912414285714286
167 sky130_001:177 sky130_001:178 0.3912414285714286
168 sky130_001:178 sky130_001:179 0.3912414285714286
169 sky130_001:179 sky130_001:180 0.3912414285714286
170 sky130_001:180 sky130_001:181 0.3912414285714286
171 sky130_001:181 sky130_001:182 0.3912414285714286
172 sky130_001:182 sky130_001:183 0.3912414285714286
173 sky130_001:183 sky130_001:184 0.3912414285714286
174 sky130_001:184 sky130_001:185 0.3912414285714286
175 sky130_001:185 sky130_001:186 0.3912414285714286
176 sky130_001:186 sky130_001:187 0.3912414285714286
177 sky130_001:187 sky130_001:188 0.3912414285714286
178 sky130_001:188 sky130_001:189 0.3912414285714286
179 sky130_001:189 sky130_001:190 0.3912414285714286
180 sky130_001:190 sky130_001:191 0.3912414285714286
181 sky130_001:191 sky130_001:192 0.3912414285714286
182 sky130_001:192 sky130_001:193 0.3912414285714286
183 sky130_001:193 sky130_001:194 0.3912414285714286
184 sky130_001:194 sky130_001:195 0.3912414285714286
185 sky130_001:195 sky130_001:196 0.3912414285714286
186 sky130_001:196 sky130_001:197 0.3912414285714286
187 sky130_001:197 sky130_001:198 0.3912414285714286
188 sky130_001:198 sky130_001:199 0.3912414285714286
189 sky130_001:199 sky130_001:200 0.3912414285714286
190 sky130_001:200 sky130_001:201 0.3912414285714286
191 sky130_001:201 sky130_001:202 0.3912414285714286
192 sky130_001:202 sky130_001:203 0.3912414285714286
193 sky130_001:203 sky130_001:204 0.3912414285714286
194 sky130_001:204 sky130_001:205 0.3912414285714286
195 sky130_001:205 sky130_001:206 0.3912414285714286
196 sky130_001:206 sky130_001:207 0.3912414285714286
197 sky130_001:207 sky130_001:208 0.3912414285714286
198 sky130_001:208 sky130_001:209 0.3912414285714286
199 sky130_001:209 sky130_001:210 0.3912414285714286
200 sky130_001:210 sky130_001:211 0.3912414285714286
201 sky130_001:211 sky130_001:212 0.3912414285714286
202 sky130_001:212 sky130_001:213 0.3912414285714286
203 sky130_001:213 sky130_001:214 0.3912414285714286
204 sky130_001:214 sky130_001:215 0.3912414285714286
205 sky130_001:215 sky130_001:216 0.3912414285714286
206 sky130_001:216 sky130_001:217 0.3912414285714286
207 sky130_001:217 sky130_001:218 0.3912414285714286
208 sky130_001:218 sky130_001:219 0.3912414285714286
209 sky130_001:219 sky130_001:220 0.3912414285714286
210 sky130_001:220 sky130_001:221 0.3912414285714286
211 sky130_001:221 sky130_001:222 0.3912414285714286
212 sky130_001:222 sky130_001:223 0.3912414285714286
213 sky130_001:223 sky130_001:224 0.3912414285714286
214 sky130_001:224 sky130_001:225 0.3912414285714286
215 sky130_001:225 sky130_001:226 0.3912414285714286
216 sky130_001:226 sky130_001:227 0.3912414285714286
217 sky130_001:227 sky130_001:228 0.3912414285714286
218 sky130_001:228 sky130_001:229 0.3912414285714286
219 sky130_001:229 sky130_001:230 0.3912414285714286
220 sky130_001:230 sky130_001:231 0.3912414285714286
221 sky130_001:231 sky130_001:232 0.3912414285714286
222 sky130_001:232 sky130_001:233 0.3912414285714286
223 sky130_001:233 sky130_001:234 0.3912414285714286
224 sky130_001:234 sky130_001:235 0.3912414285714286
225 sky130_001:235 sky130_001:236 0.3912414285714286
226 sky130_001:236 sky130_001:237 0.3912414285714286
227 sky130_001:237 sky130_001:238 0.3912414285714286
228 sky130_001:238 sky130_001:239 0.3912414285714286
229 sky130_001:239 sky130_001:240 0.3912414285714286
230 sky130_001:240 sky130_001:241 0.3912414285714286
231 sky130_001:241 sky130_001:242 0.3912414285714286
232 sky130_001:242 sky130_001:243 0.3912414285714286
233 sky130_001:243 sky130_001:244 0.3912414285714286
234 sky130_001:244 sky130_001:245 0.3912414285714286
235 sky130_001:245 sky130_001:246 0.3912414285714286
236 sky130_001:246 sky130_001:247 0.3912414285714286
237 sky130_001:247 sky130_001:248 0.3912414285714286
238 sky130_001:248 sky130_001:249 0.3912414285714286
239 sky130_001:249 sky130_001:250 0.3912414285714286
240 sky130_001:250 sky130_001:251 0.3912414285714286
241 sky130_001:251 sky130_001:252 0.3912414285714286
242 sky130_001:252 sky130_001:253 0.3912414285714286
243 sky130_001:253 sky130_001:254 0.3912414285714286
244 sky130_001:254 sky130_001:255 0.3912414285714286
245 sky130_001:255 sky130_001:256 0.3912414285714286
246 sky130_001:256 sky130_001:257 0.3912414285714286
247 sky130_001:257 sky130_001:258 0.3912414285714286
248 sky130_001:258 sky130_001:259 0.3912414285714286
249 sky130_001:259 sky130_001:260 0.3912414285714286
250 sky130_001:260 sky130_001:261 0.3912414285714286
251 sky130_001:261 sky130_001:262 0.3912414285714286
252 sky130_001:262 sky130_001:263 0.3912414285714286
253 sky130_001:263 sky130_001:264 0.3912414285714286
254 sky130_001:264 sky130_001:265 0.3912414285714286
255 sky130_001:265 sky130_001:266 0.3912414285714286
256 sky130_001:266 sky130_001:267 0.3912414285714286
257 sky130_001:267 sky130_001:268 0.3912414285714286
258 sky130_001:268 sky130_001:269 0.3912414285714286
259 sky130_001:269 sky130_001:270 0.3912414285714286
260 sky130_001:270 sky130_001:271 0.3912414285714286
261 sky130_001:271 sky130_001:272 0.3912414285714286
262 sky130_001:272 sky130_001:273 0.3912414285714286
263 sky130_001:273 sky130_001:274 0.3912414285714286
264 sky130_001:274 sky130_001:275 0.3912414285714286
265 sky130_001:275 sky130_001:276 0.3912414285714286
266 sky130_001:276 sky130_001:277 0.3912414285714286
267 sky130_001:277 sky130_001:278 0.3912414285714286
268 sky130_001:278 sky130_001:279 0.3912414285714286
269 sky130_001:279 sky130_001:280 0.3912414285714286
270 sky130_001:280 sky130_001:281 0.3912414285714286
271 sky130_001:281 sky130_001:282 0.3912414285714286
272 sky130_001:282 sky130_001:283 0.3912414285714286
273 sky130_001:283 sky130_001:284 0.3912414285714286
274 sky130_001:284 sky130_001:285 0.3912414285714286
275 sky130_001:285 sky130_001:286 0.3912414285714286
276 sky130_001:286 sky130_001:287 0.3912414285714286
277 sky130_001:287 sky130_001:288 0.3912414285714286
278 sky130_001:288 sky130_001:9 0.3912414285714286
279 sky130_001:10 sky130_001:289 2.219052663438257
280 sky130_001:289 sky130_001:290 2.219052663438257
281 sky130_001:290 sky130_001:291 2.219052663438257
282 sky130_001:291 sky130_001:292 2.219052663438257
283 sky130_001:292 sky130_001:293 2.219052663438257
284 sky130_001:293 sky130_001:294 2.219052663438257
285 sky130_001:294 sky130_001:295 2.219052663438257
286 sky130_001:295 sky130_001:296 2.219052663438257
287 sky130_001:296 sky130_001:297 2.219052663438257
288 sky130_001:297 sky130_001:298 2.219052663438257
289 sky130_001:298 sky130_001:299 2.219052663438257
290 sky130_001:299 sky130_001:300 2.219052663438257
291 sky130_001:300 sky130_001:301 2.219052663438257
292 sky130_001:301 sky130_001:302 2.219052663438257
293 sky130_001:302 sky130_001:303 2.219052663438257
294 sky130_001:303 sky130_001:304 2.219052663438257
295 sky130_001:304 sky130_001:305 2.219052663438257
296 sky130_001:305 sky130_001:306 2.219052663438257
297 sky130_001:306 sky130_001:307 2.219052663438257
298 sky130_001:307 sky130_001:308 2.219052663438257
299 sky130_001:308 sky130_001:309 2.219052663438257
300 sky130_001:309 sky130_001:310 2.219052663438257
301 sky130_001:310 sky130_001:311 2.219052663438257
302 sky130_001:311 sky130_001:312 2.219052663438257
303 sky130_001:312 sky130_001:313 2.219052663438257
304 sky130_001:313 sky130_001:314 2.219052663438257
305 sky130_001:314 sky130_001:315 2.219052663438257
306 sky130_001:315 sky130_001:316 2.219052663438257
307 sky130_001:316 sky130_001:317 2.219052663438257
308 sky130_001:317 sky130_001:318 2.219052663438257
309 sky130_001:318 sky130_001:319 2.219052663438257
310 sky130_001:319 sky130_001:320 2.219052663438257
311 sky130_001:320 sky130_001:321 2.219052663438257
312 sky130_001:321 sky130_001:322 2.219052663438257
313 sky130_001:322 sky130_001:323 2.219052663438257
314 sky130_001:323 sky130_001:324 2.219052663438257
315 sky130_001:324 sky130_001:325 2.219052663438257
316 sky130_001:325 sky130_001:326 2.219052663438257
317 sky130_001:326 sky130_001:327 2.219052663438257
318 sky130_001:327 sky130_001:328 2.219052663438257
319 sky130_001:328 sky130_001:329 2.219052663438257
320 sky130_001:329 sky130_001:330 2.219052663438257
321 sky130_001:330 sky130_001:331 2.219052663438257
322 sky130_001:331 sky130_001:332 2.219052663438257
323 sky130_001:332 sky130_001:333 2.219052663438257
324 sky130_001:333 sky130_001:334 2.219052663438257
325 sky130_001:334 sky130_001:335 2.219052663438257
326 sky130_001:335 sky130_001:336 2.219052663438257
327 sky130_001:336 sky130_001:337 2.219052663438257
328 sky130_001:337 sky130_001:338 2.219052663438257
329 sky130_001:338 sky130_001:339 2.219052663438257
330 sky130_001:339 sky130_001:340 2.219052663438257
331 sky130_001:340 sky130_001:341 2.219052663438257
332 sky130_001:341 sky130_001:342 2.219052663438257
333 sky130_001:342 sky130_001:343 2.219052663438257
334 sky130_001:343 sky130_001:344 2.219052663438257
335 sky130_001:344 sky130_001:345 2.219052663438257
336 sky130_001:345 sky130_001:346 2.219052663438257
337 sky130_001:346 sky130_001:11 2.219052663438257
338 sky130_001:12 sky130_001:347 0.39153830532212885
339 sky130_001:347 sky130_001:348 0.39153830532212885
340 sky130_001:348 sky130_001:349 0.39153830532212885
341 sky130_001:349 sky130_001:350 0.39153830532212885
342 sky130_001:350 sky130_001:351 0.39153830532212885
343 sky130_001:351 sky130_001:352 0.39153830532212885
344 sky130_001:352 sky130_001:353 0.39153830532212885
345 sky130_001:353 sky130_001:354 0.39153830532212885
346 sky130_001:354 sky130_001:355 0.39153830532212885
347 sky130_001:355 sky130_001:356 0.39153830532212885
348 sky130_001:356 sky130_001:357 0.39153830532212885
349 sky130_001:357 sky130_001:358 0.39153830532212885
350 sky130_001:358 sky130_001:359 0.39153830532212885
351 sky130_001:359 sky130_001:360 0.39153830532212885
352 sky130_001:360 sky130_001:361 0.39153830532212885
353 sky130_001:361 sky130_001:362 0.39153830532212885
354 sky130_001:362 sky130_001:363 0.39153830532212885
355 sky130_001:363 sky130_001:364 0.39153830532212885
356 sky130_001:364 sky130_001:365 0.39153830532212885
357 sky130_001:365 sky130_001:366 0.39153830532212885
358 sky130_001:366 sky130_001:367 0.39153830532212885
359 sky130_001:367 sky130_001:368 0.39153830532212885
360 sky130_001:368 sky130_001:369 0.39153830532212885
361 sky130_001:369 sky130_001:370 0.39153830532212885
362 sky130_001:370 sky130_001:371 0.39153830532212885
363 sky130_001:371 sky130_001:372 0.39153830532212885
364 sky130_001:372 sky130_001:373 0.39153830532212885
365 sky130_001:373 sky130_001:374 0.39153830532212885
366 sky130_001:374 sky130_001:375 0.39153830532212885
367 sky130_001:375 sky130_001:376 0.39153830532212885
368 sky130_001:376 sky130_001:377 0.39153830532212885
369 sky130_001:377 sky130_001:378 0.39153830532212885
370 sky130_001:378 sky130_001:379 0.39153830532212885
371 sky130_001:379 sky130_001:380 0.39153830532212885
372 sky130_001:380 sky130_001:381 0.39153830532212885
373 sky130_001:381 sky130_001:382 0.39153830532212885
374 sky130_001:382 sky130_001:383 0.39153830532212885
375 sky130_001:383 sky130_001:384 0.39153830532212885
376 sky130_001:384 sky130_001:385 0.39153830532212885
377 sky130_001:385 sky130_001:386 0.39153830532212885
378 sky130_001:386 sky130_001:387 0.39153830532212885
379 sky130_001:387 sky130_001:388 0.39153830532212885
380 sky130_001:388 sky130_001:389 0.39153830532212885
381 sky130_001:389 sky130_001:390 0.39153830532212885
382 sky130_001:390 sky130_001:391 0.39153830532212885
383 sky130_001:391 sky130_001:392 0.39153830532212885
384 sky130_001:392 sky130_001:393 0.39153830532212885
385 sky130_001:393 sky130_001:394 0.39153830532212885
386 sky130_001:394 sky130_001:395 0.39153830532212885
387 sky130_001:395 sky130_001:396 0.39153830532212885
388 sky130_001:396 sky130_001:397 0.39153830532212885
389 sky130_001:397 sky130_001:398 0.39153830532212885
390 sky130_001:398 sky130_001:399 0.39153830532212885
391 sky130_001:399 sky130_001:400 0.39153830532212885
392 sky130_001:400 sky130_001:401 0.39153830532212885
393 sky130_001:401 sky130_001:402 0.39153830532212885
394 sky130_001:402 sky130_001:403 0.39153830532212885
395 sky130_001:403 sky130_001:404 0.39153830532212885
396 sky130_001:404 sky130_001:405 0.39153830532212885
397 sky130_001:405 sky130_001:406 0.39153830532212885
398 sky130_001:406 sky130_001:407 0.39153830532212885
399 sky130_001:407 sky130_001:408 0.39153830532212885
400 sky130_001:408 sky130_001:409 0.39153830532212885
401 sky130_001:409 sky130_001:410 0.39153830532212885
402 sky130_001:410 sky130_001:411 0.39153830532212885
403 sky130_001:411 sky130_001:412 0.39153830532212885
404 sky130_001:412 sky130_001:413 0.39153830532212885
405 sky130_001:413 sky130_001:414 0.39153830532212885
406 sky130_001:414 sky130_001:415 0.39153830532212885
407 sky130_001:415 sky130_001:416 0.39153830532212885
408 sky130_001:416 sky130_001:417 0.39153830532212885
409 sky130_001:417 sky130_001:418 0.39153830532212885
410 sky130_001:418 sky130_001:419 0.39153830532212885
411 sky130_001:419 sky130_001:420 0.39153830532212885
412 sky130_001:420 sky130_001:421 0.39153830532212885
413 sky130_001:421 sky130_001:422 0.39153830532212885
414 sky130_001:422 sky130_001:423 0.39153830532212885
415 sky130_001:423 sky130_001:424 0.39153830532212885
416 sky130_001:424 sky130_001:425 0.39153830532212885
417 sky130_001:425 sky130_001:426 0.39153830532212885
418 sky130_001:426 sky130_001:427 0.39153830532212885
419 sky130_001:427 sky130_001:428 0.39153830532212885
420 sky130_001:428 sky130_001:429 0.39153830532212885
421 sky130_001:429 sky130_001:430 0.39153830532212885
422 sky130_001:430 sky130_001:431 0.39153830532212885
423 sky130_001:431 sky130_001:432 0.39153830532212885
424 sky130_001:432 sky130_001:433 0.39153830532212885
425 sky130_001:433 sky130_001:434 0.39153830532212885
426 sky130_001:434 sky130_001:435 0.39153830532212885
427 sky130_001:435 sky130_001:436 0.39153830532212885
428 sky130_001:436 sky130_001:437 0.39153830532212885
429 sky130_001:437 sky130_001:438 0.39153830532212885
430 sky130_001:438 sky130_001:439 0.39153830532212885
431 sky130_001:439 sky130_001:440 0.39153830532212885
432 sky130_001:440 sky130_001:441 0.39153830532212885
433 sky130_001:441 sky130_001:442 0.39153830532212885
434 sky130_001:442 sky130_001:443 0.39153830532212885
435 sky130_001:443 sky130_001:444 0.39153830532212885
436 sky130_001:444 sky130_001:445 0.39153830532212885
437 sky130_001:445 sky130_001:446 0.39153830532212885
438 sky130_001:446 sky130_001:447 0.39153830532212885
439 sky130_001:447 sky130_001:448 0.39153830532212885
440 sky130_001:448 sky130_001:449 0.39153830532212885
441 sky130_001:449 sky130_001:450 0.39153830532212885
442 sky130_001:450 sky130_001:451 0.39153830532212885
443 sky130_001:451 sky130_001:452 0.39153830532212885
444 sky130_001:452 sky130_001:453 0.39153830532212885
445 sky130_001:453 sky130_001:454 0.39153830532212885
446 sky130_001:454 sky130_001:455 0.39153830532212885
447 sky130_001:455 sky130_001:456 0.39153830532212885
448 sky130_001:456 sky130_001:457 0.39153830532212885
449 sky130_001:457 sky130_001:458 0.39153830532212885
450 sky130_001:458 sky130_001:459 0.39153830532212885
451 sky130_001:459 sky130_001:460 0.39153830532212885
452 sky130_001:460 sky130_001:461 0.39153830532212885
453 sky130_001:461 sky130_001:462 0.39153830532212885
454 sky130_001:462 sky130_001:463 0.39153830532212885
455 sky130_001:463 sky130_001:464 0.39153830532212885
456 sky130_001:464 sky130_001:13 0.39153830532212885
457 drv:X sky130_001:14 4.5
458 sky130_001:14 sky130_001:1 3.41
459 ld1:A sky130_001:11 4.5
460 ld2:A1 sky130_001:15 4.5
461 sky130_001:15 sky130_001:8 3.41
462 ld3:A sky130_001:4 4.5
463 ld4:A sky130_001:16 4.5
464 sky130_001:16 sky130_001:13 3.41
465 sky130_001:3 sky130_001:2 3.41
466 sky130_001:6 sky130_001:7 3.41
467 sky130_001:10 sky130_001:9 3.41
468 sky130_001:5 sky130_001:12 3.41
*END
