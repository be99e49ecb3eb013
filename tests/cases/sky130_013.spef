*SPEF "IEEE 1481-1998"
*DESIGN "sky130_013"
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

*D_NET sky130_013 106.18533962175984
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A I *D sky130_fd_sc_hd__inv_1
*I ld2:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A I *D sky130_fd_sc_hd__inv_1
*I ld5:A I *D sky130_fd_sc_hd__nor2_2
*I ld6:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld7:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld8:A I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_013:41 0.31868176620000005
2 sky130_013:2 0.31868176620000005
3 sky130_013:42 0.417024034
4 sky130_013:43 0.417024034
5 sky130_013:44 0.417024034
6 sky130_013:45 0.417024034
7 sky130_013:46 0.417024034
8 sky130_013:4 0.417024034
9 sky130_013:47 0.39931479419999993
10 sky130_013:48 0.39931479419999993
11 sky130_013:5 0.39931479419999993
12 sky130_013:49 0.34474538207850003
13 sky130_013:50 0.34474538207850003
14 sky130_013:51 0.34474538207850003
15 sky130_013:52 0.34474538207850003
16 sky130_013:53 0.34474538207850003
17 sky130_013:54 0.34474538207850003
18 sky130_013:55 0.34474538207850003
19 sky130_013:56 0.34474538207850003
20 sky130_013:57 0.34474538207850003
21 sky130_013:7 0.34474538207850003
22 sky130_013:58 0.37828484089342107
23 sky130_013:59 0.37828484089342107
24 sky130_013:60 0.37828484089342107
25 sky130_013:61 0.37828484089342107
26 sky130_013:62 0.37828484089342107
27 sky130_013:63 0.37828484089342107
28 sky130_013:64 0.37828484089342107
29 sky130_013:65 0.37828484089342107
30 sky130_013:66 0.37828484089342107
31 sky130_013:67 0.37828484089342107
32 sky130_013:68 0.37828484089342107
33 sky130_013:69 0.37828484089342107
34 sky130_013:70 0.37828484089342107
35 sky130_013:71 0.37828484089342107
36 sky130_013:72 0.37828484089342107
37 sky130_013:73 0.37828484089342107
38 sky130_013:74 0.37828484089342107
39 sky130_013:75 0.37828484089342107
40 sky130_013:8 0.37828484089342107
41 sky130_013:9 0.13278406925
42 sky130_013:76 0.42045745804285717
43 sky130_013:77 0.42045745804285717
44 sky130_013:78 0.42045745804285717
45 sky130_013:79 0.42045745804285717
46 sky130_013:80 0.42045745804285717
47 sky130_013:81 0.42045745804285717
48 sky130_013:82 0.42045745804285717
49 sky130_013:83 0.42045745804285717
50 sky130_013:84 0.42045745804285717
51 sky130_013:85 0.42045745804285717
52 sky130_013:86 0.42045745804285717
53 sky130_013:87 0.42045745804285717
54 sky130_013:88 0.42045745804285717
55 sky130_013:89 0.42045745804285717
56 sky130_013:90 0.42045745804285717
57 sky130_013:91 0.42045745804285717
58 sky130_013:92 0.42045745804285717
59 sky130_013:93 0.42045745804285717
60 sky130_013:94 0.42045745804285717
61 sky130_013:95 0.42045745804285717
62 sky130_013:96 0.42045745804285717
63 sky130_013:97 0.42045745804285717
64 sky130_013:98 0.42045745804285717
65 sky130_013:99 0.42045745804285717
66 sky130_013:100 0.42045745804285717
67 sky130_013:101 0.42045745804285717
68 sky130_013:102 0.42045745804285717
69 sky130_013:103 0.42045745804285717
70 sky130_013:104 0.42045745804285717
71 sky130_013:105 0.42045745804285717
72 sky130_013:106 0.42045745804285717
73 sky130_013:107 0.42045745804285717
74 sky130_013:108 0.42045745804285717
75 sky130_013:109 0.42045745804285717
76 sky130_013:110 0.42045745804285717
77 sky130_013:111 0.42045745804285717
78 sky130_013:112 0.42045745804285717
79 sky130_013:113 0.42045745804285717
80 sky130_013:114 0.42045745804285717
81 sky130_013:115 0.42045745804285717
82 sky130_013:116 0.42045745804285717
83 sky130_013:117 0.42045745804285717
84 sky130_013:118 0.42045745804285717
85 sky130_013:119 0.42045745804285717
86 sky130_013:120 0.42045745804285717
87 sky130_013:121 0.42045745804285717
88 sky130_013:122 0.42045745804285717
89 sky130_013:123 0.42045745804285717
90 sky130_013:11 0.42045745804285717
91 sky130_013:124 0.42652132792499997
92 sky130_013:125 0.42652132792499997
93 sky130_013:126 0.42652132792499997
94 sky130_013:127 0.42652132792499997
95 sky130_013:128 0.42652132792499997
96 sky130_013:129 0.42652132792499997
97 sky130_013:130 0.42652132792499997
98 sky130_013:131 0.42652132792499997
99 sky130_013:132 0.42652132792499997
100 sky130_013:133 0.42652132792499997
101 sky130_013:134 0.42652132792499997
102 sky130_013:135 0.42652132792499997
103 sky130_013:136 0.42652132792499997
104 sky130_013:12 0.42652132792499997
105 sky130_013:137 0.3765557479472619
106 sky130_013:138 0.3765557479472619
107 sky130_013:139 0.3765557479472619
108 sky130_013:140 0.3765557479472619
109 sky130_013:141 0.3765557479472619
110 sky130_013:142 0.3765557479472619
111 sky130_013:143 0.3765557479472619
112 sky130_013:144 0.3765557479472619
113 sky130_013:145 0.3765557479472619
114 sky130_013:146 0.3765557479472619
115 sky130_013:147 0.3765557479472619
116 sky130_013:148 0.3765557479472619
117 sky130_013:149 0.3765557479472619
118 sky130_013:150 0.3765557479472619
119 sky130_013:151 0.3765557479472619
120 sky130_013:152 0.3765557479472619
121 sky130_013:153 0.3765557479472619
122 sky130_013:154 0.3765557479472619
123 sky130_013:155 0.3765557479472619
124 sky130_013:156 0.3765557479472619
125 sky130_013:157 0.3765557479472619
126 sky130_013:158 0.3765557479472619
127 sky130_013:159 0.3765557479472619
128 sky130_013:160 0.3765557479472619
129 sky130_013:161 0.3765557479472619
130 sky130_013:162 0.3765557479472619
131 sky130_013:163 0.3765557479472619
132 sky130_013:164 0.3765557479472619
133 sky130_013:165 0.3765557479472619
134 sky130_013:166 0.3765557479472619
135 sky130_013:167 0.3765557479472619
136 sky130_013:168 0.3765557479472619
137 sky130_013:169 0.3765557479472619
138 sky130_013:170 0.3765557479472619
139 sky130_013:171 0.3765557479472619
140 sky130_013:172 0.3765557479472619
141 sky130_013:173 0.3765557479472619
142 sky130_013:174 0.3765557479472619
143 sky130_013:175 0.3765557479472619
144 sky130_013:176 0.3765557479472619
145 sky130_013:177 0.3765557479472619
146 sky130_013:14 0.3765557479472619
147 sky130_013:178 0.4201153190951613
148 sky130_013:179 0.4201153190951613
149 sky130_013:180 0.4201153190951613
150 sky130_013:181 0.4201153190951613
151 sky130_013:182 0.4201153190951613
152 sky130_013:183 0.4201153190951613
153 sky130_013:184 0.4201153190951613
154 sky130_013:185 0.4201153190951613
155 sky130_013:186 0.4201153190951613
156 sky130_013:187 0.4201153190951613
157 sky130_013:188 0.4201153190951613
158 sky130_013:189 0.4201153190951613
159 sky130_013:190 0.4201153190951613
160 sky130_013:191 0.4201153190951613
161 sky130_013:192 0.4201153190951613
162 sky130_013:193 0.4201153190951613
163 sky130_013:194 0.4201153190951613
164 sky130_013:195 0.4201153190951613
165 sky130_013:196 0.4201153190951613
166 sky130_013:197 0.4201153190951613
167 sky130_013:198 0.4201153190951613
168 sky130_013:199 0.4201153190951613
169 sky130_013:200 0.4201153190951613
170 sky130_013:201 0.4201153190951613
171 sky130_013:202 0.4201153190951613
172 sky130_013:203 0.4201153190951613
173 sky130_013:204 0.4201153190951613
174 sky130_013:205 0.4201153190951613
175 sky130_013:206 0.4201153190951613
176 sky130_013:207 0.4201153190951613
177 sky130_013:16 0.4201153190951613
178 sky130_013:208 0.38860356045
179 sky130_013:209 0.38860356045
180 sky130_013:210 0.38860356045
181 sky130_013:17 0.38860356045
182 sky130_013:211 0.3792361970432258
183 sky130_013:212 0.3792361970432258
184 sky130_013:213 0.3792361970432258
185 sky130_013:214 0.3792361970432258
186 sky130_013:215 0.3792361970432258
187 sky130_013:216 0.3792361970432258
188 sky130_013:217 0.3792361970432258
189 sky130_013:218 0.3792361970432258
190 sky130_013:219 0.3792361970432258
191 sky130_013:220 0.3792361970432258
192 sky130_013:221 0.3792361970432258
193 sky130_013:222 0.3792361970432258
194 sky130_013:223 0.3792361970432258
195 sky130_013:224 0.3792361970432258
196 sky130_013:225 0.3792361970432258
197 sky130_013:226 0.3792361970432258
198 sky130_013:227 0.3792361970432258
199 sky130_013:228 0.3792361970432258
200 sky130_013:229 0.3792361970432258
201 sky130_013:230 0.3792361970432258
202 sky130_013:231 0.3792361970432258
203 sky130_013:232 0.3792361970432258
204 sky130_013:233 0.3792361970432258
205 sky130_013:234 0.3792361970432258
206 sky130_013:235 0.3792361970432258
207 sky130_013:236 0.3792361970432258
208 sky130_013:237 0.3792361970432258
209 sky130_013:238 0.3792361970432258
210 sky130_013:239 0.3792361970432258
211 sky130_013:240 0.3792361970432258
212 sky130_013:19 0.3792361970432258
213 sky130_013:241 0.4081358102294117
214 sky130_013:242 0.4081358102294117
215 sky130_013:243 0.4081358102294117
216 sky130_013:244 0.4081358102294117
217 sky130_013:245 0.4081358102294117
218 sky130_013:246 0.4081358102294117
219 sky130_013:247 0.4081358102294117
220 sky130_013:248 0.4081358102294117
221 sky130_013:249 0.4081358102294117
222 sky130_013:250 0.4081358102294117
223 sky130_013:251 0.4081358102294117
224 sky130_013:252 0.4081358102294117
225 sky130_013:253 0.4081358102294117
226 sky130_013:254 0.4081358102294117
227 sky130_013:255 0.4081358102294117
228 sky130_013:256 0.4081358102294117
229 sky130_013:21 0.4081358102294117
230 sky130_013:257 0.36597186400575005
231 sky130_013:258 0.36597186400575005
232 sky130_013:259 0.36597186400575005
233 sky130_013:260 0.36597186400575005
234 sky130_013:261 0.36597186400575005
235 sky130_013:262 0.36597186400575005
236 sky130_013:263 0.36597186400575005
237 sky130_013:264 0.36597186400575005
238 sky130_013:265 0.36597186400575005
239 sky130_013:266 0.36597186400575005
240 sky130_013:267 0.36597186400575005
241 sky130_013:268 0.36597186400575005
242 sky130_013:269 0.36597186400575005
243 sky130_013:270 0.36597186400575005
244 sky130_013:271 0.36597186400575005
245 sky130_013:272 0.36597186400575005
246 sky130_013:273 0.36597186400575005
247 sky130_013:274 0.36597186400575005
248 sky130_013:275 0.36597186400575005
249 sky130_013:23 0.36597186400575005
250 sky130_013:276 0.346073222771
251 sky130_013:277 0.346073222771
252 sky130_013:278 0.346073222771
253 sky130_013:279 0.346073222771
254 sky130_013:280 0.346073222771
255 sky130_013:281 0.346073222771
256 sky130_013:282 0.346073222771
257 sky130_013:283 0.346073222771
258 sky130_013:284 0.346073222771
259 sky130_013:25 0.346073222771
260 sky130_013:285 0.4216720602818182
261 sky130_013:286 0.4216720602818182
262 sky130_013:287 0.4216720602818182
263 sky130_013:288 0.4216720602818182
264 sky130_013:289 0.4216720602818182
265 sky130_013:290 0.4216720602818182
266 sky130_013:291 0.4216720602818182
267 sky130_013:292 0.4216720602818182
268 sky130_013:293 0.4216720602818182
269 sky130_013:294 0.4216720602818182
270 sky130_013:27 0.4216720602818182
*RES
1 sky130_013:1 sky130_013:41 0.658
2 sky130_013:41 sky130_013:2 0.658
3 sky130_013:3 sky130_013:42 0.7624444444444444
4 sky130_013:42 sky130_013:43 0.7624444444444444
5 sky130_013:43 sky130_013:44 0.7624444444444444
6 sky130_013:44 sky130_013:45 0.7624444444444444
7 sky130_013:45 sky130_013:46 0.7624444444444444
8 sky130_013:46 sky130_013:4 0.7624444444444444
9 sky130_013:4 sky130_013:47 0.7300666666666668
10 sky130_013:47 sky130_013:48 0.7300666666666668
11 sky130_013:48 sky130_013:5 0.7300666666666668
12 sky130_013:6 sky130_013:49 0.7118150000000001
13 sky130_013:49 sky130_013:50 0.7118150000000001
14 sky130_013:50 sky130_013:51 0.7118150000000001
15 sky130_013:51 sky130_013:52 0.7118150000000001
16 sky130_013:52 sky130_013:53 0.7118150000000001
17 sky130_013:53 sky130_013:54 0.7118150000000001
18 sky130_013:54 sky130_013:55 0.7118150000000001
19 sky130_013:55 sky130_013:56 0.7118150000000001
20 sky130_013:56 sky130_013:57 0.7118150000000001
21 sky130_013:57 sky130_013:7 0.7118150000000001
22 sky130_013:7 sky130_013:58 0.7810657894736842
23 sky130_013:58 sky130_013:59 0.7810657894736842
24 sky130_013:59 sky130_013:60 0.7810657894736842
25 sky130_013:60 sky130_013:61 0.7810657894736842
26 sky130_013:61 sky130_013:62 0.7810657894736842
27 sky130_013:62 sky130_013:63 0.7810657894736842
28 sky130_013:63 sky130_013:64 0.7810657894736842
29 sky130_013:64 sky130_013:65 0.7810657894736842
30 sky130_013:65 sky130_013:66 0.7810657894736842
31 sky130_013:66 sky130_013:67 0.7810657894736842
32 sky130_013:67 sky130_013:68 0.7810657894736842
33 sky130_013:68 sky130_013:69 0.7810657894736842
34 sky130_013:69 sky130_013:70 0.7810657894736842
35 sky130_013:70 sky130_013:71 0.7810657894736842
36 sky130_013:71 sky130_013:72 0.7810657894736842
37 sky130_013:72 sky130_013:73 0.7810657894736842
38 sky130_013:73 sky130_013:74 0.7810657894736842
39 sky130_013:74 sky130_013:75 0.7810657894736842
40 sky130_013:75 sky130_013:8 0.7810657894736842
41 sky130_013:8 sky130_013:9 0.27416666666666667
42 sky130_013:10 sky130_013:76 0.7687217687074831
43 sky130_013:76 sky130_013:77 0.7687217687074831
44 sky130_013:77 sky130_013:78 0.7687217687074831
45 sky130_013:78 sky130_013:79 0.7687217687074831
46 sky130_013:79 sky130_013:80 0.7687217687074831
47 sky130_013:80 sky130_013:81 0.7687217687074831
48 sky130_013:81 sky130_013:82 0.7687217687074831
49 sky130_013:82 sky130_013:83 0.7687217687074831
50 sky130_013:83 sky130_013:84 0.7687217687074831
51 sky130_013:84 sky130_013:85 0.7687217687074831
52 sky130_013:85 sky130_013:86 0.7687217687074831
53 sky130_013:86 sky130_013:87 0.7687217687074831
54 sky130_013:87 sky130_013:88 0.7687217687074831
55 sky130_013:88 sky130_013:89 0.7687217687074831
56 sky130_013:89 sky130_013:90 0.7687217687074831
57 sky130_013:90 sky130_013:91 0.7687217687074831
58 sky130_013:91 sky130_013:92 0.7687217687074831
59 sky130_013:92 sky130_013:93 0.7687217687074831
60 sky130_013:93 sky130_013:94 0.7687217687074831
61 sky130_013:94 sky130_013:95 0.7687217687074831
62 sky130_013:95 sky130_013:96 0.7687217687074831
63 sky130_013:96 sky130_013:97 0.7687217687074831
64 sky130_013:97 sky130_013:98 0.7687217687074831
65 sky130_013:98 sky130_013:99 0.7687217687074831
66 sky130_013:99 sky130_013:100 0.7687217687074831
67 sky130_013:100 sky130_013:101 0.7687217687074831
68 sky130_013:101 sky130_013:102 0.7687217687074831
69 sky130_013:102 sky130_013:103 0.7687217687074831
70 sky130_013:103 sky130_013:104 0.7687217687074831
71 sky130_013:104 sky130_013:105 0.7687217687074831
72 sky130_013:105 sky130_013:106 0.7687217687074831
73 sky130_013:106 sky130_013:107 0.7687217687074831
74 sky130_013:107 sky130_013:108 0.7687217687074831
75 sky130_013:108 sky130_013:109 0.7687217687074831
76 sky130_013:109 sky130_013:110 0.7687217687074831
77 sky130_013:110 sky130_013:111 0.7687217687074831
78 sky130_013:111 sky130_013:112 0.7687217687074831
79 sky130_013:112 sky130_013:113 0.7687217687074831
80 sky130_013:113 sky130_013:114 0.7687217687074831
81 sky130_013:114 sky130_013:115 0.7687217687074831
82 sky130_013:115 sky130_013:116 0.7687217687074831
83 sky130_013:116 sky130_013:117 0.7687217687074831
84 sky130_013:117 sky130_013:118 0.7687217687074831
85 sky130_013:118 sky130_013:119 0.7687217687074831
86 sky130_013:119 sky130_013:120 0.7687217687074831
87 sky130_013:120 sky130_013:121 0.7687217687074831
88 sky130_013:121 sky130_013:122 0.7687217687074831
89 sky130_013:122 sky130_013:123 0.7687217687074831
90 sky130_013:123 sky130_013:11 0.7687217687074831
91 sky130_013:5 sky130_013:124 0.7798083333333334
92 sky130_013:124 sky130_013:125 0.7798083333333334
93 sky130_013:125 sky130_013:126 0.7798083333333334
94 sky130_013:126 sky130_013:127 0.7798083333333334
95 sky130_013:127 sky130_013:128 0.7798083333333334
96 sky130_013:128 sky130_013:129 0.7798083333333334
97 sky130_013:129 sky130_013:130 0.7798083333333334
98 sky130_013:130 sky130_013:131 0.7798083333333334
99 sky130_013:131 sky130_013:132 0.7798083333333334
100 sky130_013:132 sky130_013:133 0.7798083333333334
101 sky130_013:133 sky130_013:134 0.7798083333333334
102 sky130_013:134 sky130_013:135 0.7798083333333334
103 sky130_013:135 sky130_013:136 0.7798083333333334
104 sky130_013:136 sky130_013:12 0.7798083333333334
105 sky130_013:13 sky130_013:137 0.777495634920635
106 sky130_013:137 sky130_013:138 0.777495634920635
107 sky130_013:138 sky130_013:139 0.777495634920635
108 sky130_013:139 sky130_013:140 0.777495634920635
109 sky130_013:140 sky130_013:141 0.777495634920635
110 sky130_013:141 sky130_013:142 0.777495634920635
111 sky130_013:142 sky130_013:143 0.777495634920635
112 sky130_013:143 sky130_013:144 0.777495634920635
113 sky130_013:144 sky130_013:145 0.777495634920635
114 sky130_013:145 sky130_013:146 0.777495634920635
115 sky130_013:146 sky130_013:147 0.777495634920635
116 sky130_013:147 sky130_013:148 0.777495634920635
117 sky130_013:148 sky130_013:149 0.777495634920635
118 sky130_013:149 sky130_013:150 0.777495634920635
119 sky130_013:150 sky130_013:151 0.777495634920635
120 sky130_013:151 sky130_013:152 0.777495634920635
121 sky130_013:152 sky130_013:153 0.777495634920635
122 sky130_013:153 sky130_013:154 0.777495634920635
123 sky130_013:154 sky130_013:155 0.777495634920635
124 sky130_013:155 sky130_013:156 0.777495634920635
125 sky130_013:156 sky130_013:157 0.777495634920635
126 sky130_013:157 sky130_013:158 0.777495634920635
127 sky130_013:158 sky130_013:159 0.777495634920635
128 sky130_013:159 sky130_013:160 0.777495634920635
129 sky130_013:160 sky130_013:161 0.777495634920635
130 sky130_013:161 sky130_013:162 0.777495634920635
131 sky130_013:162 sky130_013:163 0.777495634920635
132 sky130_013:163 sky130_013:164 0.777495634920635
133 sky130_013:164 sky130_013:165 0.777495634920635
134 sky130_013:165 sky130_013:166 0.777495634920635
135 sky130_013:166 sky130_013:167 0.777495634920635
136 sky130_013:167 sky130_013:168 0.777495634920635
137 sky130_013:168 sky130_013:169 0.777495634920635
138 sky130_013:169 sky130_013:170 0.777495634920635
139 sky130_013:170 sky130_013:171 0.777495634920635
140 sky130_013:171 sky130_013:172 0.777495634920635
141 sky130_013:172 sky130_013:173 0.777495634920635
142 sky130_013:173 sky130_013:174 0.777495634920635
143 sky130_013:174 sky130_013:175 0.777495634920635
144 sky130_013:175 sky130_013:176 0.777495634920635
145 sky130_013:176 sky130_013:177 0.777495634920635
146 sky130_013:177 sky130_013:14 0.777495634920635
147 sky130_013:15 sky130_013:178 0.7680962365591398
148 sky130_013:178 sky130_013:179 0.7680962365591398
149 sky130_013:179 sky130_013:180 0.7680962365591398
150 sky130_013:180 sky130_013:181 0.7680962365591398
151 sky130_013:181 sky130_013:182 0.7680962365591398
152 sky130_013:182 sky130_013:183 0.7680962365591398
153 sky130_013:183 sky130_013:184 0.7680962365591398
154 sky130_013:184 sky130_013:185 0.7680962365591398
155 sky130_013:185 sky130_013:186 0.7680962365591398
156 sky130_013:186 sky130_013:187 0.7680962365591398
157 sky130_013:187 sky130_013:188 0.7680962365591398
158 sky130_013:188 sky130_013:189 0.7680962365591398
159 sky130_013:189 sky130_013:190 0.7680962365591398
160 sky130_013:190 sky130_013:191 0.7680962365591398
161 sky130_013:191 sky130_013:192 0.7680962365591398
162 sky130_013:192 sky130_013:193 0.7680962365591398
163 sky130_013:193 sky130_013:194 0.7680962365591398
164 sky130_013:194 sky130_013:195 0.7680962365591398
165 sky130_013:195 sky130_013:196 0.7680962365591398
166 sky130_013:196 sky130_013:197 0.7680962365591398
167 sky130_013:197 sky130_013:198 0.7680962365591398
168 sky130_013:198 sky130_013:199 0.7680962365591398
169 sky130_013:199 sky130_013:200 0.7680962365591398
170 sky130_013:200 sky130_013:201 0.7680962365591398
171 sky130_013:201 sky130_013:202 0.7680962365591398
172 sky130_013:202 sky130_013:203 0.7680962365591398
173 sky130_013:203 sky130_013:204 0.7680962365591398
174 sky130_013:204 sky130_013:205 0.7680962365591398
175 sky130_013:205 sky130_013:206 0.7680962365591398
176 sky130_013:206 sky130_013:207 0.7680962365591398
177 sky130_013:207 sky130_013:16 0.7680962365591398
178 sky130_013:11 sky130_013:208 0.7104833333333334
179 sky130_013:208 sky130_013:209 0.7104833333333334
180 sky130_013:209 sky130_013:210 0.7104833333333334
181 sky130_013:210 sky130_013:17 0.7104833333333334
182 sky130_013:18 sky130_013:211 0.7830301075268818
183 sky130_013:211 sky130_013:212 0.7830301075268818
184 sky130_013:212 sky130_013:213 0.7830301075268818
185 sky130_013:213 sky130_013:214 0.7830301075268818
186 sky130_013:214 sky130_013:215 0.7830301075268818
187 sky130_013:215 sky130_013:216 0.7830301075268818
188 sky130_013:216 sky130_013:217 0.7830301075268818
189 sky130_013:217 sky130_013:218 0.7830301075268818
190 sky130_013:218 sky130_013:219 0.7830301075268818
191 sky130_013:219 sky130_013:220 0.7830301075268818
192 sky130_013:220 sky130_013:221 0.7830301075268818
193 sky130_013:221 sky130_013:222 0.7830301075268818
194 sky130_013:222 sky130_013:223 0.7830301075268818
195 sky130_013:223 sky130_013:224 0.7830301075268818
196 sky130_013:224 sky130_013:225 0.7830301075268818
197 sky130_013:225 sky130_013:226 0.7830301075268818
198 sky130_013:226 sky130_013:227 0.7830301075268818
199 sky130_013:227 sky130_013:228 0.7830301075268818
200 sky130_013:228 sky130_013:229 0.7830301075268818
201 sky130_013:229 sky130_013:230 0.7830301075268818
202 sky130_013:230 sky130_013:231 0.7830301075268818
203 sky130_013:231 sky130_013:232 0.7830301075268818
204 sky130_013:232 sky130_013:233 0.7830301075268818
205 sky130_013:233 sky130_013:234 0.7830301075268818
206 sky130_013:234 sky130_013:235 0.7830301075268818
207 sky130_013:235 sky130_013:236 0.7830301075268818
208 sky130_013:236 sky130_013:237 0.7830301075268818
209 sky130_013:237 sky130_013:238 0.7830301075268818
210 sky130_013:238 sky130_013:239 0.7830301075268818
211 sky130_013:239 sky130_013:240 0.7830301075268818
212 sky130_013:240 sky130_013:19 0.7830301075268818
213 sky130_013:20 sky130_013:241 0.7461941176470588
214 sky130_013:241 sky130_013:242 0.7461941176470588
215 sky130_013:242 sky130_013:243 0.7461941176470588
216 sky130_013:243 sky130_013:244 0.7461941176470588
217 sky130_013:244 sky130_013:245 0.7461941176470588
218 sky130_013:245 sky130_013:246 0.7461941176470588
219 sky130_013:246 sky130_013:247 0.7461941176470588
220 sky130_013:247 sky130_013:248 0.7461941176470588
221 sky130_013:248 sky130_013:249 0.7461941176470588
222 sky130_013:249 sky130_013:250 0.7461941176470588
223 sky130_013:250 sky130_013:251 0.7461941176470588
224 sky130_013:251 sky130_013:252 0.7461941176470588
225 sky130_013:252 sky130_013:253 0.7461941176470588
226 sky130_013:253 sky130_013:254 0.7461941176470588
227 sky130_013:254 sky130_013:255 0.7461941176470588
228 sky130_013:255 sky130_013:256 0.7461941176470588
229 sky130_013:256 sky130_013:21 0.7461941176470588
230 sky130_013:22 sky130_013:257 0.7556425000000001
231 sky130_013:257 sky130_013:258 0.7556425000000001
232 sky130_013:258 sky130_013:259 0.7556425000000001
233 sky130_013:259 sky130_013:260 0.7556425000000001
234 sky130_013:260 sky130_013:261 0.7556425000000001
235 sky130_013:261 sky130_013:262 0.7556425000000001
236 sky130_013:262 sky130_013:263 0.7556425000000001
237 sky130_013:263 sky130_013:264 0.7556425000000001
238 sky130_013:264 sky130_013:265 0.7556425000000001
239 sky130_013:265 sky130_013:266 0.7556425000000001
240 sky130_013:266 sky130_013:267 0.7556425000000001
241 sky130_013:267 sky130_013:268 0.7556425000000001
242 sky130_013:268 sky130_013:269 0.7556425000000001
243 sky130_013:269 sky130_013:270 0.7556425000000001
244 sky130_013:270 sky130_013:271 0.7556425000000001
245 sky130_013:271 sky130_013:272 0.7556425000000001
246 sky130_013:272 sky130_013:273 0.7556425000000001
247 sky130_013:273 sky130_013:274 0.7556425000000001
248 sky130_013:274 sky130_013:275 0.7556425000000001
249 sky130_013:275 sky130_013:23 0.7556425000000001
250 sky130_013:24 sky130_013:276 0.7145566666666667
251 sky130_013:276 sky130_013:277 0.7145566666666667
252 sky130_013:277 sky130_013:278 0.7145566666666667
253 sky130_013:278 sky130_013:279 0.7145566666666667
254 sky130_013:279 sky130_013:280 0.7145566666666667
255 sky130_013:280 sky130_013:281 0.7145566666666667
256 sky130_013:281 sky130_013:282 0.7145566666666667
257 sky130_013:282 sky130_013:283 0.7145566666666667
258 sky130_013:283 sky130_013:284 0.7145566666666667
259 sky130_013:284 sky130_013:25 0.7145566666666667
260 sky130_013:26 sky130_013:285 0.7709424242424242
261 sky130_013:285 sky130_013:286 0.7709424242424242
262 sky130_013:286 sky130_013:287 0.7709424242424242
263 sky130_013:287 sky130_013:288 0.7709424242424242
264 sky130_013:288 sky130_013:289 0.7709424242424242
265 sky130_013:289 sky130_013:290 0.7709424242424242
266 sky130_013:290 sky130_013:291 0.7709424242424242
267 sky130_013:291 sky130_013:292 0.7709424242424242
268 sky130_013:292 sky130_013:293 0.7709424242424242
269 sky130_013:293 sky130_013:294 0.7709424242424242
270 sky130_013:294 sky130_013:27 0.7709424242424242
271 drv:X sky130_013:28 4.5
272 sky130_013:28 sky130_013:29 3.41
273 sky130_013:29 sky130_013:1 3.41
274 ld1:A sky130_013:30 4.5
275 sky130_013:30 sky130_013:31 3.41
276 sky130_013:31 sky130_013:14 3.41
277 ld2:A2 sky130_013:32 4.5
278 sky130_013:32 sky130_013:11 3.41
279 ld3:A2 sky130_013:33 4.5
280 sky130_013:33 sky130_013:27 3.41
281 ld4:A sky130_013:34 4.5
282 sky130_013:34 sky130_013:20 3.41
283 sky130_013:20 sky130_013:19 3.41
284 ld5:A sky130_013:35 4.5
285 sky130_013:35 sky130_013:36 3.41
286 sky130_013:36 sky130_013:23 3.41
287 ld6:A sky130_013:37 4.5
288 sky130_013:37 sky130_013:38 3.41
289 sky130_013:38 sky130_013:9 3.41
290 ld7:A2 sky130_013:39 4.5
291 sky130_013:39 sky130_013:5 3.41
292 ld8:A sky130_013:40 4.5
293 sky130_013:40 sky130_013:16 3.41
294 sky130_013:16 sky130_013:24 3.41
295 sky130_013:3 sky130_013:2 3.41
296 sky130_013:4 sky130_013:6 3.41
297 sky130_013:10 sky130_013:7 3.41
298 sky130_013:12 sky130_013:13 3.41
299 sky130_013:15 sky130_013:8 3.41
300 sky130_013:17 sky130_013:18 3.41
301 sky130_013:21 sky130_013:22 3.41
302 sky130_013:26 sky130_013:25 3.41
*END
