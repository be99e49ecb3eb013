*SPEF "IEEE 1481-1998"
*DESIGN "ihp_007"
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

*D_NET ihp_007 78.00260310000024
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A I *D sg13g2_nand2_1
*CAP
1 ihp_007:4 0.34282283190184054
2 ihp_007:5 0.34282283190184054
3 ihp_007:6 0.34282283190184054
4 ihp_007:7 0.34282283190184054
5 ihp_007:8 0.34282283190184054
6 ihp_007:9 0.34282283190184054
7 ihp_007:10 0.34282283190184054
8 ihp_007:11 0.34282283190184054
9 ihp_007:12 0.34282283190184054
10 ihp_007:13 0.34282283190184054
11 ihp_007:14 0.34282283190184054
12 ihp_007:15 0.34282283190184054
13 ihp_007:16 0.34282283190184054
14 ihp_007:17 0.34282283190184054
15 ihp_007:18 0.34282283190184054
16 ihp_007:19 0.34282283190184054
17 ihp_007:20 0.34282283190184054
18 ihp_007:21 0.34282283190184054
19 ihp_007:22 0.34282283190184054
20 ihp_007:23 0.34282283190184054
21 ihp_007:24 0.34282283190184054
22 ihp_007:25 0.34282283190184054
23 ihp_007:26 0.34282283190184054
24 ihp_007:27 0.34282283190184054
25 ihp_007:28 0.34282283190184054
26 ihp_007:29 0.34282283190184054
27 ihp_007:30 0.34282283190184054
28 ihp_007:31 0.34282283190184054
29 ihp_007:32 0.34282283190184054
30 ihp_007:33 0.34282283190184054
31 ihp_007:34 0.34282283190184054
32 ihp_007:35 0.34282283190184054
33 ihp_007:36 0.34282283190184054
34 ihp_007:37 0.34282283190184054
35 ihp_007:38 0.34282283190184054
36 ihp_007:39 0.34282283190184054
37 ihp_007:40 0.34282283190184054
38 ihp_007:41 0.34282283190184054
39 ihp_007:42 0.34282283190184054
40 ihp_007:43 0.34282283190184054
41 ihp_007:44 0.34282283190184054
42 ihp_007:45 0.34282283190184054
43 ihp_007:46 0.34282283190184054
44 ihp_007:47 0.34282283190184054
45 ihp_007:48 0.34282283190184054
46 ihp_007:49 0.34282283190184054
47 ihp_007:50 0.34282283190184054
48 ihp_007:51 0.34282283190184054
49 ihp_007:52 0.34282283190184054
50 ihp_007:53 0.34282283190184054
51 ihp_007:54 0.34282283190184054
52 ihp_007:55 0.34282283190184054
53 ihp_007:56 0.34282283190184054
54 ihp_007:57 0.34282283190184054
55 ihp_007:58 0.34282283190184054
56 ihp_007:59 0.34282283190184054
57 ihp_007:60 0.34282283190184054
58 ihp_007:61 0.34282283190184054
59 ihp_007:62 0.34282283190184054
60 ihp_007:63 0.34282283190184054
61 ihp_007:64 0.34282283190184054
62 ihp_007:65 0.34282283190184054
63 ihp_007:66 0.34282283190184054
64 ihp_007:67 0.34282283190184054
65 ihp_007:68 0.34282283190184054
66 ihp_007:69 0.34282283190184054
67 ihp_007:70 0.34282283190184054
68 ihp_007:71 0.34282283190184054
69 ihp_007:72 0.34282283190184054
70 ihp_007:73 0.34282283190184054
71 ihp_007:74 0.34282283190184054
72 ihp_007:75 0.34282283190184054
73 ihp_007:76 0.34282283190184054
74 ihp_007:77 0.34282283190184054
75 ihp_007:78 0.34282283190184054
76 ihp_007:79 0.34282283190184054
77 ihp_007:80 0.34282283190184054
78 ihp_007:81 0.34282283190184054
79 ihp_007:82 0.34282283190184054
80 ihp_007:83 0.34282283190184054
81 ihp_007:84 0.34282283190184054
82 ihp_007:85 0.34282283190184054
83 ihp_007:86 0.34282283190184054
84 ihp_007:87 0.34282283190184054
85 ihp_007:88 0.34282283190184054
86 ihp_007:89 0.34282283190184054
87 ihp_007:90 0.34282283190184054
88 ihp_007:91 0.34282283190184054
89 ihp_007:92 0.34282283190184054
90 ihp_007:93 0.34282283190184054
91 ihp_007:94 0.34282283190184054
92 ihp_007:95 0.34282283190184054
93 ihp_007:96 0.34282283190184054
94 ihp_007:97 0.34282283190184054
95 ihp_007:98 0.34282283190184054
96 ihp_007:99 0.34282283190184054
97 ihp_007:100 0.34282283190184054
98 ihp_007:101 0.34282283190184054
99 ihp_007:102 0.34282283190184054
100 ihp_007:103 0.34282283190184054
101 ihp_007:104 0.34282283190184054
102 ihp_007:105 0.34282283190184054
103 ihp_007:106 0.34282283190184054
104 ihp_007:107 0.34282283190184054
105 ihp_007:108 0.34282283190184054
106 ihp_007:109 0.34282283190184054
107 ihp_007:110 0.34282283190184054
108 ihp_007:111 0.34282283190184054
109 ihp_007:112 0.34282283190184054
110 ihp_007:113 0.34282283190184054
111 ihp_007:114 0.34282283190184054
112 ihp_007:115 0.34282283190184054
113 ihp_007:116 0.34282283190184054
114 ihp_007:117 0.34282283190184054
115 ihp_007:118 0.34282283190184054
116 ihp_007:119 0.34282283190184054
117 ihp_007:120 0.34282283190184054
118 ihp_007:121 0.34282283190184054
119 ihp_007:122 0.34282283190184054
120 ihp_007:123 0.34282283190184054
121 ihp_007:124 0.34282283190184054
122 ihp_007:125 0.34282283190184054
123 ihp_007:126 0.34282283190184054
124 ihp_007:127 0.34282283190184054
125 ihp_007:128 0.34282283190184054
126 ihp_007:129 0.34282283190184054
127 ihp_007:130 0.34282283190184054
128 ihp_007:131 0.34282283190184054
129 ihp_007:132 0.34282283190184054
130 ihp_007:133 0.34282283190184054
131 ihp_007:134 0.34282283190184054
132 ihp_007:135 0.34282283190184054
133 ihp_007:136 0.34282283190184054
134 ihp_007:137 0.34282283190184054
135 ihp_007:138 0.34282283190184054
136 ihp_007:139 0.34282283190184054
137 ihp_007:140 0.34282283190184054
138 ihp_007:141 0.34282283190184054
139 ihp_007:142 0.34282283190184054
140 ihp_007:143 0.34282283190184054
141 ihp_007:144 0.34282283190184054
142 ihp_007:145 0.34282283190184054
143 ihp_007:146 0.34282283190184054
144 ihp_007:147 0.34282283190184054
145 ihp_007:148 0.34282283190184054
146 ihp_007:149 0.34282283190184054
147 ihp_007:150 0.34282283190184054
148 ihp_007:151 0.34282283190184054
149 ihp_007:152 0.34282283190184054
150 ihp_007:153 0.34282283190184054
151 ihp_007:154 0.34282283190184054
152 ihp_007:155 0.34282283190184054
153 ihp_007:156 0.34282283190184054
154 ihp_007:157 0.34282283190184054
155 ihp_007:158 0.34282283190184054
156 ihp_007:159 0.34282283190184054
157 ihp_007:160 0.34282283190184054
158 ihp_007:161 0.34282283190184054
159 ihp_007:162 0.34282283190184054
160 ihp_007:163 0.34282283190184054
161 ihp_007:164 0.34282283190184054
162 ihp_007:165 0.34282283190184054
163 ihp_007:1 0.34282283190184054
164 ihp_007:166 0.46088503124999997
165 ihp_007:167 0.46088503124999997
166 ihp_007:168 0.46088503124999997
167 ihp_007:169 0.46088503124999997
168 ihp_007:170 0.46088503124999997
169 ihp_007:171 0.46088503124999997
170 ihp_007:172 0.46088503124999997
171 ihp_007:173 0.46088503124999997
172 ihp_007:174 0.46088503124999997
173 ihp_007:175 0.46088503124999997
174 ihp_007:176 0.46088503124999997
175 ihp_007:177 0.46088503124999997
176 ihp_007:178 0.46088503124999997
177 ihp_007:179 0.46088503124999997
178 ihp_007:180 0.46088503124999997
179 ihp_007:181 0.46088503124999997
180 ihp_007:182 0.46088503124999997
181 ihp_007:183 0.46088503124999997
182 ihp_007:184 0.46088503124999997
183 ihp_007:185 0.46088503124999997
184 ihp_007:186 0.46088503124999997
185 ihp_007:187 0.46088503124999997
186 ihp_007:188 0.46088503124999997
187 ihp_007:189 0.46088503124999997
188 ihp_007:190 0.46088503124999997
189 ihp_007:191 0.46088503124999997
190 ihp_007:192 0.46088503124999997
191 ihp_007:193 0.46088503124999997
192 ihp_007:194 0.46088503124999997
193 ihp_007:195 0.46088503124999997
194 ihp_007:196 0.46088503124999997
195 ihp_007:197 0.46088503124999997
196 ihp_007:198 0.46088503124999997
197 ihp_007:199 0.46088503124999997
198 ihp_007:200 0.46088503124999997
199 ihp_007:201 0.46088503124999997
200 ihp_007:202 0.46088503124999997
201 ihp_007:203 0.46088503124999997
202 ihp_007:204 0.46088503124999997
203 ihp_007:205 0.46088503124999997
204 ihp_007:206 0.46088503124999997
205 ihp_007:207 0.46088503124999997
206 ihp_007:208 0.46088503124999997
207 ihp_007:209 0.46088503124999997
208 ihp_007:210 0.46088503124999997
209 ihp_007:211 0.46088503124999997
210 ihp_007:212 0.46088503124999997
211 ihp_007:3 0.46088503124999997
*RES
1 drv:X ihp_007:4 4.2052914110429445
2 ihp_007:4 ihp_007:5 4.2052914110429445
3 ihp_007:5 ihp_007:6 4.2052914110429445
4 ihp_007:6 ihp_007:7 4.2052914110429445
5 ihp_007:7 ihp_007:8 4.2052914110429445
6 ihp_007:8 ihp_007:9 4.2052914110429445
7 ihp_007:9 ihp_007:10 4.2052914110429445
8 ihp_007:10 ihp_007:11 4.2052914110429445
9 ihp_007:11 ihp_007:12 4.2052914110429445
10 ihp_007:12 ihp_007:13 4.2052914110429445
11 ihp_007:13 ihp_007:14 4.2052914110429445
12 ihp_007:14 ihp_007:15 4.2052914110429445
13 ihp_007:15 ihp_007:16 4.2052914110429445
14 ihp_007:16 ihp_007:17 4.2052914110429445
15 ihp_007:17 ihp_007:18 4.2052914110429445
16 ihp_007:18 ihp_007:19 4.2052914110429445
17 ihp_007:19 ihp_007:20 4.2052914110429445
18 ihp_007:20 ihp_007:21 4.2052914110429445
19 ihp_007:21 ihp_007:22 4.2052914110429445
20 ihp_007:22 ihp_007:23 4.2052914110429445
21 ihp_007:23 ihp_007:24 4.2052914110429445
22 ihp_007:24 ihp_007:25 4.2052914110429445
23 ihp_007:25 ihp_007:26 4.2052914110429445
24 ihp_007:26 ihp_007:27 4.2052914110429445
25 ihp_007:27 ihp_007:28 4.2052914110429445
26 ihp_007:28 ihp_007:29 4.2052914110429445
27 ihp_007:29 ihp_007:30 4.2052914110429445
28 ihp_007:30 ihp_007:31 4.2052914110429445
29 ihp_007:31 ihp_007:32 4.2052914110429445
30 ihp_007:32 ihp_007:33 4.2052914110429445
31 ihp_007:33 ihp_007:34 4.2052914110429445
32 ihp_007:34 ihp_007:35 4.2052914110429445
33 ihp_007:35 ihp_007:36 4.2052914110429445
34 ihp_007:36 ihp_007:37 4.2052914110429445
35 ihp_007:37 ihp_007:38 4.2052914110429445
36 ihp_007:38 ihp_007:39 4.2052914110429445
37 ihp_007:39 ihp_007:40 4.2052914110429445
38 ihp_007:40 ihp_007:41 4.2052914110429445
39 ihp_007:41 ihp_007:42 4.2052914110429445
40 ihp_007:42 ihp_007:43 4.2052914110429445
41 ihp_007:43 ihp_007:44 4.2052914110429445
42 ihp_007:44 ihp_007:45 4.2052914110429445
43 ihp_007:45 ihp_007:46 4.2052914110429445
44 ihp_007:46 ihp_007:47 4.2052914110429445
45 ihp_007:47 ihp_007:48 4.2052914110429445
46 ihp_007:48 ihp_007:49 4.2052914110429445
47 ihp_007:49 ihp_007:50 4.2052914110429445
48 ihp_007:50 ihp_007:51 4.2052914110429445
49 ihp_007:51 ihp_007:52 4.2052914110429445
50 ihp_007:52 ihp_007:53 4.2052914110429445
51 ihp_007:53 ihp_007:54 4.2052914110429445
52 ihp_007:54 ihp_007:55 4.2052914110429445
53 ihp_007:55 ihp_007:56 4.2052914110429445
54 ihp_007:56 ihp_007:57 4.2052914110429445
55 ihp_007:57 ihp_007:58 4.2052914110429445
56 ihp_007:58 ihp_007:59 4.2052914110429445
57 ihp_007:59 ihp_007:60 4.2052914110429445
58 ihp_007:60 ihp_007:61 4.2052914110429445
59 ihp_007:61 ihp_007:62 4.2052914110429445
60 ihp_007:62 ihp_007:63 4.2052914110429445
61 ihp_007:63 ihp_007:64 4.2052914110429445
62 ihp_007:64 ihp_007:65 4.2052914110429445
63 ihp_007:65 ihp_007:66 4.2052914110429445
64 ihp_007:66 ihp_007:67 4.2052914110429445
65 ihp_007:67 ihp_007:68 4.2052914110429445
66 ihp_007:68 ihp_007:69 4.2052914110429445
67 ihp_007:69 ihp_007:70 4.2052914110429445
68 ihp_007:70 ihp_007:71 4.2052914110429445
69 ihp_007:71 ihp_007:72 4.2052914110429445
70 ihp_007:72 ihp_007:73 4.2052914110429445
71 ihp_007:73 ihp_007:74 4.2052914110429445
72 ihp_007:74 ihp_007:75 4.2052914110429445
73 ihp_007:75 ihp_007:76 4.2052914110429445
74 ihp_007:76 ihp_007:77 4.2052914110429445
75 ihp_007:77 ihp_007:78 4.2052914110429445
76 ihp_007:78 ihp_007:79 4.2052914110429445
77 ihp_007:79 ihp_007:80 4.2052914110429445
78 ihp_007:80 ihp_007:81 4.2052914110429445
79 ihp_007:81 ihp_007:82 4.2052914110429445
80 ihp_007:82 ihp_007:83 4.2052914110429445
81 ihp_007:83 ihp_007:84 4.2052914110429445
82 ihp_007:84 ihp_007:85 4.2052914110429445
83 ihp_007:85 ihp_007:86 4.2052914110429445
84 ihp_007:86 ihp_007:87 4.2052914110429445
85 ihp_007:87 ihp_007:88 4.2052914110429445
86 ihp_007:88 ihp_007:89 4.2052914110429445
87 ihp_007:89 ihp_007:90 4.2052914110429445
88 ihp_007:90 ihp_007:91 4.2052914110429445
89 ihp_007:91 ihp_007:92 4.2052914110429445
90 ihp_007:92 ihp_007:93 4.2052914110429445
91 ihp_007:93 ihp_007:94 4.2052914110429445
92 ihp_007:94 ihp_007:95 4.2052914110429445
93 ihp_007:95 ihp_007:96 4.2052914110429445
94 ihp_007:96 ihp_007:97 4.2052914110429445
95 ihp_007:97 ihp_007:98 4.2052914110429445
96 ihp_007:98 ihp_007:99 4.2052914110429445
97 ihp_007:99 ihp_007:100 4.2052914110429445
98 ihp_007:100 ihp_007:101 4.2052914110429445
99 ihp_007:101 ihp_007:102 4.2052914110429445
100 ihp_007:102 ihp_007:103 4.2052914110429445
101 ihp_007:103 ihp_007:104 4.2052914110429445
102 ihp_007:104 ihp_007:105 4.2052914110429445
103 ihp_007:105 ihp_007:106 4.2052914110429445
104 ihp_007:106 ihp_007:107 4.2052914110429445
105 ihp_007:107 ihp_007:108 4.2052914110429445
106 ihp_007:108 ihp_007:109 4.2052914110429445
107 ihp_007:109 ihp_007:110 4.2052914110429445
108 ihp_007:110 ihp_007:111 4.2052914110429445
109 ihp_007:111 ihp_007:112 4.2052914110429445
110 ihp_007:112 ihp_007:113 4.2052914110429445
111 ihp_007:113 ihp_007:114 4.2052914110429445
112 ihp_007:114 ihp_007:115 4.2052914110429445
113 ihp_007:115 ihp_007:116 4.2052914110429445
114 ihp_007:116 ihp_007:117 4.2052914110429445
115 ihp_007:117 ihp_007:118 4.2052914110429445
116 ihp_007:118 ihp_007:119 4.2052914110429445
117 ihp_007:119 ihp_007:120 4.2052914110429445
118 ihp_007:120 ihp_007:121 4.2052914110429445
119 ihp_007:121 ihp_007:122 4.2052914110429445
120 ihp_007:122 ihp_007:123 4.2052914110429445
121 ihp_007:123 ihp_007:124 4.2052914110429445
122 ihp_007:124 ihp_007:125 4.2052914110429445
123 ihp_007:125 ihp_007:126 4.2052914110429445
124 ihp_007:126 ihp_007:127 4.2052914110429445
125 ihp_007:127 ihp_007:128 4.2052914110429445
126 ihp_007:128 ihp_007:129 4.2052914110429445
127 ihp_007:129 ihp_007:130 4.2052914110429445
128 ihp_007:130 ihp_007:131 4.2052914110429445
129 ihp_007:131 ihp_007:132 4.2052914110429445
130 ihp_007:132 ihp_007:133 4.2052914110429445
131 ihp_007:133 ihp_007:134 4.2052914110429445
132 ihp_007:134 ihp_007:135 4.2052914110429445
133 ihp_007:135 ihp_007:136 4.2052914110429445
134 ihp_007:136 ihp_007:137 4.2052914110429445
135 ihp_007:137 ihp_007:138 4.2052914110429445
136 ihp_007:138 ihp_007:139 4.2052914110429445
137 ihp_007:139 ihp_007:140 4.2052914110429445
138 ihp_007:140 ihp_007:141 4.2052914110429445
139 ihp_007:141 ihp_007:142 4.2052914110429445
140 ihp_007:142 ihp_007:143 4.2052914110429445
141 ihp_007:143 ihp_007:144 4.2052914110429445
142 ihp_007:144 ihp_007:145 4.2052914110429445
143 ihp_007:145 ihp_007:146 4.2052914110429445
144 ihp_007:146 ihp_007:147 4.2052914110429445
145 ihp_007:147 ihp_007:148 4.2052914110429445
146 ihp_007:148 ihp_007:149 4.2052914110429445
147 ihp_007:149 ihp_007:150 4.2052914110429445
148 ihp_007:150 ihp_007:151 4.2052914110429445
149 ihp_007:151 ihp_007:152 4.2052914110429445
150 ihp_007:152 ihp_007:153 4.2052914110429445
151 ihp_007:153 ihp_007:154 4.2052914110429445
152 ihp_007:154 ihp_007:155 4.2052914110429445
153 ihp_007:155 ihp_007:156 4.2052914110429445
154 ihp_007:156 ihp_007:157 4.2052914110429445
155 ihp_007:157 ihp_007:158 4.2052914110429445
156 ihp_007:158 ihp_007:159 4.2052914110429445
157 ihp_007:159 ihp_007:160 4.2052914110429445
158 ihp_007:160 ihp_007:161 4.2052914110429445
159 ihp_007:161 ihp_007:162 4.2052914110429445
160 ihp_007:162 ihp_007:163 4.2052914110429445
161 ihp_007:163 ihp_007:164 4.2052914110429445
162 ihp_007:164 ihp_007:165 4.2052914110429445
163 ihp_007:165 ihp_007:1 4.2052914110429445
164 ihp_007:2 ihp_007:166 2.551664062499999
165 ihp_007:166 ihp_007:167 2.551664062499999
166 ihp_007:167 ihp_007:168 2.551664062499999
167 ihp_007:168 ihp_007:169 2.551664062499999
168 ihp_007:169 ihp_007:170 2.551664062499999
169 ihp_007:170 ihp_007:171 2.551664062499999
170 ihp_007:171 ihp_007:172 2.551664062499999
171 ihp_007:172 ihp_007:173 2.551664062499999
172 ihp_007:173 ihp_007:174 2.551664062499999
173 ihp_007:174 ihp_007:175 2.551664062499999
174 ihp_007:175 ihp_007:176 2.551664062499999
175 ihp_007:176 ihp_007:177 2.551664062499999
176 ihp_007:177 ihp_007:178 2.551664062499999
177 ihp_007:178 ihp_007:179 2.551664062499999
178 ihp_007:179 ihp_007:180 2.551664062499999
179 ihp_007:180 ihp_007:181 2.551664062499999
180 ihp_007:181 ihp_007:182 2.551664062499999
181 ihp_007:182 ihp_007:183 2.551664062499999
182 ihp_007:183 ihp_007:184 2.551664062499999
183 ihp_007:184 ihp_007:185 2.551664062499999
184 ihp_007:185 ihp_007:186 2.551664062499999
185 ihp_007:186 ihp_007:187 2.551664062499999
186 ihp_007:187 ihp_007:188 2.551664062499999
187 ihp_007:188 ihp_007:189 2.551664062499999
188 ihp_007:189 ihp_007:190 2.551664062499999
189 ihp_007:190 ihp_007:191 2.551664062499999
190 ihp_007:191 ihp_007:192 2.551664062499999
191 ihp_007:192 ihp_007:193 2.551664062499999
192 ihp_007:193 ihp_007:194 2.551664062499999
193 ihp_007:194 ihp_007:195 2.551664062499999
194 ihp_007:195 ihp_007:196 2.551664062499999
195 ihp_007:196 ihp_007:197 2.551664062499999
196 ihp_007:197 ihp_007:198 2.551664062499999
197 ihp_007:198 ihp_007:199 2.551664062499999
198 ihp_007:199 ihp_007:200 2.551664062499999
199 ihp_007:200 ihp_007:201 2.551664062499999
200 ihp_007:201 ihp_007:202 2.551664062499999
201 ihp_007:202 ihp_007:203 2.551664062499999
202 ihp_007:203 ihp_007:204 2.551664062499999
203 ihp_007:204 ihp_007:205 2.551664062499999
204 ihp_007:205 ihp_007:206 2.551664062499999
205 ihp_007:206 ihp_007:207 2.551664062499999
206 ihp_007:207 ihp_007:208 2.551664062499999
207 ihp_007:208 ihp_007:209 2.551664062499999
208 ihp_007:209 ihp_007:210 2.551664062499999
209 ihp_007:210 ihp_007:211 2.551664062499999
210 ihp_007:211 ihp_007:212 2.551664062499999
211 ihp_007:212 ihp_007:3 2.551664062499999
212 ld1:A ihp_007:3 20.0
213 ihp_007:1 ihp_007:2 20.0
*END
