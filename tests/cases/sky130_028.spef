*SPEF "IEEE 1481-1998"
*DESIGN "sky130_028"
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

*D_NET sky130_028 125.542227975955
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:B I *D sky130_fd_sc_hd__nor2_2
*I ld3:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld6:A2 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_028:31 0.3669013524905
2 sky130_028:32 0.3669013524905
3 sky130_028:33 0.3669013524905
4 sky130_028:34 0.3669013524905
5 sky130_028:35 0.3669013524905
6 sky130_028:36 0.3669013524905
7 sky130_028:37 0.3669013524905
8 sky130_028:38 0.3669013524905
9 sky130_028:39 0.3669013524905
10 sky130_028:40 0.3669013524905
11 sky130_028:41 0.3669013524905
12 sky130_028:42 0.3669013524905
13 sky130_028:43 0.3669013524905
14 sky130_028:44 0.3669013524905
15 sky130_028:45 0.3669013524905
16 sky130_028:46 0.3669013524905
17 sky130_028:47 0.3669013524905
18 sky130_028:48 0.3669013524905
19 sky130_028:49 0.3669013524905
20 sky130_028:2 0.3669013524905
21 sky130_028:50 0.41955578015909084
22 sky130_028:51 0.41955578015909084
23 sky130_028:52 0.41955578015909084
24 sky130_028:53 0.41955578015909084
25 sky130_028:54 0.41955578015909084
26 sky130_028:55 0.41955578015909084
27 sky130_028:56 0.41955578015909084
28 sky130_028:57 0.41955578015909084
29 sky130_028:58 0.41955578015909084
30 sky130_028:59 0.41955578015909084
31 sky130_028:60 0.41955578015909084
32 sky130_028:61 0.41955578015909084
33 sky130_028:62 0.41955578015909084
34 sky130_028:63 0.41955578015909084
35 sky130_028:64 0.41955578015909084
36 sky130_028:65 0.41955578015909084
37 sky130_028:66 0.41955578015909084
38 sky130_028:67 0.41955578015909084
39 sky130_028:68 0.41955578015909084
40 sky130_028:69 0.41955578015909084
41 sky130_028:70 0.41955578015909084
42 sky130_028:71 0.41955578015909084
43 sky130_028:72 0.41955578015909084
44 sky130_028:73 0.41955578015909084
45 sky130_028:74 0.41955578015909084
46 sky130_028:75 0.41955578015909084
47 sky130_028:76 0.41955578015909084
48 sky130_028:77 0.41955578015909084
49 sky130_028:78 0.41955578015909084
50 sky130_028:79 0.41955578015909084
51 sky130_028:80 0.41955578015909084
52 sky130_028:81 0.41955578015909084
53 sky130_028:4 0.41955578015909084
54 sky130_028:82 0.3641761175454167
55 sky130_028:83 0.3641761175454167
56 sky130_028:84 0.3641761175454167
57 sky130_028:85 0.3641761175454167
58 sky130_028:86 0.3641761175454167
59 sky130_028:87 0.3641761175454167
60 sky130_028:88 0.3641761175454167
61 sky130_028:89 0.3641761175454167
62 sky130_028:90 0.3641761175454167
63 sky130_028:91 0.3641761175454167
64 sky130_028:92 0.3641761175454167
65 sky130_028:93 0.3641761175454167
66 sky130_028:94 0.3641761175454167
67 sky130_028:95 0.3641761175454167
68 sky130_028:96 0.3641761175454167
69 sky130_028:97 0.3641761175454167
70 sky130_028:98 0.3641761175454167
71 sky130_028:99 0.3641761175454167
72 sky130_028:100 0.3641761175454167
73 sky130_028:101 0.3641761175454167
74 sky130_028:102 0.3641761175454167
75 sky130_028:103 0.3641761175454167
76 sky130_028:104 0.3641761175454167
77 sky130_028:6 0.3641761175454167
78 sky130_028:105 0.399957468225
79 sky130_028:106 0.399957468225
80 sky130_028:107 0.399957468225
81 sky130_028:8 0.399957468225
82 sky130_028:108 0.4030369479281249
83 sky130_028:109 0.4030369479281249
84 sky130_028:110 0.4030369479281249
85 sky130_028:111 0.4030369479281249
86 sky130_028:112 0.4030369479281249
87 sky130_028:113 0.4030369479281249
88 sky130_028:114 0.4030369479281249
89 sky130_028:115 0.4030369479281249
90 sky130_028:116 0.4030369479281249
91 sky130_028:117 0.4030369479281249
92 sky130_028:118 0.4030369479281249
93 sky130_028:119 0.4030369479281249
94 sky130_028:120 0.4030369479281249
95 sky130_028:121 0.4030369479281249
96 sky130_028:122 0.4030369479281249
97 sky130_028:9 0.4030369479281249
98 sky130_028:123 0.4141605641775
99 sky130_028:124 0.4141605641775
100 sky130_028:125 0.4141605641775
101 sky130_028:126 0.4141605641775
102 sky130_028:127 0.4141605641775
103 sky130_028:128 0.4141605641775
104 sky130_028:129 0.4141605641775
105 sky130_028:130 0.4141605641775
106 sky130_028:131 0.4141605641775
107 sky130_028:132 0.4141605641775
108 sky130_028:133 0.4141605641775
109 sky130_028:134 0.4141605641775
110 sky130_028:135 0.4141605641775
111 sky130_028:136 0.4141605641775
112 sky130_028:137 0.4141605641775
113 sky130_028:138 0.4141605641775
114 sky130_028:139 0.4141605641775
115 sky130_028:140 0.4141605641775
116 sky130_028:141 0.4141605641775
117 sky130_028:11 0.4141605641775
118 sky130_028:142 0.3759774303667442
119 sky130_028:143 0.3759774303667442
120 sky130_028:144 0.3759774303667442
121 sky130_028:145 0.3759774303667442
122 sky130_028:146 0.3759774303667442
123 sky130_028:147 0.3759774303667442
124 sky130_028:148 0.3759774303667442
125 sky130_028:149 0.3759774303667442
126 sky130_028:150 0.3759774303667442
127 sky130_028:151 0.3759774303667442
128 sky130_028:152 0.3759774303667442
129 sky130_028:153 0.3759774303667442
130 sky130_028:154 0.3759774303667442
131 sky130_028:155 0.3759774303667442
132 sky130_028:156 0.3759774303667442
133 sky130_028:157 0.3759774303667442
134 sky130_028:158 0.3759774303667442
135 sky130_028:159 0.3759774303667442
136 sky130_028:160 0.3759774303667442
137 sky130_028:161 0.3759774303667442
138 sky130_028:162 0.3759774303667442
139 sky130_028:163 0.3759774303667442
140 sky130_028:164 0.3759774303667442
141 sky130_028:165 0.3759774303667442
142 sky130_028:166 0.3759774303667442
143 sky130_028:167 0.3759774303667442
144 sky130_028:168 0.3759774303667442
145 sky130_028:169 0.3759774303667442
146 sky130_028:170 0.3759774303667442
147 sky130_028:171 0.3759774303667442
148 sky130_028:172 0.3759774303667442
149 sky130_028:173 0.3759774303667442
150 sky130_028:174 0.3759774303667442
151 sky130_028:175 0.3759774303667442
152 sky130_028:176 0.3759774303667442
153 sky130_028:177 0.3759774303667442
154 sky130_028:178 0.3759774303667442
155 sky130_028:179 0.3759774303667442
156 sky130_028:180 0.3759774303667442
157 sky130_028:181 0.3759774303667442
158 sky130_028:182 0.3759774303667442
159 sky130_028:183 0.3759774303667442
160 sky130_028:13 0.3759774303667442
161 sky130_028:184 0.3701973864865151
162 sky130_028:185 0.3701973864865151
163 sky130_028:186 0.3701973864865151
164 sky130_028:187 0.3701973864865151
165 sky130_028:188 0.3701973864865151
166 sky130_028:189 0.3701973864865151
167 sky130_028:190 0.3701973864865151
168 sky130_028:191 0.3701973864865151
169 sky130_028:192 0.3701973864865151
170 sky130_028:193 0.3701973864865151
171 sky130_028:194 0.3701973864865151
172 sky130_028:195 0.3701973864865151
173 sky130_028:196 0.3701973864865151
174 sky130_028:197 0.3701973864865151
175 sky130_028:198 0.3701973864865151
176 sky130_028:199 0.3701973864865151
177 sky130_028:200 0.3701973864865151
178 sky130_028:201 0.3701973864865151
179 sky130_028:202 0.3701973864865151
180 sky130_028:203 0.3701973864865151
181 sky130_028:204 0.3701973864865151
182 sky130_028:205 0.3701973864865151
183 sky130_028:206 0.3701973864865151
184 sky130_028:207 0.3701973864865151
185 sky130_028:208 0.3701973864865151
186 sky130_028:209 0.3701973864865151
187 sky130_028:210 0.3701973864865151
188 sky130_028:211 0.3701973864865151
189 sky130_028:212 0.3701973864865151
190 sky130_028:213 0.3701973864865151
191 sky130_028:214 0.3701973864865151
192 sky130_028:215 0.3701973864865151
193 sky130_028:15 0.3701973864865151
194 sky130_028:216 0.3722127152605
195 sky130_028:217 0.3722127152605
196 sky130_028:218 0.3722127152605
197 sky130_028:219 0.3722127152605
198 sky130_028:220 0.3722127152605
199 sky130_028:221 0.3722127152605
200 sky130_028:222 0.3722127152605
201 sky130_028:223 0.3722127152605
202 sky130_028:224 0.3722127152605
203 sky130_028:16 0.3722127152605
204 sky130_028:225 0.41548161634
205 sky130_028:226 0.41548161634
206 sky130_028:227 0.41548161634
207 sky130_028:228 0.41548161634
208 sky130_028:229 0.41548161634
209 sky130_028:230 0.41548161634
210 sky130_028:231 0.41548161634
211 sky130_028:232 0.41548161634
212 sky130_028:233 0.41548161634
213 sky130_028:234 0.41548161634
214 sky130_028:235 0.41548161634
215 sky130_028:236 0.41548161634
216 sky130_028:237 0.41548161634
217 sky130_028:238 0.41548161634
218 sky130_028:239 0.41548161634
219 sky130_028:240 0.41548161634
220 sky130_028:241 0.41548161634
221 sky130_028:242 0.41548161634
222 sky130_028:243 0.41548161634
223 sky130_028:244 0.41548161634
224 sky130_028:245 0.41548161634
225 sky130_028:246 0.41548161634
226 sky130_028:247 0.41548161634
227 sky130_028:248 0.41548161634
228 sky130_028:249 0.41548161634
229 sky130_028:250 0.41548161634
230 sky130_028:251 0.41548161634
231 sky130_028:252 0.41548161634
232 sky130_028:253 0.41548161634
233 sky130_028:18 0.41548161634
234 sky130_028:254 0.3750557170289063
235 sky130_028:255 0.3750557170289063
236 sky130_028:256 0.3750557170289063
237 sky130_028:257 0.3750557170289063
238 sky130_028:258 0.3750557170289063
239 sky130_028:259 0.3750557170289063
240 sky130_028:260 0.3750557170289063
241 sky130_028:261 0.3750557170289063
242 sky130_028:262 0.3750557170289063
243 sky130_028:263 0.3750557170289063
244 sky130_028:264 0.3750557170289063
245 sky130_028:265 0.3750557170289063
246 sky130_028:266 0.3750557170289063
247 sky130_028:267 0.3750557170289063
248 sky130_028:268 0.3750557170289063
249 sky130_028:269 0.3750557170289063
250 sky130_028:270 0.3750557170289063
251 sky130_028:271 0.3750557170289063
252 sky130_028:272 0.3750557170289063
253 sky130_028:273 0.3750557170289063
254 sky130_028:274 0.3750557170289063
255 sky130_028:275 0.3750557170289063
256 sky130_028:276 0.3750557170289063
257 sky130_028:277 0.3750557170289063
258 sky130_028:278 0.3750557170289063
259 sky130_028:279 0.3750557170289063
260 sky130_028:280 0.3750557170289063
261 sky130_028:281 0.3750557170289063
262 sky130_028:282 0.3750557170289063
263 sky130_028:283 0.3750557170289063
264 sky130_028:284 0.3750557170289063
265 sky130_028:19 0.3750557170289063
266 sky130_028:285 0.42064998498055545
267 sky130_028:286 0.42064998498055545
268 sky130_028:287 0.42064998498055545
269 sky130_028:288 0.42064998498055545
270 sky130_028:289 0.42064998498055545
271 sky130_028:290 0.42064998498055545
272 sky130_028:291 0.42064998498055545
273 sky130_028:292 0.42064998498055545
274 sky130_028:293 0.42064998498055545
275 sky130_028:294 0.42064998498055545
276 sky130_028:295 0.42064998498055545
277 sky130_028:296 0.42064998498055545
278 sky130_028:297 0.42064998498055545
279 sky130_028:298 0.42064998498055545
280 sky130_028:299 0.42064998498055545
281 sky130_028:300 0.42064998498055545
282 sky130_028:301 0.42064998498055545
283 sky130_028:302 0.42064998498055545
284 sky130_028:303 0.42064998498055545
285 sky130_028:304 0.42064998498055545
286 sky130_028:305 0.42064998498055545
287 sky130_028:306 0.42064998498055545
288 sky130_028:307 0.42064998498055545
289 sky130_028:308 0.42064998498055545
290 sky130_028:309 0.42064998498055545
291 sky130_028:310 0.42064998498055545
292 sky130_028:311 0.42064998498055545
293 sky130_028:312 0.42064998498055545
294 sky130_028:313 0.42064998498055545
295 sky130_028:314 0.42064998498055545
296 sky130_028:315 0.42064998498055545
297 sky130_028:316 0.42064998498055545
298 sky130_028:317 0.42064998498055545
299 sky130_028:318 0.42064998498055545
300 sky130_028:319 0.42064998498055545
301 sky130_028:320 0.42064998498055545
302 sky130_028:321 0.42064998498055545
303 sky130_028:322 0.42064998498055545
304 sky130_028:323 0.42064998498055545
305 sky130_028:324 0.42064998498055545
306 sky130_028:325 0.42064998498055545
307 sky130_028:326 0.42064998498055545
308 sky130_028:327 0.42064998498055545
309 sky130_028:328 0.42064998498055545
310 sky130_028:329 0.42064998498055545
311 sky130_028:330 0.42064998498055545
312 sky130_028:331 0.42064998498055545
313 sky130_028:332 0.42064998498055545
314 sky130_028:333 0.42064998498055545
315 sky130_028:334 0.42064998498055545
316 sky130_028:335 0.42064998498055545
317 sky130_028:336 0.42064998498055545
318 sky130_028:337 0.42064998498055545
319 sky130_028:21 0.42064998498055545
*RES
1 sky130_028:1 sky130_028:31 0.7575616666666667
2 sky130_028:31 sky130_028:32 0.7575616666666667
3 sky130_028:32 sky130_028:33 0.7575616666666667
4 sky130_028:33 sky130_028:34 0.7575616666666667
5 sky130_028:34 sky130_028:35 0.7575616666666667
6 sky130_028:35 sky130_028:36 0.7575616666666667
7 sky130_028:36 sky130_028:37 0.7575616666666667
8 sky130_028:37 sky130_028:38 0.7575616666666667
9 sky130_028:38 sky130_028:39 0.7575616666666667
10 sky130_028:39 sky130_028:40 0.7575616666666667
11 sky130_028:40 sky130_028:41 0.7575616666666667
12 sky130_028:41 sky130_028:42 0.7575616666666667
13 sky130_028:42 sky130_028:43 0.7575616666666667
14 sky130_028:43 sky130_028:44 0.7575616666666667
15 sky130_028:44 sky130_028:45 0.7575616666666667
16 sky130_028:45 sky130_028:46 0.7575616666666667
17 sky130_028:46 sky130_028:47 0.7575616666666667
18 sky130_028:47 sky130_028:48 0.7575616666666667
19 sky130_028:48 sky130_028:49 0.7575616666666667
20 sky130_028:49 sky130_028:2 0.7575616666666667
21 sky130_028:3 sky130_028:50 0.7670732323232323
22 sky130_028:50 sky130_028:51 0.7670732323232323
23 sky130_028:51 sky130_028:52 0.7670732323232323
24 sky130_028:52 sky130_028:53 0.7670732323232323
25 sky130_028:53 sky130_028:54 0.7670732323232323
26 sky130_028:54 sky130_028:55 0.7670732323232323
27 sky130_028:55 sky130_028:56 0.7670732323232323
28 sky130_028:56 sky130_028:57 0.7670732323232323
29 sky130_028:57 sky130_028:58 0.7670732323232323
30 sky130_028:58 sky130_028:59 0.7670732323232323
31 sky130_028:59 sky130_028:60 0.7670732323232323
32 sky130_028:60 sky130_028:61 0.7670732323232323
33 sky130_028:61 sky130_028:62 0.7670732323232323
34 sky130_028:62 sky130_028:63 0.7670732323232323
35 sky130_028:63 sky130_028:64 0.7670732323232323
36 sky130_028:64 sky130_028:65 0.7670732323232323
37 sky130_028:65 sky130_028:66 0.7670732323232323
38 sky130_028:66 sky130_028:67 0.7670732323232323
39 sky130_028:67 sky130_028:68 0.7670732323232323
40 sky130_028:68 sky130_028:69 0.7670732323232323
41 sky130_028:69 sky130_028:70 0.7670732323232323
42 sky130_028:70 sky130_028:71 0.7670732323232323
43 sky130_028:71 sky130_028:72 0.7670732323232323
44 sky130_028:72 sky130_028:73 0.7670732323232323
45 sky130_028:73 sky130_028:74 0.7670732323232323
46 sky130_028:74 sky130_028:75 0.7670732323232323
47 sky130_028:75 sky130_028:76 0.7670732323232323
48 sky130_028:76 sky130_028:77 0.7670732323232323
49 sky130_028:77 sky130_028:78 0.7670732323232323
50 sky130_028:78 sky130_028:79 0.7670732323232323
51 sky130_028:79 sky130_028:80 0.7670732323232323
52 sky130_028:80 sky130_028:81 0.7670732323232323
53 sky130_028:81 sky130_028:4 0.7670732323232323
54 sky130_028:5 sky130_028:82 0.7519347222222222
55 sky130_028:82 sky130_028:83 0.7519347222222222
56 sky130_028:83 sky130_028:84 0.7519347222222222
57 sky130_028:84 sky130_028:85 0.7519347222222222
58 sky130_028:85 sky130_028:86 0.7519347222222222
59 sky130_028:86 sky130_028:87 0.7519347222222222
60 sky130_028:87 sky130_028:88 0.7519347222222222
61 sky130_028:88 sky130_028:89 0.7519347222222222
62 sky130_028:89 sky130_028:90 0.7519347222222222
63 sky130_028:90 sky130_028:91 0.7519347222222222
64 sky130_028:91 sky130_028:92 0.7519347222222222
65 sky130_028:92 sky130_028:93 0.7519347222222222
66 sky130_028:93 sky130_028:94 0.7519347222222222
67 sky130_028:94 sky130_028:95 0.7519347222222222
68 sky130_028:95 sky130_028:96 0.7519347222222222
69 sky130_028:96 sky130_028:97 0.7519347222222222
70 sky130_028:97 sky130_028:98 0.7519347222222222
71 sky130_028:98 sky130_028:99 0.7519347222222222
72 sky130_028:99 sky130_028:100 0.7519347222222222
73 sky130_028:100 sky130_028:101 0.7519347222222222
74 sky130_028:101 sky130_028:102 0.7519347222222222
75 sky130_028:102 sky130_028:103 0.7519347222222222
76 sky130_028:103 sky130_028:104 0.7519347222222222
77 sky130_028:104 sky130_028:6 0.7519347222222222
78 sky130_028:7 sky130_028:105 0.7312416666666668
79 sky130_028:105 sky130_028:106 0.7312416666666668
80 sky130_028:106 sky130_028:107 0.7312416666666668
81 sky130_028:107 sky130_028:8 0.7312416666666668
82 sky130_028:8 sky130_028:108 0.736871875
83 sky130_028:108 sky130_028:109 0.736871875
84 sky130_028:109 sky130_028:110 0.736871875
85 sky130_028:110 sky130_028:111 0.736871875
86 sky130_028:111 sky130_028:112 0.736871875
87 sky130_028:112 sky130_028:113 0.736871875
88 sky130_028:113 sky130_028:114 0.736871875
89 sky130_028:114 sky130_028:115 0.736871875
90 sky130_028:115 sky130_028:116 0.736871875
91 sky130_028:116 sky130_028:117 0.736871875
92 sky130_028:117 sky130_028:118 0.736871875
93 sky130_028:118 sky130_028:119 0.736871875
94 sky130_028:119 sky130_028:120 0.736871875
95 sky130_028:120 sky130_028:121 0.736871875
96 sky130_028:121 sky130_028:122 0.736871875
97 sky130_028:122 sky130_028:9 0.736871875
98 sky130_028:10 sky130_028:123 0.7572091666666668
99 sky130_028:123 sky130_028:124 0.7572091666666668
100 sky130_028:124 sky130_028:125 0.7572091666666668
101 sky130_028:125 sky130_028:126 0.7572091666666668
102 sky130_028:126 sky130_028:127 0.7572091666666668
103 sky130_028:127 sky130_028:128 0.7572091666666668
104 sky130_028:128 sky130_028:129 0.7572091666666668
105 sky130_028:129 sky130_028:130 0.7572091666666668
106 sky130_028:130 sky130_028:131 0.7572091666666668
107 sky130_028:131 sky130_028:132 0.7572091666666668
108 sky130_028:132 sky130_028:133 0.7572091666666668
109 sky130_028:133 sky130_028:134 0.7572091666666668
110 sky130_028:134 sky130_028:135 0.7572091666666668
111 sky130_028:135 sky130_028:136 0.7572091666666668
112 sky130_028:136 sky130_028:137 0.7572091666666668
113 sky130_028:137 sky130_028:138 0.7572091666666668
114 sky130_028:138 sky130_028:139 0.7572091666666668
115 sky130_028:139 sky130_028:140 0.7572091666666668
116 sky130_028:140 sky130_028:141 0.7572091666666668
117 sky130_028:141 sky130_028:11 0.7572091666666668
118 sky130_028:12 sky130_028:142 0.7763015503875969
119 sky130_028:142 sky130_028:143 0.7763015503875969
120 sky130_028:143 sky130_028:144 0.7763015503875969
121 sky130_028:144 sky130_028:145 0.7763015503875969
122 sky130_028:145 sky130_028:146 0.7763015503875969
123 sky130_028:146 sky130_028:147 0.7763015503875969
124 sky130_028:147 sky130_028:148 0.7763015503875969
125 sky130_028:148 sky130_028:149 0.7763015503875969
126 sky130_028:149 sky130_028:150 0.7763015503875969
127 sky130_028:150 sky130_028:151 0.7763015503875969
128 sky130_028:151 sky130_028:152 0.7763015503875969
129 sky130_028:152 sky130_028:153 0.7763015503875969
130 sky130_028:153 sky130_028:154 0.7763015503875969
131 sky130_028:154 sky130_028:155 0.7763015503875969
132 sky130_028:155 sky130_028:156 0.7763015503875969
133 sky130_028:156 sky130_028:157 0.7763015503875969
134 sky130_028:157 sky130_028:158 0.7763015503875969
135 sky130_028:158 sky130_028:159 0.7763015503875969
136 sky130_028:159 sky130_028:160 0.7763015503875969
137 sky130_028:160 sky130_028:161 0.7763015503875969
138 sky130_028:161 sky130_028:162 0.7763015503875969
139 sky130_028:162 sky130_028:163 0.7763015503875969
140 sky130_028:163 sky130_028:164 0.7763015503875969
141 sky130_028:164 sky130_028:165 0.7763015503875969
142 sky130_028:165 sky130_028:166 0.7763015503875969
143 sky130_028:166 sky130_028:167 0.7763015503875969
144 sky130_028:167 sky130_028:168 0.7763015503875969
145 sky130_028:168 sky130_028:169 0.7763015503875969
146 sky130_028:169 sky130_028:170 0.7763015503875969
147 sky130_028:170 sky130_028:171 0.7763015503875969
148 sky130_028:171 sky130_028:172 0.7763015503875969
149 sky130_028:172 sky130_028:173 0.7763015503875969
150 sky130_028:173 sky130_028:174 0.7763015503875969
151 sky130_028:174 sky130_028:175 0.7763015503875969
152 sky130_028:175 sky130_028:176 0.7763015503875969
153 sky130_028:176 sky130_028:177 0.7763015503875969
154 sky130_028:177 sky130_028:178 0.7763015503875969
155 sky130_028:178 sky130_028:179 0.7763015503875969
156 sky130_028:179 sky130_028:180 0.7763015503875969
157 sky130_028:180 sky130_028:181 0.7763015503875969
158 sky130_028:181 sky130_028:182 0.7763015503875969
159 sky130_028:182 sky130_028:183 0.7763015503875969
160 sky130_028:183 sky130_028:13 0.7763015503875969
161 sky130_028:14 sky130_028:184 0.7643671717171717
162 sky130_028:184 sky130_028:185 0.7643671717171717
163 sky130_028:185 sky130_028:186 0.7643671717171717
164 sky130_028:186 sky130_028:187 0.7643671717171717
165 sky130_028:187 sky130_028:188 0.7643671717171717
166 sky130_028:188 sky130_028:189 0.7643671717171717
167 sky130_028:189 sky130_028:190 0.7643671717171717
168 sky130_028:190 sky130_028:191 0.7643671717171717
169 sky130_028:191 sky130_028:192 0.7643671717171717
170 sky130_028:192 sky130_028:193 0.7643671717171717
171 sky130_028:193 sky130_028:194 0.7643671717171717
172 sky130_028:194 sky130_028:195 0.7643671717171717
173 sky130_028:195 sky130_028:196 0.7643671717171717
174 sky130_028:196 sky130_028:197 0.7643671717171717
175 sky130_028:197 sky130_028:198 0.7643671717171717
176 sky130_028:198 sky130_028:199 0.7643671717171717
177 sky130_028:199 sky130_028:200 0.7643671717171717
178 sky130_028:200 sky130_028:201 0.7643671717171717
179 sky130_028:201 sky130_028:202 0.7643671717171717
180 sky130_028:202 sky130_028:203 0.7643671717171717
181 sky130_028:203 sky130_028:204 0.7643671717171717
182 sky130_028:204 sky130_028:205 0.7643671717171717
183 sky130_028:205 sky130_028:206 0.7643671717171717
184 sky130_028:206 sky130_028:207 0.7643671717171717
185 sky130_028:207 sky130_028:208 0.7643671717171717
186 sky130_028:208 sky130_028:209 0.7643671717171717
187 sky130_028:209 sky130_028:210 0.7643671717171717
188 sky130_028:210 sky130_028:211 0.7643671717171717
189 sky130_028:211 sky130_028:212 0.7643671717171717
190 sky130_028:212 sky130_028:213 0.7643671717171717
191 sky130_028:213 sky130_028:214 0.7643671717171717
192 sky130_028:214 sky130_028:215 0.7643671717171717
193 sky130_028:215 sky130_028:15 0.7643671717171717
194 sky130_028:13 sky130_028:216 0.7685283333333334
195 sky130_028:216 sky130_028:217 0.7685283333333334
196 sky130_028:217 sky130_028:218 0.7685283333333334
197 sky130_028:218 sky130_028:219 0.7685283333333334
198 sky130_028:219 sky130_028:220 0.7685283333333334
199 sky130_028:220 sky130_028:221 0.7685283333333334
200 sky130_028:221 sky130_028:222 0.7685283333333334
201 sky130_028:222 sky130_028:223 0.7685283333333334
202 sky130_028:223 sky130_028:224 0.7685283333333334
203 sky130_028:224 sky130_028:16 0.7685283333333334
204 sky130_028:17 sky130_028:225 0.7596244444444445
205 sky130_028:225 sky130_028:226 0.7596244444444445
206 sky130_028:226 sky130_028:227 0.7596244444444445
207 sky130_028:227 sky130_028:228 0.7596244444444445
208 sky130_028:228 sky130_028:229 0.7596244444444445
209 sky130_028:229 sky130_028:230 0.7596244444444445
210 sky130_028:230 sky130_028:231 0.7596244444444445
211 sky130_028:231 sky130_028:232 0.7596244444444445
212 sky130_028:232 sky130_028:233 0.7596244444444445
213 sky130_028:233 sky130_028:234 0.7596244444444445
214 sky130_028:234 sky130_028:235 0.7596244444444445
215 sky130_028:235 sky130_028:236 0.7596244444444445
216 sky130_028:236 sky130_028:237 0.7596244444444445
217 sky130_028:237 sky130_028:238 0.7596244444444445
218 sky130_028:238 sky130_028:239 0.7596244444444445
219 sky130_028:239 sky130_028:240 0.7596244444444445
220 sky130_028:240 sky130_028:241 0.7596244444444445
221 sky130_028:241 sky130_028:242 0.7596244444444445
222 sky130_028:242 sky130_028:243 0.7596244444444445
223 sky130_028:243 sky130_028:244 0.7596244444444445
224 sky130_028:244 sky130_028:245 0.7596244444444445
225 sky130_028:245 sky130_028:246 0.7596244444444445
226 sky130_028:246 sky130_028:247 0.7596244444444445
227 sky130_028:247 sky130_028:248 0.7596244444444445
228 sky130_028:248 sky130_028:249 0.7596244444444445
229 sky130_028:249 sky130_028:250 0.7596244444444445
230 sky130_028:250 sky130_028:251 0.7596244444444445
231 sky130_028:251 sky130_028:252 0.7596244444444445
232 sky130_028:252 sky130_028:253 0.7596244444444445
233 sky130_028:253 sky130_028:18 0.7596244444444445
234 sky130_028:2 sky130_028:254 0.7743984375000001
235 sky130_028:254 sky130_028:255 0.7743984375000001
236 sky130_028:255 sky130_028:256 0.7743984375000001
237 sky130_028:256 sky130_028:257 0.7743984375000001
238 sky130_028:257 sky130_028:258 0.7743984375000001
239 sky130_028:258 sky130_028:259 0.7743984375000001
240 sky130_028:259 sky130_028:260 0.7743984375000001
241 sky130_028:260 sky130_028:261 0.7743984375000001
242 sky130_028:261 sky130_028:262 0.7743984375000001
243 sky130_028:262 sky130_028:263 0.7743984375000001
244 sky130_028:263 sky130_028:264 0.7743984375000001
245 sky130_028:264 sky130_028:265 0.7743984375000001
246 sky130_028:265 sky130_028:266 0.7743984375000001
247 sky130_028:266 sky130_028:267 0.7743984375000001
248 sky130_028:267 sky130_028:268 0.7743984375000001
249 sky130_028:268 sky130_028:269 0.7743984375000001
250 sky130_028:269 sky130_028:270 0.7743984375000001
251 sky130_028:270 sky130_028:271 0.7743984375000001
252 sky130_028:271 sky130_028:272 0.7743984375000001
253 sky130_028:272 sky130_028:273 0.7743984375000001
254 sky130_028:273 sky130_028:274 0.7743984375000001
255 sky130_028:274 sky130_028:275 0.7743984375000001
256 sky130_028:275 sky130_028:276 0.7743984375000001
257 sky130_028:276 sky130_028:277 0.7743984375000001
258 sky130_028:277 sky130_028:278 0.7743984375000001
259 sky130_028:278 sky130_028:279 0.7743984375000001
260 sky130_028:279 sky130_028:280 0.7743984375000001
261 sky130_028:280 sky130_028:281 0.7743984375000001
262 sky130_028:281 sky130_028:282 0.7743984375000001
263 sky130_028:282 sky130_028:283 0.7743984375000001
264 sky130_028:283 sky130_028:284 0.7743984375000001
265 sky130_028:284 sky130_028:19 0.7743984375000001
266 sky130_028:20 sky130_028:285 0.7690737654320988
267 sky130_028:285 sky130_028:286 0.7690737654320988
268 sky130_028:286 sky130_028:287 0.7690737654320988
269 sky130_028:287 sky130_028:288 0.7690737654320988
270 sky130_028:288 sky130_028:289 0.7690737654320988
271 sky130_028:289 sky130_028:290 0.7690737654320988
272 sky130_028:290 sky130_028:291 0.7690737654320988
273 sky130_028:291 sky130_028:292 0.7690737654320988
274 sky130_028:292 sky130_028:293 0.7690737654320988
275 sky130_028:293 sky130_028:294 0.7690737654320988
276 sky130_028:294 sky130_028:295 0.7690737654320988
277 sky130_028:295 sky130_028:296 0.7690737654320988
278 sky130_028:296 sky130_028:297 0.7690737654320988
279 sky130_028:297 sky130_028:298 0.7690737654320988
280 sky130_028:298 sky130_028:299 0.7690737654320988
281 sky130_028:299 sky130_028:300 0.7690737654320988
282 sky130_028:300 sky130_028:301 0.7690737654320988
283 sky130_028:301 sky130_028:302 0.7690737654320988
284 sky130_028:302 sky130_028:303 0.7690737654320988
285 sky130_028:303 sky130_028:304 0.7690737654320988
286 sky130_028:304 sky130_028:305 0.7690737654320988
287 sky130_028:305 sky130_028:306 0.7690737654320988
288 sky130_028:306 sky130_028:307 0.7690737654320988
289 sky130_028:307 sky130_028:308 0.7690737654320988
290 sky130_028:308 sky130_028:309 0.7690737654320988
291 sky130_028:309 sky130_028:310 0.7690737654320988
292 sky130_028:310 sky130_028:311 0.7690737654320988
293 sky130_028:311 sky130_028:312 0.7690737654320988
294 sky130_028:312 sky130_028:313 0.7690737654320988
295 sky130_028:313 sky130_028:314 0.7690737654320988
296 sky130_028:314 sky130_028:315 0.7690737654320988
297 sky130_028:315 sky130_028:316 0.7690737654320988
298 sky130_028:316 sky130_028:317 0.7690737654320988
299 sky130_028:317 sky130_028:318 0.7690737654320988
300 sky130_028:318 sky130_028:319 0.7690737654320988
301 sky130_028:319 sky130_028:320 0.7690737654320988
302 sky130_028:320 sky130_028:321 0.7690737654320988
303 sky130_028:321 sky130_028:322 0.7690737654320988
304 sky130_028:322 sky130_028:323 0.7690737654320988
305 sky130_028:323 sky130_028:324 0.7690737654320988
306 sky130_028:324 sky130_028:325 0.7690737654320988
307 sky130_028:325 sky130_028:326 0.7690737654320988
308 sky130_028:326 sky130_028:327 0.7690737654320988
309 sky130_028:327 sky130_028:328 0.7690737654320988
310 sky130_028:328 sky130_028:329 0.7690737654320988
311 sky130_028:329 sky130_028:330 0.7690737654320988
312 sky130_028:330 sky130_028:331 0.7690737654320988
313 sky130_028:331 sky130_028:332 0.7690737654320988
314 sky130_028:332 sky130_028:333 0.7690737654320988
315 sky130_028:333 sky130_028:334 0.7690737654320988
316 sky130_028:334 sky130_028:335 0.7690737654320988
317 sky130_028:335 sky130_028:336 0.7690737654320988
318 sky130_028:336 sky130_028:337 0.7690737654320988
319 sky130_028:337 sky130_028:21 0.7690737654320988
320 drv:X sky130_028:22 4.5
321 sky130_028:22 sky130_028:10 3.41
322 sky130_028:10 sky130_028:1 3.41
323 ld1:A2 sky130_028:23 4.5
324 sky130_028:23 sky130_028:21 3.41
325 ld2:B sky130_028:24 4.5
326 sky130_028:24 sky130_028:25 3.41
327 sky130_028:25 sky130_028:13 3.41
328 ld3:A1 sky130_028:26 4.5
329 sky130_028:26 sky130_028:9 3.41
330 ld4:A sky130_028:27 4.5
331 sky130_028:27 sky130_028:4 3.41
332 sky130_028:4 sky130_028:5 3.41
333 ld5:A sky130_028:28 4.5
334 sky130_028:28 sky130_028:29 3.41
335 sky130_028:29 sky130_028:15 3.41
336 ld6:A2 sky130_028:30 4.5
337 sky130_028:30 sky130_028:18 3.41
338 sky130_028:3 sky130_028:2 3.41
339 sky130_028:7 sky130_028:6 3.41
340 sky130_028:11 sky130_028:12 3.41
341 sky130_028:8 sky130_028:14 3.41
342 sky130_028:17 sky130_028:16 3.41
343 sky130_028:20 sky130_028:19 3.41
*END
