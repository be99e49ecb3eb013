*SPEF "IEEE 1481-1998"
*DESIGN "ihp_005"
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

*D_NET ihp_005 165.1584017600013
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A I *D sg13g2_nand2_1
*I ld2:B I *D sg13g2_nand2_1
*I ld3:A_N I *D sg13g2_nand2b_1
*I ld4:A I *D sg13g2_inv_1
*CAP
1 ihp_005:12 0.4585183962264151
2 ihp_005:13 0.4585183962264151
3 ihp_005:14 0.4585183962264151
4 ihp_005:15 0.4585183962264151
5 ihp_005:16 0.4585183962264151
6 ihp_005:17 0.4585183962264151
7 ihp_005:18 0.4585183962264151
8 ihp_005:19 0.4585183962264151
9 ihp_005:20 0.4585183962264151
10 ihp_005:21 0.4585183962264151
11 ihp_005:22 0.4585183962264151
12 ihp_005:23 0.4585183962264151
13 ihp_005:24 0.4585183962264151
14 ihp_005:25 0.4585183962264151
15 ihp_005:26 0.4585183962264151
16 ihp_005:27 0.4585183962264151
17 ihp_005:28 0.4585183962264151
18 ihp_005:29 0.4585183962264151
19 ihp_005:30 0.4585183962264151
20 ihp_005:31 0.4585183962264151
21 ihp_005:32 0.4585183962264151
22 ihp_005:33 0.4585183962264151
23 ihp_005:34 0.4585183962264151
24 ihp_005:35 0.4585183962264151
25 ihp_005:36 0.4585183962264151
26 ihp_005:37 0.4585183962264151
27 ihp_005:38 0.4585183962264151
28 ihp_005:39 0.4585183962264151
29 ihp_005:40 0.4585183962264151
30 ihp_005:41 0.4585183962264151
31 ihp_005:42 0.4585183962264151
32 ihp_005:43 0.4585183962264151
33 ihp_005:44 0.4585183962264151
34 ihp_005:45 0.4585183962264151
35 ihp_005:46 0.4585183962264151
36 ihp_005:47 0.4585183962264151
37 ihp_005:48 0.4585183962264151
38 ihp_005:49 0.4585183962264151
39 ihp_005:50 0.4585183962264151
40 ihp_005:51 0.4585183962264151
41 ihp_005:52 0.4585183962264151
42 ihp_005:53 0.4585183962264151
43 ihp_005:54 0.4585183962264151
44 ihp_005:55 0.4585183962264151
45 ihp_005:56 0.4585183962264151
46 ihp_005:57 0.4585183962264151
47 ihp_005:58 0.4585183962264151
48 ihp_005:59 0.4585183962264151
49 ihp_005:60 0.4585183962264151
50 ihp_005:61 0.4585183962264151
51 ihp_005:62 0.4585183962264151
52 ihp_005:63 0.4585183962264151
53 ihp_005:2 0.4585183962264151
54 ld3:A_N 0.26481840000000006
55 ihp_005:64 0.3377395552941177
56 ihp_005:65 0.3377395552941177
57 ihp_005:66 0.3377395552941177
58 ihp_005:67 0.3377395552941177
59 ihp_005:68 0.3377395552941177
60 ihp_005:69 0.3377395552941177
61 ihp_005:70 0.3377395552941177
62 ihp_005:71 0.3377395552941177
63 ihp_005:72 0.3377395552941177
64 ihp_005:73 0.3377395552941177
65 ihp_005:74 0.3377395552941177
66 ihp_005:75 0.3377395552941177
67 ihp_005:76 0.3377395552941177
68 ihp_005:77 0.3377395552941177
69 ihp_005:78 0.3377395552941177
70 ihp_005:79 0.3377395552941177
71 ihp_005:80 0.3377395552941177
72 ihp_005:81 0.3377395552941177
73 ihp_005:82 0.3377395552941177
74 ihp_005:83 0.3377395552941177
75 ihp_005:84 0.3377395552941177
76 ihp_005:85 0.3377395552941177
77 ihp_005:86 0.3377395552941177
78 ihp_005:87 0.3377395552941177
79 ihp_005:88 0.3377395552941177
80 ihp_005:89 0.3377395552941177
81 ihp_005:90 0.3377395552941177
82 ihp_005:91 0.3377395552941177
83 ihp_005:92 0.3377395552941177
84 ihp_005:93 0.3377395552941177
85 ihp_005:94 0.3377395552941177
86 ihp_005:95 0.3377395552941177
87 ihp_005:96 0.3377395552941177
88 ihp_005:4 0.3377395552941177
89 ihp_005:97 0.4559102655172414
90 ihp_005:98 0.4559102655172414
91 ihp_005:99 0.4559102655172414
92 ihp_005:100 0.4559102655172414
93 ihp_005:101 0.4559102655172414
94 ihp_005:102 0.4559102655172414
95 ihp_005:103 0.4559102655172414
96 ihp_005:104 0.4559102655172414
97 ihp_005:105 0.4559102655172414
98 ihp_005:106 0.4559102655172414
99 ihp_005:107 0.4559102655172414
100 ihp_005:108 0.4559102655172414
101 ihp_005:109 0.4559102655172414
102 ihp_005:110 0.4559102655172414
103 ihp_005:111 0.4559102655172414
104 ihp_005:112 0.4559102655172414
105 ihp_005:113 0.4559102655172414
106 ihp_005:114 0.4559102655172414
107 ihp_005:115 0.4559102655172414
108 ihp_005:116 0.4559102655172414
109 ihp_005:117 0.4559102655172414
110 ihp_005:118 0.4559102655172414
111 ihp_005:119 0.4559102655172414
112 ihp_005:120 0.4559102655172414
113 ihp_005:121 0.4559102655172414
114 ihp_005:122 0.4559102655172414
115 ihp_005:123 0.4559102655172414
116 ihp_005:124 0.4559102655172414
117 ihp_005:6 0.4559102655172414
118 ihp_005:125 0.46413597454545463
119 ihp_005:126 0.46413597454545463
120 ihp_005:127 0.46413597454545463
121 ihp_005:128 0.46413597454545463
122 ihp_005:129 0.46413597454545463
123 ihp_005:130 0.46413597454545463
124 ihp_005:131 0.46413597454545463
125 ihp_005:132 0.46413597454545463
126 ihp_005:133 0.46413597454545463
127 ihp_005:134 0.46413597454545463
128 ihp_005:135 0.46413597454545463
129 ihp_005:136 0.46413597454545463
130 ihp_005:137 0.46413597454545463
131 ihp_005:138 0.46413597454545463
132 ihp_005:139 0.46413597454545463
133 ihp_005:140 0.46413597454545463
134 ihp_005:141 0.46413597454545463
135 ihp_005:142 0.46413597454545463
136 ihp_005:143 0.46413597454545463
137 ihp_005:144 0.46413597454545463
138 ihp_005:145 0.46413597454545463
139 ihp_005:146 0.46413597454545463
140 ihp_005:147 0.46413597454545463
141 ihp_005:148 0.46413597454545463
142 ihp_005:149 0.46413597454545463
143 ihp_005:150 0.46413597454545463
144 ihp_005:151 0.46413597454545463
145 ihp_005:152 0.46413597454545463
146 ihp_005:153 0.46413597454545463
147 ihp_005:154 0.46413597454545463
148 ihp_005:155 0.46413597454545463
149 ihp_005:156 0.46413597454545463
150 ihp_005:157 0.46413597454545463
151 ihp_005:158 0.46413597454545463
152 ihp_005:159 0.46413597454545463
153 ihp_005:160 0.46413597454545463
154 ihp_005:161 0.46413597454545463
155 ihp_005:162 0.46413597454545463
156 ihp_005:163 0.46413597454545463
157 ihp_005:164 0.46413597454545463
158 ihp_005:165 0.46413597454545463
159 ihp_005:166 0.46413597454545463
160 ihp_005:167 0.46413597454545463
161 ihp_005:168 0.46413597454545463
162 ihp_005:169 0.46413597454545463
163 ihp_005:170 0.46413597454545463
164 ihp_005:171 0.46413597454545463
165 ihp_005:172 0.46413597454545463
166 ihp_005:173 0.46413597454545463
167 ihp_005:174 0.46413597454545463
168 ihp_005:175 0.46413597454545463
169 ihp_005:176 0.46413597454545463
170 ihp_005:177 0.46413597454545463
171 ihp_005:178 0.46413597454545463
172 ihp_005:8 0.46413597454545463
173 ihp_005:179 0.34197413684210537
174 ihp_005:180 0.34197413684210537
175 ihp_005:181 0.34197413684210537
176 ihp_005:182 0.34197413684210537
177 ihp_005:183 0.34197413684210537
178 ihp_005:184 0.34197413684210537
179 ihp_005:185 0.34197413684210537
180 ihp_005:186 0.34197413684210537
181 ihp_005:187 0.34197413684210537
182 ihp_005:188 0.34197413684210537
183 ihp_005:189 0.34197413684210537
184 ihp_005:190 0.34197413684210537
185 ihp_005:191 0.34197413684210537
186 ihp_005:192 0.34197413684210537
187 ihp_005:193 0.34197413684210537
188 ihp_005:194 0.34197413684210537
189 ihp_005:195 0.34197413684210537
190 ihp_005:196 0.34197413684210537
191 ihp_005:197 0.34197413684210537
192 ihp_005:198 0.34197413684210537
193 ihp_005:199 0.34197413684210537
194 ihp_005:200 0.34197413684210537
195 ihp_005:201 0.34197413684210537
196 ihp_005:202 0.34197413684210537
197 ihp_005:203 0.34197413684210537
198 ihp_005:204 0.34197413684210537
199 ihp_005:205 0.34197413684210537
200 ihp_005:206 0.34197413684210537
201 ihp_005:207 0.34197413684210537
202 ihp_005:208 0.34197413684210537
203 ihp_005:209 0.34197413684210537
204 ihp_005:210 0.34197413684210537
205 ihp_005:211 0.34197413684210537
206 ihp_005:212 0.34197413684210537
207 ihp_005:213 0.34197413684210537
208 ihp_005:214 0.34197413684210537
209 ihp_005:215 0.34197413684210537
210 ld4:A 0.34197413684210537
211 ihp_005:216 0.4616571256097562
212 ihp_005:217 0.4616571256097562
213 ihp_005:218 0.4616571256097562
214 ihp_005:219 0.4616571256097562
215 ihp_005:220 0.4616571256097562
216 ihp_005:221 0.4616571256097562
217 ihp_005:222 0.4616571256097562
218 ihp_005:223 0.4616571256097562
219 ihp_005:224 0.4616571256097562
220 ihp_005:225 0.4616571256097562
221 ihp_005:226 0.4616571256097562
222 ihp_005:227 0.4616571256097562
223 ihp_005:228 0.4616571256097562
224 ihp_005:229 0.4616571256097562
225 ihp_005:230 0.4616571256097562
226 ihp_005:231 0.4616571256097562
227 ihp_005:232 0.4616571256097562
228 ihp_005:233 0.4616571256097562
229 ihp_005:234 0.4616571256097562
230 ihp_005:235 0.4616571256097562
231 ihp_005:236 0.4616571256097562
232 ihp_005:237 0.4616571256097562
233 ihp_005:238 0.4616571256097562
234 ihp_005:239 0.4616571256097562
235 ihp_005:240 0.4616571256097562
236 ihp_005:241 0.4616571256097562
237 ihp_005:242 0.4616571256097562
238 ihp_005:243 0.4616571256097562
239 ihp_005:244 0.4616571256097562
240 ihp_005:245 0.4616571256097562
241 ihp_005:246 0.4616571256097562
242 ihp_005:247 0.4616571256097562
243 ihp_005:248 0.4616571256097562
244 ihp_005:249 0.4616571256097562
245 ihp_005:250 0.4616571256097562
246 ihp_005:251 0.4616571256097562
247 ihp_005:252 0.4616571256097562
248 ihp_005:253 0.4616571256097562
249 ihp_005:254 0.4616571256097562
250 ihp_005:255 0.4616571256097562
251 ihp_005:256 0.4616571256097562
252 ihp_005:257 0.4616571256097562
253 ihp_005:258 0.4616571256097562
254 ihp_005:259 0.4616571256097562
255 ihp_005:260 0.4616571256097562
256 ihp_005:261 0.4616571256097562
257 ihp_005:262 0.4616571256097562
258 ihp_005:263 0.4616571256097562
259 ihp_005:264 0.4616571256097562
260 ihp_005:265 0.4616571256097562
261 ihp_005:266 0.4616571256097562
262 ihp_005:267 0.4616571256097562
263 ihp_005:268 0.4616571256097562
264 ihp_005:269 0.4616571256097562
265 ihp_005:270 0.4616571256097562
266 ihp_005:271 0.4616571256097562
267 ihp_005:272 0.4616571256097562
268 ihp_005:273 0.4616571256097562
269 ihp_005:274 0.4616571256097562
270 ihp_005:275 0.4616571256097562
271 ihp_005:276 0.4616571256097562
272 ihp_005:277 0.4616571256097562
273 ihp_005:278 0.4616571256097562
274 ihp_005:279 0.4616571256097562
275 ihp_005:280 0.4616571256097562
276 ihp_005:281 0.4616571256097562
277 ihp_005:282 0.4616571256097562
278 ihp_005:283 0.4616571256097562
279 ihp_005:284 0.4616571256097562
280 ihp_005:285 0.4616571256097562
281 ihp_005:286 0.4616571256097562
282 ihp_005:287 0.4616571256097562
283 ihp_005:288 0.4616571256097562
284 ihp_005:289 0.4616571256097562
285 ihp_005:290 0.4616571256097562
286 ihp_005:291 0.4616571256097562
287 ihp_005:292 0.4616571256097562
288 ihp_005:293 0.4616571256097562
289 ihp_005:294 0.4616571256097562
290 ihp_005:295 0.4616571256097562
291 ihp_005:296 0.4616571256097562
292 ihp_005:10 0.4616571256097562
293 ihp_005:297 0.34355813634782617
294 ihp_005:298 0.34355813634782617
295 ihp_005:299 0.34355813634782617
296 ihp_005:300 0.34355813634782617
297 ihp_005:301 0.34355813634782617
298 ihp_005:302 0.34355813634782617
299 ihp_005:303 0.34355813634782617
300 ihp_005:304 0.34355813634782617
301 ihp_005:305 0.34355813634782617
302 ihp_005:306 0.34355813634782617
303 ihp_005:307 0.34355813634782617
304 ihp_005:308 0.34355813634782617
305 ihp_005:309 0.34355813634782617
306 ihp_005:310 0.34355813634782617
307 ihp_005:311 0.34355813634782617
308 ihp_005:312 0.34355813634782617
309 ihp_005:313 0.34355813634782617
310 ihp_005:314 0.34355813634782617
311 ihp_005:315 0.34355813634782617
312 ihp_005:316 0.34355813634782617
313 ihp_005:317 0.34355813634782617
314 ihp_005:318 0.34355813634782617
315 ihp_005:319 0.34355813634782617
316 ihp_005:320 0.34355813634782617
317 ihp_005:321 0.34355813634782617
318 ihp_005:322 0.34355813634782617
319 ihp_005:323 0.34355813634782617
320 ihp_005:324 0.34355813634782617
321 ihp_005:325 0.34355813634782617
322 ihp_005:326 0.34355813634782617
323 ihp_005:327 0.34355813634782617
324 ihp_005:328 0.34355813634782617
325 ihp_005:329 0.34355813634782617
326 ihp_005:330 0.34355813634782617
327 ihp_005:331 0.34355813634782617
328 ihp_005:332 0.34355813634782617
329 ihp_005:333 0.34355813634782617
330 ihp_005:334 0.34355813634782617
331 ihp_005:335 0.34355813634782617
332 ihp_005:336 0.34355813634782617
333 ihp_005:337 0.34355813634782617
334 ihp_005:338 0.34355813634782617
335 ihp_005:339 0.34355813634782617
336 ihp_005:340 0.34355813634782617
337 ihp_005:341 0.34355813634782617
338 ihp_005:342 0.34355813634782617
339 ihp_005:343 0.34355813634782617
340 ihp_005:344 0.34355813634782617
341 ihp_005:345 0.34355813634782617
342 ihp_005:346 0.34355813634782617
343 ihp_005:347 0.34355813634782617
344 ihp_005:348 0.34355813634782617
345 ihp_005:349 0.34355813634782617
346 ihp_005:350 0.34355813634782617
347 ihp_005:351 0.34355813634782617
348 ihp_005:352 0.34355813634782617
349 ihp_005:353 0.34355813634782617
350 ihp_005:354 0.34355813634782617
351 ihp_005:355 0.34355813634782617
352 ihp_005:356 0.34355813634782617
353 ihp_005:357 0.34355813634782617
354 ihp_005:358 0.34355813634782617
355 ihp_005:359 0.34355813634782617
356 ihp_005:360 0.34355813634782617
357 ihp_005:361 0.34355813634782617
358 ihp_005:362 0.34355813634782617
359 ihp_005:363 0.34355813634782617
360 ihp_005:364 0.34355813634782617
361 ihp_005:365 0.34355813634782617
362 ihp_005:366 0.34355813634782617
363 ihp_005:367 0.34355813634782617
364 ihp_005:368 0.34355813634782617
365 ihp_005:369 0.34355813634782617
366 ihp_005:370 0.34355813634782617
367 ihp_005:371 0.34355813634782617
368 ihp_005:372 0.34355813634782617
369 ihp_005:373 0.34355813634782617
370 ihp_005:374 0.34355813634782617
371 ihp_005:375 0.34355813634782617
372 ihp_005:376 0.34355813634782617
373 ihp_005:377 0.34355813634782617
374 ihp_005:378 0.34355813634782617
375 ihp_005:379 0.34355813634782617
376 ihp_005:380 0.34355813634782617
377 ihp_005:381 0.34355813634782617
378 ihp_005:382 0.34355813634782617
379 ihp_005:383 0.34355813634782617
380 ihp_005:384 0.34355813634782617
381 ihp_005:385 0.34355813634782617
382 ihp_005:386 0.34355813634782617
383 ihp_005:387 0.34355813634782617
384 ihp_005:388 0.34355813634782617
385 ihp_005:389 0.34355813634782617
386 ihp_005:390 0.34355813634782617
387 ihp_005:391 0.34355813634782617
388 ihp_005:392 0.34355813634782617
389 ihp_005:393 0.34355813634782617
390 ihp_005:394 0.34355813634782617
391 ihp_005:395 0.34355813634782617
392 ihp_005:396 0.34355813634782617
393 ihp_005:397 0.34355813634782617
394 ihp_005:398 0.34355813634782617
395 ihp_005:399 0.34355813634782617
396 ihp_005:400 0.34355813634782617
397 ihp_005:401 0.34355813634782617
398 ihp_005:402 0.34355813634782617
399 ihp_005:403 0.34355813634782617
400 ihp_005:404 0.34355813634782617
401 ihp_005:405 0.34355813634782617
402 ihp_005:406 0.34355813634782617
403 ihp_005:407 0.34355813634782617
404 ihp_005:408 0.34355813634782617
405 ihp_005:409 0.34355813634782617
406 ihp_005:410 0.34355813634782617
407 ld2:B 0.34355813634782617
*RES
1 ihp_005:1 ihp_005:12 2.5385613207547166
2 ihp_005:12 ihp_005:13 2.5385613207547166
3 ihp_005:13 ihp_005:14 2.5385613207547166
4 ihp_005:14 ihp_005:15 2.5385613207547166
5 ihp_005:15 ihp_005:16 2.5385613207547166
6 ihp_005:16 ihp_005:17 2.5385613207547166
7 ihp_005:17 ihp_005:18 2.5385613207547166
8 ihp_005:18 ihp_005:19 2.5385613207547166
9 ihp_005:19 ihp_005:20 2.5385613207547166
10 ihp_005:20 ihp_005:21 2.5385613207547166
11 ihp_005:21 ihp_005:22 2.5385613207547166
12 ihp_005:22 ihp_005:23 2.5385613207547166
13 ihp_005:23 ihp_005:24 2.5385613207547166
14 ihp_005:24 ihp_005:25 2.5385613207547166
15 ihp_005:25 ihp_005:26 2.5385613207547166
16 ihp_005:26 ihp_005:27 2.5385613207547166
17 ihp_005:27 ihp_005:28 2.5385613207547166
18 ihp_005:28 ihp_005:29 2.5385613207547166
19 ihp_005:29 ihp_005:30 2.5385613207547166
20 ihp_005:30 ihp_005:31 2.5385613207547166
21 ihp_005:31 ihp_005:32 2.5385613207547166
22 ihp_005:32 ihp_005:33 2.5385613207547166
23 ihp_005:33 ihp_005:34 2.5385613207547166
24 ihp_005:34 ihp_005:35 2.5385613207547166
25 ihp_005:35 ihp_005:36 2.5385613207547166
26 ihp_005:36 ihp_005:37 2.5385613207547166
27 ihp_005:37 ihp_005:38 2.5385613207547166
28 ihp_005:38 ihp_005:39 2.5385613207547166
29 ihp_005:39 ihp_005:40 2.5385613207547166
30 ihp_005:40 ihp_005:41 2.5385613207547166
31 ihp_005:41 ihp_005:42 2.5385613207547166
32 ihp_005:42 ihp_005:43 2.5385613207547166
33 ihp_005:43 ihp_005:44 2.5385613207547166
34 ihp_005:44 ihp_005:45 2.5385613207547166
35 ihp_005:45 ihp_005:46 2.5385613207547166
36 ihp_005:46 ihp_005:47 2.5385613207547166
37 ihp_005:47 ihp_005:48 2.5385613207547166
38 ihp_005:48 ihp_005:49 2.5385613207547166
39 ihp_005:49 ihp_005:50 2.5385613207547166
40 ihp_005:50 ihp_005:51 2.5385613207547166
41 ihp_005:51 ihp_005:52 2.5385613207547166
42 ihp_005:52 ihp_005:53 2.5385613207547166
43 ihp_005:53 ihp_005:54 2.5385613207547166
44 ihp_005:54 ihp_005:55 2.5385613207547166
45 ihp_005:55 ihp_005:56 2.5385613207547166
46 ihp_005:56 ihp_005:57 2.5385613207547166
47 ihp_005:57 ihp_005:58 2.5385613207547166
48 ihp_005:58 ihp_005:59 2.5385613207547166
49 ihp_005:59 ihp_005:60 2.5385613207547166
50 ihp_005:60 ihp_005:61 2.5385613207547166
51 ihp_005:61 ihp_005:62 2.5385613207547166
52 ihp_005:62 ihp_005:63 2.5385613207547166
53 ihp_005:63 ihp_005:2 2.5385613207547166
54 ihp_005:3 ld3:A_N 3.2484375
55 ihp_005:3 ihp_005:64 4.142936580882353
56 ihp_005:64 ihp_005:65 4.142936580882353
57 ihp_005:65 ihp_005:66 4.142936580882353
58 ihp_005:66 ihp_005:67 4.142936580882353
59 ihp_005:67 ihp_005:68 4.142936580882353
60 ihp_005:68 ihp_005:69 4.142936580882353
61 ihp_005:69 ihp_005:70 4.142936580882353
62 ihp_005:70 ihp_005:71 4.142936580882353
63 ihp_005:71 ihp_005:72 4.142936580882353
64 ihp_005:72 ihp_005:73 4.142936580882353
65 ihp_005:73 ihp_005:74 4.142936580882353
66 ihp_005:74 ihp_005:75 4.142936580882353
67 ihp_005:75 ihp_005:76 4.142936580882353
68 ihp_005:76 ihp_005:77 4.142936580882353
69 ihp_005:77 ihp_005:78 4.142936580882353
70 ihp_005:78 ihp_005:79 4.142936580882353
71 ihp_005:79 ihp_005:80 4.142936580882353
72 ihp_005:80 ihp_005:81 4.142936580882353
73 ihp_005:81 ihp_005:82 4.142936580882353
74 ihp_005:82 ihp_005:83 4.142936580882353
75 ihp_005:83 ihp_005:84 4.142936580882353
76 ihp_005:84 ihp_005:85 4.142936580882353
77 ihp_005:85 ihp_005:86 4.142936580882353
78 ihp_005:86 ihp_005:87 4.142936580882353
79 ihp_005:87 ihp_005:88 4.142936580882353
80 ihp_005:88 ihp_005:89 4.142936580882353
81 ihp_005:89 ihp_005:90 4.142936580882353
82 ihp_005:90 ihp_005:91 4.142936580882353
83 ihp_005:91 ihp_005:92 4.142936580882353
84 ihp_005:92 ihp_005:93 4.142936580882353
85 ihp_005:93 ihp_005:94 4.142936580882353
86 ihp_005:94 ihp_005:95 4.142936580882353
87 ihp_005:95 ihp_005:96 4.142936580882353
88 ihp_005:96 ihp_005:4 4.142936580882353
89 ihp_005:5 ihp_005:97 2.524121551724137
90 ihp_005:97 ihp_005:98 2.524121551724137
91 ihp_005:98 ihp_005:99 2.524121551724137
92 ihp_005:99 ihp_005:100 2.524121551724137
93 ihp_005:100 ihp_005:101 2.524121551724137
94 ihp_005:101 ihp_005:102 2.524121551724137
95 ihp_005:102 ihp_005:103 2.524121551724137
96 ihp_005:103 ihp_005:104 2.524121551724137
97 ihp_005:104 ihp_005:105 2.524121551724137
98 ihp_005:105 ihp_005:106 2.524121551724137
99 ihp_005:106 ihp_005:107 2.524121551724137
100 ihp_005:107 ihp_005:108 2.524121551724137
101 ihp_005:108 ihp_005:109 2.524121551724137
102 ihp_005:109 ihp_005:110 2.524121551724137
103 ihp_005:110 ihp_005:111 2.524121551724137
104 ihp_005:111 ihp_005:112 2.524121551724137
105 ihp_005:112 ihp_005:113 2.524121551724137
106 ihp_005:113 ihp_005:114 2.524121551724137
107 ihp_005:114 ihp_005:115 2.524121551724137
108 ihp_005:115 ihp_005:116 2.524121551724137
109 ihp_005:116 ihp_005:117 2.524121551724137
110 ihp_005:117 ihp_005:118 2.524121551724137
111 ihp_005:118 ihp_005:119 2.524121551724137
112 ihp_005:119 ihp_005:120 2.524121551724137
113 ihp_005:120 ihp_005:121 2.524121551724137
114 ihp_005:121 ihp_005:122 2.524121551724137
115 ihp_005:122 ihp_005:123 2.524121551724137
116 ihp_005:123 ihp_005:124 2.524121551724137
117 ihp_005:124 ihp_005:6 2.524121551724137
118 ihp_005:7 ihp_005:125 2.569662727272727
119 ihp_005:125 ihp_005:126 2.569662727272727
120 ihp_005:126 ihp_005:127 2.569662727272727
121 ihp_005:127 ihp_005:128 2.569662727272727
122 ihp_005:128 ihp_005:129 2.569662727272727
123 ihp_005:129 ihp_005:130 2.569662727272727
124 ihp_005:130 ihp_005:131 2.569662727272727
125 ihp_005:131 ihp_005:132 2.569662727272727
126 ihp_005:132 ihp_005:133 2.569662727272727
127 ihp_005:133 ihp_005:134 2.569662727272727
128 ihp_005:134 ihp_005:135 2.569662727272727
129 ihp_005:135 ihp_005:136 2.569662727272727
130 ihp_005:136 ihp_005:137 2.569662727272727
131 ihp_005:137 ihp_005:138 2.569662727272727
132 ihp_005:138 ihp_005:139 2.569662727272727
133 ihp_005:139 ihp_005:140 2.569662727272727
134 ihp_005:140 ihp_005:141 2.569662727272727
135 ihp_005:141 ihp_005:142 2.569662727272727
136 ihp_005:142 ihp_005:143 2.569662727272727
137 ihp_005:143 ihp_005:144 2.569662727272727
138 ihp_005:144 ihp_005:145 2.569662727272727
139 ihp_005:145 ihp_005:146 2.569662727272727
140 ihp_005:146 ihp_005:147 2.569662727272727
141 ihp_005:147 ihp_005:148 2.569662727272727
142 ihp_005:148 ihp_005:149 2.569662727272727
143 ihp_005:149 ihp_005:150 2.569662727272727
144 ihp_005:150 ihp_005:151 2.569662727272727
145 ihp_005:151 ihp_005:152 2.569662727272727
146 ihp_005:152 ihp_005:153 2.569662727272727
147 ihp_005:153 ihp_005:154 2.569662727272727
148 ihp_005:154 ihp_005:155 2.569662727272727
149 ihp_005:155 ihp_005:156 2.569662727272727
150 ihp_005:156 ihp_005:157 2.569662727272727
151 ihp_005:157 ihp_005:158 2.569662727272727
152 ihp_005:158 ihp_005:159 2.569662727272727
153 ihp_005:159 ihp_005:160 2.569662727272727
154 ihp_005:160 ihp_005:161 2.569662727272727
155 ihp_005:161 ihp_005:162 2.569662727272727
156 ihp_005:162 ihp_005:163 2.569662727272727
157 ihp_005:163 ihp_005:164 2.569662727272727
158 ihp_005:164 ihp_005:165 2.569662727272727
159 ihp_005:165 ihp_005:166 2.569662727272727
160 ihp_005:166 ihp_005:167 2.569662727272727
161 ihp_005:167 ihp_005:168 2.569662727272727
162 ihp_005:168 ihp_005:169 2.569662727272727
163 ihp_005:169 ihp_005:170 2.569662727272727
164 ihp_005:170 ihp_005:171 2.569662727272727
165 ihp_005:171 ihp_005:172 2.569662727272727
166 ihp_005:172 ihp_005:173 2.569662727272727
167 ihp_005:173 ihp_005:174 2.569662727272727
168 ihp_005:174 ihp_005:175 2.569662727272727
169 ihp_005:175 ihp_005:176 2.569662727272727
170 ihp_005:176 ihp_005:177 2.569662727272727
171 ihp_005:177 ihp_005:178 2.569662727272727
172 ihp_005:178 ihp_005:8 2.569662727272727
173 ihp_005:9 ihp_005:179 4.194880756578947
174 ihp_005:179 ihp_005:180 4.194880756578947
175 ihp_005:180 ihp_005:181 4.194880756578947
176 ihp_005:181 ihp_005:182 4.194880756578947
177 ihp_005:182 ihp_005:183 4.194880756578947
178 ihp_005:183 ihp_005:184 4.194880756578947
179 ihp_005:184 ihp_005:185 4.194880756578947
180 ihp_005:185 ihp_005:186 4.194880756578947
181 ihp_005:186 ihp_005:187 4.194880756578947
182 ihp_005:187 ihp_005:188 4.194880756578947
183 ihp_005:188 ihp_005:189 4.194880756578947
184 ihp_005:189 ihp_005:190 4.194880756578947
185 ihp_005:190 ihp_005:191 4.194880756578947
186 ihp_005:191 ihp_005:192 4.194880756578947
187 ihp_005:192 ihp_005:193 4.194880756578947
188 ihp_005:193 ihp_005:194 4.194880756578947
189 ihp_005:194 ihp_005:195 4.194880756578947
190 ihp_005:195 ihp_005:196 4.194880756578947
191 ihp_005:196 ihp_005:197 4.194880756578947
192 ihp_005:197 ihp_005:198 4.194880756578947
193 ihp_005:198 ihp_005:199 4.194880756578947
194 ihp_005:199 ihp_005:200 4.194880756578947
195 ihp_005:200 ihp_005:201 4.194880756578947
196 ihp_005:201 ihp_005:202 4.194880756578947
197 ihp_005:202 ihp_005:203 4.194880756578947
198 ihp_005:203 ihp_005:204 4.194880756578947
199 ihp_005:204 ihp_005:205 4.194880756578947
200 ihp_005:205 ihp_005:206 4.194880756578947
201 ihp_005:206 ihp_005:207 4.194880756578947
202 ihp_005:207 ihp_005:208 4.194880756578947
203 ihp_005:208 ihp_005:209 4.194880756578947
204 ihp_005:209 ihp_005:210 4.194880756578947
205 ihp_005:210 ihp_005:211 4.194880756578947
206 ihp_005:211 ihp_005:212 4.194880756578947
207 ihp_005:212 ihp_005:213 4.194880756578947
208 ihp_005:213 ihp_005:214 4.194880756578947
209 ihp_005:214 ihp_005:215 4.194880756578947
210 ihp_005:215 ld4:A 4.194880756578947
211 ihp_005:1 ihp_005:216 2.5559387195121945
212 ihp_005:216 ihp_005:217 2.5559387195121945
213 ihp_005:217 ihp_005:218 2.5559387195121945
214 ihp_005:218 ihp_005:219 2.5559387195121945
215 ihp_005:219 ihp_005:220 2.5559387195121945
216 ihp_005:220 ihp_005:221 2.5559387195121945
217 ihp_005:221 ihp_005:222 2.5559387195121945
218 ihp_005:222 ihp_005:223 2.5559387195121945
219 ihp_005:223 ihp_005:224 2.5559387195121945
220 ihp_005:224 ihp_005:225 2.5559387195121945
221 ihp_005:225 ihp_005:226 2.5559387195121945
222 ihp_005:226 ihp_005:227 2.5559387195121945
223 ihp_005:227 ihp_005:228 2.5559387195121945
224 ihp_005:228 ihp_005:229 2.5559387195121945
225 ihp_005:229 ihp_005:230 2.5559387195121945
226 ihp_005:230 ihp_005:231 2.5559387195121945
227 ihp_005:231 ihp_005:232 2.5559387195121945
228 ihp_005:232 ihp_005:233 2.5559387195121945
229 ihp_005:233 ihp_005:234 2.5559387195121945
230 ihp_005:234 ihp_005:235 2.5559387195121945
231 ihp_005:235 ihp_005:236 2.5559387195121945
232 ihp_005:236 ihp_005:237 2.5559387195121945
233 ihp_005:237 ihp_005:238 2.5559387195121945
234 ihp_005:238 ihp_005:239 2.5559387195121945
235 ihp_005:239 ihp_005:240 2.5559387195121945
236 ihp_005:240 ihp_005:241 2.5559387195121945
237 ihp_005:241 ihp_005:242 2.5559387195121945
238 ihp_005:242 ihp_005:243 2.5559387195121945
239 ihp_005:243 ihp_005:244 2.5559387195121945
240 ihp_005:244 ihp_005:245 2.5559387195121945
241 ihp_005:245 ihp_005:246 2.5559387195121945
242 ihp_005:246 ihp_005:247 2.5559387195121945
243 ihp_005:247 ihp_005:248 2.5559387195121945
244 ihp_005:248 ihp_005:249 2.5559387195121945
245 ihp_005:249 ihp_005:250 2.5559387195121945
246 ihp_005:250 ihp_005:251 2.5559387195121945
247 ihp_005:251 ihp_005:252 2.5559387195121945
248 ihp_005:252 ihp_005:253 2.5559387195121945
249 ihp_005:253 ihp_005:254 2.5559387195121945
250 ihp_005:254 ihp_005:255 2.5559387195121945
251 ihp_005:255 ihp_005:256 2.5559387195121945
252 ihp_005:256 ihp_005:257 2.5559387195121945
253 ihp_005:257 ihp_005:258 2.5559387195121945
254 ihp_005:258 ihp_005:259 2.5559387195121945
255 ihp_005:259 ihp_005:260 2.5559387195121945
256 ihp_005:260 ihp_005:261 2.5559387195121945
257 ihp_005:261 ihp_005:262 2.5559387195121945
258 ihp_005:262 ihp_005:263 2.5559387195121945
259 ihp_005:263 ihp_005:264 2.5559387195121945
260 ihp_005:264 ihp_005:265 2.5559387195121945
261 ihp_005:265 ihp_005:266 2.5559387195121945
262 ihp_005:266 ihp_005:267 2.5559387195121945
263 ihp_005:267 ihp_005:268 2.5559387195121945
264 ihp_005:268 ihp_005:269 2.5559387195121945
265 ihp_005:269 ihp_005:270 2.5559387195121945
266 ihp_005:270 ihp_005:271 2.5559387195121945
267 ihp_005:271 ihp_005:272 2.5559387195121945
268 ihp_005:272 ihp_005:273 2.5559387195121945
269 ihp_005:273 ihp_005:274 2.5559387195121945
270 ihp_005:274 ihp_005:275 2.5559387195121945
271 ihp_005:275 ihp_005:276 2.5559387195121945
272 ihp_005:276 ihp_005:277 2.5559387195121945
273 ihp_005:277 ihp_005:278 2.5559387195121945
274 ihp_005:278 ihp_005:279 2.5559387195121945
275 ihp_005:279 ihp_005:280 2.5559387195121945
276 ihp_005:280 ihp_005:281 2.5559387195121945
277 ihp_005:281 ihp_005:282 2.5559387195121945
278 ihp_005:282 ihp_005:283 2.5559387195121945
279 ihp_005:283 ihp_005:284 2.5559387195121945
280 ihp_005:284 ihp_005:285 2.5559387195121945
281 ihp_005:285 ihp_005:286 2.5559387195121945
282 ihp_005:286 ihp_005:287 2.5559387195121945
283 ihp_005:287 ihp_005:288 2.5559387195121945
284 ihp_005:288 ihp_005:289 2.5559387195121945
285 ihp_005:289 ihp_005:290 2.5559387195121945
286 ihp_005:290 ihp_005:291 2.5559387195121945
287 ihp_005:291 ihp_005:292 2.5559387195121945
288 ihp_005:292 ihp_005:293 2.5559387195121945
289 ihp_005:293 ihp_005:294 2.5559387195121945
290 ihp_005:294 ihp_005:295 2.5559387195121945
291 ihp_005:295 ihp_005:296 2.5559387195121945
292 ihp_005:296 ihp_005:10 2.5559387195121945
293 ihp_005:11 ihp_005:297 4.214311141304347
294 ihp_005:297 ihp_005:298 4.214311141304347
295 ihp_005:298 ihp_005:299 4.214311141304347
296 ihp_005:299 ihp_005:300 4.214311141304347
297 ihp_005:300 ihp_005:301 4.214311141304347
298 ihp_005:301 ihp_005:302 4.214311141304347
299 ihp_005:302 ihp_005:303 4.214311141304347
300 ihp_005:303 ihp_005:304 4.214311141304347
301 ihp_005:304 ihp_005:305 4.214311141304347
302 ihp_005:305 ihp_005:306 4.214311141304347
303 ihp_005:306 ihp_005:307 4.214311141304347
304 ihp_005:307 ihp_005:308 4.214311141304347
305 ihp_005:308 ihp_005:309 4.214311141304347
306 ihp_005:309 ihp_005:310 4.214311141304347
307 ihp_005:310 ihp_005:311 4.214311141304347
308 ihp_005:311 ihp_005:312 4.214311141304347
309 ihp_005:312 ihp_005:313 4.214311141304347
310 ihp_005:313 ihp_005:314 4.214311141304347
311 ihp_005:314 ihp_005:315 4.214311141304347
312 ihp_005:315 ihp_005:316 4.214311141304347
313 ihp_005:316 ihp_005:317 4.214311141304347
314 ihp_005:317 ihp_005:318 4.214311141304347
315 ihp_005:318 ihp_005:319 4.214311141304347
316 ihp_005:319 ihp_005:320 4.214311141304347
317 ihp_005:320 ihp_005:321 4.214311141304347
318 ihp_005:321 ihp_005:322 4.214311141304347
319 ihp_005:322 ihp_005:323 4.214311141304347
320 ihp_005:323 ihp_005:324 4.214311141304347
321 ihp_005:324 ihp_005:325 4.214311141304347
322 ihp_005:325 ihp_005:326 4.214311141304347
323 ihp_005:326 ihp_005:327 4.214311141304347
324 ihp_005:327 ihp_005:328 4.214311141304347
325 ihp_005:328 ihp_005:329 4.214311141304347
326 ihp_005:329 ihp_005:330 4.214311141304347
327 ihp_005:330 ihp_005:331 4.214311141304347
328 ihp_005:331 ihp_005:332 4.214311141304347
329 ihp_005:332 ihp_005:333 4.214311141304347
330 ihp_005:333 ihp_005:334 4.214311141304347
331 ihp_005:334 ihp_005:335 4.214311141304347
332 ihp_005:335 ihp_005:336 4.214311141304347
333 ihp_005:336 ihp_005:337 4.214311141304347
334 ihp_005:337 ihp_005:338 4.214311141304347
335 ihp_005:338 ihp_005:339 4.214311141304347
336 ihp_005:339 ihp_005:340 4.214311141304347
337 ihp_005:340 ihp_005:341 4.214311141304347
338 ihp_005:341 ihp_005:342 4.214311141304347
339 ihp_005:342 ihp_005:343 4.214311141304347
340 ihp_005:343 ihp_005:344 4.214311141304347
341 ihp_005:344 ihp_005:345 4.214311141304347
342 ihp_005:345 ihp_005:346 4.214311141304347
343 ihp_005:346 ihp_005:347 4.214311141304347
344 ihp_005:347 ihp_005:348 4.214311141304347
345 ihp_005:348 ihp_005:349 4.214311141304347
346 ihp_005:349 ihp_005:350 4.214311141304347
347 ihp_005:350 ihp_005:351 4.214311141304347
348 ihp_005:351 ihp_005:352 4.214311141304347
349 ihp_005:352 ihp_005:353 4.214311141304347
350 ihp_005:353 ihp_005:354 4.214311141304347
351 ihp_005:354 ihp_005:355 4.214311141304347
352 ihp_005:355 ihp_005:356 4.214311141304347
353 ihp_005:356 ihp_005:357 4.214311141304347
354 ihp_005:357 ihp_005:358 4.214311141304347
355 ihp_005:358 ihp_005:359 4.214311141304347
356 ihp_005:359 ihp_005:360 4.214311141304347
357 ihp_005:360 ihp_005:361 4.214311141304347
358 ihp_005:361 ihp_005:362 4.214311141304347
359 ihp_005:362 ihp_005:363 4.214311141304347
360 ihp_005:363 ihp_005:364 4.214311141304347
361 ihp_005:364 ihp_005:365 4.214311141304347
362 ihp_005:365 ihp_005:366 4.214311141304347
363 ihp_005:366 ihp_005:367 4.214311141304347
364 ihp_005:367 ihp_005:368 4.214311141304347
365 ihp_005:368 ihp_005:369 4.214311141304347
366 ihp_005:369 ihp_005:370 4.214311141304347
367 ihp_005:370 ihp_005:371 4.214311141304347
368 ihp_005:371 ihp_005:372 4.214311141304347
369 ihp_005:372 ihp_005:373 4.214311141304347
370 ihp_005:373 ihp_005:374 4.214311141304347
371 ihp_005:374 ihp_005:375 4.214311141304347
372 ihp_005:375 ihp_005:376 4.214311141304347
373 ihp_005:376 ihp_005:377 4.214311141304347
374 ihp_005:377 ihp_005:378 4.214311141304347
375 ihp_005:378 ihp_005:379 4.214311141304347
376 ihp_005:379 ihp_005:380 4.214311141304347
377 ihp_005:380 ihp_005:381 4.214311141304347
378 ihp_005:381 ihp_005:382 4.214311141304347
379 ihp_005:382 ihp_005:383 4.214311141304347
380 ihp_005:383 ihp_005:384 4.214311141304347
381 ihp_005:384 ihp_005:385 4.214311141304347
382 ihp_005:385 ihp_005:386 4.214311141304347
383 ihp_005:386 ihp_005:387 4.214311141304347
384 ihp_005:387 ihp_005:388 4.214311141304347
385 ihp_005:388 ihp_005:389 4.214311141304347
386 ihp_005:389 ihp_005:390 4.214311141304347
387 ihp_005:390 ihp_005:391 4.214311141304347
388 ihp_005:391 ihp_005:392 4.214311141304347
389 ihp_005:392 ihp_005:393 4.214311141304347
390 ihp_005:393 ihp_005:394 4.214311141304347
391 ihp_005:394 ihp_005:395 4.214311141304347
392 ihp_005:395 ihp_005:396 4.214311141304347
393 ihp_005:396 ihp_005:397 4.214311141304347
394 ihp_005:397 ihp_005:398 4.214311141304347
395 ihp_005:398 ihp_005:399 4.214311141304347
396 ihp_005:399 ihp_005:400 4.214311141304347
397 ihp_005:400 ihp_005:401 4.214311141304347
398 ihp_005:401 ihp_005:402 4.214311141304347
399 ihp_005:402 ihp_005:403 4.214311141304347
400 ihp_005:403 ihp_005:404 4.214311141304347
401 ihp_005:404 ihp_005:405 4.214311141304347
402 ihp_005:405 ihp_005:406 4.214311141304347
403 ihp_005:406 ihp_005:407 4.214311141304347
404 ihp_005:407 ihp_005:408 4.214311141304347
405 ihp_005:408 ihp_005:409 4.214311141304347
406 ihp_005:409 ihp_005:410 4.214311141304347
407 ihp_005:410 ld2:B 4.214311141304347
408 drv:X ihp_005:1 20.0
409 ld1:A ihp_005:6 20.0
410 ld3:A_N ihp_005:7 20.0
411 ihp_005:3 ihp_005:2 20.0
412 ihp_005:4 ihp_005:5 20.0
413 ihp_005:9 ihp_005:8 20.0
414 ihp_005:11 ihp_005:10 20.0
*END
