*SPEF "IEEE 1481-1998"
*DESIGN "ihp_029"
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

*D_NET ihp_029 100.43100510000015
*CONN
*I drv:Y O *D sg13g2_nand2_1
*I ld1:A I *D sg13g2_inv_1
*I ld2:A0 I *D sg13g2_mux2_1
*I ld3:A_N I *D sg13g2_nand2b_1
*I ld4:B I *D sg13g2_nand2_1
*I ld5:B I *D sg13g2_nand2b_1
*CAP
1 ihp_029:32 0.29986227
2 ihp_029:2 0.29986227
3 ihp_029:33 0.4000374
4 ihp_029:34 0.4000374
5 ihp_029:35 0.4000374
6 ihp_029:36 0.4000374
7 ihp_029:37 0.4000374
8 ihp_029:4 0.4000374
9 ihp_029:38 0.4467268989473685
10 ihp_029:39 0.4467268989473685
11 ihp_029:40 0.4467268989473685
12 ihp_029:41 0.4467268989473685
13 ihp_029:42 0.4467268989473685
14 ihp_029:43 0.4467268989473685
15 ihp_029:44 0.4467268989473685
16 ihp_029:45 0.4467268989473685
17 ihp_029:46 0.4467268989473685
18 ihp_029:47 0.4467268989473685
19 ihp_029:48 0.4467268989473685
20 ihp_029:49 0.4467268989473685
21 ihp_029:50 0.4467268989473685
22 ihp_029:51 0.4467268989473685
23 ihp_029:52 0.4467268989473685
24 ihp_029:53 0.4467268989473685
25 ihp_029:54 0.4467268989473685
26 ihp_029:55 0.4467268989473685
27 ihp_029:5 0.4467268989473685
28 ihp_029:56 0.4502543348571429
29 ihp_029:57 0.4502543348571429
30 ihp_029:58 0.4502543348571429
31 ihp_029:59 0.4502543348571429
32 ihp_029:60 0.4502543348571429
33 ihp_029:61 0.4502543348571429
34 ihp_029:62 0.4502543348571429
35 ihp_029:63 0.4502543348571429
36 ihp_029:64 0.4502543348571429
37 ihp_029:65 0.4502543348571429
38 ihp_029:66 0.4502543348571429
39 ihp_029:67 0.4502543348571429
40 ihp_029:68 0.4502543348571429
41 ihp_029:69 0.4502543348571429
42 ihp_029:70 0.4502543348571429
43 ihp_029:71 0.4502543348571429
44 ihp_029:72 0.4502543348571429
45 ihp_029:73 0.4502543348571429
46 ihp_029:74 0.4502543348571429
47 ihp_029:75 0.4502543348571429
48 ihp_029:76 0.4502543348571429
49 ihp_029:77 0.4502543348571429
50 ihp_029:78 0.4502543348571429
51 ihp_029:79 0.4502543348571429
52 ihp_029:80 0.4502543348571429
53 ihp_029:81 0.4502543348571429
54 ihp_029:82 0.4502543348571429
55 ihp_029:83 0.4502543348571429
56 ihp_029:84 0.4502543348571429
57 ihp_029:85 0.4502543348571429
58 ihp_029:86 0.4502543348571429
59 ihp_029:87 0.4502543348571429
60 ihp_029:88 0.4502543348571429
61 ihp_029:89 0.4502543348571429
62 ihp_029:7 0.4502543348571429
63 ihp_029:90 0.41465153250000003
64 ihp_029:91 0.41465153250000003
65 ihp_029:92 0.41465153250000003
66 ihp_029:93 0.41465153250000003
67 ihp_029:94 0.41465153250000003
68 ihp_029:95 0.41465153250000003
69 ihp_029:96 0.41465153250000003
70 ihp_029:8 0.41465153250000003
71 ihp_029:97 0.464332618909091
72 ihp_029:98 0.464332618909091
73 ihp_029:99 0.464332618909091
74 ihp_029:100 0.464332618909091
75 ihp_029:101 0.464332618909091
76 ihp_029:102 0.464332618909091
77 ihp_029:103 0.464332618909091
78 ihp_029:104 0.464332618909091
79 ihp_029:105 0.464332618909091
80 ihp_029:106 0.464332618909091
81 ihp_029:107 0.464332618909091
82 ihp_029:108 0.464332618909091
83 ihp_029:109 0.464332618909091
84 ihp_029:110 0.464332618909091
85 ihp_029:111 0.464332618909091
86 ihp_029:112 0.464332618909091
87 ihp_029:113 0.464332618909091
88 ihp_029:114 0.464332618909091
89 ihp_029:115 0.464332618909091
90 ihp_029:116 0.464332618909091
91 ihp_029:117 0.464332618909091
92 ihp_029:118 0.464332618909091
93 ihp_029:119 0.464332618909091
94 ihp_029:120 0.464332618909091
95 ihp_029:121 0.464332618909091
96 ihp_029:122 0.464332618909091
97 ihp_029:123 0.464332618909091
98 ihp_029:124 0.464332618909091
99 ihp_029:125 0.464332618909091
100 ihp_029:126 0.464332618909091
101 ihp_029:127 0.464332618909091
102 ihp_029:128 0.464332618909091
103 ihp_029:129 0.464332618909091
104 ihp_029:130 0.464332618909091
105 ihp_029:131 0.464332618909091
106 ihp_029:132 0.464332618909091
107 ihp_029:133 0.464332618909091
108 ihp_029:134 0.464332618909091
109 ihp_029:135 0.464332618909091
110 ihp_029:136 0.464332618909091
111 ihp_029:137 0.464332618909091
112 ihp_029:138 0.464332618909091
113 ihp_029:139 0.464332618909091
114 ihp_029:140 0.464332618909091
115 ihp_029:141 0.464332618909091
116 ihp_029:142 0.464332618909091
117 ihp_029:143 0.464332618909091
118 ihp_029:144 0.464332618909091
119 ihp_029:145 0.464332618909091
120 ihp_029:146 0.464332618909091
121 ihp_029:147 0.464332618909091
122 ihp_029:148 0.464332618909091
123 ihp_029:149 0.464332618909091
124 ihp_029:150 0.464332618909091
125 ihp_029:10 0.464332618909091
126 ihp_029:151 0.42441914666666675
127 ihp_029:152 0.42441914666666675
128 ihp_029:153 0.42441914666666675
129 ihp_029:154 0.42441914666666675
130 ihp_029:155 0.42441914666666675
131 ihp_029:156 0.42441914666666675
132 ihp_029:157 0.42441914666666675
133 ihp_029:158 0.42441914666666675
134 ihp_029:11 0.42441914666666675
135 ihp_029:159 0.4379155971428572
136 ihp_029:160 0.4379155971428572
137 ihp_029:161 0.4379155971428572
138 ihp_029:162 0.4379155971428572
139 ihp_029:163 0.4379155971428572
140 ihp_029:164 0.4379155971428572
141 ihp_029:165 0.4379155971428572
142 ihp_029:166 0.4379155971428572
143 ihp_029:167 0.4379155971428572
144 ihp_029:168 0.4379155971428572
145 ihp_029:169 0.4379155971428572
146 ihp_029:170 0.4379155971428572
147 ihp_029:171 0.4379155971428572
148 ihp_029:13 0.4379155971428572
149 ihp_029:172 0.44687511509433964
150 ihp_029:173 0.44687511509433964
151 ihp_029:174 0.44687511509433964
152 ihp_029:175 0.44687511509433964
153 ihp_029:176 0.44687511509433964
154 ihp_029:177 0.44687511509433964
155 ihp_029:178 0.44687511509433964
156 ihp_029:179 0.44687511509433964
157 ihp_029:180 0.44687511509433964
158 ihp_029:181 0.44687511509433964
159 ihp_029:182 0.44687511509433964
160 ihp_029:183 0.44687511509433964
161 ihp_029:184 0.44687511509433964
162 ihp_029:185 0.44687511509433964
163 ihp_029:186 0.44687511509433964
164 ihp_029:187 0.44687511509433964
165 ihp_029:188 0.44687511509433964
166 ihp_029:189 0.44687511509433964
167 ihp_029:190 0.44687511509433964
168 ihp_029:191 0.44687511509433964
169 ihp_029:192 0.44687511509433964
170 ihp_029:193 0.44687511509433964
171 ihp_029:194 0.44687511509433964
172 ihp_029:195 0.44687511509433964
173 ihp_029:196 0.44687511509433964
174 ihp_029:197 0.44687511509433964
175 ihp_029:198 0.44687511509433964
176 ihp_029:199 0.44687511509433964
177 ihp_029:200 0.44687511509433964
178 ihp_029:201 0.44687511509433964
179 ihp_029:202 0.44687511509433964
180 ihp_029:203 0.44687511509433964
181 ihp_029:204 0.44687511509433964
182 ihp_029:205 0.44687511509433964
183 ihp_029:206 0.44687511509433964
184 ihp_029:207 0.44687511509433964
185 ihp_029:208 0.44687511509433964
186 ihp_029:209 0.44687511509433964
187 ihp_029:210 0.44687511509433964
188 ihp_029:211 0.44687511509433964
189 ihp_029:212 0.44687511509433964
190 ihp_029:213 0.44687511509433964
191 ihp_029:214 0.44687511509433964
192 ihp_029:215 0.44687511509433964
193 ihp_029:216 0.44687511509433964
194 ihp_029:217 0.44687511509433964
195 ihp_029:218 0.44687511509433964
196 ihp_029:219 0.44687511509433964
197 ihp_029:220 0.44687511509433964
198 ihp_029:221 0.44687511509433964
199 ihp_029:222 0.44687511509433964
200 ihp_029:223 0.44687511509433964
201 ihp_029:14 0.44687511509433964
202 ihp_029:224 0.46495066434782617
203 ihp_029:225 0.46495066434782617
204 ihp_029:226 0.46495066434782617
205 ihp_029:227 0.46495066434782617
206 ihp_029:228 0.46495066434782617
207 ihp_029:229 0.46495066434782617
208 ihp_029:230 0.46495066434782617
209 ihp_029:231 0.46495066434782617
210 ihp_029:232 0.46495066434782617
211 ihp_029:233 0.46495066434782617
212 ihp_029:234 0.46495066434782617
213 ihp_029:235 0.46495066434782617
214 ihp_029:236 0.46495066434782617
215 ihp_029:237 0.46495066434782617
216 ihp_029:238 0.46495066434782617
217 ihp_029:239 0.46495066434782617
218 ihp_029:240 0.46495066434782617
219 ihp_029:241 0.46495066434782617
220 ihp_029:242 0.46495066434782617
221 ihp_029:243 0.46495066434782617
222 ihp_029:244 0.46495066434782617
223 ihp_029:245 0.46495066434782617
224 ihp_029:16 0.46495066434782617
*RES
1 ihp_029:1 ihp_029:32 0.8555437499999998
2 ihp_029:32 ihp_029:2 0.8555437499999998
3 ihp_029:3 ihp_029:33 1.1008124999999997
4 ihp_029:33 ihp_029:34 1.1008124999999997
5 ihp_029:34 ihp_029:35 1.1008124999999997
6 ihp_029:35 ihp_029:36 1.1008124999999997
7 ihp_029:36 ihp_029:37 1.1008124999999997
8 ihp_029:37 ihp_029:4 1.1008124999999997
9 ihp_029:3 ihp_029:38 1.2292914473684207
10 ihp_029:38 ihp_029:39 1.2292914473684207
11 ihp_029:39 ihp_029:40 1.2292914473684207
12 ihp_029:40 ihp_029:41 1.2292914473684207
13 ihp_029:41 ihp_029:42 1.2292914473684207
14 ihp_029:42 ihp_029:43 1.2292914473684207
15 ihp_029:43 ihp_029:44 1.2292914473684207
16 ihp_029:44 ihp_029:45 1.2292914473684207
17 ihp_029:45 ihp_029:46 1.2292914473684207
18 ihp_029:46 ihp_029:47 1.2292914473684207
19 ihp_029:47 ihp_029:48 1.2292914473684207
20 ihp_029:48 ihp_029:49 1.2292914473684207
21 ihp_029:49 ihp_029:50 1.2292914473684207
22 ihp_029:50 ihp_029:51 1.2292914473684207
23 ihp_029:51 ihp_029:52 1.2292914473684207
24 ihp_029:52 ihp_029:53 1.2292914473684207
25 ihp_029:53 ihp_029:54 1.2292914473684207
26 ihp_029:54 ihp_029:55 1.2292914473684207
27 ihp_029:55 ihp_029:5 1.2292914473684207
28 ihp_029:6 ihp_029:56 1.284630714285714
29 ihp_029:56 ihp_029:57 1.284630714285714
30 ihp_029:57 ihp_029:58 1.284630714285714
31 ihp_029:58 ihp_029:59 1.284630714285714
32 ihp_029:59 ihp_029:60 1.284630714285714
33 ihp_029:60 ihp_029:61 1.284630714285714
34 ihp_029:61 ihp_029:62 1.284630714285714
35 ihp_029:62 ihp_029:63 1.284630714285714
36 ihp_029:63 ihp_029:64 1.284630714285714
37 ihp_029:64 ihp_029:65 1.284630714285714
38 ihp_029:65 ihp_029:66 1.284630714285714
39 ihp_029:66 ihp_029:67 1.284630714285714
40 ihp_029:67 ihp_029:68 1.284630714285714
41 ihp_029:68 ihp_029:69 1.284630714285714
42 ihp_029:69 ihp_029:70 1.284630714285714
43 ihp_029:70 ihp_029:71 1.284630714285714
44 ihp_029:71 ihp_029:72 1.284630714285714
45 ihp_029:72 ihp_029:73 1.284630714285714
46 ihp_029:73 ihp_029:74 1.284630714285714
47 ihp_029:74 ihp_029:75 1.284630714285714
48 ihp_029:75 ihp_029:76 1.284630714285714
49 ihp_029:76 ihp_029:77 1.284630714285714
50 ihp_029:77 ihp_029:78 1.284630714285714
51 ihp_029:78 ihp_029:79 1.284630714285714
52 ihp_029:79 ihp_029:80 1.284630714285714
53 ihp_029:80 ihp_029:81 1.284630714285714
54 ihp_029:81 ihp_029:82 1.284630714285714
55 ihp_029:82 ihp_029:83 1.284630714285714
56 ihp_029:83 ihp_029:84 1.284630714285714
57 ihp_029:84 ihp_029:85 1.284630714285714
58 ihp_029:85 ihp_029:86 1.284630714285714
59 ihp_029:86 ihp_029:87 1.284630714285714
60 ihp_029:87 ihp_029:88 1.284630714285714
61 ihp_029:88 ihp_029:89 1.284630714285714
62 ihp_029:89 ihp_029:7 1.284630714285714
63 ihp_029:7 ihp_029:90 1.1830515624999998
64 ihp_029:90 ihp_029:91 1.1830515624999998
65 ihp_029:91 ihp_029:92 1.1830515624999998
66 ihp_029:92 ihp_029:93 1.1830515624999998
67 ihp_029:93 ihp_029:94 1.1830515624999998
68 ihp_029:94 ihp_029:95 1.1830515624999998
69 ihp_029:95 ihp_029:96 1.1830515624999998
70 ihp_029:96 ihp_029:8 1.1830515624999998
71 ihp_029:9 ihp_029:97 1.277738409090909
72 ihp_029:97 ihp_029:98 1.277738409090909
73 ihp_029:98 ihp_029:99 1.277738409090909
74 ihp_029:99 ihp_029:100 1.277738409090909
75 ihp_029:100 ihp_029:101 1.277738409090909
76 ihp_029:101 ihp_029:102 1.277738409090909
77 ihp_029:102 ihp_029:103 1.277738409090909
78 ihp_029:103 ihp_029:104 1.277738409090909
79 ihp_029:104 ihp_029:105 1.277738409090909
80 ihp_029:105 ihp_029:106 1.277738409090909
81 ihp_029:106 ihp_029:107 1.277738409090909
82 ihp_029:107 ihp_029:108 1.277738409090909
83 ihp_029:108 ihp_029:109 1.277738409090909
84 ihp_029:109 ihp_029:110 1.277738409090909
85 ihp_029:110 ihp_029:111 1.277738409090909
86 ihp_029:111 ihp_029:112 1.277738409090909
87 ihp_029:112 ihp_029:113 1.277738409090909
88 ihp_029:113 ihp_029:114 1.277738409090909
89 ihp_029:114 ihp_029:115 1.277738409090909
90 ihp_029:115 ihp_029:116 1.277738409090909
91 ihp_029:116 ihp_029:117 1.277738409090909
92 ihp_029:117 ihp_029:118 1.277738409090909
93 ihp_029:118 ihp_029:119 1.277738409090909
94 ihp_029:119 ihp_029:120 1.277738409090909
95 ihp_029:120 ihp_029:121 1.277738409090909
96 ihp_029:121 ihp_029:122 1.277738409090909
97 ihp_029:122 ihp_029:123 1.277738409090909
98 ihp_029:123 ihp_029:124 1.277738409090909
99 ihp_029:124 ihp_029:125 1.277738409090909
100 ihp_029:125 ihp_029:126 1.277738409090909
101 ihp_029:126 ihp_029:127 1.277738409090909
102 ihp_029:127 ihp_029:128 1.277738409090909
103 ihp_029:128 ihp_029:129 1.277738409090909
104 ihp_029:129 ihp_029:130 1.277738409090909
105 ihp_029:130 ihp_029:131 1.277738409090909
106 ihp_029:131 ihp_029:132 1.277738409090909
107 ihp_029:132 ihp_029:133 1.277738409090909
108 ihp_029:133 ihp_029:134 1.277738409090909
109 ihp_029:134 ihp_029:135 1.277738409090909
110 ihp_029:135 ihp_029:136 1.277738409090909
111 ihp_029:136 ihp_029:137 1.277738409090909
112 ihp_029:137 ihp_029:138 1.277738409090909
113 ihp_029:138 ihp_029:139 1.277738409090909
114 ihp_029:139 ihp_029:140 1.277738409090909
115 ihp_029:140 ihp_029:141 1.277738409090909
116 ihp_029:141 ihp_029:142 1.277738409090909
117 ihp_029:142 ihp_029:143 1.277738409090909
118 ihp_029:143 ihp_029:144 1.277738409090909
119 ihp_029:144 ihp_029:145 1.277738409090909
120 ihp_029:145 ihp_029:146 1.277738409090909
121 ihp_029:146 ihp_029:147 1.277738409090909
122 ihp_029:147 ihp_029:148 1.277738409090909
123 ihp_029:148 ihp_029:149 1.277738409090909
124 ihp_029:149 ihp_029:150 1.277738409090909
125 ihp_029:150 ihp_029:10 1.277738409090909
126 ihp_029:10 ihp_029:151 1.1679055555555555
127 ihp_029:151 ihp_029:152 1.1679055555555555
128 ihp_029:152 ihp_029:153 1.1679055555555555
129 ihp_029:153 ihp_029:154 1.1679055555555555
130 ihp_029:154 ihp_029:155 1.1679055555555555
131 ihp_029:155 ihp_029:156 1.1679055555555555
132 ihp_029:156 ihp_029:157 1.1679055555555555
133 ihp_029:157 ihp_029:158 1.1679055555555555
134 ihp_029:158 ihp_029:11 1.1679055555555555
135 ihp_029:12 ihp_029:159 1.2494267857142858
136 ihp_029:159 ihp_029:160 1.2494267857142858
137 ihp_029:160 ihp_029:161 1.2494267857142858
138 ihp_029:161 ihp_029:162 1.2494267857142858
139 ihp_029:162 ihp_029:163 1.2494267857142858
140 ihp_029:163 ihp_029:164 1.2494267857142858
141 ihp_029:164 ihp_029:165 1.2494267857142858
142 ihp_029:165 ihp_029:166 1.2494267857142858
143 ihp_029:166 ihp_029:167 1.2494267857142858
144 ihp_029:167 ihp_029:168 1.2494267857142858
145 ihp_029:168 ihp_029:169 1.2494267857142858
146 ihp_029:169 ihp_029:170 1.2494267857142858
147 ihp_029:170 ihp_029:171 1.2494267857142858
148 ihp_029:171 ihp_029:13 1.2494267857142858
149 ihp_029:6 ihp_029:172 1.2749893867924527
150 ihp_029:172 ihp_029:173 1.2749893867924527
151 ihp_029:173 ihp_029:174 1.2749893867924527
152 ihp_029:174 ihp_029:175 1.2749893867924527
153 ihp_029:175 ihp_029:176 1.2749893867924527
154 ihp_029:176 ihp_029:177 1.2749893867924527
155 ihp_029:177 ihp_029:178 1.2749893867924527
156 ihp_029:178 ihp_029:179 1.2749893867924527
157 ihp_029:179 ihp_029:180 1.2749893867924527
158 ihp_029:180 ihp_029:181 1.2749893867924527
159 ihp_029:181 ihp_029:182 1.2749893867924527
160 ihp_029:182 ihp_029:183 1.2749893867924527
161 ihp_029:183 ihp_029:184 1.2749893867924527
162 ihp_029:184 ihp_029:185 1.2749893867924527
163 ihp_029:185 ihp_029:186 1.2749893867924527
164 ihp_029:186 ihp_029:187 1.2749893867924527
165 ihp_029:187 ihp_029:188 1.2749893867924527
166 ihp_029:188 ihp_029:189 1.2749893867924527
167 ihp_029:189 ihp_029:190 1.2749893867924527
168 ihp_029:190 ihp_029:191 1.2749893867924527
169 ihp_029:191 ihp_029:192 1.2749893867924527
170 ihp_029:192 ihp_029:193 1.2749893867924527
171 ihp_029:193 ihp_029:194 1.2749893867924527
172 ihp_029:194 ihp_029:195 1.2749893867924527
173 ihp_029:195 ihp_029:196 1.2749893867924527
174 ihp_029:196 ihp_029:197 1.2749893867924527
175 ihp_029:197 ihp_029:198 1.2749893867924527
176 ihp_029:198 ihp_029:199 1.2749893867924527
177 ihp_029:199 ihp_029:200 1.2749893867924527
178 ihp_029:200 ihp_029:201 1.2749893867924527
179 ihp_029:201 ihp_029:202 1.2749893867924527
180 ihp_029:202 ihp_029:203 1.2749893867924527
181 ihp_029:203 ihp_029:204 1.2749893867924527
182 ihp_029:204 ihp_029:205 1.2749893867924527
183 ihp_029:205 ihp_029:206 1.2749893867924527
184 ihp_029:206 ihp_029:207 1.2749893867924527
185 ihp_029:207 ihp_029:208 1.2749893867924527
186 ihp_029:208 ihp_029:209 1.2749893867924527
187 ihp_029:209 ihp_029:210 1.2749893867924527
188 ihp_029:210 ihp_029:211 1.2749893867924527
189 ihp_029:211 ihp_029:212 1.2749893867924527
190 ihp_029:212 ihp_029:213 1.2749893867924527
191 ihp_029:213 ihp_029:214 1.2749893867924527
192 ihp_029:214 ihp_029:215 1.2749893867924527
193 ihp_029:215 ihp_029:216 1.2749893867924527
194 ihp_029:216 ihp_029:217 1.2749893867924527
195 ihp_029:217 ihp_029:218 1.2749893867924527
196 ihp_029:218 ihp_029:219 1.2749893867924527
197 ihp_029:219 ihp_029:220 1.2749893867924527
198 ihp_029:220 ihp_029:221 1.2749893867924527
199 ihp_029:221 ihp_029:222 1.2749893867924527
200 ihp_029:222 ihp_029:223 1.2749893867924527
201 ihp_029:223 ihp_029:14 1.2749893867924527
202 ihp_029:15 ihp_029:224 1.2794391304347825
203 ihp_029:224 ihp_029:225 1.2794391304347825
204 ihp_029:225 ihp_029:226 1.2794391304347825
205 ihp_029:226 ihp_029:227 1.2794391304347825
206 ihp_029:227 ihp_029:228 1.2794391304347825
207 ihp_029:228 ihp_029:229 1.2794391304347825
208 ihp_029:229 ihp_029:230 1.2794391304347825
209 ihp_029:230 ihp_029:231 1.2794391304347825
210 ihp_029:231 ihp_029:232 1.2794391304347825
211 ihp_029:232 ihp_029:233 1.2794391304347825
212 ihp_029:233 ihp_029:234 1.2794391304347825
213 ihp_029:234 ihp_029:235 1.2794391304347825
214 ihp_029:235 ihp_029:236 1.2794391304347825
215 ihp_029:236 ihp_029:237 1.2794391304347825
216 ihp_029:237 ihp_029:238 1.2794391304347825
217 ihp_029:238 ihp_029:239 1.2794391304347825
218 ihp_029:239 ihp_029:240 1.2794391304347825
219 ihp_029:240 ihp_029:241 1.2794391304347825
220 ihp_029:241 ihp_029:242 1.2794391304347825
221 ihp_029:242 ihp_029:243 1.2794391304347825
222 ihp_029:243 ihp_029:244 1.2794391304347825
223 ihp_029:244 ihp_029:245 1.2794391304347825
224 ihp_029:245 ihp_029:16 1.2794391304347825
225 drv:Y ihp_029:17 20.0
226 ihp_029:17 ihp_029:18 20.0
227 ihp_029:18 ihp_029:19 20.0
228 ihp_029:19 ihp_029:1 20.0
229 ld1:A ihp_029:20 20.0
230 ihp_029:20 ihp_029:21 20.0
231 ihp_029:21 ihp_029:22 20.0
232 ihp_029:22 ihp_029:8 20.0
233 ld2:A0 ihp_029:23 20.0
234 ihp_029:23 ihp_029:24 20.0
235 ihp_029:24 ihp_029:4 20.0
236 ld3:A_N ihp_029:25 20.0
237 ihp_029:25 ihp_029:26 20.0
238 ihp_029:26 ihp_029:11 20.0
239 ld4:B ihp_029:27 20.0
240 ihp_029:27 ihp_029:28 20.0
241 ihp_029:28 ihp_029:29 20.0
242 ihp_029:29 ihp_029:13 20.0
243 ld5:B ihp_029:30 20.0
244 ihp_029:30 ihp_029:31 20.0
245 ihp_029:31 ihp_029:16 20.0
246 ihp_029:3 ihp_029:2 20.0
247 ihp_029:5 ihp_029:6 20.0
248 ihp_029:9 ihp_029:7 20.0
249 ihp_029:10 ihp_029:12 20.0
250 ihp_029:15 ihp_029:14 20.0
*END
