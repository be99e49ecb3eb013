*SPEF "IEEE 1481-1998"
*DESIGN "sky130_019"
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

*D_NET sky130_019 161.87697336370024
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:B I *D sky130_fd_sc_hd__nor2_2
*I ld4:A I *D sky130_fd_sc_hd__inv_1
*I ld5:A I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_019:21 0.42579296402999994
2 sky130_019:22 0.42579296402999994
3 sky130_019:23 0.42579296402999994
4 sky130_019:24 0.42579296402999994
5 sky130_019:25 0.42579296402999994
6 sky130_019:26 0.42579296402999994
7 sky130_019:27 0.42579296402999994
8 sky130_019:28 0.42579296402999994
9 sky130_019:29 0.42579296402999994
10 sky130_019:30 0.42579296402999994
11 sky130_019:31 0.42579296402999994
12 sky130_019:32 0.42579296402999994
13 sky130_019:33 0.42579296402999994
14 sky130_019:34 0.42579296402999994
15 sky130_019:2 0.42579296402999994
16 sky130_019:35 0.37541172178500004
17 sky130_019:36 0.37541172178500004
18 sky130_019:37 0.37541172178500004
19 sky130_019:38 0.37541172178500004
20 sky130_019:39 0.37541172178500004
21 sky130_019:40 0.37541172178500004
22 sky130_019:41 0.37541172178500004
23 sky130_019:42 0.37541172178500004
24 sky130_019:43 0.37541172178500004
25 sky130_019:44 0.37541172178500004
26 sky130_019:45 0.37541172178500004
27 sky130_019:46 0.37541172178500004
28 sky130_019:47 0.37541172178500004
29 sky130_019:48 0.37541172178500004
30 sky130_019:49 0.37541172178500004
31 sky130_019:50 0.37541172178500004
32 sky130_019:51 0.37541172178500004
33 sky130_019:52 0.37541172178500004
34 sky130_019:53 0.37541172178500004
35 sky130_019:54 0.37541172178500004
36 sky130_019:55 0.37541172178500004
37 sky130_019:4 0.37541172178500004
38 sky130_019:56 0.42836008971874995
39 sky130_019:57 0.42836008971874995
40 sky130_019:58 0.42836008971874995
41 sky130_019:59 0.42836008971874995
42 sky130_019:60 0.42836008971874995
43 sky130_019:61 0.42836008971874995
44 sky130_019:62 0.42836008971874995
45 sky130_019:63 0.42836008971874995
46 sky130_019:64 0.42836008971874995
47 sky130_019:65 0.42836008971874995
48 sky130_019:66 0.42836008971874995
49 sky130_019:67 0.42836008971874995
50 sky130_019:68 0.42836008971874995
51 sky130_019:69 0.42836008971874995
52 sky130_019:70 0.42836008971874995
53 sky130_019:71 0.42836008971874995
54 sky130_019:72 0.42836008971874995
55 sky130_019:73 0.42836008971874995
56 sky130_019:74 0.42836008971874995
57 sky130_019:75 0.42836008971874995
58 sky130_019:76 0.42836008971874995
59 sky130_019:77 0.42836008971874995
60 sky130_019:78 0.42836008971874995
61 sky130_019:6 0.42836008971874995
62 sky130_019:79 0.37354708425833333
63 sky130_019:80 0.37354708425833333
64 sky130_019:81 0.37354708425833333
65 sky130_019:82 0.37354708425833333
66 sky130_019:83 0.37354708425833333
67 sky130_019:84 0.37354708425833333
68 sky130_019:85 0.37354708425833333
69 sky130_019:86 0.37354708425833333
70 sky130_019:87 0.37354708425833333
71 sky130_019:88 0.37354708425833333
72 sky130_019:89 0.37354708425833333
73 sky130_019:90 0.37354708425833333
74 sky130_019:91 0.37354708425833333
75 sky130_019:92 0.37354708425833333
76 sky130_019:93 0.37354708425833333
77 sky130_019:94 0.37354708425833333
78 sky130_019:95 0.37354708425833333
79 sky130_019:96 0.37354708425833333
80 sky130_019:97 0.37354708425833333
81 sky130_019:98 0.37354708425833333
82 sky130_019:99 0.37354708425833333
83 sky130_019:100 0.37354708425833333
84 sky130_019:101 0.37354708425833333
85 sky130_019:8 0.37354708425833333
86 sky130_019:102 0.42216267972980764
87 sky130_019:103 0.42216267972980764
88 sky130_019:104 0.42216267972980764
89 sky130_019:105 0.42216267972980764
90 sky130_019:106 0.42216267972980764
91 sky130_019:107 0.42216267972980764
92 sky130_019:108 0.42216267972980764
93 sky130_019:109 0.42216267972980764
94 sky130_019:110 0.42216267972980764
95 sky130_019:111 0.42216267972980764
96 sky130_019:112 0.42216267972980764
97 sky130_019:113 0.42216267972980764
98 sky130_019:114 0.42216267972980764
99 sky130_019:115 0.42216267972980764
100 sky130_019:116 0.42216267972980764
101 sky130_019:117 0.42216267972980764
102 sky130_019:118 0.42216267972980764
103 sky130_019:119 0.42216267972980764
104 sky130_019:120 0.42216267972980764
105 sky130_019:121 0.42216267972980764
106 sky130_019:122 0.42216267972980764
107 sky130_019:123 0.42216267972980764
108 sky130_019:124 0.42216267972980764
109 sky130_019:125 0.42216267972980764
110 sky130_019:126 0.42216267972980764
111 sky130_019:127 0.42216267972980764
112 sky130_019:128 0.42216267972980764
113 sky130_019:129 0.42216267972980764
114 sky130_019:130 0.42216267972980764
115 sky130_019:131 0.42216267972980764
116 sky130_019:132 0.42216267972980764
117 sky130_019:133 0.42216267972980764
118 sky130_019:134 0.42216267972980764
119 sky130_019:135 0.42216267972980764
120 sky130_019:136 0.42216267972980764
121 sky130_019:137 0.42216267972980764
122 sky130_019:138 0.42216267972980764
123 sky130_019:139 0.42216267972980764
124 sky130_019:140 0.42216267972980764
125 sky130_019:141 0.42216267972980764
126 sky130_019:142 0.42216267972980764
127 sky130_019:143 0.42216267972980764
128 sky130_019:144 0.42216267972980764
129 sky130_019:145 0.42216267972980764
130 sky130_019:146 0.42216267972980764
131 sky130_019:147 0.42216267972980764
132 sky130_019:148 0.42216267972980764
133 sky130_019:149 0.42216267972980764
134 sky130_019:150 0.42216267972980764
135 sky130_019:151 0.42216267972980764
136 sky130_019:152 0.42216267972980764
137 sky130_019:9 0.42216267972980764
138 sky130_019:153 0.3893256942150001
139 sky130_019:154 0.3893256942150001
140 sky130_019:155 0.3893256942150001
141 sky130_019:156 0.3893256942150001
142 sky130_019:157 0.3893256942150001
143 sky130_019:158 0.3893256942150001
144 sky130_019:159 0.3893256942150001
145 sky130_019:160 0.3893256942150001
146 sky130_019:161 0.3893256942150001
147 sky130_019:162 0.3893256942150001
148 sky130_019:163 0.3893256942150001
149 sky130_019:164 0.3893256942150001
150 sky130_019:165 0.3893256942150001
151 sky130_019:166 0.3893256942150001
152 sky130_019:167 0.3893256942150001
153 sky130_019:168 0.3893256942150001
154 sky130_019:169 0.3893256942150001
155 sky130_019:170 0.3893256942150001
156 sky130_019:171 0.3893256942150001
157 sky130_019:172 0.3893256942150001
158 sky130_019:173 0.3893256942150001
159 sky130_019:174 0.3893256942150001
160 sky130_019:175 0.3893256942150001
161 sky130_019:176 0.3893256942150001
162 sky130_019:177 0.3893256942150001
163 sky130_019:178 0.3893256942150001
164 sky130_019:179 0.3893256942150001
165 sky130_019:180 0.3893256942150001
166 sky130_019:181 0.3893256942150001
167 sky130_019:182 0.3893256942150001
168 sky130_019:183 0.3893256942150001
169 sky130_019:184 0.3893256942150001
170 sky130_019:185 0.3893256942150001
171 sky130_019:186 0.3893256942150001
172 sky130_019:187 0.3893256942150001
173 sky130_019:188 0.3893256942150001
174 sky130_019:189 0.3893256942150001
175 sky130_019:190 0.3893256942150001
176 sky130_019:191 0.3893256942150001
177 sky130_019:192 0.3893256942150001
178 sky130_019:193 0.3893256942150001
179 sky130_019:194 0.3893256942150001
180 sky130_019:195 0.3893256942150001
181 sky130_019:196 0.3893256942150001
182 sky130_019:197 0.3893256942150001
183 sky130_019:198 0.3893256942150001
184 sky130_019:199 0.3893256942150001
185 sky130_019:200 0.3893256942150001
186 sky130_019:201 0.3893256942150001
187 sky130_019:202 0.3893256942150001
188 sky130_019:203 0.3893256942150001
189 sky130_019:204 0.3893256942150001
190 sky130_019:205 0.3893256942150001
191 sky130_019:206 0.3893256942150001
192 sky130_019:207 0.3893256942150001
193 sky130_019:208 0.3893256942150001
194 sky130_019:209 0.3893256942150001
195 sky130_019:210 0.3893256942150001
196 sky130_019:211 0.3893256942150001
197 sky130_019:212 0.3893256942150001
198 sky130_019:213 0.3893256942150001
199 sky130_019:214 0.3893256942150001
200 sky130_019:215 0.3893256942150001
201 sky130_019:216 0.3893256942150001
202 sky130_019:217 0.3893256942150001
203 sky130_019:11 0.3893256942150001
204 sky130_019:218 0.37781480290125
205 sky130_019:219 0.37781480290125
206 sky130_019:220 0.37781480290125
207 sky130_019:221 0.37781480290125
208 sky130_019:222 0.37781480290125
209 sky130_019:223 0.37781480290125
210 sky130_019:224 0.37781480290125
211 sky130_019:225 0.37781480290125
212 sky130_019:226 0.37781480290125
213 sky130_019:227 0.37781480290125
214 sky130_019:228 0.37781480290125
215 sky130_019:229 0.37781480290125
216 sky130_019:230 0.37781480290125
217 sky130_019:231 0.37781480290125
218 sky130_019:232 0.37781480290125
219 sky130_019:233 0.37781480290125
220 sky130_019:234 0.37781480290125
221 sky130_019:235 0.37781480290125
222 sky130_019:236 0.37781480290125
223 sky130_019:237 0.37781480290125
224 sky130_019:238 0.37781480290125
225 sky130_019:239 0.37781480290125
226 sky130_019:240 0.37781480290125
227 sky130_019:12 0.37781480290125
228 sky130_019:241 0.4255946256792135
229 sky130_019:242 0.4255946256792135
230 sky130_019:243 0.4255946256792135
231 sky130_019:244 0.4255946256792135
232 sky130_019:245 0.4255946256792135
233 sky130_019:246 0.4255946256792135
234 sky130_019:247 0.4255946256792135
235 sky130_019:248 0.4255946256792135
236 sky130_019:249 0.4255946256792135
237 sky130_019:250 0.4255946256792135
238 sky130_019:251 0.4255946256792135
239 sky130_019:252 0.4255946256792135
240 sky130_019:253 0.4255946256792135
241 sky130_019:254 0.4255946256792135
242 sky130_019:255 0.4255946256792135
243 sky130_019:256 0.4255946256792135
244 sky130_019:257 0.4255946256792135
245 sky130_019:258 0.4255946256792135
246 sky130_019:259 0.4255946256792135
247 sky130_019:260 0.4255946256792135
248 sky130_019:261 0.4255946256792135
249 sky130_019:262 0.4255946256792135
250 sky130_019:263 0.4255946256792135
251 sky130_019:264 0.4255946256792135
252 sky130_019:265 0.4255946256792135
253 sky130_019:266 0.4255946256792135
254 sky130_019:267 0.4255946256792135
255 sky130_019:268 0.4255946256792135
256 sky130_019:269 0.4255946256792135
257 sky130_019:270 0.4255946256792135
258 sky130_019:271 0.4255946256792135
259 sky130_019:272 0.4255946256792135
260 sky130_019:273 0.4255946256792135
261 sky130_019:274 0.4255946256792135
262 sky130_019:275 0.4255946256792135
263 sky130_019:276 0.4255946256792135
264 sky130_019:277 0.4255946256792135
265 sky130_019:278 0.4255946256792135
266 sky130_019:279 0.4255946256792135
267 sky130_019:280 0.4255946256792135
268 sky130_019:281 0.4255946256792135
269 sky130_019:282 0.4255946256792135
270 sky130_019:283 0.4255946256792135
271 sky130_019:284 0.4255946256792135
272 sky130_019:285 0.4255946256792135
273 sky130_019:286 0.4255946256792135
274 sky130_019:287 0.4255946256792135
275 sky130_019:288 0.4255946256792135
276 sky130_019:289 0.4255946256792135
277 sky130_019:290 0.4255946256792135
278 sky130_019:291 0.4255946256792135
279 sky130_019:292 0.4255946256792135
280 sky130_019:293 0.4255946256792135
281 sky130_019:294 0.4255946256792135
282 sky130_019:295 0.4255946256792135
283 sky130_019:296 0.4255946256792135
284 sky130_019:297 0.4255946256792135
285 sky130_019:298 0.4255946256792135
286 sky130_019:299 0.4255946256792135
287 sky130_019:300 0.4255946256792135
288 sky130_019:301 0.4255946256792135
289 sky130_019:302 0.4255946256792135
290 sky130_019:303 0.4255946256792135
291 sky130_019:304 0.4255946256792135
292 sky130_019:305 0.4255946256792135
293 sky130_019:306 0.4255946256792135
294 sky130_019:307 0.4255946256792135
295 sky130_019:308 0.4255946256792135
296 sky130_019:309 0.4255946256792135
297 sky130_019:310 0.4255946256792135
298 sky130_019:311 0.4255946256792135
299 sky130_019:312 0.4255946256792135
300 sky130_019:313 0.4255946256792135
301 sky130_019:314 0.4255946256792135
302 sky130_019:315 0.4255946256792135
303 sky130_019:316 0.4255946256792135
304 sky130_019:317 0.4255946256792135
305 sky130_019:318 0.4255946256792135
306 sky130_019:319 0.4255946256792135
307 sky130_019:320 0.4255946256792135
308 sky130_019:321 0.4255946256792135
309 sky130_019:322 0.4255946256792135
310 sky130_019:323 0.4255946256792135
311 sky130_019:324 0.4255946256792135
312 sky130_019:325 0.4255946256792135
313 sky130_019:326 0.4255946256792135
314 sky130_019:327 0.4255946256792135
315 sky130_019:328 0.4255946256792135
316 sky130_019:14 0.4255946256792135
317 sky130_019:329 0.38439789220171433
318 sky130_019:330 0.38439789220171433
319 sky130_019:331 0.38439789220171433
320 sky130_019:332 0.38439789220171433
321 sky130_019:333 0.38439789220171433
322 sky130_019:334 0.38439789220171433
323 sky130_019:335 0.38439789220171433
324 sky130_019:336 0.38439789220171433
325 sky130_019:337 0.38439789220171433
326 sky130_019:338 0.38439789220171433
327 sky130_019:339 0.38439789220171433
328 sky130_019:340 0.38439789220171433
329 sky130_019:341 0.38439789220171433
330 sky130_019:342 0.38439789220171433
331 sky130_019:343 0.38439789220171433
332 sky130_019:344 0.38439789220171433
333 sky130_019:345 0.38439789220171433
334 sky130_019:346 0.38439789220171433
335 sky130_019:347 0.38439789220171433
336 sky130_019:348 0.38439789220171433
337 sky130_019:349 0.38439789220171433
338 sky130_019:350 0.38439789220171433
339 sky130_019:351 0.38439789220171433
340 sky130_019:352 0.38439789220171433
341 sky130_019:353 0.38439789220171433
342 sky130_019:354 0.38439789220171433
343 sky130_019:355 0.38439789220171433
344 sky130_019:356 0.38439789220171433
345 sky130_019:357 0.38439789220171433
346 sky130_019:358 0.38439789220171433
347 sky130_019:359 0.38439789220171433
348 sky130_019:360 0.38439789220171433
349 sky130_019:361 0.38439789220171433
350 sky130_019:362 0.38439789220171433
351 sky130_019:15 0.38439789220171433
352 sky130_019:363 0.4242104362180851
353 sky130_019:364 0.4242104362180851
354 sky130_019:365 0.4242104362180851
355 sky130_019:366 0.4242104362180851
356 sky130_019:367 0.4242104362180851
357 sky130_019:368 0.4242104362180851
358 sky130_019:369 0.4242104362180851
359 sky130_019:370 0.4242104362180851
360 sky130_019:371 0.4242104362180851
361 sky130_019:372 0.4242104362180851
362 sky130_019:373 0.4242104362180851
363 sky130_019:374 0.4242104362180851
364 sky130_019:375 0.4242104362180851
365 sky130_019:376 0.4242104362180851
366 sky130_019:377 0.4242104362180851
367 sky130_019:378 0.4242104362180851
368 sky130_019:379 0.4242104362180851
369 sky130_019:380 0.4242104362180851
370 sky130_019:381 0.4242104362180851
371 sky130_019:382 0.4242104362180851
372 sky130_019:383 0.4242104362180851
373 sky130_019:384 0.4242104362180851
374 sky130_019:385 0.4242104362180851
375 sky130_019:386 0.4242104362180851
376 sky130_019:387 0.4242104362180851
377 sky130_019:388 0.4242104362180851
378 sky130_019:389 0.4242104362180851
379 sky130_019:390 0.4242104362180851
380 sky130_019:391 0.4242104362180851
381 sky130_019:392 0.4242104362180851
382 sky130_019:393 0.4242104362180851
383 sky130_019:394 0.4242104362180851
384 sky130_019:395 0.4242104362180851
385 sky130_019:396 0.4242104362180851
386 sky130_019:397 0.4242104362180851
387 sky130_019:398 0.4242104362180851
388 sky130_019:399 0.4242104362180851
389 sky130_019:400 0.4242104362180851
390 sky130_019:401 0.4242104362180851
391 sky130_019:402 0.4242104362180851
392 sky130_019:403 0.4242104362180851
393 sky130_019:404 0.4242104362180851
394 sky130_019:405 0.4242104362180851
395 sky130_019:406 0.4242104362180851
396 sky130_019:407 0.4242104362180851
397 sky130_019:408 0.4242104362180851
398 sky130_019:17 0.4242104362180851
*RES
1 sky130_019:1 sky130_019:21 0.7784766666666667
2 sky130_019:21 sky130_019:22 0.7784766666666667
3 sky130_019:22 sky130_019:23 0.7784766666666667
4 sky130_019:23 sky130_019:24 0.7784766666666667
5 sky130_019:24 sky130_019:25 0.7784766666666667
6 sky130_019:25 sky130_019:26 0.7784766666666667
7 sky130_019:26 sky130_019:27 0.7784766666666667
8 sky130_019:27 sky130_019:28 0.7784766666666667
9 sky130_019:28 sky130_019:29 0.7784766666666667
10 sky130_019:29 sky130_019:30 0.7784766666666667
11 sky130_019:30 sky130_019:31 0.7784766666666667
12 sky130_019:31 sky130_019:32 0.7784766666666667
13 sky130_019:32 sky130_019:33 0.7784766666666667
14 sky130_019:33 sky130_019:34 0.7784766666666667
15 sky130_019:34 sky130_019:2 0.7784766666666667
16 sky130_019:3 sky130_019:35 4.3033685064935066
17 sky130_019:35 sky130_019:36 4.3033685064935066
18 sky130_019:36 sky130_019:37 4.3033685064935066
19 sky130_019:37 sky130_019:38 4.3033685064935066
20 sky130_019:38 sky130_019:39 4.3033685064935066
21 sky130_019:39 sky130_019:40 4.3033685064935066
22 sky130_019:40 sky130_019:41 4.3033685064935066
23 sky130_019:41 sky130_019:42 4.3033685064935066
24 sky130_019:42 sky130_019:43 4.3033685064935066
25 sky130_019:43 sky130_019:44 4.3033685064935066
26 sky130_019:44 sky130_019:45 4.3033685064935066
27 sky130_019:45 sky130_019:46 4.3033685064935066
28 sky130_019:46 sky130_019:47 4.3033685064935066
29 sky130_019:47 sky130_019:48 4.3033685064935066
30 sky130_019:48 sky130_019:49 4.3033685064935066
31 sky130_019:49 sky130_019:50 4.3033685064935066
32 sky130_019:50 sky130_019:51 4.3033685064935066
33 sky130_019:51 sky130_019:52 4.3033685064935066
34 sky130_019:52 sky130_019:53 4.3033685064935066
35 sky130_019:53 sky130_019:54 4.3033685064935066
36 sky130_019:54 sky130_019:55 4.3033685064935066
37 sky130_019:55 sky130_019:4 4.3033685064935066
38 sky130_019:5 sky130_019:56 0.7831701388888889
39 sky130_019:56 sky130_019:57 0.7831701388888889
40 sky130_019:57 sky130_019:58 0.7831701388888889
41 sky130_019:58 sky130_019:59 0.7831701388888889
42 sky130_019:59 sky130_019:60 0.7831701388888889
43 sky130_019:60 sky130_019:61 0.7831701388888889
44 sky130_019:61 sky130_019:62 0.7831701388888889
45 sky130_019:62 sky130_019:63 0.7831701388888889
46 sky130_019:63 sky130_019:64 0.7831701388888889
47 sky130_019:64 sky130_019:65 0.7831701388888889
48 sky130_019:65 sky130_019:66 0.7831701388888889
49 sky130_019:66 sky130_019:67 0.7831701388888889
50 sky130_019:67 sky130_019:68 0.7831701388888889
51 sky130_019:68 sky130_019:69 0.7831701388888889
52 sky130_019:69 sky130_019:70 0.7831701388888889
53 sky130_019:70 sky130_019:71 0.7831701388888889
54 sky130_019:71 sky130_019:72 0.7831701388888889
55 sky130_019:72 sky130_019:73 0.7831701388888889
56 sky130_019:73 sky130_019:74 0.7831701388888889
57 sky130_019:74 sky130_019:75 0.7831701388888889
58 sky130_019:75 sky130_019:76 0.7831701388888889
59 sky130_019:76 sky130_019:77 0.7831701388888889
60 sky130_019:77 sky130_019:78 0.7831701388888889
61 sky130_019:78 sky130_019:6 0.7831701388888889
62 sky130_019:7 sky130_019:79 4.281994047619047
63 sky130_019:79 sky130_019:80 4.281994047619047
64 sky130_019:80 sky130_019:81 4.281994047619047
65 sky130_019:81 sky130_019:82 4.281994047619047
66 sky130_019:82 sky130_019:83 4.281994047619047
67 sky130_019:83 sky130_019:84 4.281994047619047
68 sky130_019:84 sky130_019:85 4.281994047619047
69 sky130_019:85 sky130_019:86 4.281994047619047
70 sky130_019:86 sky130_019:87 4.281994047619047
71 sky130_019:87 sky130_019:88 4.281994047619047
72 sky130_019:88 sky130_019:89 4.281994047619047
73 sky130_019:89 sky130_019:90 4.281994047619047
74 sky130_019:90 sky130_019:91 4.281994047619047
75 sky130_019:91 sky130_019:92 4.281994047619047
76 sky130_019:92 sky130_019:93 4.281994047619047
77 sky130_019:93 sky130_019:94 4.281994047619047
78 sky130_019:94 sky130_019:95 4.281994047619047
79 sky130_019:95 sky130_019:96 4.281994047619047
80 sky130_019:96 sky130_019:97 4.281994047619047
81 sky130_019:97 sky130_019:98 4.281994047619047
82 sky130_019:98 sky130_019:99 4.281994047619047
83 sky130_019:99 sky130_019:100 4.281994047619047
84 sky130_019:100 sky130_019:101 4.281994047619047
85 sky130_019:101 sky130_019:8 4.281994047619047
86 sky130_019:1 sky130_019:102 0.7718394230769232
87 sky130_019:102 sky130_019:103 0.7718394230769232
88 sky130_019:103 sky130_019:104 0.7718394230769232
89 sky130_019:104 sky130_019:105 0.7718394230769232
90 sky130_019:105 sky130_019:106 0.7718394230769232
91 sky130_019:106 sky130_019:107 0.7718394230769232
92 sky130_019:107 sky130_019:108 0.7718394230769232
93 sky130_019:108 sky130_019:109 0.7718394230769232
94 sky130_019:109 sky130_019:110 0.7718394230769232
95 sky130_019:110 sky130_019:111 0.7718394230769232
96 sky130_019:111 sky130_019:112 0.7718394230769232
97 sky130_019:112 sky130_019:113 0.7718394230769232
98 sky130_019:113 sky130_019:114 0.7718394230769232
99 sky130_019:114 sky130_019:115 0.7718394230769232
100 sky130_019:115 sky130_019:116 0.7718394230769232
101 sky130_019:116 sky130_019:117 0.7718394230769232
102 sky130_019:117 sky130_019:118 0.7718394230769232
103 sky130_019:118 sky130_019:119 0.7718394230769232
104 sky130_019:119 sky130_019:120 0.7718394230769232
105 sky130_019:120 sky130_019:121 0.7718394230769232
106 sky130_019:121 sky130_019:122 0.7718394230769232
107 sky130_019:122 sky130_019:123 0.7718394230769232
108 sky130_019:123 sky130_019:124 0.7718394230769232
109 sky130_019:124 sky130_019:125 0.7718394230769232
110 sky130_019:125 sky130_019:126 0.7718394230769232
111 sky130_019:126 sky130_019:127 0.7718394230769232
112 sky130_019:127 sky130_019:128 0.7718394230769232
113 sky130_019:128 sky130_019:129 0.7718394230769232
114 sky130_019:129 sky130_019:130 0.7718394230769232
115 sky130_019:130 sky130_019:131 0.7718394230769232
116 sky130_019:131 sky130_019:132 0.7718394230769232
117 sky130_019:132 sky130_019:133 0.7718394230769232
118 sky130_019:133 sky130_019:134 0.7718394230769232
119 sky130_019:134 sky130_019:135 0.7718394230769232
120 sky130_019:135 sky130_019:136 0.7718394230769232
121 sky130_019:136 sky130_019:137 0.7718394230769232
122 sky130_019:137 sky130_019:138 0.7718394230769232
123 sky130_019:138 sky130_019:139 0.7718394230769232
124 sky130_019:139 sky130_019:140 0.7718394230769232
125 sky130_019:140 sky130_019:141 0.7718394230769232
126 sky130_019:141 sky130_019:142 0.7718394230769232
127 sky130_019:142 sky130_019:143 0.7718394230769232
128 sky130_019:143 sky130_019:144 0.7718394230769232
129 sky130_019:144 sky130_019:145 0.7718394230769232
130 sky130_019:145 sky130_019:146 0.7718394230769232
131 sky130_019:146 sky130_019:147 0.7718394230769232
132 sky130_019:147 sky130_019:148 0.7718394230769232
133 sky130_019:148 sky130_019:149 0.7718394230769232
134 sky130_019:149 sky130_019:150 0.7718394230769232
135 sky130_019:150 sky130_019:151 0.7718394230769232
136 sky130_019:151 sky130_019:152 0.7718394230769232
137 sky130_019:152 sky130_019:9 0.7718394230769232
138 sky130_019:10 sky130_019:153 4.462865259740259
139 sky130_019:153 sky130_019:154 4.462865259740259
140 sky130_019:154 sky130_019:155 4.462865259740259
141 sky130_019:155 sky130_019:156 4.462865259740259
142 sky130_019:156 sky130_019:157 4.462865259740259
143 sky130_019:157 sky130_019:158 4.462865259740259
144 sky130_019:158 sky130_019:159 4.462865259740259
145 sky130_019:159 sky130_019:160 4.462865259740259
146 sky130_019:160 sky130_019:161 4.462865259740259
147 sky130_019:161 sky130_019:162 4.462865259740259
148 sky130_019:162 sky130_019:163 4.462865259740259
149 sky130_019:163 sky130_019:164 4.462865259740259
150 sky130_019:164 sky130_019:165 4.462865259740259
151 sky130_019:165 sky130_019:166 4.462865259740259
152 sky130_019:166 sky130_019:167 4.462865259740259
153 sky130_019:167 sky130_019:168 4.462865259740259
154 sky130_019:168 sky130_019:169 4.462865259740259
155 sky130_019:169 sky130_019:170 4.462865259740259
156 sky130_019:170 sky130_019:171 4.462865259740259
157 sky130_019:171 sky130_019:172 4.462865259740259
158 sky130_019:172 sky130_019:173 4.462865259740259
159 sky130_019:173 sky130_019:174 4.462865259740259
160 sky130_019:174 sky130_019:175 4.462865259740259
161 sky130_019:175 sky130_019:176 4.462865259740259
162 sky130_019:176 sky130_019:177 4.462865259740259
163 sky130_019:177 sky130_019:178 4.462865259740259
164 sky130_019:178 sky130_019:179 4.462865259740259
165 sky130_019:179 sky130_019:180 4.462865259740259
166 sky130_019:180 sky130_019:181 4.462865259740259
167 sky130_019:181 sky130_019:182 4.462865259740259
168 sky130_019:182 sky130_019:183 4.462865259740259
169 sky130_019:183 sky130_019:184 4.462865259740259
170 sky130_019:184 sky130_019:185 4.462865259740259
171 sky130_019:185 sky130_019:186 4.462865259740259
172 sky130_019:186 sky130_019:187 4.462865259740259
173 sky130_019:187 sky130_019:188 4.462865259740259
174 sky130_019:188 sky130_019:189 4.462865259740259
175 sky130_019:189 sky130_019:190 4.462865259740259
176 sky130_019:190 sky130_019:191 4.462865259740259
177 sky130_019:191 sky130_019:192 4.462865259740259
178 sky130_019:192 sky130_019:193 4.462865259740259
179 sky130_019:193 sky130_019:194 4.462865259740259
180 sky130_019:194 sky130_019:195 4.462865259740259
181 sky130_019:195 sky130_019:196 4.462865259740259
182 sky130_019:196 sky130_019:197 4.462865259740259
183 sky130_019:197 sky130_019:198 4.462865259740259
184 sky130_019:198 sky130_019:199 4.462865259740259
185 sky130_019:199 sky130_019:200 4.462865259740259
186 sky130_019:200 sky130_019:201 4.462865259740259
187 sky130_019:201 sky130_019:202 4.462865259740259
188 sky130_019:202 sky130_019:203 4.462865259740259
189 sky130_019:203 sky130_019:204 4.462865259740259
190 sky130_019:204 sky130_019:205 4.462865259740259
191 sky130_019:205 sky130_019:206 4.462865259740259
192 sky130_019:206 sky130_019:207 4.462865259740259
193 sky130_019:207 sky130_019:208 4.462865259740259
194 sky130_019:208 sky130_019:209 4.462865259740259
195 sky130_019:209 sky130_019:210 4.462865259740259
196 sky130_019:210 sky130_019:211 4.462865259740259
197 sky130_019:211 sky130_019:212 4.462865259740259
198 sky130_019:212 sky130_019:213 4.462865259740259
199 sky130_019:213 sky130_019:214 4.462865259740259
200 sky130_019:214 sky130_019:215 4.462865259740259
201 sky130_019:215 sky130_019:216 4.462865259740259
202 sky130_019:216 sky130_019:217 4.462865259740259
203 sky130_019:217 sky130_019:11 4.462865259740259
204 sky130_019:4 sky130_019:218 4.330915178571428
205 sky130_019:218 sky130_019:219 4.330915178571428
206 sky130_019:219 sky130_019:220 4.330915178571428
207 sky130_019:220 sky130_019:221 4.330915178571428
208 sky130_019:221 sky130_019:222 4.330915178571428
209 sky130_019:222 sky130_019:223 4.330915178571428
210 sky130_019:223 sky130_019:224 4.330915178571428
211 sky130_019:224 sky130_019:225 4.330915178571428
212 sky130_019:225 sky130_019:226 4.330915178571428
213 sky130_019:226 sky130_019:227 4.330915178571428
214 sky130_019:227 sky130_019:228 4.330915178571428
215 sky130_019:228 sky130_019:229 4.330915178571428
216 sky130_019:229 sky130_019:230 4.330915178571428
217 sky130_019:230 sky130_019:231 4.330915178571428
218 sky130_019:231 sky130_019:232 4.330915178571428
219 sky130_019:232 sky130_019:233 4.330915178571428
220 sky130_019:233 sky130_019:234 4.330915178571428
221 sky130_019:234 sky130_019:235 4.330915178571428
222 sky130_019:235 sky130_019:236 4.330915178571428
223 sky130_019:236 sky130_019:237 4.330915178571428
224 sky130_019:237 sky130_019:238 4.330915178571428
225 sky130_019:238 sky130_019:239 4.330915178571428
226 sky130_019:239 sky130_019:240 4.330915178571428
227 sky130_019:240 sky130_019:12 4.330915178571428
228 sky130_019:13 sky130_019:241 0.7781140449438204
229 sky130_019:241 sky130_019:242 0.7781140449438204
230 sky130_019:242 sky130_019:243 0.7781140449438204
231 sky130_019:243 sky130_019:244 0.7781140449438204
232 sky130_019:244 sky130_019:245 0.7781140449438204
233 sky130_019:245 sky130_019:246 0.7781140449438204
234 sky130_019:246 sky130_019:247 0.7781140449438204
235 sky130_019:247 sky130_019:248 0.7781140449438204
236 sky130_019:248 sky130_019:249 0.7781140449438204
237 sky130_019:249 sky130_019:250 0.7781140449438204
238 sky130_019:250 sky130_019:251 0.7781140449438204
239 sky130_019:251 sky130_019:252 0.7781140449438204
240 sky130_019:252 sky130_019:253 0.7781140449438204
241 sky130_019:253 sky130_019:254 0.7781140449438204
242 sky130_019:254 sky130_019:255 0.7781140449438204
243 sky130_019:255 sky130_019:256 0.7781140449438204
244 sky130_019:256 sky130_019:257 0.7781140449438204
245 sky130_019:257 sky130_019:258 0.7781140449438204
246 sky130_019:258 sky130_019:259 0.7781140449438204
247 sky130_019:259 sky130_019:260 0.7781140449438204
248 sky130_019:260 sky130_019:261 0.7781140449438204
249 sky130_019:261 sky130_019:262 0.7781140449438204
250 sky130_019:262 sky130_019:263 0.7781140449438204
251 sky130_019:263 sky130_019:264 0.7781140449438204
252 sky130_019:264 sky130_019:265 0.7781140449438204
253 sky130_019:265 sky130_019:266 0.7781140449438204
254 sky130_019:266 sky130_019:267 0.7781140449438204
255 sky130_019:267 sky130_019:268 0.7781140449438204
256 sky130_019:268 sky130_019:269 0.7781140449438204
257 sky130_019:269 sky130_019:270 0.7781140449438204
258 sky130_019:270 sky130_019:271 0.7781140449438204
259 sky130_019:271 sky130_019:272 0.7781140449438204
260 sky130_019:272 sky130_019:273 0.7781140449438204
261 sky130_019:273 sky130_019:274 0.7781140449438204
262 sky130_019:274 sky130_019:275 0.7781140449438204
263 sky130_019:275 sky130_019:276 0.7781140449438204
264 sky130_019:276 sky130_019:277 0.7781140449438204
265 sky130_019:277 sky130_019:278 0.7781140449438204
266 sky130_019:278 sky130_019:279 0.7781140449438204
267 sky130_019:279 sky130_019:280 0.7781140449438204
268 sky130_019:280 sky130_019:281 0.7781140449438204
269 sky130_019:281 sky130_019:282 0.7781140449438204
270 sky130_019:282 sky130_019:283 0.7781140449438204
271 sky130_019:283 sky130_019:284 0.7781140449438204
272 sky130_019:284 sky130_019:285 0.7781140449438204
273 sky130_019:285 sky130_019:286 0.7781140449438204
274 sky130_019:286 sky130_019:287 0.7781140449438204
275 sky130_019:287 sky130_019:288 0.7781140449438204
276 sky130_019:288 sky130_019:289 0.7781140449438204
277 sky130_019:289 sky130_019:290 0.7781140449438204
278 sky130_019:290 sky130_019:291 0.7781140449438204
279 sky130_019:291 sky130_019:292 0.7781140449438204
280 sky130_019:292 sky130_019:293 0.7781140449438204
281 sky130_019:293 sky130_019:294 0.7781140449438204
282 sky130_019:294 sky130_019:295 0.7781140449438204
283 sky130_019:295 sky130_019:296 0.7781140449438204
284 sky130_019:296 sky130_019:297 0.7781140449438204
285 sky130_019:297 sky130_019:298 0.7781140449438204
286 sky130_019:298 sky130_019:299 0.7781140449438204
287 sky130_019:299 sky130_019:300 0.7781140449438204
288 sky130_019:300 sky130_019:301 0.7781140449438204
289 sky130_019:301 sky130_019:302 0.7781140449438204
290 sky130_019:302 sky130_019:303 0.7781140449438204
291 sky130_019:303 sky130_019:304 0.7781140449438204
292 sky130_019:304 sky130_019:305 0.7781140449438204
293 sky130_019:305 sky130_019:306 0.7781140449438204
294 sky130_019:306 sky130_019:307 0.7781140449438204
295 sky130_019:307 sky130_019:308 0.7781140449438204
296 sky130_019:308 sky130_019:309 0.7781140449438204
297 sky130_019:309 sky130_019:310 0.7781140449438204
298 sky130_019:310 sky130_019:311 0.7781140449438204
299 sky130_019:311 sky130_019:312 0.7781140449438204
300 sky130_019:312 sky130_019:313 0.7781140449438204
301 sky130_019:313 sky130_019:314 0.7781140449438204
302 sky130_019:314 sky130_019:315 0.7781140449438204
303 sky130_019:315 sky130_019:316 0.7781140449438204
304 sky130_019:316 sky130_019:317 0.7781140449438204
305 sky130_019:317 sky130_019:318 0.7781140449438204
306 sky130_019:318 sky130_019:319 0.7781140449438204
307 sky130_019:319 sky130_019:320 0.7781140449438204
308 sky130_019:320 sky130_019:321 0.7781140449438204
309 sky130_019:321 sky130_019:322 0.7781140449438204
310 sky130_019:322 sky130_019:323 0.7781140449438204
311 sky130_019:323 sky130_019:324 0.7781140449438204
312 sky130_019:324 sky130_019:325 0.7781140449438204
313 sky130_019:325 sky130_019:326 0.7781140449438204
314 sky130_019:326 sky130_019:327 0.7781140449438204
315 sky130_019:327 sky130_019:328 0.7781140449438204
316 sky130_019:328 sky130_019:14 0.7781140449438204
317 sky130_019:11 sky130_019:329 4.406377551020408
318 sky130_019:329 sky130_019:330 4.406377551020408
319 sky130_019:330 sky130_019:331 4.406377551020408
320 sky130_019:331 sky130_019:332 4.406377551020408
321 sky130_019:332 sky130_019:333 4.406377551020408
322 sky130_019:333 sky130_019:334 4.406377551020408
323 sky130_019:334 sky130_019:335 4.406377551020408
324 sky130_019:335 sky130_019:336 4.406377551020408
325 sky130_019:336 sky130_019:337 4.406377551020408
326 sky130_019:337 sky130_019:338 4.406377551020408
327 sky130_019:338 sky130_019:339 4.406377551020408
328 sky130_019:339 sky130_019:340 4.406377551020408
329 sky130_019:340 sky130_019:341 4.406377551020408
330 sky130_019:341 sky130_019:342 4.406377551020408
331 sky130_019:342 sky130_019:343 4.406377551020408
332 sky130_019:343 sky130_019:344 4.406377551020408
333 sky130_019:344 sky130_019:345 4.406377551020408
334 sky130_019:345 sky130_019:346 4.406377551020408
335 sky130_019:346 sky130_019:347 4.406377551020408
336 sky130_019:347 sky130_019:348 4.406377551020408
337 sky130_019:348 sky130_019:349 4.406377551020408
338 sky130_019:349 sky130_019:350 4.406377551020408
339 sky130_019:350 sky130_019:351 4.406377551020408
340 sky130_019:351 sky130_019:352 4.406377551020408
341 sky130_019:352 sky130_019:353 4.406377551020408
342 sky130_019:353 sky130_019:354 4.406377551020408
343 sky130_019:354 sky130_019:355 4.406377551020408
344 sky130_019:355 sky130_019:356 4.406377551020408
345 sky130_019:356 sky130_019:357 4.406377551020408
346 sky130_019:357 sky130_019:358 4.406377551020408
347 sky130_019:358 sky130_019:359 4.406377551020408
348 sky130_019:359 sky130_019:360 4.406377551020408
349 sky130_019:360 sky130_019:361 4.406377551020408
350 sky130_019:361 sky130_019:362 4.406377551020408
351 sky130_019:362 sky130_019:15 4.406377551020408
352 sky130_019:16 sky130_019:363 0.7755833333333334
353 sky130_019:363 sky130_019:364 0.7755833333333334
354 sky130_019:364 sky130_019:365 0.7755833333333334
355 sky130_019:365 sky130_019:366 0.7755833333333334
356 sky130_019:366 sky130_019:367 0.7755833333333334
357 sky130_019:367 sky130_019:368 0.7755833333333334
358 sky130_019:368 sky130_019:369 0.7755833333333334
359 sky130_019:369 sky130_019:370 0.7755833333333334
360 sky130_019:370 sky130_019:371 0.7755833333333334
361 sky130_019:371 sky130_019:372 0.7755833333333334
362 sky130_019:372 sky130_019:373 0.7755833333333334
363 sky130_019:373 sky130_019:374 0.7755833333333334
364 sky130_019:374 sky130_019:375 0.7755833333333334
365 sky130_019:375 sky130_019:376 0.7755833333333334
366 sky130_019:376 sky130_019:377 0.7755833333333334
367 sky130_019:377 sky130_019:378 0.7755833333333334
368 sky130_019:378 sky130_019:379 0.7755833333333334
369 sky130_019:379 sky130_019:380 0.7755833333333334
370 sky130_019:380 sky130_019:381 0.7755833333333334
371 sky130_019:381 sky130_019:382 0.7755833333333334
372 sky130_019:382 sky130_019:383 0.7755833333333334
373 sky130_019:383 sky130_019:384 0.7755833333333334
374 sky130_019:384 sky130_019:385 0.7755833333333334
375 sky130_019:385 sky130_019:386 0.7755833333333334
376 sky130_019:386 sky130_019:387 0.7755833333333334
377 sky130_019:387 sky130_019:388 0.7755833333333334
378 sky130_019:388 sky130_019:389 0.7755833333333334
379 sky130_019:389 sky130_019:390 0.7755833333333334
380 sky130_019:390 sky130_019:391 0.7755833333333334
381 sky130_019:391 sky130_019:392 0.7755833333333334
382 sky130_019:392 sky130_019:393 0.7755833333333334
383 sky130_019:393 sky130_019:394 0.7755833333333334
384 sky130_019:394 sky130_019:395 0.7755833333333334
385 sky130_019:395 sky130_019:396 0.7755833333333334
386 sky130_019:396 sky130_019:397 0.7755833333333334
387 sky130_019:397 sky130_019:398 0.7755833333333334
388 sky130_019:398 sky130_019:399 0.7755833333333334
389 sky130_019:399 sky130_019:400 0.7755833333333334
390 sky130_019:400 sky130_019:401 0.7755833333333334
391 sky130_019:401 sky130_019:402 0.7755833333333334
392 sky130_019:402 sky130_019:403 0.7755833333333334
393 sky130_019:403 sky130_019:404 0.7755833333333334
394 sky130_019:404 sky130_019:405 0.7755833333333334
395 sky130_019:405 sky130_019:406 0.7755833333333334
396 sky130_019:406 sky130_019:407 0.7755833333333334
397 sky130_019:407 sky130_019:408 0.7755833333333334
398 sky130_019:408 sky130_019:17 0.7755833333333334
399 drv:X sky130_019:18 4.5
400 sky130_019:18 sky130_019:1 3.41
401 ld1:A2 sky130_019:19 4.5
402 sky130_019:19 sky130_019:14 3.41
403 ld2:A2 sky130_019:11 4.5
404 ld3:B sky130_019:8 4.5
405 ld4:A sky130_019:20 4.5
406 sky130_019:20 sky130_019:17 3.41
407 ld5:A sky130_019:4 4.5
408 sky130_019:4 sky130_019:5 3.41
409 sky130_019:3 sky130_019:2 3.41
410 sky130_019:7 sky130_019:6 3.41
411 sky130_019:10 sky130_019:9 3.41
412 sky130_019:12 sky130_019:13 3.41
413 sky130_019:15 sky130_019:16 3.41
*END
