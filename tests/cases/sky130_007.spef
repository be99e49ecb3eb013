*SPEF "IEEE 1481-1998"
*DESIGN "sky130_007"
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

*D_NET sky130_007 133.97092796955022
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A I *D sky130_fd_sc_hd__inv_1
*I ld3:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld5:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld6:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld7:A I *D sky130_fd_sc_hd__nor2_2
*I ld8:A1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_007:31 0.41542448975999996
2 sky130_007:32 0.41542448975999996
3 sky130_007:33 0.41542448975999996
4 sky130_007:34 0.41542448975999996
5 sky130_007:2 0.41542448975999996
6 sky130_007:35 0.3700731260624999
7 sky130_007:36 0.3700731260624999
8 sky130_007:37 0.3700731260624999
9 sky130_007:3 0.3700731260624999
10 sky130_007:5 0.26794133168
11 sky130_007:38 0.3865676828860001
12 sky130_007:39 0.3865676828860001
13 sky130_007:40 0.3865676828860001
14 sky130_007:41 0.3865676828860001
15 sky130_007:42 0.3865676828860001
16 sky130_007:43 0.3865676828860001
17 sky130_007:44 0.3865676828860001
18 sky130_007:45 0.3865676828860001
19 sky130_007:46 0.3865676828860001
20 sky130_007:47 0.3865676828860001
21 sky130_007:48 0.3865676828860001
22 sky130_007:49 0.3865676828860001
23 sky130_007:50 0.3865676828860001
24 sky130_007:51 0.3865676828860001
25 sky130_007:52 0.3865676828860001
26 sky130_007:53 0.3865676828860001
27 sky130_007:54 0.3865676828860001
28 sky130_007:55 0.3865676828860001
29 sky130_007:56 0.3865676828860001
30 sky130_007:57 0.3865676828860001
31 sky130_007:58 0.3865676828860001
32 sky130_007:59 0.3865676828860001
33 sky130_007:60 0.3865676828860001
34 sky130_007:61 0.3865676828860001
35 sky130_007:62 0.3865676828860001
36 sky130_007:63 0.3865676828860001
37 sky130_007:64 0.3865676828860001
38 sky130_007:65 0.3865676828860001
39 sky130_007:66 0.3865676828860001
40 sky130_007:7 0.3865676828860001
41 sky130_007:67 0.37860651296368425
42 sky130_007:68 0.37860651296368425
43 sky130_007:69 0.37860651296368425
44 sky130_007:70 0.37860651296368425
45 sky130_007:71 0.37860651296368425
46 sky130_007:72 0.37860651296368425
47 sky130_007:73 0.37860651296368425
48 sky130_007:74 0.37860651296368425
49 sky130_007:75 0.37860651296368425
50 sky130_007:76 0.37860651296368425
51 sky130_007:77 0.37860651296368425
52 sky130_007:78 0.37860651296368425
53 sky130_007:79 0.37860651296368425
54 sky130_007:80 0.37860651296368425
55 sky130_007:81 0.37860651296368425
56 sky130_007:82 0.37860651296368425
57 sky130_007:83 0.37860651296368425
58 sky130_007:84 0.37860651296368425
59 sky130_007:9 0.37860651296368425
60 sky130_007:85 0.3850331491999999
61 sky130_007:86 0.3850331491999999
62 sky130_007:87 0.3850331491999999
63 sky130_007:88 0.3850331491999999
64 sky130_007:89 0.3850331491999999
65 sky130_007:90 0.3850331491999999
66 sky130_007:91 0.3850331491999999
67 sky130_007:92 0.3850331491999999
68 sky130_007:11 0.3850331491999999
69 sky130_007:93 0.4186876526472973
70 sky130_007:94 0.4186876526472973
71 sky130_007:95 0.4186876526472973
72 sky130_007:96 0.4186876526472973
73 sky130_007:97 0.4186876526472973
74 sky130_007:98 0.4186876526472973
75 sky130_007:99 0.4186876526472973
76 sky130_007:100 0.4186876526472973
77 sky130_007:101 0.4186876526472973
78 sky130_007:102 0.4186876526472973
79 sky130_007:103 0.4186876526472973
80 sky130_007:104 0.4186876526472973
81 sky130_007:105 0.4186876526472973
82 sky130_007:106 0.4186876526472973
83 sky130_007:107 0.4186876526472973
84 sky130_007:108 0.4186876526472973
85 sky130_007:109 0.4186876526472973
86 sky130_007:110 0.4186876526472973
87 sky130_007:111 0.4186876526472973
88 sky130_007:112 0.4186876526472973
89 sky130_007:113 0.4186876526472973
90 sky130_007:114 0.4186876526472973
91 sky130_007:115 0.4186876526472973
92 sky130_007:116 0.4186876526472973
93 sky130_007:117 0.4186876526472973
94 sky130_007:118 0.4186876526472973
95 sky130_007:119 0.4186876526472973
96 sky130_007:120 0.4186876526472973
97 sky130_007:121 0.4186876526472973
98 sky130_007:122 0.4186876526472973
99 sky130_007:123 0.4186876526472973
100 sky130_007:124 0.4186876526472973
101 sky130_007:125 0.4186876526472973
102 sky130_007:126 0.4186876526472973
103 sky130_007:127 0.4186876526472973
104 sky130_007:128 0.4186876526472973
105 sky130_007:12 0.4186876526472973
106 sky130_007:129 0.42327840956896545
107 sky130_007:130 0.42327840956896545
108 sky130_007:131 0.42327840956896545
109 sky130_007:132 0.42327840956896545
110 sky130_007:133 0.42327840956896545
111 sky130_007:134 0.42327840956896545
112 sky130_007:135 0.42327840956896545
113 sky130_007:136 0.42327840956896545
114 sky130_007:137 0.42327840956896545
115 sky130_007:138 0.42327840956896545
116 sky130_007:139 0.42327840956896545
117 sky130_007:140 0.42327840956896545
118 sky130_007:141 0.42327840956896545
119 sky130_007:142 0.42327840956896545
120 sky130_007:143 0.42327840956896545
121 sky130_007:144 0.42327840956896545
122 sky130_007:145 0.42327840956896545
123 sky130_007:146 0.42327840956896545
124 sky130_007:147 0.42327840956896545
125 sky130_007:148 0.42327840956896545
126 sky130_007:149 0.42327840956896545
127 sky130_007:150 0.42327840956896545
128 sky130_007:151 0.42327840956896545
129 sky130_007:152 0.42327840956896545
130 sky130_007:153 0.42327840956896545
131 sky130_007:154 0.42327840956896545
132 sky130_007:155 0.42327840956896545
133 sky130_007:156 0.42327840956896545
134 sky130_007:14 0.42327840956896545
135 sky130_007:16 0.16863168113000002
136 sky130_007:157 0.380992989897143
137 sky130_007:158 0.380992989897143
138 sky130_007:159 0.380992989897143
139 sky130_007:160 0.380992989897143
140 sky130_007:161 0.380992989897143
141 sky130_007:162 0.380992989897143
142 sky130_007:17 0.380992989897143
143 sky130_007:163 0.38303371889999993
144 sky130_007:164 0.38303371889999993
145 sky130_007:165 0.38303371889999993
146 sky130_007:166 0.38303371889999993
147 sky130_007:167 0.38303371889999993
148 sky130_007:168 0.38303371889999993
149 sky130_007:169 0.38303371889999993
150 sky130_007:170 0.38303371889999993
151 sky130_007:19 0.38303371889999993
152 sky130_007:171 0.38562343839298246
153 sky130_007:172 0.38562343839298246
154 sky130_007:173 0.38562343839298246
155 sky130_007:174 0.38562343839298246
156 sky130_007:175 0.38562343839298246
157 sky130_007:176 0.38562343839298246
158 sky130_007:177 0.38562343839298246
159 sky130_007:178 0.38562343839298246
160 sky130_007:179 0.38562343839298246
161 sky130_007:180 0.38562343839298246
162 sky130_007:181 0.38562343839298246
163 sky130_007:182 0.38562343839298246
164 sky130_007:183 0.38562343839298246
165 sky130_007:184 0.38562343839298246
166 sky130_007:185 0.38562343839298246
167 sky130_007:186 0.38562343839298246
168 sky130_007:187 0.38562343839298246
169 sky130_007:188 0.38562343839298246
170 sky130_007:189 0.38562343839298246
171 sky130_007:190 0.38562343839298246
172 sky130_007:191 0.38562343839298246
173 sky130_007:192 0.38562343839298246
174 sky130_007:193 0.38562343839298246
175 sky130_007:194 0.38562343839298246
176 sky130_007:195 0.38562343839298246
177 sky130_007:196 0.38562343839298246
178 sky130_007:197 0.38562343839298246
179 sky130_007:198 0.38562343839298246
180 sky130_007:199 0.38562343839298246
181 sky130_007:200 0.38562343839298246
182 sky130_007:201 0.38562343839298246
183 sky130_007:202 0.38562343839298246
184 sky130_007:203 0.38562343839298246
185 sky130_007:204 0.38562343839298246
186 sky130_007:205 0.38562343839298246
187 sky130_007:206 0.38562343839298246
188 sky130_007:207 0.38562343839298246
189 sky130_007:208 0.38562343839298246
190 sky130_007:209 0.38562343839298246
191 sky130_007:210 0.38562343839298246
192 sky130_007:211 0.38562343839298246
193 sky130_007:212 0.38562343839298246
194 sky130_007:213 0.38562343839298246
195 sky130_007:214 0.38562343839298246
196 sky130_007:215 0.38562343839298246
197 sky130_007:216 0.38562343839298246
198 sky130_007:217 0.38562343839298246
199 sky130_007:218 0.38562343839298246
200 sky130_007:219 0.38562343839298246
201 sky130_007:220 0.38562343839298246
202 sky130_007:221 0.38562343839298246
203 sky130_007:222 0.38562343839298246
204 sky130_007:223 0.38562343839298246
205 sky130_007:224 0.38562343839298246
206 sky130_007:225 0.38562343839298246
207 sky130_007:226 0.38562343839298246
208 sky130_007:21 0.38562343839298246
209 sky130_007:227 0.37009454852999996
210 sky130_007:228 0.37009454852999996
211 sky130_007:229 0.37009454852999996
212 sky130_007:230 0.37009454852999996
213 sky130_007:22 0.37009454852999996
214 sky130_007:231 0.38138656066703713
215 sky130_007:232 0.38138656066703713
216 sky130_007:233 0.38138656066703713
217 sky130_007:234 0.38138656066703713
218 sky130_007:235 0.38138656066703713
219 sky130_007:236 0.38138656066703713
220 sky130_007:237 0.38138656066703713
221 sky130_007:238 0.38138656066703713
222 sky130_007:239 0.38138656066703713
223 sky130_007:240 0.38138656066703713
224 sky130_007:241 0.38138656066703713
225 sky130_007:242 0.38138656066703713
226 sky130_007:243 0.38138656066703713
227 sky130_007:244 0.38138656066703713
228 sky130_007:245 0.38138656066703713
229 sky130_007:246 0.38138656066703713
230 sky130_007:247 0.38138656066703713
231 sky130_007:248 0.38138656066703713
232 sky130_007:249 0.38138656066703713
233 sky130_007:250 0.38138656066703713
234 sky130_007:251 0.38138656066703713
235 sky130_007:252 0.38138656066703713
236 sky130_007:253 0.38138656066703713
237 sky130_007:254 0.38138656066703713
238 sky130_007:255 0.38138656066703713
239 sky130_007:256 0.38138656066703713
240 sky130_007:24 0.38138656066703713
241 sky130_007:257 0.38640858857723404
242 sky130_007:258 0.38640858857723404
243 sky130_007:259 0.38640858857723404
244 sky130_007:260 0.38640858857723404
245 sky130_007:261 0.38640858857723404
246 sky130_007:262 0.38640858857723404
247 sky130_007:263 0.38640858857723404
248 sky130_007:264 0.38640858857723404
249 sky130_007:265 0.38640858857723404
250 sky130_007:266 0.38640858857723404
251 sky130_007:267 0.38640858857723404
252 sky130_007:268 0.38640858857723404
253 sky130_007:269 0.38640858857723404
254 sky130_007:270 0.38640858857723404
255 sky130_007:271 0.38640858857723404
256 sky130_007:272 0.38640858857723404
257 sky130_007:273 0.38640858857723404
258 sky130_007:274 0.38640858857723404
259 sky130_007:275 0.38640858857723404
260 sky130_007:276 0.38640858857723404
261 sky130_007:277 0.38640858857723404
262 sky130_007:278 0.38640858857723404
263 sky130_007:279 0.38640858857723404
264 sky130_007:280 0.38640858857723404
265 sky130_007:281 0.38640858857723404
266 sky130_007:282 0.38640858857723404
267 sky130_007:283 0.38640858857723404
268 sky130_007:284 0.38640858857723404
269 sky130_007:285 0.38640858857723404
270 sky130_007:286 0.38640858857723404
271 sky130_007:287 0.38640858857723404
272 sky130_007:288 0.38640858857723404
273 sky130_007:289 0.38640858857723404
274 sky130_007:290 0.38640858857723404
275 sky130_007:291 0.38640858857723404
276 sky130_007:292 0.38640858857723404
277 sky130_007:293 0.38640858857723404
278 sky130_007:294 0.38640858857723404
279 sky130_007:295 0.38640858857723404
280 sky130_007:296 0.38640858857723404
281 sky130_007:297 0.38640858857723404
282 sky130_007:298 0.38640858857723404
283 sky130_007:299 0.38640858857723404
284 sky130_007:300 0.38640858857723404
285 sky130_007:301 0.38640858857723404
286 sky130_007:302 0.38640858857723404
287 sky130_007:303 0.38640858857723404
288 sky130_007:304 0.38640858857723404
289 sky130_007:305 0.38640858857723404
290 sky130_007:306 0.38640858857723404
291 sky130_007:307 0.38640858857723404
292 sky130_007:308 0.38640858857723404
293 sky130_007:309 0.38640858857723404
294 sky130_007:310 0.38640858857723404
295 sky130_007:311 0.38640858857723404
296 sky130_007:312 0.38640858857723404
297 sky130_007:313 0.38640858857723404
298 sky130_007:314 0.38640858857723404
299 sky130_007:315 0.38640858857723404
300 sky130_007:316 0.38640858857723404
301 sky130_007:317 0.38640858857723404
302 sky130_007:318 0.38640858857723404
303 sky130_007:319 0.38640858857723404
304 sky130_007:320 0.38640858857723404
305 sky130_007:321 0.38640858857723404
306 sky130_007:322 0.38640858857723404
307 sky130_007:323 0.38640858857723404
308 sky130_007:324 0.38640858857723404
309 sky130_007:325 0.38640858857723404
310 sky130_007:326 0.38640858857723404
311 sky130_007:327 0.38640858857723404
312 sky130_007:328 0.38640858857723404
313 sky130_007:329 0.38640858857723404
314 sky130_007:330 0.38640858857723404
315 sky130_007:331 0.38640858857723404
316 sky130_007:332 0.38640858857723404
317 sky130_007:333 0.38640858857723404
318 sky130_007:334 0.38640858857723404
319 sky130_007:335 0.38640858857723404
320 sky130_007:336 0.38640858857723404
321 sky130_007:337 0.38640858857723404
322 sky130_007:338 0.38640858857723404
323 sky130_007:339 0.38640858857723404
324 sky130_007:340 0.38640858857723404
325 sky130_007:341 0.38640858857723404
326 sky130_007:342 0.38640858857723404
327 sky130_007:343 0.38640858857723404
328 sky130_007:344 0.38640858857723404
329 sky130_007:345 0.38640858857723404
330 sky130_007:346 0.38640858857723404
331 sky130_007:347 0.38640858857723404
332 sky130_007:348 0.38640858857723404
333 sky130_007:349 0.38640858857723404
334 sky130_007:25 0.38640858857723404
335 sky130_007:350 0.42368285098124997
336 sky130_007:351 0.42368285098124997
337 sky130_007:352 0.42368285098124997
338 sky130_007:353 0.42368285098124997
339 sky130_007:354 0.42368285098124997
340 sky130_007:355 0.42368285098124997
341 sky130_007:356 0.42368285098124997
342 sky130_007:27 0.42368285098124997
*RES
1 sky130_007:1 sky130_007:31 0.75952
2 sky130_007:31 sky130_007:32 0.75952
3 sky130_007:32 sky130_007:33 0.75952
4 sky130_007:33 sky130_007:34 0.75952
5 sky130_007:34 sky130_007:2 0.75952
6 sky130_007:2 sky130_007:35 0.6766041666666667
7 sky130_007:35 sky130_007:36 0.6766041666666667
8 sky130_007:36 sky130_007:37 0.6766041666666667
9 sky130_007:37 sky130_007:3 0.6766041666666667
10 sky130_007:4 sky130_007:5 3.071428571428571
11 sky130_007:6 sky130_007:38 4.4312499999999995
12 sky130_007:38 sky130_007:39 4.4312499999999995
13 sky130_007:39 sky130_007:40 4.4312499999999995
14 sky130_007:40 sky130_007:41 4.4312499999999995
15 sky130_007:41 sky130_007:42 4.4312499999999995
16 sky130_007:42 sky130_007:43 4.4312499999999995
17 sky130_007:43 sky130_007:44 4.4312499999999995
18 sky130_007:44 sky130_007:45 4.4312499999999995
19 sky130_007:45 sky130_007:46 4.4312499999999995
20 sky130_007:46 sky130_007:47 4.4312499999999995
21 sky130_007:47 sky130_007:48 4.4312499999999995
22 sky130_007:48 sky130_007:49 4.4312499999999995
23 sky130_007:49 sky130_007:50 4.4312499999999995
24 sky130_007:50 sky130_007:51 4.4312499999999995
25 sky130_007:51 sky130_007:52 4.4312499999999995
26 sky130_007:52 sky130_007:53 4.4312499999999995
27 sky130_007:53 sky130_007:54 4.4312499999999995
28 sky130_007:54 sky130_007:55 4.4312499999999995
29 sky130_007:55 sky130_007:56 4.4312499999999995
30 sky130_007:56 sky130_007:57 4.4312499999999995
31 sky130_007:57 sky130_007:58 4.4312499999999995
32 sky130_007:58 sky130_007:59 4.4312499999999995
33 sky130_007:59 sky130_007:60 4.4312499999999995
34 sky130_007:60 sky130_007:61 4.4312499999999995
35 sky130_007:61 sky130_007:62 4.4312499999999995
36 sky130_007:62 sky130_007:63 4.4312499999999995
37 sky130_007:63 sky130_007:64 4.4312499999999995
38 sky130_007:64 sky130_007:65 4.4312499999999995
39 sky130_007:65 sky130_007:66 4.4312499999999995
40 sky130_007:66 sky130_007:7 4.4312499999999995
41 sky130_007:8 sky130_007:67 4.33999060150376
42 sky130_007:67 sky130_007:68 4.33999060150376
43 sky130_007:68 sky130_007:69 4.33999060150376
44 sky130_007:69 sky130_007:70 4.33999060150376
45 sky130_007:70 sky130_007:71 4.33999060150376
46 sky130_007:71 sky130_007:72 4.33999060150376
47 sky130_007:72 sky130_007:73 4.33999060150376
48 sky130_007:73 sky130_007:74 4.33999060150376
49 sky130_007:74 sky130_007:75 4.33999060150376
50 sky130_007:75 sky130_007:76 4.33999060150376
51 sky130_007:76 sky130_007:77 4.33999060150376
52 sky130_007:77 sky130_007:78 4.33999060150376
53 sky130_007:78 sky130_007:79 4.33999060150376
54 sky130_007:79 sky130_007:80 4.33999060150376
55 sky130_007:80 sky130_007:81 4.33999060150376
56 sky130_007:81 sky130_007:82 4.33999060150376
57 sky130_007:82 sky130_007:83 4.33999060150376
58 sky130_007:83 sky130_007:84 4.33999060150376
59 sky130_007:84 sky130_007:9 4.33999060150376
60 sky130_007:10 sky130_007:85 0.7039555555555556
61 sky130_007:85 sky130_007:86 0.7039555555555556
62 sky130_007:86 sky130_007:87 0.7039555555555556
63 sky130_007:87 sky130_007:88 0.7039555555555556
64 sky130_007:88 sky130_007:89 0.7039555555555556
65 sky130_007:89 sky130_007:90 0.7039555555555556
66 sky130_007:90 sky130_007:91 0.7039555555555556
67 sky130_007:91 sky130_007:92 0.7039555555555556
68 sky130_007:92 sky130_007:11 0.7039555555555556
69 sky130_007:11 sky130_007:93 0.765486036036036
70 sky130_007:93 sky130_007:94 0.765486036036036
71 sky130_007:94 sky130_007:95 0.765486036036036
72 sky130_007:95 sky130_007:96 0.765486036036036
73 sky130_007:96 sky130_007:97 0.765486036036036
74 sky130_007:97 sky130_007:98 0.765486036036036
75 sky130_007:98 sky130_007:99 0.765486036036036
76 sky130_007:99 sky130_007:100 0.765486036036036
77 sky130_007:100 sky130_007:101 0.765486036036036
78 sky130_007:101 sky130_007:102 0.765486036036036
79 sky130_007:102 sky130_007:103 0.765486036036036
80 sky130_007:103 sky130_007:104 0.765486036036036
81 sky130_007:104 sky130_007:105 0.765486036036036
82 sky130_007:105 sky130_007:106 0.765486036036036
83 sky130_007:106 sky130_007:107 0.765486036036036
84 sky130_007:107 sky130_007:108 0.765486036036036
85 sky130_007:108 sky130_007:109 0.765486036036036
86 sky130_007:109 sky130_007:110 0.765486036036036
87 sky130_007:110 sky130_007:111 0.765486036036036
88 sky130_007:111 sky130_007:112 0.765486036036036
89 sky130_007:112 sky130_007:113 0.765486036036036
90 sky130_007:113 sky130_007:114 0.765486036036036
91 sky130_007:114 sky130_007:115 0.765486036036036
92 sky130_007:115 sky130_007:116 0.765486036036036
93 sky130_007:116 sky130_007:117 0.765486036036036
94 sky130_007:117 sky130_007:118 0.765486036036036
95 sky130_007:118 sky130_007:119 0.765486036036036
96 sky130_007:119 sky130_007:120 0.765486036036036
97 sky130_007:120 sky130_007:121 0.765486036036036
98 sky130_007:121 sky130_007:122 0.765486036036036
99 sky130_007:122 sky130_007:123 0.765486036036036
100 sky130_007:123 sky130_007:124 0.765486036036036
101 sky130_007:124 sky130_007:125 0.765486036036036
102 sky130_007:125 sky130_007:126 0.765486036036036
103 sky130_007:126 sky130_007:127 0.765486036036036
104 sky130_007:127 sky130_007:128 0.765486036036036
105 sky130_007:128 sky130_007:12 0.765486036036036
106 sky130_007:13 sky130_007:129 0.7738793103448277
107 sky130_007:129 sky130_007:130 0.7738793103448277
108 sky130_007:130 sky130_007:131 0.7738793103448277
109 sky130_007:131 sky130_007:132 0.7738793103448277
110 sky130_007:132 sky130_007:133 0.7738793103448277
111 sky130_007:133 sky130_007:134 0.7738793103448277
112 sky130_007:134 sky130_007:135 0.7738793103448277
113 sky130_007:135 sky130_007:136 0.7738793103448277
114 sky130_007:136 sky130_007:137 0.7738793103448277
115 sky130_007:137 sky130_007:138 0.7738793103448277
116 sky130_007:138 sky130_007:139 0.7738793103448277
117 sky130_007:139 sky130_007:140 0.7738793103448277
118 sky130_007:140 sky130_007:141 0.7738793103448277
119 sky130_007:141 sky130_007:142 0.7738793103448277
120 sky130_007:142 sky130_007:143 0.7738793103448277
121 sky130_007:143 sky130_007:144 0.7738793103448277
122 sky130_007:144 sky130_007:145 0.7738793103448277
123 sky130_007:145 sky130_007:146 0.7738793103448277
124 sky130_007:146 sky130_007:147 0.7738793103448277
125 sky130_007:147 sky130_007:148 0.7738793103448277
126 sky130_007:148 sky130_007:149 0.7738793103448277
127 sky130_007:149 sky130_007:150 0.7738793103448277
128 sky130_007:150 sky130_007:151 0.7738793103448277
129 sky130_007:151 sky130_007:152 0.7738793103448277
130 sky130_007:152 sky130_007:153 0.7738793103448277
131 sky130_007:153 sky130_007:154 0.7738793103448277
132 sky130_007:154 sky130_007:155 0.7738793103448277
133 sky130_007:155 sky130_007:156 0.7738793103448277
134 sky130_007:156 sky130_007:14 0.7738793103448277
135 sky130_007:15 sky130_007:16 1.9330357142857142
136 sky130_007:16 sky130_007:157 4.36734693877551
137 sky130_007:157 sky130_007:158 4.36734693877551
138 sky130_007:158 sky130_007:159 4.36734693877551
139 sky130_007:159 sky130_007:160 4.36734693877551
140 sky130_007:160 sky130_007:161 4.36734693877551
141 sky130_007:161 sky130_007:162 4.36734693877551
142 sky130_007:162 sky130_007:17 4.36734693877551
143 sky130_007:18 sky130_007:163 0.7002999999999999
144 sky130_007:163 sky130_007:164 0.7002999999999999
145 sky130_007:164 sky130_007:165 0.7002999999999999
146 sky130_007:165 sky130_007:166 0.7002999999999999
147 sky130_007:166 sky130_007:167 0.7002999999999999
148 sky130_007:167 sky130_007:168 0.7002999999999999
149 sky130_007:168 sky130_007:169 0.7002999999999999
150 sky130_007:169 sky130_007:170 0.7002999999999999
151 sky130_007:170 sky130_007:19 0.7002999999999999
152 sky130_007:20 sky130_007:171 4.420426065162907
153 sky130_007:171 sky130_007:172 4.420426065162907
154 sky130_007:172 sky130_007:173 4.420426065162907
155 sky130_007:173 sky130_007:174 4.420426065162907
156 sky130_007:174 sky130_007:175 4.420426065162907
157 sky130_007:175 sky130_007:176 4.420426065162907
158 sky130_007:176 sky130_007:177 4.420426065162907
159 sky130_007:177 sky130_007:178 4.420426065162907
160 sky130_007:178 sky130_007:179 4.420426065162907
161 sky130_007:179 sky130_007:180 4.420426065162907
162 sky130_007:180 sky130_007:181 4.420426065162907
163 sky130_007:181 sky130_007:182 4.420426065162907
164 sky130_007:182 sky130_007:183 4.420426065162907
165 sky130_007:183 sky130_007:184 4.420426065162907
166 sky130_007:184 sky130_007:185 4.420426065162907
167 sky130_007:185 sky130_007:186 4.420426065162907
168 sky130_007:186 sky130_007:187 4.420426065162907
169 sky130_007:187 sky130_007:188 4.420426065162907
170 sky130_007:188 sky130_007:189 4.420426065162907
171 sky130_007:189 sky130_007:190 4.420426065162907
172 sky130_007:190 sky130_007:191 4.420426065162907
173 sky130_007:191 sky130_007:192 4.420426065162907
174 sky130_007:192 sky130_007:193 4.420426065162907
175 sky130_007:193 sky130_007:194 4.420426065162907
176 sky130_007:194 sky130_007:195 4.420426065162907
177 sky130_007:195 sky130_007:196 4.420426065162907
178 sky130_007:196 sky130_007:197 4.420426065162907
179 sky130_007:197 sky130_007:198 4.420426065162907
180 sky130_007:198 sky130_007:199 4.420426065162907
181 sky130_007:199 sky130_007:200 4.420426065162907
182 sky130_007:200 sky130_007:201 4.420426065162907
183 sky130_007:201 sky130_007:202 4.420426065162907
184 sky130_007:202 sky130_007:203 4.420426065162907
185 sky130_007:203 sky130_007:204 4.420426065162907
186 sky130_007:204 sky130_007:205 4.420426065162907
187 sky130_007:205 sky130_007:206 4.420426065162907
188 sky130_007:206 sky130_007:207 4.420426065162907
189 sky130_007:207 sky130_007:208 4.420426065162907
190 sky130_007:208 sky130_007:209 4.420426065162907
191 sky130_007:209 sky130_007:210 4.420426065162907
192 sky130_007:210 sky130_007:211 4.420426065162907
193 sky130_007:211 sky130_007:212 4.420426065162907
194 sky130_007:212 sky130_007:213 4.420426065162907
195 sky130_007:213 sky130_007:214 4.420426065162907
196 sky130_007:214 sky130_007:215 4.420426065162907
197 sky130_007:215 sky130_007:216 4.420426065162907
198 sky130_007:216 sky130_007:217 4.420426065162907
199 sky130_007:217 sky130_007:218 4.420426065162907
200 sky130_007:218 sky130_007:219 4.420426065162907
201 sky130_007:219 sky130_007:220 4.420426065162907
202 sky130_007:220 sky130_007:221 4.420426065162907
203 sky130_007:221 sky130_007:222 4.420426065162907
204 sky130_007:222 sky130_007:223 4.420426065162907
205 sky130_007:223 sky130_007:224 4.420426065162907
206 sky130_007:224 sky130_007:225 4.420426065162907
207 sky130_007:225 sky130_007:226 4.420426065162907
208 sky130_007:226 sky130_007:21 4.420426065162907
209 sky130_007:12 sky130_007:227 0.6766433333333334
210 sky130_007:227 sky130_007:228 0.6766433333333334
211 sky130_007:228 sky130_007:229 0.6766433333333334
212 sky130_007:229 sky130_007:230 0.6766433333333334
213 sky130_007:230 sky130_007:22 0.6766433333333334
214 sky130_007:23 sky130_007:231 4.371858465608465
215 sky130_007:231 sky130_007:232 4.371858465608465
216 sky130_007:232 sky130_007:233 4.371858465608465
217 sky130_007:233 sky130_007:234 4.371858465608465
218 sky130_007:234 sky130_007:235 4.371858465608465
219 sky130_007:235 sky130_007:236 4.371858465608465
220 sky130_007:236 sky130_007:237 4.371858465608465
221 sky130_007:237 sky130_007:238 4.371858465608465
222 sky130_007:238 sky130_007:239 4.371858465608465
223 sky130_007:239 sky130_007:240 4.371858465608465
224 sky130_007:240 sky130_007:241 4.371858465608465
225 sky130_007:241 sky130_007:242 4.371858465608465
226 sky130_007:242 sky130_007:243 4.371858465608465
227 sky130_007:243 sky130_007:244 4.371858465608465
228 sky130_007:244 sky130_007:245 4.371858465608465
229 sky130_007:245 sky130_007:246 4.371858465608465
230 sky130_007:246 sky130_007:247 4.371858465608465
231 sky130_007:247 sky130_007:248 4.371858465608465
232 sky130_007:248 sky130_007:249 4.371858465608465
233 sky130_007:249 sky130_007:250 4.371858465608465
234 sky130_007:250 sky130_007:251 4.371858465608465
235 sky130_007:251 sky130_007:252 4.371858465608465
236 sky130_007:252 sky130_007:253 4.371858465608465
237 sky130_007:253 sky130_007:254 4.371858465608465
238 sky130_007:254 sky130_007:255 4.371858465608465
239 sky130_007:255 sky130_007:256 4.371858465608465
240 sky130_007:256 sky130_007:24 4.371858465608465
241 sky130_007:23 sky130_007:257 4.4294262917933125
242 sky130_007:257 sky130_007:258 4.4294262917933125
243 sky130_007:258 sky130_007:259 4.4294262917933125
244 sky130_007:259 sky130_007:260 4.4294262917933125
245 sky130_007:260 sky130_007:261 4.4294262917933125
246 sky130_007:261 sky130_007:262 4.4294262917933125
247 sky130_007:262 sky130_007:263 4.4294262917933125
248 sky130_007:263 sky130_007:264 4.4294262917933125
249 sky130_007:264 sky130_007:265 4.4294262917933125
250 sky130_007:265 sky130_007:266 4.4294262917933125
251 sky130_007:266 sky130_007:267 4.4294262917933125
252 sky130_007:267 sky130_007:268 4.4294262917933125
253 sky130_007:268 sky130_007:269 4.4294262917933125
254 sky130_007:269 sky130_007:270 4.4294262917933125
255 sky130_007:270 sky130_007:271 4.4294262917933125
256 sky130_007:271 sky130_007:272 4.4294262917933125
257 sky130_007:272 sky130_007:273 4.4294262917933125
258 sky130_007:273 sky130_007:274 4.4294262917933125
259 sky130_007:274 sky130_007:275 4.4294262917933125
260 sky130_007:275 sky130_007:276 4.4294262917933125
261 sky130_007:276 sky130_007:277 4.4294262917933125
262 sky130_007:277 sky130_007:278 4.4294262917933125
263 sky130_007:278 sky130_007:279 4.4294262917933125
264 sky130_007:279 sky130_007:280 4.4294262917933125
265 sky130_007:280 sky130_007:281 4.4294262917933125
266 sky130_007:281 sky130_007:282 4.4294262917933125
267 sky130_007:282 sky130_007:283 4.4294262917933125
268 sky130_007:283 sky130_007:284 4.4294262917933125
269 sky130_007:284 sky130_007:285 4.4294262917933125
270 sky130_007:285 sky130_007:286 4.4294262917933125
271 sky130_007:286 sky130_007:287 4.4294262917933125
272 sky130_007:287 sky130_007:288 4.4294262917933125
273 sky130_007:288 sky130_007:289 4.4294262917933125
274 sky130_007:289 sky130_007:290 4.4294262917933125
275 sky130_007:290 sky130_007:291 4.4294262917933125
276 sky130_007:291 sky130_007:292 4.4294262917933125
277 sky130_007:292 sky130_007:293 4.4294262917933125
278 sky130_007:293 sky130_007:294 4.4294262917933125
279 sky130_007:294 sky130_007:295 4.4294262917933125
280 sky130_007:295 sky130_007:296 4.4294262917933125
281 sky130_007:296 sky130_007:297 4.4294262917933125
282 sky130_007:297 sky130_007:298 4.4294262917933125
283 sky130_007:298 sky130_007:299 4.4294262917933125
284 sky130_007:299 sky130_007:300 4.4294262917933125
285 sky130_007:300 sky130_007:301 4.4294262917933125
286 sky130_007:301 sky130_007:302 4.4294262917933125
287 sky130_007:302 sky130_007:303 4.4294262917933125
288 sky130_007:303 sky130_007:304 4.4294262917933125
289 sky130_007:304 sky130_007:305 4.4294262917933125
290 sky130_007:305 sky130_007:306 4.4294262917933125
291 sky130_007:306 sky130_007:307 4.4294262917933125
292 sky130_007:307 sky130_007:308 4.4294262917933125
293 sky130_007:308 sky130_007:309 4.4294262917933125
294 sky130_007:309 sky130_007:310 4.4294262917933125
295 sky130_007:310 sky130_007:311 4.4294262917933125
296 sky130_007:311 sky130_007:312 4.4294262917933125
297 sky130_007:312 sky130_007:313 4.4294262917933125
298 sky130_007:313 sky130_007:314 4.4294262917933125
299 sky130_007:314 sky130_007:315 4.4294262917933125
300 sky130_007:315 sky130_007:316 4.4294262917933125
301 sky130_007:316 sky130_007:317 4.4294262917933125
302 sky130_007:317 sky130_007:318 4.4294262917933125
303 sky130_007:318 sky130_007:319 4.4294262917933125
304 sky130_007:319 sky130_007:320 4.4294262917933125
305 sky130_007:320 sky130_007:321 4.4294262917933125
306 sky130_007:321 sky130_007:322 4.4294262917933125
307 sky130_007:322 sky130_007:323 4.4294262917933125
308 sky130_007:323 sky130_007:324 4.4294262917933125
309 sky130_007:324 sky130_007:325 4.4294262917933125
310 sky130_007:325 sky130_007:326 4.4294262917933125
311 sky130_007:326 sky130_007:327 4.4294262917933125
312 sky130_007:327 sky130_007:328 4.4294262917933125
313 sky130_007:328 sky130_007:329 4.4294262917933125
314 sky130_007:329 sky130_007:330 4.4294262917933125
315 sky130_007:330 sky130_007:331 4.4294262917933125
316 sky130_007:331 sky130_007:332 4.4294262917933125
317 sky130_007:332 sky130_007:333 4.4294262917933125
318 sky130_007:333 sky130_007:334 4.4294262917933125
319 sky130_007:334 sky130_007:335 4.4294262917933125
320 sky130_007:335 sky130_007:336 4.4294262917933125
321 sky130_007:336 sky130_007:337 4.4294262917933125
322 sky130_007:337 sky130_007:338 4.4294262917933125
323 sky130_007:338 sky130_007:339 4.4294262917933125
324 sky130_007:339 sky130_007:340 4.4294262917933125
325 sky130_007:340 sky130_007:341 4.4294262917933125
326 sky130_007:341 sky130_007:342 4.4294262917933125
327 sky130_007:342 sky130_007:343 4.4294262917933125
328 sky130_007:343 sky130_007:344 4.4294262917933125
329 sky130_007:344 sky130_007:345 4.4294262917933125
330 sky130_007:345 sky130_007:346 4.4294262917933125
331 sky130_007:346 sky130_007:347 4.4294262917933125
332 sky130_007:347 sky130_007:348 4.4294262917933125
333 sky130_007:348 sky130_007:349 4.4294262917933125
334 sky130_007:349 sky130_007:25 4.4294262917933125
335 sky130_007:26 sky130_007:350 0.77461875
336 sky130_007:350 sky130_007:351 0.77461875
337 sky130_007:351 sky130_007:352 0.77461875
338 sky130_007:352 sky130_007:353 0.77461875
339 sky130_007:353 sky130_007:354 0.77461875
340 sky130_007:354 sky130_007:355 0.77461875
341 sky130_007:355 sky130_007:356 0.77461875
342 sky130_007:356 sky130_007:27 0.77461875
343 drv:X sky130_007:8 4.5
344 sky130_007:8 sky130_007:1 3.41
345 ld1:B1 sky130_007:28 4.5
346 sky130_007:28 sky130_007:19 3.41
347 ld2:A sky130_007:29 4.5
348 sky130_007:29 sky130_007:27 3.41
349 ld3:B1 sky130_007:24 4.5
350 ld4:A2 sky130_007:7 4.5
351 sky130_007:7 sky130_007:13 3.41
352 ld5:A1 sky130_007:17 4.5
353 ld6:A1 sky130_007:5 4.5
354 ld7:A sky130_007:21 4.5
355 ld8:A1 sky130_007:30 4.5
356 sky130_007:30 sky130_007:12 3.41
357 sky130_007:4 sky130_007:3 3.41
358 sky130_007:6 sky130_007:2 3.41
359 sky130_007:9 sky130_007:10 3.41
360 sky130_007:15 sky130_007:14 3.41
361 sky130_007:16 sky130_007:18 3.41
362 sky130_007:20 sky130_007:11 3.41
363 sky130_007:23 sky130_007:22 3.41
364 sky130_007:25 sky130_007:26 3.41
*END
