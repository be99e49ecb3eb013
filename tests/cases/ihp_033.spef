*SPEF "IEEE 1481-1998"
*DESIGN "ihp_033"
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

*D_NET ihp_033 131.00033428000077
*CONN
*I drv:Y O *D sg13g2_nand2b_1
*I ld1:B I *D sg13g2_nand2b_1
*I ld2:S I *D sg13g2_mux2_1
*I ld3:B I *D sg13g2_nand2_1
*I ld4:B I *D sg13g2_nand2_1
*I ld5:A1 I *D sg13g2_mux2_1
*CAP
1 ihp_033:32 0.4310505692307693
2 ihp_033:33 0.4310505692307693
3 ihp_033:34 0.4310505692307693
4 ihp_033:35 0.4310505692307693
5 ihp_033:36 0.4310505692307693
6 ihp_033:37 0.4310505692307693
7 ihp_033:38 0.4310505692307693
8 ihp_033:39 0.4310505692307693
9 ihp_033:40 0.4310505692307693
10 ihp_033:41 0.4310505692307693
11 ihp_033:42 0.4310505692307693
12 ihp_033:43 0.4310505692307693
13 ihp_033:2 0.4310505692307693
14 ihp_033:44 0.44008524464285714
15 ihp_033:45 0.44008524464285714
16 ihp_033:46 0.44008524464285714
17 ihp_033:47 0.44008524464285714
18 ihp_033:48 0.44008524464285714
19 ihp_033:49 0.44008524464285714
20 ihp_033:50 0.44008524464285714
21 ihp_033:51 0.44008524464285714
22 ihp_033:52 0.44008524464285714
23 ihp_033:53 0.44008524464285714
24 ihp_033:54 0.44008524464285714
25 ihp_033:55 0.44008524464285714
26 ihp_033:56 0.44008524464285714
27 ihp_033:57 0.44008524464285714
28 ihp_033:58 0.44008524464285714
29 ihp_033:59 0.44008524464285714
30 ihp_033:60 0.44008524464285714
31 ihp_033:61 0.44008524464285714
32 ihp_033:62 0.44008524464285714
33 ihp_033:63 0.44008524464285714
34 ihp_033:64 0.44008524464285714
35 ihp_033:65 0.44008524464285714
36 ihp_033:66 0.44008524464285714
37 ihp_033:67 0.44008524464285714
38 ihp_033:68 0.44008524464285714
39 ihp_033:69 0.44008524464285714
40 ihp_033:70 0.44008524464285714
41 ihp_033:4 0.44008524464285714
42 ihp_033:71 0.4542109226086957
43 ihp_033:72 0.4542109226086957
44 ihp_033:73 0.4542109226086957
45 ihp_033:74 0.4542109226086957
46 ihp_033:75 0.4542109226086957
47 ihp_033:76 0.4542109226086957
48 ihp_033:77 0.4542109226086957
49 ihp_033:78 0.4542109226086957
50 ihp_033:79 0.4542109226086957
51 ihp_033:80 0.4542109226086957
52 ihp_033:81 0.4542109226086957
53 ihp_033:82 0.4542109226086957
54 ihp_033:83 0.4542109226086957
55 ihp_033:84 0.4542109226086957
56 ihp_033:85 0.4542109226086957
57 ihp_033:86 0.4542109226086957
58 ihp_033:87 0.4542109226086957
59 ihp_033:88 0.4542109226086957
60 ihp_033:89 0.4542109226086957
61 ihp_033:90 0.4542109226086957
62 ihp_033:91 0.4542109226086957
63 ihp_033:92 0.4542109226086957
64 ihp_033:5 0.4542109226086957
65 ihp_033:93 0.4420983414893617
66 ihp_033:94 0.4420983414893617
67 ihp_033:95 0.4420983414893617
68 ihp_033:96 0.4420983414893617
69 ihp_033:97 0.4420983414893617
70 ihp_033:98 0.4420983414893617
71 ihp_033:99 0.4420983414893617
72 ihp_033:100 0.4420983414893617
73 ihp_033:101 0.4420983414893617
74 ihp_033:102 0.4420983414893617
75 ihp_033:103 0.4420983414893617
76 ihp_033:104 0.4420983414893617
77 ihp_033:105 0.4420983414893617
78 ihp_033:106 0.4420983414893617
79 ihp_033:107 0.4420983414893617
80 ihp_033:108 0.4420983414893617
81 ihp_033:109 0.4420983414893617
82 ihp_033:110 0.4420983414893617
83 ihp_033:111 0.4420983414893617
84 ihp_033:112 0.4420983414893617
85 ihp_033:113 0.4420983414893617
86 ihp_033:114 0.4420983414893617
87 ihp_033:115 0.4420983414893617
88 ihp_033:116 0.4420983414893617
89 ihp_033:117 0.4420983414893617
90 ihp_033:118 0.4420983414893617
91 ihp_033:119 0.4420983414893617
92 ihp_033:120 0.4420983414893617
93 ihp_033:121 0.4420983414893617
94 ihp_033:122 0.4420983414893617
95 ihp_033:123 0.4420983414893617
96 ihp_033:124 0.4420983414893617
97 ihp_033:125 0.4420983414893617
98 ihp_033:126 0.4420983414893617
99 ihp_033:127 0.4420983414893617
100 ihp_033:128 0.4420983414893617
101 ihp_033:129 0.4420983414893617
102 ihp_033:130 0.4420983414893617
103 ihp_033:131 0.4420983414893617
104 ihp_033:132 0.4420983414893617
105 ihp_033:133 0.4420983414893617
106 ihp_033:134 0.4420983414893617
107 ihp_033:135 0.4420983414893617
108 ihp_033:136 0.4420983414893617
109 ihp_033:137 0.4420983414893617
110 ihp_033:138 0.4420983414893617
111 ihp_033:7 0.4420983414893617
112 ihp_033:139 0.43678879235294116
113 ihp_033:140 0.43678879235294116
114 ihp_033:141 0.43678879235294116
115 ihp_033:142 0.43678879235294116
116 ihp_033:143 0.43678879235294116
117 ihp_033:144 0.43678879235294116
118 ihp_033:145 0.43678879235294116
119 ihp_033:146 0.43678879235294116
120 ihp_033:147 0.43678879235294116
121 ihp_033:148 0.43678879235294116
122 ihp_033:149 0.43678879235294116
123 ihp_033:150 0.43678879235294116
124 ihp_033:151 0.43678879235294116
125 ihp_033:152 0.43678879235294116
126 ihp_033:153 0.43678879235294116
127 ihp_033:154 0.43678879235294116
128 ihp_033:8 0.43678879235294116
129 ihp_033:155 0.4457698127272728
130 ihp_033:156 0.4457698127272728
131 ihp_033:157 0.4457698127272728
132 ihp_033:158 0.4457698127272728
133 ihp_033:159 0.4457698127272728
134 ihp_033:160 0.4457698127272728
135 ihp_033:161 0.4457698127272728
136 ihp_033:162 0.4457698127272728
137 ihp_033:163 0.4457698127272728
138 ihp_033:164 0.4457698127272728
139 ihp_033:165 0.4457698127272728
140 ihp_033:166 0.4457698127272728
141 ihp_033:167 0.4457698127272728
142 ihp_033:168 0.4457698127272728
143 ihp_033:169 0.4457698127272728
144 ihp_033:170 0.4457698127272728
145 ihp_033:171 0.4457698127272728
146 ihp_033:172 0.4457698127272728
147 ihp_033:173 0.4457698127272728
148 ihp_033:174 0.4457698127272728
149 ihp_033:175 0.4457698127272728
150 ihp_033:176 0.4457698127272728
151 ihp_033:177 0.4457698127272728
152 ihp_033:178 0.4457698127272728
153 ihp_033:179 0.4457698127272728
154 ihp_033:180 0.4457698127272728
155 ihp_033:181 0.4457698127272728
156 ihp_033:182 0.4457698127272728
157 ihp_033:183 0.4457698127272728
158 ihp_033:184 0.4457698127272728
159 ihp_033:185 0.4457698127272728
160 ihp_033:186 0.4457698127272728
161 ihp_033:10 0.4457698127272728
162 ihp_033:187 0.4551250612500001
163 ihp_033:188 0.4551250612500001
164 ihp_033:189 0.4551250612500001
165 ihp_033:190 0.4551250612500001
166 ihp_033:191 0.4551250612500001
167 ihp_033:192 0.4551250612500001
168 ihp_033:193 0.4551250612500001
169 ihp_033:194 0.4551250612500001
170 ihp_033:195 0.4551250612500001
171 ihp_033:196 0.4551250612500001
172 ihp_033:197 0.4551250612500001
173 ihp_033:198 0.4551250612500001
174 ihp_033:199 0.4551250612500001
175 ihp_033:200 0.4551250612500001
176 ihp_033:201 0.4551250612500001
177 ihp_033:202 0.4551250612500001
178 ihp_033:203 0.4551250612500001
179 ihp_033:204 0.4551250612500001
180 ihp_033:205 0.4551250612500001
181 ihp_033:206 0.4551250612500001
182 ihp_033:207 0.4551250612500001
183 ihp_033:208 0.4551250612500001
184 ihp_033:209 0.4551250612500001
185 ihp_033:210 0.4551250612500001
186 ihp_033:211 0.4551250612500001
187 ihp_033:212 0.4551250612500001
188 ihp_033:213 0.4551250612500001
189 ihp_033:214 0.4551250612500001
190 ihp_033:215 0.4551250612500001
191 ihp_033:216 0.4551250612500001
192 ihp_033:217 0.4551250612500001
193 ihp_033:218 0.4551250612500001
194 ihp_033:219 0.4551250612500001
195 ihp_033:220 0.4551250612500001
196 ihp_033:221 0.4551250612500001
197 ihp_033:222 0.4551250612500001
198 ihp_033:223 0.4551250612500001
199 ihp_033:224 0.4551250612500001
200 ihp_033:225 0.4551250612500001
201 ihp_033:226 0.4551250612500001
202 ihp_033:227 0.4551250612500001
203 ihp_033:228 0.4551250612500001
204 ihp_033:229 0.4551250612500001
205 ihp_033:230 0.4551250612500001
206 ihp_033:231 0.4551250612500001
207 ihp_033:232 0.4551250612500001
208 ihp_033:233 0.4551250612500001
209 ihp_033:11 0.4551250612500001
210 ihp_033:234 0.4306232229411765
211 ihp_033:235 0.4306232229411765
212 ihp_033:236 0.4306232229411765
213 ihp_033:237 0.4306232229411765
214 ihp_033:238 0.4306232229411765
215 ihp_033:239 0.4306232229411765
216 ihp_033:240 0.4306232229411765
217 ihp_033:241 0.4306232229411765
218 ihp_033:242 0.4306232229411765
219 ihp_033:243 0.4306232229411765
220 ihp_033:244 0.4306232229411765
221 ihp_033:245 0.4306232229411765
222 ihp_033:246 0.4306232229411765
223 ihp_033:247 0.4306232229411765
224 ihp_033:248 0.4306232229411765
225 ihp_033:249 0.4306232229411765
226 ihp_033:13 0.4306232229411765
227 ihp_033:250 0.4397959037931034
228 ihp_033:251 0.4397959037931034
229 ihp_033:252 0.4397959037931034
230 ihp_033:253 0.4397959037931034
231 ihp_033:254 0.4397959037931034
232 ihp_033:255 0.4397959037931034
233 ihp_033:256 0.4397959037931034
234 ihp_033:257 0.4397959037931034
235 ihp_033:258 0.4397959037931034
236 ihp_033:259 0.4397959037931034
237 ihp_033:260 0.4397959037931034
238 ihp_033:261 0.4397959037931034
239 ihp_033:262 0.4397959037931034
240 ihp_033:263 0.4397959037931034
241 ihp_033:264 0.4397959037931034
242 ihp_033:265 0.4397959037931034
243 ihp_033:266 0.4397959037931034
244 ihp_033:267 0.4397959037931034
245 ihp_033:268 0.4397959037931034
246 ihp_033:269 0.4397959037931034
247 ihp_033:270 0.4397959037931034
248 ihp_033:271 0.4397959037931034
249 ihp_033:272 0.4397959037931034
250 ihp_033:273 0.4397959037931034
251 ihp_033:274 0.4397959037931034
252 ihp_033:275 0.4397959037931034
253 ihp_033:276 0.4397959037931034
254 ihp_033:277 0.4397959037931034
255 ihp_033:278 0.4397959037931034
256 ihp_033:279 0.4397959037931034
257 ihp_033:280 0.4397959037931034
258 ihp_033:281 0.4397959037931034
259 ihp_033:282 0.4397959037931034
260 ihp_033:283 0.4397959037931034
261 ihp_033:284 0.4397959037931034
262 ihp_033:285 0.4397959037931034
263 ihp_033:286 0.4397959037931034
264 ihp_033:287 0.4397959037931034
265 ihp_033:288 0.4397959037931034
266 ihp_033:289 0.4397959037931034
267 ihp_033:290 0.4397959037931034
268 ihp_033:291 0.4397959037931034
269 ihp_033:292 0.4397959037931034
270 ihp_033:293 0.4397959037931034
271 ihp_033:294 0.4397959037931034
272 ihp_033:295 0.4397959037931034
273 ihp_033:296 0.4397959037931034
274 ihp_033:297 0.4397959037931034
275 ihp_033:298 0.4397959037931034
276 ihp_033:299 0.4397959037931034
277 ihp_033:300 0.4397959037931034
278 ihp_033:301 0.4397959037931034
279 ihp_033:302 0.4397959037931034
280 ihp_033:303 0.4397959037931034
281 ihp_033:304 0.4397959037931034
282 ihp_033:305 0.4397959037931034
283 ihp_033:306 0.4397959037931034
284 ihp_033:14 0.4397959037931034
285 ihp_033:307 0.45802212000000003
286 ihp_033:308 0.45802212000000003
287 ihp_033:309 0.45802212000000003
288 ihp_033:310 0.45802212000000003
289 ihp_033:311 0.45802212000000003
290 ihp_033:312 0.45802212000000003
291 ihp_033:313 0.45802212000000003
292 ihp_033:314 0.45802212000000003
293 ihp_033:315 0.45802212000000003
294 ihp_033:316 0.45802212000000003
295 ihp_033:16 0.45802212000000003
*RES
1 ihp_033:1 ihp_033:32 2.4185192307692303
2 ihp_033:32 ihp_033:33 2.4185192307692303
3 ihp_033:33 ihp_033:34 2.4185192307692303
4 ihp_033:34 ihp_033:35 2.4185192307692303
5 ihp_033:35 ihp_033:36 2.4185192307692303
6 ihp_033:36 ihp_033:37 2.4185192307692303
7 ihp_033:37 ihp_033:38 2.4185192307692303
8 ihp_033:38 ihp_033:39 2.4185192307692303
9 ihp_033:39 ihp_033:40 2.4185192307692303
10 ihp_033:40 ihp_033:41 2.4185192307692303
11 ihp_033:41 ihp_033:42 2.4185192307692303
12 ihp_033:42 ihp_033:43 2.4185192307692303
13 ihp_033:43 ihp_033:2 2.4185192307692303
14 ihp_033:3 ihp_033:44 2.551549107142857
15 ihp_033:44 ihp_033:45 2.551549107142857
16 ihp_033:45 ihp_033:46 2.551549107142857
17 ihp_033:46 ihp_033:47 2.551549107142857
18 ihp_033:47 ihp_033:48 2.551549107142857
19 ihp_033:48 ihp_033:49 2.551549107142857
20 ihp_033:49 ihp_033:50 2.551549107142857
21 ihp_033:50 ihp_033:51 2.551549107142857
22 ihp_033:51 ihp_033:52 2.551549107142857
23 ihp_033:52 ihp_033:53 2.551549107142857
24 ihp_033:53 ihp_033:54 2.551549107142857
25 ihp_033:54 ihp_033:55 2.551549107142857
26 ihp_033:55 ihp_033:56 2.551549107142857
27 ihp_033:56 ihp_033:57 2.551549107142857
28 ihp_033:57 ihp_033:58 2.551549107142857
29 ihp_033:58 ihp_033:59 2.551549107142857
30 ihp_033:59 ihp_033:60 2.551549107142857
31 ihp_033:60 ihp_033:61 2.551549107142857
32 ihp_033:61 ihp_033:62 2.551549107142857
33 ihp_033:62 ihp_033:63 2.551549107142857
34 ihp_033:63 ihp_033:64 2.551549107142857
35 ihp_033:64 ihp_033:65 2.551549107142857
36 ihp_033:65 ihp_033:66 2.551549107142857
37 ihp_033:66 ihp_033:67 2.551549107142857
38 ihp_033:67 ihp_033:68 2.551549107142857
39 ihp_033:68 ihp_033:69 2.551549107142857
40 ihp_033:69 ihp_033:70 2.551549107142857
41 ihp_033:70 ihp_033:4 2.551549107142857
42 ihp_033:1 ihp_033:71 2.5484663043478255
43 ihp_033:71 ihp_033:72 2.5484663043478255
44 ihp_033:72 ihp_033:73 2.5484663043478255
45 ihp_033:73 ihp_033:74 2.5484663043478255
46 ihp_033:74 ihp_033:75 2.5484663043478255
47 ihp_033:75 ihp_033:76 2.5484663043478255
48 ihp_033:76 ihp_033:77 2.5484663043478255
49 ihp_033:77 ihp_033:78 2.5484663043478255
50 ihp_033:78 ihp_033:79 2.5484663043478255
51 ihp_033:79 ihp_033:80 2.5484663043478255
52 ihp_033:80 ihp_033:81 2.5484663043478255
53 ihp_033:81 ihp_033:82 2.5484663043478255
54 ihp_033:82 ihp_033:83 2.5484663043478255
55 ihp_033:83 ihp_033:84 2.5484663043478255
56 ihp_033:84 ihp_033:85 2.5484663043478255
57 ihp_033:85 ihp_033:86 2.5484663043478255
58 ihp_033:86 ihp_033:87 2.5484663043478255
59 ihp_033:87 ihp_033:88 2.5484663043478255
60 ihp_033:88 ihp_033:89 2.5484663043478255
61 ihp_033:89 ihp_033:90 2.5484663043478255
62 ihp_033:90 ihp_033:91 2.5484663043478255
63 ihp_033:91 ihp_033:92 2.5484663043478255
64 ihp_033:92 ihp_033:5 2.5484663043478255
65 ihp_033:6 ihp_033:93 2.5632207446808506
66 ihp_033:93 ihp_033:94 2.5632207446808506
67 ihp_033:94 ihp_033:95 2.5632207446808506
68 ihp_033:95 ihp_033:96 2.5632207446808506
69 ihp_033:96 ihp_033:97 2.5632207446808506
70 ihp_033:97 ihp_033:98 2.5632207446808506
71 ihp_033:98 ihp_033:99 2.5632207446808506
72 ihp_033:99 ihp_033:100 2.5632207446808506
73 ihp_033:100 ihp_033:101 2.5632207446808506
74 ihp_033:101 ihp_033:102 2.5632207446808506
75 ihp_033:102 ihp_033:103 2.5632207446808506
76 ihp_033:103 ihp_033:104 2.5632207446808506
77 ihp_033:104 ihp_033:105 2.5632207446808506
78 ihp_033:105 ihp_033:106 2.5632207446808506
79 ihp_033:106 ihp_033:107 2.5632207446808506
80 ihp_033:107 ihp_033:108 2.5632207446808506
81 ihp_033:108 ihp_033:109 2.5632207446808506
82 ihp_033:109 ihp_033:110 2.5632207446808506
83 ihp_033:110 ihp_033:111 2.5632207446808506
84 ihp_033:111 ihp_033:112 2.5632207446808506
85 ihp_033:112 ihp_033:113 2.5632207446808506
86 ihp_033:113 ihp_033:114 2.5632207446808506
87 ihp_033:114 ihp_033:115 2.5632207446808506
88 ihp_033:115 ihp_033:116 2.5632207446808506
89 ihp_033:116 ihp_033:117 2.5632207446808506
90 ihp_033:117 ihp_033:118 2.5632207446808506
91 ihp_033:118 ihp_033:119 2.5632207446808506
92 ihp_033:119 ihp_033:120 2.5632207446808506
93 ihp_033:120 ihp_033:121 2.5632207446808506
94 ihp_033:121 ihp_033:122 2.5632207446808506
95 ihp_033:122 ihp_033:123 2.5632207446808506
96 ihp_033:123 ihp_033:124 2.5632207446808506
97 ihp_033:124 ihp_033:125 2.5632207446808506
98 ihp_033:125 ihp_033:126 2.5632207446808506
99 ihp_033:126 ihp_033:127 2.5632207446808506
100 ihp_033:127 ihp_033:128 2.5632207446808506
101 ihp_033:128 ihp_033:129 2.5632207446808506
102 ihp_033:129 ihp_033:130 2.5632207446808506
103 ihp_033:130 ihp_033:131 2.5632207446808506
104 ihp_033:131 ihp_033:132 2.5632207446808506
105 ihp_033:132 ihp_033:133 2.5632207446808506
106 ihp_033:133 ihp_033:134 2.5632207446808506
107 ihp_033:134 ihp_033:135 2.5632207446808506
108 ihp_033:135 ihp_033:136 2.5632207446808506
109 ihp_033:136 ihp_033:137 2.5632207446808506
110 ihp_033:137 ihp_033:138 2.5632207446808506
111 ihp_033:138 ihp_033:7 2.5632207446808506
112 ihp_033:7 ihp_033:139 2.532436764705882
113 ihp_033:139 ihp_033:140 2.532436764705882
114 ihp_033:140 ihp_033:141 2.532436764705882
115 ihp_033:141 ihp_033:142 2.532436764705882
116 ihp_033:142 ihp_033:143 2.532436764705882
117 ihp_033:143 ihp_033:144 2.532436764705882
118 ihp_033:144 ihp_033:145 2.532436764705882
119 ihp_033:145 ihp_033:146 2.532436764705882
120 ihp_033:146 ihp_033:147 2.532436764705882
121 ihp_033:147 ihp_033:148 2.532436764705882
122 ihp_033:148 ihp_033:149 2.532436764705882
123 ihp_033:149 ihp_033:150 2.532436764705882
124 ihp_033:150 ihp_033:151 2.532436764705882
125 ihp_033:151 ihp_033:152 2.532436764705882
126 ihp_033:152 ihp_033:153 2.532436764705882
127 ihp_033:153 ihp_033:154 2.532436764705882
128 ihp_033:154 ihp_033:8 2.532436764705882
129 ihp_033:9 ihp_033:155 2.5011053030303025
130 ihp_033:155 ihp_033:156 2.5011053030303025
131 ihp_033:156 ihp_033:157 2.5011053030303025
132 ihp_033:157 ihp_033:158 2.5011053030303025
133 ihp_033:158 ihp_033:159 2.5011053030303025
134 ihp_033:159 ihp_033:160 2.5011053030303025
135 ihp_033:160 ihp_033:161 2.5011053030303025
136 ihp_033:161 ihp_033:162 2.5011053030303025
137 ihp_033:162 ihp_033:163 2.5011053030303025
138 ihp_033:163 ihp_033:164 2.5011053030303025
139 ihp_033:164 ihp_033:165 2.5011053030303025
140 ihp_033:165 ihp_033:166 2.5011053030303025
141 ihp_033:166 ihp_033:167 2.5011053030303025
142 ihp_033:167 ihp_033:168 2.5011053030303025
143 ihp_033:168 ihp_033:169 2.5011053030303025
144 ihp_033:169 ihp_033:170 2.5011053030303025
145 ihp_033:170 ihp_033:171 2.5011053030303025
146 ihp_033:171 ihp_033:172 2.5011053030303025
147 ihp_033:172 ihp_033:173 2.5011053030303025
148 ihp_033:173 ihp_033:174 2.5011053030303025
149 ihp_033:174 ihp_033:175 2.5011053030303025
150 ihp_033:175 ihp_033:176 2.5011053030303025
151 ihp_033:176 ihp_033:177 2.5011053030303025
152 ihp_033:177 ihp_033:178 2.5011053030303025
153 ihp_033:178 ihp_033:179 2.5011053030303025
154 ihp_033:179 ihp_033:180 2.5011053030303025
155 ihp_033:180 ihp_033:181 2.5011053030303025
156 ihp_033:181 ihp_033:182 2.5011053030303025
157 ihp_033:182 ihp_033:183 2.5011053030303025
158 ihp_033:183 ihp_033:184 2.5011053030303025
159 ihp_033:184 ihp_033:185 2.5011053030303025
160 ihp_033:185 ihp_033:186 2.5011053030303025
161 ihp_033:186 ihp_033:10 2.5011053030303025
162 ihp_033:5 ihp_033:187 2.5535953124999993
163 ihp_033:187 ihp_033:188 2.5535953124999993
164 ihp_033:188 ihp_033:189 2.5535953124999993
165 ihp_033:189 ihp_033:190 2.5535953124999993
166 ihp_033:190 ihp_033:191 2.5535953124999993
167 ihp_033:191 ihp_033:192 2.5535953124999993
168 ihp_033:192 ihp_033:193 2.5535953124999993
169 ihp_033:193 ihp_033:194 2.5535953124999993
170 ihp_033:194 ihp_033:195 2.5535953124999993
171 ihp_033:195 ihp_033:196 2.5535953124999993
172 ihp_033:196 ihp_033:197 2.5535953124999993
173 ihp_033:197 ihp_033:198 2.5535953124999993
174 ihp_033:198 ihp_033:199 2.5535953124999993
175 ihp_033:199 ihp_033:200 2.5535953124999993
176 ihp_033:200 ihp_033:201 2.5535953124999993
177 ihp_033:201 ihp_033:202 2.5535953124999993
178 ihp_033:202 ihp_033:203 2.5535953124999993
179 ihp_033:203 ihp_033:204 2.5535953124999993
180 ihp_033:204 ihp_033:205 2.5535953124999993
181 ihp_033:205 ihp_033:206 2.5535953124999993
182 ihp_033:206 ihp_033:207 2.5535953124999993
183 ihp_033:207 ihp_033:208 2.5535953124999993
184 ihp_033:208 ihp_033:209 2.5535953124999993
185 ihp_033:209 ihp_033:210 2.5535953124999993
186 ihp_033:210 ihp_033:211 2.5535953124999993
187 ihp_033:211 ihp_033:212 2.5535953124999993
188 ihp_033:212 ihp_033:213 2.5535953124999993
189 ihp_033:213 ihp_033:214 2.5535953124999993
190 ihp_033:214 ihp_033:215 2.5535953124999993
191 ihp_033:215 ihp_033:216 2.5535953124999993
192 ihp_033:216 ihp_033:217 2.5535953124999993
193 ihp_033:217 ihp_033:218 2.5535953124999993
194 ihp_033:218 ihp_033:219 2.5535953124999993
195 ihp_033:219 ihp_033:220 2.5535953124999993
196 ihp_033:220 ihp_033:221 2.5535953124999993
197 ihp_033:221 ihp_033:222 2.5535953124999993
198 ihp_033:222 ihp_033:223 2.5535953124999993
199 ihp_033:223 ihp_033:224 2.5535953124999993
200 ihp_033:224 ihp_033:225 2.5535953124999993
201 ihp_033:225 ihp_033:226 2.5535953124999993
202 ihp_033:226 ihp_033:227 2.5535953124999993
203 ihp_033:227 ihp_033:228 2.5535953124999993
204 ihp_033:228 ihp_033:229 2.5535953124999993
205 ihp_033:229 ihp_033:230 2.5535953124999993
206 ihp_033:230 ihp_033:231 2.5535953124999993
207 ihp_033:231 ihp_033:232 2.5535953124999993
208 ihp_033:232 ihp_033:233 2.5535953124999993
209 ihp_033:233 ihp_033:11 2.5535953124999993
210 ihp_033:12 ihp_033:234 2.4966897058823525
211 ihp_033:234 ihp_033:235 2.4966897058823525
212 ihp_033:235 ihp_033:236 2.4966897058823525
213 ihp_033:236 ihp_033:237 2.4966897058823525
214 ihp_033:237 ihp_033:238 2.4966897058823525
215 ihp_033:238 ihp_033:239 2.4966897058823525
216 ihp_033:239 ihp_033:240 2.4966897058823525
217 ihp_033:240 ihp_033:241 2.4966897058823525
218 ihp_033:241 ihp_033:242 2.4966897058823525
219 ihp_033:242 ihp_033:243 2.4966897058823525
220 ihp_033:243 ihp_033:244 2.4966897058823525
221 ihp_033:244 ihp_033:245 2.4966897058823525
222 ihp_033:245 ihp_033:246 2.4966897058823525
223 ihp_033:246 ihp_033:247 2.4966897058823525
224 ihp_033:247 ihp_033:248 2.4966897058823525
225 ihp_033:248 ihp_033:249 2.4966897058823525
226 ihp_033:249 ihp_033:13 2.4966897058823525
227 ihp_033:4 ihp_033:250 2.5498715517241375
228 ihp_033:250 ihp_033:251 2.5498715517241375
229 ihp_033:251 ihp_033:252 2.5498715517241375
230 ihp_033:252 ihp_033:253 2.5498715517241375
231 ihp_033:253 ihp_033:254 2.5498715517241375
232 ihp_033:254 ihp_033:255 2.5498715517241375
233 ihp_033:255 ihp_033:256 2.5498715517241375
234 ihp_033:256 ihp_033:257 2.5498715517241375
235 ihp_033:257 ihp_033:258 2.5498715517241375
236 ihp_033:258 ihp_033:259 2.5498715517241375
237 ihp_033:259 ihp_033:260 2.5498715517241375
238 ihp_033:260 ihp_033:261 2.5498715517241375
239 ihp_033:261 ihp_033:262 2.5498715517241375
240 ihp_033:262 ihp_033:263 2.5498715517241375
241 ihp_033:263 ihp_033:264 2.5498715517241375
242 ihp_033:264 ihp_033:265 2.5498715517241375
243 ihp_033:265 ihp_033:266 2.5498715517241375
244 ihp_033:266 ihp_033:267 2.5498715517241375
245 ihp_033:267 ihp_033:268 2.5498715517241375
246 ihp_033:268 ihp_033:269 2.5498715517241375
247 ihp_033:269 ihp_033:270 2.5498715517241375
248 ihp_033:270 ihp_033:271 2.5498715517241375
249 ihp_033:271 ihp_033:272 2.5498715517241375
250 ihp_033:272 ihp_033:273 2.5498715517241375
251 ihp_033:273 ihp_033:274 2.5498715517241375
252 ihp_033:274 ihp_033:275 2.5498715517241375
253 ihp_033:275 ihp_033:276 2.5498715517241375
254 ihp_033:276 ihp_033:277 2.5498715517241375
255 ihp_033:277 ihp_033:278 2.5498715517241375
256 ihp_033:278 ihp_033:279 2.5498715517241375
257 ihp_033:279 ihp_033:280 2.5498715517241375
258 ihp_033:280 ihp_033:281 2.5498715517241375
259 ihp_033:281 ihp_033:282 2.5498715517241375
260 ihp_033:282 ihp_033:283 2.5498715517241375
261 ihp_033:283 ihp_033:284 2.5498715517241375
262 ihp_033:284 ihp_033:285 2.5498715517241375
263 ihp_033:285 ihp_033:286 2.5498715517241375
264 ihp_033:286 ihp_033:287 2.5498715517241375
265 ihp_033:287 ihp_033:288 2.5498715517241375
266 ihp_033:288 ihp_033:289 2.5498715517241375
267 ihp_033:289 ihp_033:290 2.5498715517241375
268 ihp_033:290 ihp_033:291 2.5498715517241375
269 ihp_033:291 ihp_033:292 2.5498715517241375
270 ihp_033:292 ihp_033:293 2.5498715517241375
271 ihp_033:293 ihp_033:294 2.5498715517241375
272 ihp_033:294 ihp_033:295 2.5498715517241375
273 ihp_033:295 ihp_033:296 2.5498715517241375
274 ihp_033:296 ihp_033:297 2.5498715517241375
275 ihp_033:297 ihp_033:298 2.5498715517241375
276 ihp_033:298 ihp_033:299 2.5498715517241375
277 ihp_033:299 ihp_033:300 2.5498715517241375
278 ihp_033:300 ihp_033:301 2.5498715517241375
279 ihp_033:301 ihp_033:302 2.5498715517241375
280 ihp_033:302 ihp_033:303 2.5498715517241375
281 ihp_033:303 ihp_033:304 2.5498715517241375
282 ihp_033:304 ihp_033:305 2.5498715517241375
283 ihp_033:305 ihp_033:306 2.5498715517241375
284 ihp_033:306 ihp_033:14 2.5498715517241375
285 ihp_033:15 ihp_033:307 2.5698499999999993
286 ihp_033:307 ihp_033:308 2.5698499999999993
287 ihp_033:308 ihp_033:309 2.5698499999999993
288 ihp_033:309 ihp_033:310 2.5698499999999993
289 ihp_033:310 ihp_033:311 2.5698499999999993
290 ihp_033:311 ihp_033:312 2.5698499999999993
291 ihp_033:312 ihp_033:313 2.5698499999999993
292 ihp_033:313 ihp_033:314 2.5698499999999993
293 ihp_033:314 ihp_033:315 2.5698499999999993
294 ihp_033:315 ihp_033:316 2.5698499999999993
295 ihp_033:316 ihp_033:16 2.5698499999999993
296 drv:Y ihp_033:17 20.0
297 ihp_033:17 ihp_033:18 20.0
298 ihp_033:18 ihp_033:1 20.0
299 ld1:B ihp_033:19 20.0
300 ihp_033:19 ihp_033:20 20.0
301 ihp_033:20 ihp_033:21 20.0
302 ihp_033:21 ihp_033:4 20.0
303 ld2:S ihp_033:22 20.0
304 ihp_033:22 ihp_033:23 20.0
305 ihp_033:23 ihp_033:16 20.0
306 ld3:B ihp_033:24 20.0
307 ihp_033:24 ihp_033:25 20.0
308 ihp_033:25 ihp_033:26 20.0
309 ihp_033:26 ihp_033:7 20.0
310 ld4:B ihp_033:27 20.0
311 ihp_033:27 ihp_033:28 20.0
312 ihp_033:28 ihp_033:10 20.0
313 ld5:A1 ihp_033:29 20.0
314 ihp_033:29 ihp_033:30 20.0
315 ihp_033:30 ihp_033:31 20.0
316 ihp_033:31 ihp_033:13 20.0
317 ihp_033:2 ihp_033:3 20.0
318 ihp_033:5 ihp_033:6 20.0
319 ihp_033:9 ihp_033:8 20.0
320 ihp_033:11 ihp_033:12 20.0
321 ihp_033:15 ihp_033:14 20.0
*END
