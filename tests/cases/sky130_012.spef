*SPEF "IEEE 1481-1998"
*DESIGN "sky130_012"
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

*D_NET sky130_012 187.45321844157996
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A I *D sky130_fd_sc_hd__nor2_2
*I ld2:A I *D sky130_fd_sc_hd__nor2_2
*I ld3:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:A2 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_012:14 0.4008843043552941
2 sky130_012:15 0.4008843043552941
3 sky130_012:16 0.4008843043552941
4 sky130_012:17 0.4008843043552941
5 sky130_012:18 0.4008843043552941
6 sky130_012:19 0.4008843043552941
7 sky130_012:20 0.4008843043552941
8 sky130_012:21 0.4008843043552941
9 sky130_012:22 0.4008843043552941
10 sky130_012:23 0.4008843043552941
11 sky130_012:24 0.4008843043552941
12 sky130_012:25 0.4008843043552941
13 sky130_012:26 0.4008843043552941
14 sky130_012:27 0.4008843043552941
15 sky130_012:28 0.4008843043552941
16 sky130_012:29 0.4008843043552941
17 sky130_012:30 0.4008843043552941
18 sky130_012:31 0.4008843043552941
19 sky130_012:32 0.4008843043552941
20 sky130_012:33 0.4008843043552941
21 sky130_012:34 0.4008843043552941
22 sky130_012:35 0.4008843043552941
23 sky130_012:36 0.4008843043552941
24 sky130_012:37 0.4008843043552941
25 sky130_012:38 0.4008843043552941
26 sky130_012:39 0.4008843043552941
27 sky130_012:40 0.4008843043552941
28 sky130_012:41 0.4008843043552941
29 sky130_012:42 0.4008843043552941
30 sky130_012:43 0.4008843043552941
31 sky130_012:44 0.4008843043552941
32 sky130_012:45 0.4008843043552941
33 sky130_012:46 0.4008843043552941
34 sky130_012:2 0.4008843043552941
35 sky130_012:47 0.40123625468727275
36 sky130_012:48 0.40123625468727275
37 sky130_012:49 0.40123625468727275
38 sky130_012:50 0.40123625468727275
39 sky130_012:51 0.40123625468727275
40 sky130_012:52 0.40123625468727275
41 sky130_012:53 0.40123625468727275
42 sky130_012:54 0.40123625468727275
43 sky130_012:55 0.40123625468727275
44 sky130_012:56 0.40123625468727275
45 sky130_012:57 0.40123625468727275
46 sky130_012:58 0.40123625468727275
47 sky130_012:59 0.40123625468727275
48 sky130_012:60 0.40123625468727275
49 sky130_012:61 0.40123625468727275
50 sky130_012:62 0.40123625468727275
51 sky130_012:63 0.40123625468727275
52 sky130_012:64 0.40123625468727275
53 sky130_012:65 0.40123625468727275
54 sky130_012:66 0.40123625468727275
55 sky130_012:67 0.40123625468727275
56 sky130_012:68 0.40123625468727275
57 sky130_012:69 0.40123625468727275
58 sky130_012:70 0.40123625468727275
59 sky130_012:71 0.40123625468727275
60 sky130_012:72 0.40123625468727275
61 sky130_012:73 0.40123625468727275
62 sky130_012:74 0.40123625468727275
63 sky130_012:75 0.40123625468727275
64 sky130_012:76 0.40123625468727275
65 sky130_012:77 0.40123625468727275
66 sky130_012:78 0.40123625468727275
67 sky130_012:79 0.40123625468727275
68 sky130_012:80 0.40123625468727275
69 sky130_012:81 0.40123625468727275
70 sky130_012:82 0.40123625468727275
71 sky130_012:83 0.40123625468727275
72 sky130_012:84 0.40123625468727275
73 sky130_012:85 0.40123625468727275
74 sky130_012:86 0.40123625468727275
75 sky130_012:87 0.40123625468727275
76 sky130_012:88 0.40123625468727275
77 sky130_012:89 0.40123625468727275
78 sky130_012:90 0.40123625468727275
79 sky130_012:91 0.40123625468727275
80 sky130_012:92 0.40123625468727275
81 sky130_012:93 0.40123625468727275
82 sky130_012:94 0.40123625468727275
83 sky130_012:95 0.40123625468727275
84 sky130_012:96 0.40123625468727275
85 sky130_012:97 0.40123625468727275
86 sky130_012:98 0.40123625468727275
87 sky130_012:99 0.40123625468727275
88 sky130_012:100 0.40123625468727275
89 sky130_012:3 0.40123625468727275
90 sky130_012:101 0.4144590068319999
91 sky130_012:102 0.4144590068319999
92 sky130_012:103 0.4144590068319999
93 sky130_012:104 0.4144590068319999
94 sky130_012:105 0.4144590068319999
95 sky130_012:106 0.4144590068319999
96 sky130_012:107 0.4144590068319999
97 sky130_012:108 0.4144590068319999
98 sky130_012:109 0.4144590068319999
99 ld5:A2 0.4144590068319999
100 sky130_012:110 0.3968330787
101 sky130_012:111 0.3968330787
102 sky130_012:112 0.3968330787
103 sky130_012:113 0.3968330787
104 sky130_012:114 0.3968330787
105 sky130_012:115 0.3968330787
106 sky130_012:116 0.3968330787
107 sky130_012:117 0.3968330787
108 sky130_012:118 0.3968330787
109 sky130_012:119 0.3968330787
110 sky130_012:120 0.3968330787
111 sky130_012:121 0.3968330787
112 sky130_012:122 0.3968330787
113 sky130_012:123 0.3968330787
114 sky130_012:124 0.3968330787
115 sky130_012:125 0.3968330787
116 sky130_012:126 0.3968330787
117 sky130_012:127 0.3968330787
118 sky130_012:128 0.3968330787
119 sky130_012:129 0.3968330787
120 sky130_012:130 0.3968330787
121 sky130_012:131 0.3968330787
122 sky130_012:132 0.3968330787
123 sky130_012:133 0.3968330787
124 sky130_012:134 0.3968330787
125 sky130_012:135 0.3968330787
126 sky130_012:136 0.3968330787
127 sky130_012:137 0.3968330787
128 sky130_012:138 0.3968330787
129 sky130_012:139 0.3968330787
130 sky130_012:140 0.3968330787
131 sky130_012:141 0.3968330787
132 sky130_012:142 0.3968330787
133 sky130_012:143 0.3968330787
134 sky130_012:144 0.3968330787
135 sky130_012:145 0.3968330787
136 sky130_012:146 0.3968330787
137 sky130_012:147 0.3968330787
138 sky130_012:5 0.3968330787
139 sky130_012:148 0.44152801717508183
140 sky130_012:149 0.44152801717508183
141 sky130_012:150 0.44152801717508183
142 sky130_012:151 0.44152801717508183
143 sky130_012:152 0.44152801717508183
144 sky130_012:153 0.44152801717508183
145 sky130_012:154 0.44152801717508183
146 sky130_012:155 0.44152801717508183
147 sky130_012:156 0.44152801717508183
148 sky130_012:157 0.44152801717508183
149 sky130_012:158 0.44152801717508183
150 sky130_012:159 0.44152801717508183
151 sky130_012:160 0.44152801717508183
152 sky130_012:161 0.44152801717508183
153 sky130_012:162 0.44152801717508183
154 sky130_012:163 0.44152801717508183
155 sky130_012:164 0.44152801717508183
156 sky130_012:165 0.44152801717508183
157 sky130_012:166 0.44152801717508183
158 sky130_012:167 0.44152801717508183
159 sky130_012:168 0.44152801717508183
160 sky130_012:169 0.44152801717508183
161 sky130_012:170 0.44152801717508183
162 sky130_012:171 0.44152801717508183
163 sky130_012:172 0.44152801717508183
164 sky130_012:173 0.44152801717508183
165 sky130_012:174 0.44152801717508183
166 sky130_012:175 0.44152801717508183
167 sky130_012:176 0.44152801717508183
168 sky130_012:177 0.44152801717508183
169 sky130_012:178 0.44152801717508183
170 sky130_012:179 0.44152801717508183
171 sky130_012:180 0.44152801717508183
172 sky130_012:181 0.44152801717508183
173 sky130_012:182 0.44152801717508183
174 sky130_012:183 0.44152801717508183
175 sky130_012:184 0.44152801717508183
176 sky130_012:185 0.44152801717508183
177 sky130_012:186 0.44152801717508183
178 sky130_012:187 0.44152801717508183
179 sky130_012:188 0.44152801717508183
180 sky130_012:189 0.44152801717508183
181 sky130_012:190 0.44152801717508183
182 sky130_012:191 0.44152801717508183
183 sky130_012:192 0.44152801717508183
184 sky130_012:193 0.44152801717508183
185 sky130_012:194 0.44152801717508183
186 sky130_012:195 0.44152801717508183
187 sky130_012:196 0.44152801717508183
188 sky130_012:197 0.44152801717508183
189 sky130_012:198 0.44152801717508183
190 sky130_012:199 0.44152801717508183
191 sky130_012:200 0.44152801717508183
192 sky130_012:201 0.44152801717508183
193 sky130_012:202 0.44152801717508183
194 sky130_012:203 0.44152801717508183
195 sky130_012:204 0.44152801717508183
196 sky130_012:205 0.44152801717508183
197 sky130_012:206 0.44152801717508183
198 sky130_012:207 0.44152801717508183
199 ld2:A 0.44152801717508183
200 sky130_012:208 0.4391152529435616
201 sky130_012:209 0.4391152529435616
202 sky130_012:210 0.4391152529435616
203 sky130_012:211 0.4391152529435616
204 sky130_012:212 0.4391152529435616
205 sky130_012:213 0.4391152529435616
206 sky130_012:214 0.4391152529435616
207 sky130_012:215 0.4391152529435616
208 sky130_012:216 0.4391152529435616
209 sky130_012:217 0.4391152529435616
210 sky130_012:218 0.4391152529435616
211 sky130_012:219 0.4391152529435616
212 sky130_012:220 0.4391152529435616
213 sky130_012:221 0.4391152529435616
214 sky130_012:222 0.4391152529435616
215 sky130_012:223 0.4391152529435616
216 sky130_012:224 0.4391152529435616
217 sky130_012:225 0.4391152529435616
218 sky130_012:226 0.4391152529435616
219 sky130_012:227 0.4391152529435616
220 sky130_012:228 0.4391152529435616
221 sky130_012:229 0.4391152529435616
222 sky130_012:230 0.4391152529435616
223 sky130_012:231 0.4391152529435616
224 sky130_012:232 0.4391152529435616
225 sky130_012:233 0.4391152529435616
226 sky130_012:234 0.4391152529435616
227 sky130_012:235 0.4391152529435616
228 sky130_012:236 0.4391152529435616
229 sky130_012:237 0.4391152529435616
230 sky130_012:238 0.4391152529435616
231 sky130_012:239 0.4391152529435616
232 sky130_012:240 0.4391152529435616
233 sky130_012:241 0.4391152529435616
234 sky130_012:242 0.4391152529435616
235 sky130_012:243 0.4391152529435616
236 sky130_012:244 0.4391152529435616
237 sky130_012:245 0.4391152529435616
238 sky130_012:246 0.4391152529435616
239 sky130_012:247 0.4391152529435616
240 sky130_012:248 0.4391152529435616
241 sky130_012:249 0.4391152529435616
242 sky130_012:250 0.4391152529435616
243 sky130_012:251 0.4391152529435616
244 sky130_012:252 0.4391152529435616
245 sky130_012:253 0.4391152529435616
246 sky130_012:254 0.4391152529435616
247 sky130_012:255 0.4391152529435616
248 sky130_012:256 0.4391152529435616
249 sky130_012:257 0.4391152529435616
250 sky130_012:258 0.4391152529435616
251 sky130_012:259 0.4391152529435616
252 sky130_012:260 0.4391152529435616
253 sky130_012:261 0.4391152529435616
254 sky130_012:262 0.4391152529435616
255 sky130_012:263 0.4391152529435616
256 sky130_012:264 0.4391152529435616
257 sky130_012:265 0.4391152529435616
258 sky130_012:266 0.4391152529435616
259 sky130_012:267 0.4391152529435616
260 sky130_012:268 0.4391152529435616
261 sky130_012:269 0.4391152529435616
262 sky130_012:270 0.4391152529435616
263 sky130_012:271 0.4391152529435616
264 sky130_012:272 0.4391152529435616
265 sky130_012:273 0.4391152529435616
266 sky130_012:274 0.4391152529435616
267 sky130_012:275 0.4391152529435616
268 sky130_012:276 0.4391152529435616
269 sky130_012:277 0.4391152529435616
270 sky130_012:278 0.4391152529435616
271 sky130_012:279 0.4391152529435616
272 ld1:A 0.4391152529435616
273 sky130_012:280 0.39439435344
274 sky130_012:281 0.39439435344
275 sky130_012:282 0.39439435344
276 sky130_012:283 0.39439435344
277 sky130_012:284 0.39439435344
278 sky130_012:285 0.39439435344
279 sky130_012:286 0.39439435344
280 sky130_012:287 0.39439435344
281 sky130_012:288 0.39439435344
282 sky130_012:289 0.39439435344
283 sky130_012:290 0.39439435344
284 sky130_012:291 0.39439435344
285 sky130_012:292 0.39439435344
286 sky130_012:293 0.39439435344
287 sky130_012:294 0.39439435344
288 sky130_012:295 0.39439435344
289 sky130_012:296 0.39439435344
290 sky130_012:297 0.39439435344
291 sky130_012:298 0.39439435344
292 sky130_012:299 0.39439435344
293 sky130_012:300 0.39439435344
294 sky130_012:301 0.39439435344
295 sky130_012:302 0.39439435344
296 sky130_012:303 0.39439435344
297 sky130_012:304 0.39439435344
298 sky130_012:305 0.39439435344
299 sky130_012:306 0.39439435344
300 sky130_012:307 0.39439435344
301 sky130_012:308 0.39439435344
302 sky130_012:309 0.39439435344
303 sky130_012:310 0.39439435344
304 sky130_012:311 0.39439435344
305 sky130_012:312 0.39439435344
306 sky130_012:313 0.39439435344
307 sky130_012:314 0.39439435344
308 sky130_012:315 0.39439435344
309 sky130_012:316 0.39439435344
310 sky130_012:317 0.39439435344
311 sky130_012:318 0.39439435344
312 sky130_012:319 0.39439435344
313 sky130_012:320 0.39439435344
314 sky130_012:321 0.39439435344
315 sky130_012:322 0.39439435344
316 sky130_012:323 0.39439435344
317 sky130_012:324 0.39439435344
318 sky130_012:325 0.39439435344
319 sky130_012:326 0.39439435344
320 sky130_012:327 0.39439435344
321 sky130_012:328 0.39439435344
322 sky130_012:329 0.39439435344
323 sky130_012:330 0.39439435344
324 sky130_012:9 0.39439435344
325 sky130_012:331 0.4274271100088889
326 sky130_012:332 0.4274271100088889
327 sky130_012:333 0.4274271100088889
328 sky130_012:334 0.4274271100088889
329 sky130_012:335 0.4274271100088889
330 sky130_012:336 0.4274271100088889
331 sky130_012:337 0.4274271100088889
332 sky130_012:338 0.4274271100088889
333 sky130_012:339 0.4274271100088889
334 sky130_012:340 0.4274271100088889
335 sky130_012:341 0.4274271100088889
336 sky130_012:342 0.4274271100088889
337 sky130_012:343 0.4274271100088889
338 sky130_012:344 0.4274271100088889
339 sky130_012:345 0.4274271100088889
340 sky130_012:346 0.4274271100088889
341 sky130_012:347 0.4274271100088889
342 sky130_012:348 0.4274271100088889
343 sky130_012:349 0.4274271100088889
344 sky130_012:350 0.4274271100088889
345 sky130_012:351 0.4274271100088889
346 sky130_012:352 0.4274271100088889
347 sky130_012:353 0.4274271100088889
348 sky130_012:354 0.4274271100088889
349 sky130_012:355 0.4274271100088889
350 sky130_012:356 0.4274271100088889
351 ld3:A1 0.4274271100088889
352 sky130_012:357 0.43960004561777777
353 sky130_012:358 0.43960004561777777
354 sky130_012:359 0.43960004561777777
355 sky130_012:360 0.43960004561777777
356 sky130_012:361 0.43960004561777777
357 sky130_012:362 0.43960004561777777
358 sky130_012:363 0.43960004561777777
359 sky130_012:364 0.43960004561777777
360 sky130_012:365 0.43960004561777777
361 sky130_012:366 0.43960004561777777
362 sky130_012:367 0.43960004561777777
363 sky130_012:368 0.43960004561777777
364 sky130_012:369 0.43960004561777777
365 sky130_012:370 0.43960004561777777
366 sky130_012:371 0.43960004561777777
367 sky130_012:372 0.43960004561777777
368 sky130_012:373 0.43960004561777777
369 sky130_012:374 0.43960004561777777
370 sky130_012:375 0.43960004561777777
371 sky130_012:376 0.43960004561777777
372 sky130_012:377 0.43960004561777777
373 sky130_012:378 0.43960004561777777
374 sky130_012:379 0.43960004561777777
375 sky130_012:380 0.43960004561777777
376 sky130_012:381 0.43960004561777777
377 sky130_012:382 0.43960004561777777
378 sky130_012:383 0.43960004561777777
379 sky130_012:384 0.43960004561777777
380 sky130_012:385 0.43960004561777777
381 sky130_012:386 0.43960004561777777
382 sky130_012:387 0.43960004561777777
383 sky130_012:388 0.43960004561777777
384 sky130_012:389 0.43960004561777777
385 sky130_012:390 0.43960004561777777
386 sky130_012:391 0.43960004561777777
387 sky130_012:392 0.43960004561777777
388 sky130_012:393 0.43960004561777777
389 sky130_012:394 0.43960004561777777
390 sky130_012:395 0.43960004561777777
391 sky130_012:396 0.43960004561777777
392 sky130_012:397 0.43960004561777777
393 sky130_012:398 0.43960004561777777
394 sky130_012:399 0.43960004561777777
395 sky130_012:400 0.43960004561777777
396 sky130_012:401 0.43960004561777777
397 sky130_012:402 0.43960004561777777
398 sky130_012:403 0.43960004561777777
399 sky130_012:404 0.43960004561777777
400 sky130_012:405 0.43960004561777777
401 sky130_012:406 0.43960004561777777
402 sky130_012:407 0.43960004561777777
403 sky130_012:408 0.43960004561777777
404 sky130_012:409 0.43960004561777777
405 sky130_012:410 0.43960004561777777
406 sky130_012:411 0.43960004561777777
407 sky130_012:412 0.43960004561777777
408 sky130_012:413 0.43960004561777777
409 sky130_012:414 0.43960004561777777
410 sky130_012:415 0.43960004561777777
411 sky130_012:416 0.43960004561777777
412 sky130_012:417 0.43960004561777777
413 sky130_012:418 0.43960004561777777
414 sky130_012:419 0.43960004561777777
415 sky130_012:420 0.43960004561777777
416 sky130_012:421 0.43960004561777777
417 sky130_012:422 0.43960004561777777
418 sky130_012:423 0.43960004561777777
419 sky130_012:424 0.43960004561777777
420 sky130_012:425 0.43960004561777777
421 sky130_012:426 0.43960004561777777
422 sky130_012:427 0.43960004561777777
423 sky130_012:11 0.43960004561777777
424 sky130_012:428 0.3935505750800001
425 sky130_012:429 0.3935505750800001
426 sky130_012:430 0.3935505750800001
427 sky130_012:431 0.3935505750800001
428 sky130_012:432 0.3935505750800001
429 sky130_012:433 0.3935505750800001
430 sky130_012:434 0.3935505750800001
431 sky130_012:435 0.3935505750800001
432 sky130_012:436 0.3935505750800001
433 sky130_012:437 0.3935505750800001
434 sky130_012:438 0.3935505750800001
435 sky130_012:439 0.3935505750800001
436 sky130_012:440 0.3935505750800001
437 sky130_012:441 0.3935505750800001
438 sky130_012:442 0.3935505750800001
439 sky130_012:443 0.3935505750800001
440 sky130_012:444 0.3935505750800001
441 sky130_012:445 0.3935505750800001
442 sky130_012:446 0.3935505750800001
443 sky130_012:447 0.3935505750800001
444 sky130_012:448 0.3935505750800001
445 sky130_012:449 0.3935505750800001
446 sky130_012:450 0.3935505750800001
447 sky130_012:13 0.3935505750800001
*RES
1 sky130_012:1 sky130_012:14 2.2297794117647056
2 sky130_012:14 sky130_012:15 2.2297794117647056
3 sky130_012:15 sky130_012:16 2.2297794117647056
4 sky130_012:16 sky130_012:17 2.2297794117647056
5 sky130_012:17 sky130_012:18 2.2297794117647056
6 sky130_012:18 sky130_012:19 2.2297794117647056
7 sky130_012:19 sky130_012:20 2.2297794117647056
8 sky130_012:20 sky130_012:21 2.2297794117647056
9 sky130_012:21 sky130_012:22 2.2297794117647056
10 sky130_012:22 sky130_012:23 2.2297794117647056
11 sky130_012:23 sky130_012:24 2.2297794117647056
12 sky130_012:24 sky130_012:25 2.2297794117647056
13 sky130_012:25 sky130_012:26 2.2297794117647056
14 sky130_012:26 sky130_012:27 2.2297794117647056
15 sky130_012:27 sky130_012:28 2.2297794117647056
16 sky130_012:28 sky130_012:29 2.2297794117647056
17 sky130_012:29 sky130_012:30 2.2297794117647056
18 sky130_012:30 sky130_012:31 2.2297794117647056
19 sky130_012:31 sky130_012:32 2.2297794117647056
20 sky130_012:32 sky130_012:33 2.2297794117647056
21 sky130_012:33 sky130_012:34 2.2297794117647056
22 sky130_012:34 sky130_012:35 2.2297794117647056
23 sky130_012:35 sky130_012:36 2.2297794117647056
24 sky130_012:36 sky130_012:37 2.2297794117647056
25 sky130_012:37 sky130_012:38 2.2297794117647056
26 sky130_012:38 sky130_012:39 2.2297794117647056
27 sky130_012:39 sky130_012:40 2.2297794117647056
28 sky130_012:40 sky130_012:41 2.2297794117647056
29 sky130_012:41 sky130_012:42 2.2297794117647056
30 sky130_012:42 sky130_012:43 2.2297794117647056
31 sky130_012:43 sky130_012:44 2.2297794117647056
32 sky130_012:44 sky130_012:45 2.2297794117647056
33 sky130_012:45 sky130_012:46 2.2297794117647056
34 sky130_012:46 sky130_012:2 2.2297794117647056
35 sky130_012:2 sky130_012:47 2.2317370129870127
36 sky130_012:47 sky130_012:48 2.2317370129870127
37 sky130_012:48 sky130_012:49 2.2317370129870127
38 sky130_012:49 sky130_012:50 2.2317370129870127
39 sky130_012:50 sky130_012:51 2.2317370129870127
40 sky130_012:51 sky130_012:52 2.2317370129870127
41 sky130_012:52 sky130_012:53 2.2317370129870127
42 sky130_012:53 sky130_012:54 2.2317370129870127
43 sky130_012:54 sky130_012:55 2.2317370129870127
44 sky130_012:55 sky130_012:56 2.2317370129870127
45 sky130_012:56 sky130_012:57 2.2317370129870127
46 sky130_012:57 sky130_012:58 2.2317370129870127
47 sky130_012:58 sky130_012:59 2.2317370129870127
48 sky130_012:59 sky130_012:60 2.2317370129870127
49 sky130_012:60 sky130_012:61 2.2317370129870127
50 sky130_012:61 sky130_012:62 2.2317370129870127
51 sky130_012:62 sky130_012:63 2.2317370129870127
52 sky130_012:63 sky130_012:64 2.2317370129870127
53 sky130_012:64 sky130_012:65 2.2317370129870127
54 sky130_012:65 sky130_012:66 2.2317370129870127
55 sky130_012:66 sky130_012:67 2.2317370129870127
56 sky130_012:67 sky130_012:68 2.2317370129870127
57 sky130_012:68 sky130_012:69 2.2317370129870127
58 sky130_012:69 sky130_012:70 2.2317370129870127
59 sky130_012:70 sky130_012:71 2.2317370129870127
60 sky130_012:71 sky130_012:72 2.2317370129870127
61 sky130_012:72 sky130_012:73 2.2317370129870127
62 sky130_012:73 sky130_012:74 2.2317370129870127
63 sky130_012:74 sky130_012:75 2.2317370129870127
64 sky130_012:75 sky130_012:76 2.2317370129870127
65 sky130_012:76 sky130_012:77 2.2317370129870127
66 sky130_012:77 sky130_012:78 2.2317370129870127
67 sky130_012:78 sky130_012:79 2.2317370129870127
68 sky130_012:79 sky130_012:80 2.2317370129870127
69 sky130_012:80 sky130_012:81 2.2317370129870127
70 sky130_012:81 sky130_012:82 2.2317370129870127
71 sky130_012:82 sky130_012:83 2.2317370129870127
72 sky130_012:83 sky130_012:84 2.2317370129870127
73 sky130_012:84 sky130_012:85 2.2317370129870127
74 sky130_012:85 sky130_012:86 2.2317370129870127
75 sky130_012:86 sky130_012:87 2.2317370129870127
76 sky130_012:87 sky130_012:88 2.2317370129870127
77 sky130_012:88 sky130_012:89 2.2317370129870127
78 sky130_012:89 sky130_012:90 2.2317370129870127
79 sky130_012:90 sky130_012:91 2.2317370129870127
80 sky130_012:91 sky130_012:92 2.2317370129870127
81 sky130_012:92 sky130_012:93 2.2317370129870127
82 sky130_012:93 sky130_012:94 2.2317370129870127
83 sky130_012:94 sky130_012:95 2.2317370129870127
84 sky130_012:95 sky130_012:96 2.2317370129870127
85 sky130_012:96 sky130_012:97 2.2317370129870127
86 sky130_012:97 sky130_012:98 2.2317370129870127
87 sky130_012:98 sky130_012:99 2.2317370129870127
88 sky130_012:99 sky130_012:100 2.2317370129870127
89 sky130_012:100 sky130_012:3 2.2317370129870127
90 sky130_012:4 sky130_012:101 2.0941964285714283
91 sky130_012:101 sky130_012:102 2.0941964285714283
92 sky130_012:102 sky130_012:103 2.0941964285714283
93 sky130_012:103 sky130_012:104 2.0941964285714283
94 sky130_012:104 sky130_012:105 2.0941964285714283
95 sky130_012:105 sky130_012:106 2.0941964285714283
96 sky130_012:106 sky130_012:107 2.0941964285714283
97 sky130_012:107 sky130_012:108 2.0941964285714283
98 sky130_012:108 sky130_012:109 2.0941964285714283
99 sky130_012:109 ld5:A2 2.0941964285714283
100 sky130_012:1 sky130_012:110 2.207245879120879
101 sky130_012:110 sky130_012:111 2.207245879120879
102 sky130_012:111 sky130_012:112 2.207245879120879
103 sky130_012:112 sky130_012:113 2.207245879120879
104 sky130_012:113 sky130_012:114 2.207245879120879
105 sky130_012:114 sky130_012:115 2.207245879120879
106 sky130_012:115 sky130_012:116 2.207245879120879
107 sky130_012:116 sky130_012:117 2.207245879120879
108 sky130_012:117 sky130_012:118 2.207245879120879
109 sky130_012:118 sky130_012:119 2.207245879120879
110 sky130_012:119 sky130_012:120 2.207245879120879
111 sky130_012:120 sky130_012:121 2.207245879120879
112 sky130_012:121 sky130_012:122 2.207245879120879
113 sky130_012:122 sky130_012:123 2.207245879120879
114 sky130_012:123 sky130_012:124 2.207245879120879
115 sky130_012:124 sky130_012:125 2.207245879120879
116 sky130_012:125 sky130_012:126 2.207245879120879
117 sky130_012:126 sky130_012:127 2.207245879120879
118 sky130_012:127 sky130_012:128 2.207245879120879
119 sky130_012:128 sky130_012:129 2.207245879120879
120 sky130_012:129 sky130_012:130 2.207245879120879
121 sky130_012:130 sky130_012:131 2.207245879120879
122 sky130_012:131 sky130_012:132 2.207245879120879
123 sky130_012:132 sky130_012:133 2.207245879120879
124 sky130_012:133 sky130_012:134 2.207245879120879
125 sky130_012:134 sky130_012:135 2.207245879120879
126 sky130_012:135 sky130_012:136 2.207245879120879
127 sky130_012:136 sky130_012:137 2.207245879120879
128 sky130_012:137 sky130_012:138 2.207245879120879
129 sky130_012:138 sky130_012:139 2.207245879120879
130 sky130_012:139 sky130_012:140 2.207245879120879
131 sky130_012:140 sky130_012:141 2.207245879120879
132 sky130_012:141 sky130_012:142 2.207245879120879
133 sky130_012:142 sky130_012:143 2.207245879120879
134 sky130_012:143 sky130_012:144 2.207245879120879
135 sky130_012:144 sky130_012:145 2.207245879120879
136 sky130_012:145 sky130_012:146 2.207245879120879
137 sky130_012:146 sky130_012:147 2.207245879120879
138 sky130_012:147 sky130_012:5 2.207245879120879
139 sky130_012:6 sky130_012:148 2.230971896955503
140 sky130_012:148 sky130_012:149 2.230971896955503
141 sky130_012:149 sky130_012:150 2.230971896955503
142 sky130_012:150 sky130_012:151 2.230971896955503
143 sky130_012:151 sky130_012:152 2.230971896955503
144 sky130_012:152 sky130_012:153 2.230971896955503
145 sky130_012:153 sky130_012:154 2.230971896955503
146 sky130_012:154 sky130_012:155 2.230971896955503
147 sky130_012:155 sky130_012:156 2.230971896955503
148 sky130_012:156 sky130_012:157 2.230971896955503
149 sky130_012:157 sky130_012:158 2.230971896955503
150 sky130_012:158 sky130_012:159 2.230971896955503
151 sky130_012:159 sky130_012:160 2.230971896955503
152 sky130_012:160 sky130_012:161 2.230971896955503
153 sky130_012:161 sky130_012:162 2.230971896955503
154 sky130_012:162 sky130_012:163 2.230971896955503
155 sky130_012:163 sky130_012:164 2.230971896955503
156 sky130_012:164 sky130_012:165 2.230971896955503
157 sky130_012:165 sky130_012:166 2.230971896955503
158 sky130_012:166 sky130_012:167 2.230971896955503
159 sky130_012:167 sky130_012:168 2.230971896955503
160 sky130_012:168 sky130_012:169 2.230971896955503
161 sky130_012:169 sky130_012:170 2.230971896955503
162 sky130_012:170 sky130_012:171 2.230971896955503
163 sky130_012:171 sky130_012:172 2.230971896955503
164 sky130_012:172 sky130_012:173 2.230971896955503
165 sky130_012:173 sky130_012:174 2.230971896955503
166 sky130_012:174 sky130_012:175 2.230971896955503
167 sky130_012:175 sky130_012:176 2.230971896955503
168 sky130_012:176 sky130_012:177 2.230971896955503
169 sky130_012:177 sky130_012:178 2.230971896955503
170 sky130_012:178 sky130_012:179 2.230971896955503
171 sky130_012:179 sky130_012:180 2.230971896955503
172 sky130_012:180 sky130_012:181 2.230971896955503
173 sky130_012:181 sky130_012:182 2.230971896955503
174 sky130_012:182 sky130_012:183 2.230971896955503
175 sky130_012:183 sky130_012:184 2.230971896955503
176 sky130_012:184 sky130_012:185 2.230971896955503
177 sky130_012:185 sky130_012:186 2.230971896955503
178 sky130_012:186 sky130_012:187 2.230971896955503
179 sky130_012:187 sky130_012:188 2.230971896955503
180 sky130_012:188 sky130_012:189 2.230971896955503
181 sky130_012:189 sky130_012:190 2.230971896955503
182 sky130_012:190 sky130_012:191 2.230971896955503
183 sky130_012:191 sky130_012:192 2.230971896955503
184 sky130_012:192 sky130_012:193 2.230971896955503
185 sky130_012:193 sky130_012:194 2.230971896955503
186 sky130_012:194 sky130_012:195 2.230971896955503
187 sky130_012:195 sky130_012:196 2.230971896955503
188 sky130_012:196 sky130_012:197 2.230971896955503
189 sky130_012:197 sky130_012:198 2.230971896955503
190 sky130_012:198 sky130_012:199 2.230971896955503
191 sky130_012:199 sky130_012:200 2.230971896955503
192 sky130_012:200 sky130_012:201 2.230971896955503
193 sky130_012:201 sky130_012:202 2.230971896955503
194 sky130_012:202 sky130_012:203 2.230971896955503
195 sky130_012:203 sky130_012:204 2.230971896955503
196 sky130_012:204 sky130_012:205 2.230971896955503
197 sky130_012:205 sky130_012:206 2.230971896955503
198 sky130_012:206 sky130_012:207 2.230971896955503
199 sky130_012:207 ld2:A 2.230971896955503
200 sky130_012:7 sky130_012:208 2.218780577299413
201 sky130_012:208 sky130_012:209 2.218780577299413
202 sky130_012:209 sky130_012:210 2.218780577299413
203 sky130_012:210 sky130_012:211 2.218780577299413
204 sky130_012:211 sky130_012:212 2.218780577299413
205 sky130_012:212 sky130_012:213 2.218780577299413
206 sky130_012:213 sky130_012:214 2.218780577299413
207 sky130_012:214 sky130_012:215 2.218780577299413
208 sky130_012:215 sky130_012:216 2.218780577299413
209 sky130_012:216 sky130_012:217 2.218780577299413
210 sky130_012:217 sky130_012:218 2.218780577299413
211 sky130_012:218 sky130_012:219 2.218780577299413
212 sky130_012:219 sky130_012:220 2.218780577299413
213 sky130_012:220 sky130_012:221 2.218780577299413
214 sky130_012:221 sky130_012:222 2.218780577299413
215 sky130_012:222 sky130_012:223 2.218780577299413
216 sky130_012:223 sky130_012:224 2.218780577299413
217 sky130_012:224 sky130_012:225 2.218780577299413
218 sky130_012:225 sky130_012:226 2.218780577299413
219 sky130_012:226 sky130_012:227 2.218780577299413
220 sky130_012:227 sky130_012:228 2.218780577299413
221 sky130_012:228 sky130_012:229 2.218780577299413
222 sky130_012:229 sky130_012:230 2.218780577299413
223 sky130_012:230 sky130_012:231 2.218780577299413
224 sky130_012:231 sky130_012:232 2.218780577299413
225 sky130_012:232 sky130_012:233 2.218780577299413
226 sky130_012:233 sky130_012:234 2.218780577299413
227 sky130_012:234 sky130_012:235 2.218780577299413
228 sky130_012:235 sky130_012:236 2.218780577299413
229 sky130_012:236 sky130_012:237 2.218780577299413
230 sky130_012:237 sky130_012:238 2.218780577299413
231 sky130_012:238 sky130_012:239 2.218780577299413
232 sky130_012:239 sky130_012:240 2.218780577299413
233 sky130_012:240 sky130_012:241 2.218780577299413
234 sky130_012:241 sky130_012:242 2.218780577299413
235 sky130_012:242 sky130_012:243 2.218780577299413
236 sky130_012:243 sky130_012:244 2.218780577299413
237 sky130_012:244 sky130_012:245 2.218780577299413
238 sky130_012:245 sky130_012:246 2.218780577299413
239 sky130_012:246 sky130_012:247 2.218780577299413
240 sky130_012:247 sky130_012:248 2.218780577299413
241 sky130_012:248 sky130_012:249 2.218780577299413
242 sky130_012:249 sky130_012:250 2.218780577299413
243 sky130_012:250 sky130_012:251 2.218780577299413
244 sky130_012:251 sky130_012:252 2.218780577299413
245 sky130_012:252 sky130_012:253 2.218780577299413
246 sky130_012:253 sky130_012:254 2.218780577299413
247 sky130_012:254 sky130_012:255 2.218780577299413
248 sky130_012:255 sky130_012:256 2.218780577299413
249 sky130_012:256 sky130_012:257 2.218780577299413
250 sky130_012:257 sky130_012:258 2.218780577299413
251 sky130_012:258 sky130_012:259 2.218780577299413
252 sky130_012:259 sky130_012:260 2.218780577299413
253 sky130_012:260 sky130_012:261 2.218780577299413
254 sky130_012:261 sky130_012:262 2.218780577299413
255 sky130_012:262 sky130_012:263 2.218780577299413
256 sky130_012:263 sky130_012:264 2.218780577299413
257 sky130_012:264 sky130_012:265 2.218780577299413
258 sky130_012:265 sky130_012:266 2.218780577299413
259 sky130_012:266 sky130_012:267 2.218780577299413
260 sky130_012:267 sky130_012:268 2.218780577299413
261 sky130_012:268 sky130_012:269 2.218780577299413
262 sky130_012:269 sky130_012:270 2.218780577299413
263 sky130_012:270 sky130_012:271 2.218780577299413
264 sky130_012:271 sky130_012:272 2.218780577299413
265 sky130_012:272 sky130_012:273 2.218780577299413
266 sky130_012:273 sky130_012:274 2.218780577299413
267 sky130_012:274 sky130_012:275 2.218780577299413
268 sky130_012:275 sky130_012:276 2.218780577299413
269 sky130_012:276 sky130_012:277 2.218780577299413
270 sky130_012:277 sky130_012:278 2.218780577299413
271 sky130_012:278 sky130_012:279 2.218780577299413
272 sky130_012:279 ld1:A 2.218780577299413
273 sky130_012:8 sky130_012:280 2.1936813186813184
274 sky130_012:280 sky130_012:281 2.1936813186813184
275 sky130_012:281 sky130_012:282 2.1936813186813184
276 sky130_012:282 sky130_012:283 2.1936813186813184
277 sky130_012:283 sky130_012:284 2.1936813186813184
278 sky130_012:284 sky130_012:285 2.1936813186813184
279 sky130_012:285 sky130_012:286 2.1936813186813184
280 sky130_012:286 sky130_012:287 2.1936813186813184
281 sky130_012:287 sky130_012:288 2.1936813186813184
282 sky130_012:288 sky130_012:289 2.1936813186813184
283 sky130_012:289 sky130_012:290 2.1936813186813184
284 sky130_012:290 sky130_012:291 2.1936813186813184
285 sky130_012:291 sky130_012:292 2.1936813186813184
286 sky130_012:292 sky130_012:293 2.1936813186813184
287 sky130_012:293 sky130_012:294 2.1936813186813184
288 sky130_012:294 sky130_012:295 2.1936813186813184
289 sky130_012:295 sky130_012:296 2.1936813186813184
290 sky130_012:296 sky130_012:297 2.1936813186813184
291 sky130_012:297 sky130_012:298 2.1936813186813184
292 sky130_012:298 sky130_012:299 2.1936813186813184
293 sky130_012:299 sky130_012:300 2.1936813186813184
294 sky130_012:300 sky130_012:301 2.1936813186813184
295 sky130_012:301 sky130_012:302 2.1936813186813184
296 sky130_012:302 sky130_012:303 2.1936813186813184
297 sky130_012:303 sky130_012:304 2.1936813186813184
298 sky130_012:304 sky130_012:305 2.1936813186813184
299 sky130_012:305 sky130_012:306 2.1936813186813184
300 sky130_012:306 sky130_012:307 2.1936813186813184
301 sky130_012:307 sky130_012:308 2.1936813186813184
302 sky130_012:308 sky130_012:309 2.1936813186813184
303 sky130_012:309 sky130_012:310 2.1936813186813184
304 sky130_012:310 sky130_012:311 2.1936813186813184
305 sky130_012:311 sky130_012:312 2.1936813186813184
306 sky130_012:312 sky130_012:313 2.1936813186813184
307 sky130_012:313 sky130_012:314 2.1936813186813184
308 sky130_012:314 sky130_012:315 2.1936813186813184
309 sky130_012:315 sky130_012:316 2.1936813186813184
310 sky130_012:316 sky130_012:317 2.1936813186813184
311 sky130_012:317 sky130_012:318 2.1936813186813184
312 sky130_012:318 sky130_012:319 2.1936813186813184
313 sky130_012:319 sky130_012:320 2.1936813186813184
314 sky130_012:320 sky130_012:321 2.1936813186813184
315 sky130_012:321 sky130_012:322 2.1936813186813184
316 sky130_012:322 sky130_012:323 2.1936813186813184
317 sky130_012:323 sky130_012:324 2.1936813186813184
318 sky130_012:324 sky130_012:325 2.1936813186813184
319 sky130_012:325 sky130_012:326 2.1936813186813184
320 sky130_012:326 sky130_012:327 2.1936813186813184
321 sky130_012:327 sky130_012:328 2.1936813186813184
322 sky130_012:328 sky130_012:329 2.1936813186813184
323 sky130_012:329 sky130_012:330 2.1936813186813184
324 sky130_012:330 sky130_012:9 2.1936813186813184
325 sky130_012:10 sky130_012:331 2.1597222222222223
326 sky130_012:331 sky130_012:332 2.1597222222222223
327 sky130_012:332 sky130_012:333 2.1597222222222223
328 sky130_012:333 sky130_012:334 2.1597222222222223
329 sky130_012:334 sky130_012:335 2.1597222222222223
330 sky130_012:335 sky130_012:336 2.1597222222222223
331 sky130_012:336 sky130_012:337 2.1597222222222223
332 sky130_012:337 sky130_012:338 2.1597222222222223
333 sky130_012:338 sky130_012:339 2.1597222222222223
334 sky130_012:339 sky130_012:340 2.1597222222222223
335 sky130_012:340 sky130_012:341 2.1597222222222223
336 sky130_012:341 sky130_012:342 2.1597222222222223
337 sky130_012:342 sky130_012:343 2.1597222222222223
338 sky130_012:343 sky130_012:344 2.1597222222222223
339 sky130_012:344 sky130_012:345 2.1597222222222223
340 sky130_012:345 sky130_012:346 2.1597222222222223
341 sky130_012:346 sky130_012:347 2.1597222222222223
342 sky130_012:347 sky130_012:348 2.1597222222222223
343 sky130_012:348 sky130_012:349 2.1597222222222223
344 sky130_012:349 sky130_012:350 2.1597222222222223
345 sky130_012:350 sky130_012:351 2.1597222222222223
346 sky130_012:351 sky130_012:352 2.1597222222222223
347 sky130_012:352 sky130_012:353 2.1597222222222223
348 sky130_012:353 sky130_012:354 2.1597222222222223
349 sky130_012:354 sky130_012:355 2.1597222222222223
350 sky130_012:355 sky130_012:356 2.1597222222222223
351 sky130_012:356 ld3:A1 2.1597222222222223
352 ld5:A2 sky130_012:357 2.2212301587301586
353 sky130_012:357 sky130_012:358 2.2212301587301586
354 sky130_012:358 sky130_012:359 2.2212301587301586
355 sky130_012:359 sky130_012:360 2.2212301587301586
356 sky130_012:360 sky130_012:361 2.2212301587301586
357 sky130_012:361 sky130_012:362 2.2212301587301586
358 sky130_012:362 sky130_012:363 2.2212301587301586
359 sky130_012:363 sky130_012:364 2.2212301587301586
360 sky130_012:364 sky130_012:365 2.2212301587301586
361 sky130_012:365 sky130_012:366 2.2212301587301586
362 sky130_012:366 sky130_012:367 2.2212301587301586
363 sky130_012:367 sky130_012:368 2.2212301587301586
364 sky130_012:368 sky130_012:369 2.2212301587301586
365 sky130_012:369 sky130_012:370 2.2212301587301586
366 sky130_012:370 sky130_012:371 2.2212301587301586
367 sky130_012:371 sky130_012:372 2.2212301587301586
368 sky130_012:372 sky130_012:373 2.2212301587301586
369 sky130_012:373 sky130_012:374 2.2212301587301586
370 sky130_012:374 sky130_012:375 2.2212301587301586
371 sky130_012:375 sky130_012:376 2.2212301587301586
372 sky130_012:376 sky130_012:377 2.2212301587301586
373 sky130_012:377 sky130_012:378 2.2212301587301586
374 sky130_012:378 sky130_012:379 2.2212301587301586
375 sky130_012:379 sky130_012:380 2.2212301587301586
376 sky130_012:380 sky130_012:381 2.2212301587301586
377 sky130_012:381 sky130_012:382 2.2212301587301586
378 sky130_012:382 sky130_012:383 2.2212301587301586
379 sky130_012:383 sky130_012:384 2.2212301587301586
380 sky130_012:384 sky130_012:385 2.2212301587301586
381 sky130_012:385 sky130_012:386 2.2212301587301586
382 sky130_012:386 sky130_012:387 2.2212301587301586
383 sky130_012:387 sky130_012:388 2.2212301587301586
384 sky130_012:388 sky130_012:389 2.2212301587301586
385 sky130_012:389 sky130_012:390 2.2212301587301586
386 sky130_012:390 sky130_012:391 2.2212301587301586
387 sky130_012:391 sky130_012:392 2.2212301587301586
388 sky130_012:392 sky130_012:393 2.2212301587301586
389 sky130_012:393 sky130_012:394 2.2212301587301586
390 sky130_012:394 sky130_012:395 2.2212301587301586
391 sky130_012:395 sky130_012:396 2.2212301587301586
392 sky130_012:396 sky130_012:397 2.2212301587301586
393 sky130_012:397 sky130_012:398 2.2212301587301586
394 sky130_012:398 sky130_012:399 2.2212301587301586
395 sky130_012:399 sky130_012:400 2.2212301587301586
396 sky130_012:400 sky130_012:401 2.2212301587301586
397 sky130_012:401 sky130_012:402 2.2212301587301586
398 sky130_012:402 sky130_012:403 2.2212301587301586
399 sky130_012:403 sky130_012:404 2.2212301587301586
400 sky130_012:404 sky130_012:405 2.2212301587301586
401 sky130_012:405 sky130_012:406 2.2212301587301586
402 sky130_012:406 sky130_012:407 2.2212301587301586
403 sky130_012:407 sky130_012:408 2.2212301587301586
404 sky130_012:408 sky130_012:409 2.2212301587301586
405 sky130_012:409 sky130_012:410 2.2212301587301586
406 sky130_012:410 sky130_012:411 2.2212301587301586
407 sky130_012:411 sky130_012:412 2.2212301587301586
408 sky130_012:412 sky130_012:413 2.2212301587301586
409 sky130_012:413 sky130_012:414 2.2212301587301586
410 sky130_012:414 sky130_012:415 2.2212301587301586
411 sky130_012:415 sky130_012:416 2.2212301587301586
412 sky130_012:416 sky130_012:417 2.2212301587301586
413 sky130_012:417 sky130_012:418 2.2212301587301586
414 sky130_012:418 sky130_012:419 2.2212301587301586
415 sky130_012:419 sky130_012:420 2.2212301587301586
416 sky130_012:420 sky130_012:421 2.2212301587301586
417 sky130_012:421 sky130_012:422 2.2212301587301586
418 sky130_012:422 sky130_012:423 2.2212301587301586
419 sky130_012:423 sky130_012:424 2.2212301587301586
420 sky130_012:424 sky130_012:425 2.2212301587301586
421 sky130_012:425 sky130_012:426 2.2212301587301586
422 sky130_012:426 sky130_012:427 2.2212301587301586
423 sky130_012:427 sky130_012:11 2.2212301587301586
424 sky130_012:12 sky130_012:428 2.1889880952380953
425 sky130_012:428 sky130_012:429 2.1889880952380953
426 sky130_012:429 sky130_012:430 2.1889880952380953
427 sky130_012:430 sky130_012:431 2.1889880952380953
428 sky130_012:431 sky130_012:432 2.1889880952380953
429 sky130_012:432 sky130_012:433 2.1889880952380953
430 sky130_012:433 sky130_012:434 2.1889880952380953
431 sky130_012:434 sky130_012:435 2.1889880952380953
432 sky130_012:435 sky130_012:436 2.1889880952380953
433 sky130_012:436 sky130_012:437 2.1889880952380953
434 sky130_012:437 sky130_012:438 2.1889880952380953
435 sky130_012:438 sky130_012:439 2.1889880952380953
436 sky130_012:439 sky130_012:440 2.1889880952380953
437 sky130_012:440 sky130_012:441 2.1889880952380953
438 sky130_012:441 sky130_012:442 2.1889880952380953
439 sky130_012:442 sky130_012:443 2.1889880952380953
440 sky130_012:443 sky130_012:444 2.1889880952380953
441 sky130_012:444 sky130_012:445 2.1889880952380953
442 sky130_012:445 sky130_012:446 2.1889880952380953
443 sky130_012:446 sky130_012:447 2.1889880952380953
444 sky130_012:447 sky130_012:448 2.1889880952380953
445 sky130_012:448 sky130_012:449 2.1889880952380953
446 sky130_012:449 sky130_012:450 2.1889880952380953
447 sky130_012:450 sky130_012:13 2.1889880952380953
448 drv:X sky130_012:1 4.5
449 ld2:A sky130_012:8 4.5
450 ld4:A sky130_012:13 4.5
451 sky130_012:4 sky130_012:3 4.5
452 sky130_012:6 sky130_012:5 4.5
453 sky130_012:7 sky130_012:2 4.5
454 sky130_012:10 sky130_012:9 4.5
455 sky130_012:11 sky130_012:12 4.5
*END
