*SPEF "IEEE 1481-1998"
*DESIGN "sky130_034"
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

*D_NET sky130_034 121.68379827572976
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A I *D sky130_fd_sc_hd__clkbuf_4
*CAP
1 sky130_034:4 0.423456122821374
2 sky130_034:5 0.423456122821374
3 sky130_034:6 0.423456122821374
4 sky130_034:7 0.423456122821374
5 sky130_034:8 0.423456122821374
6 sky130_034:9 0.423456122821374
7 sky130_034:10 0.423456122821374
8 sky130_034:11 0.423456122821374
9 sky130_034:12 0.423456122821374
10 sky130_034:13 0.423456122821374
11 sky130_034:14 0.423456122821374
12 sky130_034:15 0.423456122821374
13 sky130_034:16 0.423456122821374
14 sky130_034:17 0.423456122821374
15 sky130_034:18 0.423456122821374
16 sky130_034:19 0.423456122821374
17 sky130_034:20 0.423456122821374
18 sky130_034:21 0.423456122821374
19 sky130_034:22 0.423456122821374
20 sky130_034:23 0.423456122821374
21 sky130_034:24 0.423456122821374
22 sky130_034:25 0.423456122821374
23 sky130_034:26 0.423456122821374
24 sky130_034:27 0.423456122821374
25 sky130_034:28 0.423456122821374
26 sky130_034:29 0.423456122821374
27 sky130_034:30 0.423456122821374
28 sky130_034:31 0.423456122821374
29 sky130_034:32 0.423456122821374
30 sky130_034:33 0.423456122821374
31 sky130_034:34 0.423456122821374
32 sky130_034:35 0.423456122821374
33 sky130_034:36 0.423456122821374
34 sky130_034:37 0.423456122821374
35 sky130_034:38 0.423456122821374
36 sky130_034:39 0.423456122821374
37 sky130_034:40 0.423456122821374
38 sky130_034:41 0.423456122821374
39 sky130_034:42 0.423456122821374
40 sky130_034:43 0.423456122821374
41 sky130_034:44 0.423456122821374
42 sky130_034:45 0.423456122821374
43 sky130_034:46 0.423456122821374
44 sky130_034:47 0.423456122821374
45 sky130_034:48 0.423456122821374
46 sky130_034:49 0.423456122821374
47 sky130_034:50 0.423456122821374
48 sky130_034:51 0.423456122821374
49 sky130_034:52 0.423456122821374
50 sky130_034:53 0.423456122821374
51 sky130_034:54 0.423456122821374
52 sky130_034:55 0.423456122821374
53 sky130_034:56 0.423456122821374
54 sky130_034:57 0.423456122821374
55 sky130_034:58 0.423456122821374
56 sky130_034:59 0.423456122821374
57 sky130_034:60 0.423456122821374
58 sky130_034:61 0.423456122821374
59 sky130_034:62 0.423456122821374
60 sky130_034:63 0.423456122821374
61 sky130_034:64 0.423456122821374
62 sky130_034:65 0.423456122821374
63 sky130_034:66 0.423456122821374
64 sky130_034:67 0.423456122821374
65 sky130_034:68 0.423456122821374
66 sky130_034:69 0.423456122821374
67 sky130_034:70 0.423456122821374
68 sky130_034:71 0.423456122821374
69 sky130_034:72 0.423456122821374
70 sky130_034:73 0.423456122821374
71 sky130_034:74 0.423456122821374
72 sky130_034:75 0.423456122821374
73 sky130_034:76 0.423456122821374
74 sky130_034:77 0.423456122821374
75 sky130_034:78 0.423456122821374
76 sky130_034:79 0.423456122821374
77 sky130_034:80 0.423456122821374
78 sky130_034:81 0.423456122821374
79 sky130_034:82 0.423456122821374
80 sky130_034:83 0.423456122821374
81 sky130_034:84 0.423456122821374
82 sky130_034:85 0.423456122821374
83 sky130_034:86 0.423456122821374
84 sky130_034:87 0.423456122821374
85 sky130_034:88 0.423456122821374
86 sky130_034:89 0.423456122821374
87 sky130_034:90 0.423456122821374
88 sky130_034:91 0.423456122821374
89 sky130_034:92 0.423456122821374
90 sky130_034:93 0.423456122821374
91 sky130_034:94 0.423456122821374
92 sky130_034:95 0.423456122821374
93 sky130_034:96 0.423456122821374
94 sky130_034:97 0.423456122821374
95 sky130_034:98 0.423456122821374
96 sky130_034:99 0.423456122821374
97 sky130_034:100 0.423456122821374
98 sky130_034:101 0.423456122821374
99 sky130_034:102 0.423456122821374
100 sky130_034:103 0.423456122821374
101 sky130_034:104 0.423456122821374
102 sky130_034:105 0.423456122821374
103 sky130_034:106 0.423456122821374
104 sky130_034:107 0.423456122821374
105 sky130_034:108 0.423456122821374
106 sky130_034:109 0.423456122821374
107 sky130_034:110 0.423456122821374
108 sky130_034:111 0.423456122821374
109 sky130_034:112 0.423456122821374
110 sky130_034:113 0.423456122821374
111 sky130_034:114 0.423456122821374
112 sky130_034:115 0.423456122821374
113 sky130_034:116 0.423456122821374
114 sky130_034:117 0.423456122821374
115 sky130_034:118 0.423456122821374
116 sky130_034:119 0.423456122821374
117 sky130_034:120 0.423456122821374
118 sky130_034:121 0.423456122821374
119 sky130_034:122 0.423456122821374
120 sky130_034:123 0.423456122821374
121 sky130_034:124 0.423456122821374
122 sky130_034:125 0.423456122821374
123 sky130_034:126 0.423456122821374
124 sky130_034:127 0.423456122821374
125 sky130_034:128 0.423456122821374
126 sky130_034:129 0.423456122821374
127 sky130_034:130 0.423456122821374
128 sky130_034:131 0.423456122821374
129 sky130_034:132 0.423456122821374
130 sky130_034:133 0.423456122821374
131 sky130_034:134 0.423456122821374
132 sky130_034:135 0.423456122821374
133 sky130_034:136 0.423456122821374
134 sky130_034:137 0.423456122821374
135 sky130_034:138 0.423456122821374
136 sky130_034:139 0.423456122821374
137 sky130_034:140 0.423456122821374
138 sky130_034:141 0.423456122821374
139 sky130_034:142 0.423456122821374
140 sky130_034:143 0.423456122821374
141 sky130_034:144 0.423456122821374
142 sky130_034:145 0.423456122821374
143 sky130_034:146 0.423456122821374
144 sky130_034:147 0.423456122821374
145 sky130_034:148 0.423456122821374
146 sky130_034:149 0.423456122821374
147 sky130_034:150 0.423456122821374
148 sky130_034:151 0.423456122821374
149 sky130_034:152 0.423456122821374
150 sky130_034:153 0.423456122821374
151 sky130_034:154 0.423456122821374
152 sky130_034:155 0.423456122821374
153 sky130_034:156 0.423456122821374
154 sky130_034:157 0.423456122821374
155 sky130_034:158 0.423456122821374
156 sky130_034:159 0.423456122821374
157 sky130_034:160 0.423456122821374
158 sky130_034:161 0.423456122821374
159 sky130_034:162 0.423456122821374
160 sky130_034:163 0.423456122821374
161 sky130_034:164 0.423456122821374
162 sky130_034:165 0.423456122821374
163 sky130_034:166 0.423456122821374
164 sky130_034:167 0.423456122821374
165 sky130_034:168 0.423456122821374
166 sky130_034:169 0.423456122821374
167 sky130_034:170 0.423456122821374
168 sky130_034:171 0.423456122821374
169 sky130_034:172 0.423456122821374
170 sky130_034:173 0.423456122821374
171 sky130_034:174 0.423456122821374
172 sky130_034:175 0.423456122821374
173 sky130_034:176 0.423456122821374
174 sky130_034:177 0.423456122821374
175 sky130_034:178 0.423456122821374
176 sky130_034:179 0.423456122821374
177 sky130_034:180 0.423456122821374
178 sky130_034:181 0.423456122821374
179 sky130_034:182 0.423456122821374
180 sky130_034:183 0.423456122821374
181 sky130_034:184 0.423456122821374
182 sky130_034:185 0.423456122821374
183 sky130_034:186 0.423456122821374
184 sky130_034:187 0.423456122821374
185 sky130_034:188 0.423456122821374
186 sky130_034:189 0.423456122821374
187 sky130_034:190 0.423456122821374
188 sky130_034:191 0.423456122821374
189 sky130_034:192 0.423456122821374
190 sky130_034:193 0.423456122821374
191 sky130_034:194 0.423456122821374
192 sky130_034:195 0.423456122821374
193 sky130_034:196 0.423456122821374
194 sky130_034:197 0.423456122821374
195 sky130_034:198 0.423456122821374
196 sky130_034:199 0.423456122821374
197 sky130_034:200 0.423456122821374
198 sky130_034:201 0.423456122821374
199 sky130_034:202 0.423456122821374
200 sky130_034:203 0.423456122821374
201 sky130_034:204 0.423456122821374
202 sky130_034:205 0.423456122821374
203 sky130_034:206 0.423456122821374
204 sky130_034:207 0.423456122821374
205 sky130_034:208 0.423456122821374
206 sky130_034:209 0.423456122821374
207 sky130_034:210 0.423456122821374
208 sky130_034:211 0.423456122821374
209 sky130_034:212 0.423456122821374
210 sky130_034:213 0.423456122821374
211 sky130_034:214 0.423456122821374
212 sky130_034:215 0.423456122821374
213 sky130_034:216 0.423456122821374
214 sky130_034:217 0.423456122821374
215 sky130_034:218 0.423456122821374
216 sky130_034:219 0.423456122821374
217 sky130_034:220 0.423456122821374
218 sky130_034:221 0.423456122821374
219 sky130_034:222 0.423456122821374
220 sky130_034:223 0.423456122821374
221 sky130_034:224 0.423456122821374
222 sky130_034:225 0.423456122821374
223 sky130_034:226 0.423456122821374
224 sky130_034:227 0.423456122821374
225 sky130_034:228 0.423456122821374
226 sky130_034:229 0.423456122821374
227 sky130_034:230 0.423456122821374
228 sky130_034:231 0.423456122821374
229 sky130_034:232 0.423456122821374
230 sky130_034:233 0.423456122821374
231 sky130_034:234 0.423456122821374
232 sky130_034:235 0.423456122821374
233 sky130_034:236 0.423456122821374
234 sky130_034:237 0.423456122821374
235 sky130_034:238 0.423456122821374
236 sky130_034:239 0.423456122821374
237 sky130_034:240 0.423456122821374
238 sky130_034:241 0.423456122821374
239 sky130_034:242 0.423456122821374
240 sky130_034:243 0.423456122821374
241 sky130_034:244 0.423456122821374
242 sky130_034:245 0.423456122821374
243 sky130_034:246 0.423456122821374
244 sky130_034:247 0.423456122821374
245 sky130_034:248 0.423456122821374
246 sky130_034:249 0.423456122821374
247 sky130_034:250 0.423456122821374
248 sky130_034:251 0.423456122821374
249 sky130_034:252 0.423456122821374
250 sky130_034:253 0.423456122821374
251 sky130_034:254 0.423456122821374
252 sky130_034:255 0.423456122821374
253 sky130_034:256 0.423456122821374
254 sky130_034:257 0.423456122821374
255 sky130_034:258 0.423456122821374
256 sky130_034:259 0.423456122821374
257 sky130_034:260 0.423456122821374
258 sky130_034:261 0.423456122821374
259 sky130_034:262 0.423456122821374
260 sky130_034:263 0.423456122821374
261 sky130_034:264 0.423456122821374
262 sky130_034:1 0.423456122821374
263 sky130_034:265 0.3835105034475001
264 sky130_034:266 0.3835105034475001
265 sky130_034:267 0.3835105034475001
266 sky130_034:268 0.3835105034475001
267 sky130_034:269 0.3835105034475001
268 sky130_034:270 0.3835105034475001
269 sky130_034:271 0.3835105034475001
270 sky130_034:272 0.3835105034475001
271 sky130_034:273 0.3835105034475001
272 sky130_034:274 0.3835105034475001
273 sky130_034:275 0.3835105034475001
274 sky130_034:276 0.3835105034475001
275 sky130_034:277 0.3835105034475001
276 sky130_034:278 0.3835105034475001
277 sky130_034:279 0.3835105034475001
278 sky130_034:280 0.3835105034475001
279 sky130_034:281 0.3835105034475001
280 sky130_034:282 0.3835105034475001
281 sky130_034:283 0.3835105034475001
282 sky130_034:284 0.3835105034475001
283 sky130_034:285 0.3835105034475001
284 sky130_034:286 0.3835105034475001
285 sky130_034:287 0.3835105034475001
286 sky130_034:288 0.3835105034475001
287 sky130_034:289 0.3835105034475001
288 sky130_034:290 0.3835105034475001
289 sky130_034:291 0.3835105034475001
290 sky130_034:3 0.3835105034475001
*RES
1 drv:X sky130_034:4 4.461559432933479
2 sky130_034:4 sky130_034:5 4.461559432933479
3 sky130_034:5 sky130_034:6 4.461559432933479
4 sky130_034:6 sky130_034:7 4.461559432933479
5 sky130_034:7 sky130_034:8 4.461559432933479
6 sky130_034:8 sky130_034:9 4.461559432933479
7 sky130_034:9 sky130_034:10 4.461559432933479
8 sky130_034:10 sky130_034:11 4.461559432933479
9 sky130_034:11 sky130_034:12 4.461559432933479
10 sky130_034:12 sky130_034:13 4.461559432933479
11 sky130_034:13 sky130_034:14 4.461559432933479
12 sky130_034:14 sky130_034:15 4.461559432933479
13 sky130_034:15 sky130_034:16 4.461559432933479
14 sky130_034:16 sky130_034:17 4.461559432933479
15 sky130_034:17 sky130_034:18 4.461559432933479
16 sky130_034:18 sky130_034:19 4.461559432933479
17 sky130_034:19 sky130_034:20 4.461559432933479
18 sky130_034:20 sky130_034:21 4.461559432933479
19 sky130_034:21 sky130_034:22 4.461559432933479
20 sky130_034:22 sky130_034:23 4.461559432933479
21 sky130_034:23 sky130_034:24 4.461559432933479
22 sky130_034:24 sky130_034:25 4.461559432933479
23 sky130_034:25 sky130_034:26 4.461559432933479
24 sky130_034:26 sky130_034:27 4.461559432933479
25 sky130_034:27 sky130_034:28 4.461559432933479
26 sky130_034:28 sky130_034:29 4.461559432933479
27 sky130_034:29 sky130_034:30 4.461559432933479
28 sky130_034:30 sky130_034:31 4.461559432933479
29 sky130_034:31 sky130_034:32 4.461559432933479
30 sky130_034:32 sky130_034:33 4.461559432933479
31 sky130_034:33 sky130_034:34 4.461559432933479
32 sky130_034:34 sky130_034:35 4.461559432933479
33 sky130_034:35 sky130_034:36 4.461559432933479
34 sky130_034:36 sky130_034:37 4.461559432933479
35 sky130_034:37 sky130_034:38 4.461559432933479
36 sky130_034:38 sky130_034:39 4.461559432933479
37 sky130_034:39 sky130_034:40 4.461559432933479
38 sky130_034:40 sky130_034:41 4.461559432933479
39 sky130_034:41 sky130_034:42 4.461559432933479
40 sky130_034:42 sky130_034:43 4.461559432933479
41 sky130_034:43 sky130_034:44 4.461559432933479
42 sky130_034:44 sky130_034:45 4.461559432933479
43 sky130_034:45 sky130_034:46 4.461559432933479
44 sky130_034:46 sky130_034:47 4.461559432933479
45 sky130_034:47 sky130_034:48 4.461559432933479
46 sky130_034:48 sky130_034:49 4.461559432933479
47 sky130_034:49 sky130_034:50 4.461559432933479
48 sky130_034:50 sky130_034:51 4.461559432933479
49 sky130_034:51 sky130_034:52 4.461559432933479
50 sky130_034:52 sky130_034:53 4.461559432933479
51 sky130_034:53 sky130_034:54 4.461559432933479
52 sky130_034:54 sky130_034:55 4.461559432933479
53 sky130_034:55 sky130_034:56 4.461559432933479
54 sky130_034:56 sky130_034:57 4.461559432933479
55 sky130_034:57 sky130_034:58 4.461559432933479
56 sky130_034:58 sky130_034:59 4.461559432933479
57 sky130_034:59 sky130_034:60 4.461559432933479
58 sky130_034:60 sky130_034:61 4.461559432933479
59 sky130_034:61 sky130_034:62 4.461559432933479
60 sky130_034:62 sky130_034:63 4.461559432933479
61 sky130_034:63 sky130_034:64 4.461559432933479
62 sky130_034:64 sky130_034:65 4.461559432933479
63 sky130_034:65 sky130_034:66 4.461559432933479
64 sky130_034:66 sky130_034:67 4.461559432933479
65 sky130_034:67 sky130_034:68 4.461559432933479
66 sky130_034:68 sky130_034:69 4.461559432933479
67 sky130_034:69 sky130_034:70 4.461559432933479
68 sky130_034:70 sky130_034:71 4.461559432933479
69 sky130_034:71 sky130_034:72 4.461559432933479
70 sky130_034:72 sky130_034:73 4.461559432933479
71 sky130_034:73 sky130_034:74 4.461559432933479
72 sky130_034:74 sky130_034:75 4.461559432933479
73 sky130_034:75 sky130_034:76 4.461559432933479
74 sky130_034:76 sky130_034:77 4.461559432933479
75 sky130_034:77 sky130_034:78 4.461559432933479
76 sky130_034:78 sky130_034:79 4.461559432933479
77 sky130_034:79 sky130_034:80 4.461559432933479
78 sky130_034:80 sky130_034:81 4.461559432933479
79 sky130_034:81 sky130_034:82 4.461559432933479
80 sky130_034:82 sky130_034:83 4.461559432933479
81 sky130_034:83 sky130_034:84 4.461559432933479
82 sky130_034:84 sky130_034:85 4.461559432933479
83 sky130_034:85 sky130_034:86 4.461559432933479
84 sky130_034:86 sky130_034:87 4.461559432933479
85 sky130_034:87 sky130_034:88 4.461559432933479
86 sky130_034:88 sky130_034:89 4.461559432933479
87 sky130_034:89 sky130_034:90 4.461559432933479
88 sky130_034:90 sky130_034:91 4.461559432933479
89 sky130_034:91 sky130_034:92 4.461559432933479
90 sky130_034:92 sky130_034:93 4.461559432933479
91 sky130_034:93 sky130_034:94 4.461559432933479
92 sky130_034:94 sky130_034:95 4.461559432933479
93 sky130_034:95 sky130_034:96 4.461559432933479
94 sky130_034:96 sky130_034:97 4.461559432933479
95 sky130_034:97 sky130_034:98 4.461559432933479
96 sky130_034:98 sky130_034:99 4.461559432933479
97 sky130_034:99 sky130_034:100 4.461559432933479
98 sky130_034:100 sky130_034:101 4.461559432933479
99 sky130_034:101 sky130_034:102 4.461559432933479
100 sky130_034:102 sky130_034:103 4.461559432933479
101 sky130_034:103 sky130_034:104 4.461559432933479
102 sky130_034:104 sky130_034:105 4.461559432933479
103 sky130_034:105 sky130_034:106 4.461559432933479
104 sky130_034:106 sky130_034:107 4.461559432933479
105 sky130_034:107 sky130_034:108 4.461559432933479
106 sky130_034:108 sky130_034:109 4.461559432933479
107 sky130_034:109 sky130_034:110 4.461559432933479
108 sky130_034:110 sky130_034:111 4.461559432933479
109 sky130_034:111 sky130_034:112 4.461559432933479
110 sky130_034:112 sky130_034:113 4.461559432933479
111 sky130_034:113 sky130_034:114 4.461559432933479
112 sky130_034:114 sky130_034:115 4.461559432933479
113 sky130_034:115 sky130_034:116 4.461559432933479
114 sky130_034:116 sky130_034:117 4.461559432933479
115 sky130_034:117 sky130_034:118 4.461559432933479
116 sky130_034:118 sky130_034:119 4.461559432933479
117 sky130_034:119 sky130_034:120 4.461559432933479
118 sky130_034:120 sky130_034:121 4.461559432933479
119 sky130_034:121 sky130_034:122 4.461559432933479
120 sky130_034:122 sky130_034:123 4.461559432933479
121 sky130_034:123 sky130_034:124 4.461559432933479
122 sky130_034:124 sky130_034:125 4.461559432933479
123 sky130_034:125 sky130_034:126 4.461559432933479
124 sky130_034:126 sky130_034:127 4.461559432933479
125 sky130_034:127 sky130_034:128 4.461559432933479
126 sky130_034:128 sky130_034:129 4.461559432933479
127 sky130_034:129 sky130_034:130 4.461559432933479
128 sky130_034:130 sky130_034:131 4.461559432933479
129 sky130_034:131 sky130_034:132 4.461559432933479
130 sky130_034:132 sky130_034:133 4.461559432933479
131 sky130_034:133 sky130_034:134 4.461559432933479
132 sky130_034:134 sky130_034:135 4.461559432933479
133 sky130_034:135 sky130_034:136 4.461559432933479
134 sky130_034:136 sky130_034:137 4.461559432933479
135 sky130_034:137 sky130_034:138 4.461559432933479
136 sky130_034:138 sky130_034:139 4.461559432933479
137 sky130_034:139 sky130_034:140 4.461559432933479
138 sky130_034:140 sky130_034:141 4.461559432933479
139 sky130_034:141 sky130_034:142 4.461559432933479
140 sky130_034:142 sky130_034:143 4.461559432933479
141 sky130_034:143 sky130_034:144 4.461559432933479
142 sky130_034:144 sky130_034:145 4.461559432933479
143 sky130_034:145 sky130_034:146 4.461559432933479
144 sky130_034:146 sky130_034:147 4.461559432933479
145 sky130_034:147 sky130_034:148 4.461559432933479
146 sky130_034:148 sky130_034:149 4.461559432933479
147 sky130_034:149 sky130_034:150 4.461559432933479
148 sky130_034:150 sky130_034:151 4.461559432933479
149 sky130_034:151 sky130_034:152 4.461559432933479
150 sky130_034:152 sky130_034:153 4.461559432933479
151 sky130_034:153 sky130_034:154 4.461559432933479
152 sky130_034:154 sky130_034:155 4.461559432933479
153 sky130_034:155 sky130_034:156 4.461559432933479
154 sky130_034:156 sky130_034:157 4.461559432933479
155 sky130_034:157 sky130_034:158 4.461559432933479
156 sky130_034:158 sky130_034:159 4.461559432933479
157 sky130_034:159 sky130_034:160 4.461559432933479
158 sky130_034:160 sky130_034:161 4.461559432933479
159 sky130_034:161 sky130_034:162 4.461559432933479
160 sky130_034:162 sky130_034:163 4.461559432933479
161 sky130_034:163 sky130_034:164 4.461559432933479
162 sky130_034:164 sky130_034:165 4.461559432933479
163 sky130_034:165 sky130_034:166 4.461559432933479
164 sky130_034:166 sky130_034:167 4.461559432933479
165 sky130_034:167 sky130_034:168 4.461559432933479
166 sky130_034:168 sky130_034:169 4.461559432933479
167 sky130_034:169 sky130_034:170 4.461559432933479
168 sky130_034:170 sky130_034:171 4.461559432933479
169 sky130_034:171 sky130_034:172 4.461559432933479
170 sky130_034:172 sky130_034:173 4.461559432933479
171 sky130_034:173 sky130_034:174 4.461559432933479
172 sky130_034:174 sky130_034:175 4.461559432933479
173 sky130_034:175 sky130_034:176 4.461559432933479
174 sky130_034:176 sky130_034:177 4.461559432933479
175 sky130_034:177 sky130_034:178 4.461559432933479
176 sky130_034:178 sky130_034:179 4.461559432933479
177 sky130_034:179 sky130_034:180 4.461559432933479
178 sky130_034:180 sky130_034:181 4.461559432933479
179 sky130_034:181 sky130_034:182 4.461559432933479
180 sky130_034:182 sky130_034:183 4.461559432933479
181 sky130_034:183 sky130_034:184 4.461559432933479
182 sky130_034:184 sky130_034:185 4.461559432933479
183 sky130_034:185 sky130_034:186 4.461559432933479
184 sky130_034:186 sky130_034:187 4.461559432933479
185 sky130_034:187 sky130_034:188 4.461559432933479
186 sky130_034:188 sky130_034:189 4.461559432933479
187 sky130_034:189 sky130_034:190 4.461559432933479
188 sky130_034:190 sky130_034:191 4.461559432933479
189 sky130_034:191 sky130_034:192 4.461559432933479
190 sky130_034:192 sky130_034:193 4.461559432933479
191 sky130_034:193 sky130_034:194 4.461559432933479
192 sky130_034:194 sky130_034:195 4.461559432933479
193 sky130_034:195 sky130_034:196 4.461559432933479
194 sky130_034:196 sky130_034:197 4.461559432933479
195 sky130_034:197 sky130_034:198 4.461559432933479
196 sky130_034:198 sky130_034:199 4.461559432933479
197 sky130_034:199 sky130_034:200 4.461559432933479
198 sky130_034:200 sky130_034:201 4.461559432933479
199 sky130_034:201 sky130_034:202 4.461559432933479
200 sky130_034:202 sky130_034:203 4.461559432933479
201 sky130_034:203 sky130_034:204 4.461559432933479
202 sky130_034:204 sky130_034:205 4.461559432933479
203 sky130_034:205 sky130_034:206 4.461559432933479
204 sky130_034:206 sky130_034:207 4.461559432933479
205 sky130_034:207 sky130_034:208 4.461559432933479
206 sky130_034:208 sky130_034:209 4.461559432933479
207 sky130_034:209 sky130_034:210 4.461559432933479
208 sky130_034:210 sky130_034:211 4.461559432933479
209 sky130_034:211 sky130_034:212 4.461559432933479
210 sky130_034:212 sky130_034:213 4.461559432933479
211 sky130_034:213 sky130_034:214 4.461559432933479
212 sky130_034:214 sky130_034:215 4.461559432933479
213 sky130_034:215 sky130_034:216 4.461559432933479
214 sky130_034:216 sky130_034:217 4.461559432933479
215 sky130_034:217 sky130_034:218 4.461559432933479
216 sky130_034:218 sky130_034:219 4.461559432933479
217 sky130_034:219 sky130_034:220 4.461559432933479
218 sky130_034:220 sky130_034:221 4.461559432933479
219 sky130_034:221 sky130_034:222 4.461559432933479
220 sky130_034:222 sky130_034:223 4.461559432933479
221 sky130_034:223 sky130_034:224 4.461559432933479
222 sky130_034:224 sky130_034:225 4.461559432933479
223 sky130_034:225 sky130_034:226 4.461559432933479
224 sky130_034:226 sky130_034:227 4.461559432933479
225 sky130_034:227 sky130_034:228 4.461559432933479
226 sky130_034:228 sky130_034:229 4.461559432933479
227 sky130_034:229 sky130_034:230 4.461559432933479
228 sky130_034:230 sky130_034:231 4.461559432933479
229 sky130_034:231 sky130_034:232 4.461559432933479
230 sky130_034:232 sky130_034:233 4.461559432933479
231 sky130_034:233 sky130_034:234 4.461559432933479
232 sky130_034:234 sky130_034:235 4.461559432933479
233 sky130_034:235 sky130_034:236 4.461559432933479
234 sky130_034:236 sky130_034:237 4.461559432933479
235 sky130_034:237 sky130_034:238 4.461559432933479
236 sky130_034:238 sky130_034:239 4.461559432933479
237 sky130_034:239 sky130_034:240 4.461559432933479
238 sky130_034:240 sky130_034:241 4.461559432933479
239 sky130_034:241 sky130_034:242 4.461559432933479
240 sky130_034:242 sky130_034:243 4.461559432933479
241 sky130_034:243 sky130_034:244 4.461559432933479
242 sky130_034:244 sky130_034:245 4.461559432933479
243 sky130_034:245 sky130_034:246 4.461559432933479
244 sky130_034:246 sky130_034:247 4.461559432933479
245 sky130_034:247 sky130_034:248 4.461559432933479
246 sky130_034:248 sky130_034:249 4.461559432933479
247 sky130_034:249 sky130_034:250 4.461559432933479
248 sky130_034:250 sky130_034:251 4.461559432933479
249 sky130_034:251 sky130_034:252 4.461559432933479
250 sky130_034:252 sky130_034:253 4.461559432933479
251 sky130_034:253 sky130_034:254 4.461559432933479
252 sky130_034:254 sky130_034:255 4.461559432933479
253 sky130_034:255 sky130_034:256 4.461559432933479
254 sky130_034:256 sky130_034:257 4.461559432933479
255 sky130_034:257 sky130_034:258 4.461559432933479
256 sky130_034:258 sky130_034:259 4.461559432933479
257 sky130_034:259 sky130_034:260 4.461559432933479
258 sky130_034:260 sky130_034:261 4.461559432933479
259 sky130_034:261 sky130_034:262 4.461559432933479
260 sky130_034:262 sky130_034:263 4.461559432933479
261 sky130_034:263 sky130_034:264 4.461559432933479
262 sky130_034:264 sky130_034:1 4.461559432933479
263 sky130_034:2 sky130_034:265 4.396205357142857
264 sky130_034:265 sky130_034:266 4.396205357142857
265 sky130_034:266 sky130_034:267 4.396205357142857
266 sky130_034:267 sky130_034:268 4.396205357142857
267 sky130_034:268 sky130_034:269 4.396205357142857
268 sky130_034:269 sky130_034:270 4.396205357142857
269 sky130_034:270 sky130_034:271 4.396205357142857
270 sky130_034:271 sky130_034:272 4.396205357142857
271 sky130_034:272 sky130_034:273 4.396205357142857
272 sky130_034:273 sky130_034:274 4.396205357142857
273 sky130_034:274 sky130_034:275 4.396205357142857
274 sky130_034:275 sky130_034:276 4.396205357142857
275 sky130_034:276 sky130_034:277 4.396205357142857
276 sky130_034:277 sky130_034:278 4.396205357142857
277 sky130_034:278 sky130_034:279 4.396205357142857
278 sky130_034:279 sky130_034:280 4.396205357142857
279 sky130_034:280 sky130_034:281 4.396205357142857
280 sky130_034:281 sky130_034:282 4.396205357142857
281 sky130_034:282 sky130_034:283 4.396205357142857
282 sky130_034:283 sky130_034:284 4.396205357142857
283 sky130_034:284 sky130_034:285 4.396205357142857
284 sky130_034:285 sky130_034:286 4.396205357142857
285 sky130_034:286 sky130_034:287 4.396205357142857
286 sky130_034:287 sky130_034:288 4.396205357142857
287 sky130_034:288 sky130_034:289 4.396205357142857
288 sky130_034:289 sky130_034:290 4.396205357142857
289 sky130_034:290 sky130_034:291 4.396205357142857
290 sky130_034:291 sky130_034:3 4.396205357142857
291 ld1:A sky130_034:3 4.5
292 sky130_034:1 sky130_034:2 4.5
*END
