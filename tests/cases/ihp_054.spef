*SPEF "IEEE 1481-1998"
*DESIGN "ihp_054"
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

*D_NET ihp_054 77.4040974399996
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A0 I *D sg13g2_mux2_1
*I ld2:B I *D sg13g2_nand2_1
*I ld3:B I *D sg13g2_nand2b_1
*CAP
1 ihp_054:9 0.44286240625
2 ihp_054:10 0.44286240625
3 ihp_054:11 0.44286240625
4 ihp_054:12 0.44286240625
5 ihp_054:13 0.44286240625
6 ihp_054:14 0.44286240625
7 ihp_054:15 0.44286240625
8 ihp_054:16 0.44286240625
9 ihp_054:17 0.44286240625
10 ihp_054:18 0.44286240625
11 ihp_054:19 0.44286240625
12 ihp_054:20 0.44286240625
13 ihp_054:21 0.44286240625
14 ihp_054:22 0.44286240625
15 ihp_054:23 0.44286240625
16 ihp_054:2 0.44286240625
17 ihp_054:24 0.3416894331428572
18 ihp_054:25 0.3416894331428572
19 ihp_054:26 0.3416894331428572
20 ihp_054:27 0.3416894331428572
21 ihp_054:28 0.3416894331428572
22 ihp_054:29 0.3416894331428572
23 ihp_054:30 0.3416894331428572
24 ihp_054:31 0.3416894331428572
25 ihp_054:32 0.3416894331428572
26 ihp_054:33 0.3416894331428572
27 ihp_054:34 0.3416894331428572
28 ihp_054:35 0.3416894331428572
29 ihp_054:36 0.3416894331428572
30 ihp_054:37 0.3416894331428572
31 ihp_054:38 0.3416894331428572
32 ihp_054:39 0.3416894331428572
33 ihp_054:40 0.3416894331428572
34 ihp_054:41 0.3416894331428572
35 ihp_054:42 0.3416894331428572
36 ihp_054:43 0.3416894331428572
37 ihp_054:44 0.3416894331428572
38 ihp_054:45 0.3416894331428572
39 ihp_054:46 0.3416894331428572
40 ihp_054:47 0.3416894331428572
41 ihp_054:48 0.3416894331428572
42 ihp_054:49 0.3416894331428572
43 ihp_054:50 0.3416894331428572
44 ihp_054:51 0.3416894331428572
45 ihp_054:52 0.3416894331428572
46 ihp_054:53 0.3416894331428572
47 ihp_054:54 0.3416894331428572
48 ihp_054:55 0.3416894331428572
49 ihp_054:56 0.3416894331428572
50 ihp_054:57 0.3416894331428572
51 ld1:A0 0.3416894331428572
52 ihp_054:58 0.43863158181818185
53 ihp_054:59 0.43863158181818185
54 ihp_054:60 0.43863158181818185
55 ihp_054:61 0.43863158181818185
56 ihp_054:62 0.43863158181818185
57 ihp_054:63 0.43863158181818185
58 ihp_054:64 0.43863158181818185
59 ihp_054:65 0.43863158181818185
60 ihp_054:66 0.43863158181818185
61 ihp_054:67 0.43863158181818185
62 ihp_054:5 0.43863158181818185
63 ihp_054:68 0.3396160868571429
64 ihp_054:69 0.3396160868571429
65 ihp_054:70 0.3396160868571429
66 ihp_054:71 0.3396160868571429
67 ihp_054:72 0.3396160868571429
68 ihp_054:73 0.3396160868571429
69 ihp_054:74 0.3396160868571429
70 ihp_054:75 0.3396160868571429
71 ihp_054:76 0.3396160868571429
72 ihp_054:77 0.3396160868571429
73 ihp_054:78 0.3396160868571429
74 ihp_054:79 0.3396160868571429
75 ihp_054:80 0.3396160868571429
76 ihp_054:81 0.3396160868571429
77 ihp_054:82 0.3396160868571429
78 ihp_054:83 0.3396160868571429
79 ihp_054:84 0.3396160868571429
80 ihp_054:85 0.3396160868571429
81 ihp_054:86 0.3396160868571429
82 ihp_054:87 0.3396160868571429
83 ihp_054:88 0.3396160868571429
84 ihp_054:89 0.3396160868571429
85 ihp_054:90 0.3396160868571429
86 ihp_054:91 0.3396160868571429
87 ihp_054:92 0.3396160868571429
88 ihp_054:93 0.3396160868571429
89 ihp_054:94 0.3396160868571429
90 ihp_054:95 0.3396160868571429
91 ihp_054:96 0.3396160868571429
92 ihp_054:97 0.3396160868571429
93 ihp_054:98 0.3396160868571429
94 ihp_054:99 0.3396160868571429
95 ihp_054:100 0.3396160868571429
96 ihp_054:101 0.3396160868571429
97 ld3:B 0.3396160868571429
98 ihp_054:102 0.4632664326923077
99 ihp_054:103 0.4632664326923077
100 ihp_054:104 0.4632664326923077
101 ihp_054:105 0.4632664326923077
102 ihp_054:106 0.4632664326923077
103 ihp_054:107 0.4632664326923077
104 ihp_054:108 0.4632664326923077
105 ihp_054:109 0.4632664326923077
106 ihp_054:110 0.4632664326923077
107 ihp_054:111 0.4632664326923077
108 ihp_054:112 0.4632664326923077
109 ihp_054:113 0.4632664326923077
110 ihp_054:114 0.4632664326923077
111 ihp_054:115 0.4632664326923077
112 ihp_054:116 0.4632664326923077
113 ihp_054:117 0.4632664326923077
114 ihp_054:118 0.4632664326923077
115 ihp_054:119 0.4632664326923077
116 ihp_054:120 0.4632664326923077
117 ihp_054:121 0.4632664326923077
118 ihp_054:122 0.4632664326923077
119 ihp_054:123 0.4632664326923077
120 ihp_054:124 0.4632664326923077
121 ihp_054:125 0.4632664326923077
122 ihp_054:126 0.4632664326923077
123 ihp_054:127 0.4632664326923077
124 ihp_054:128 0.4632664326923077
125 ihp_054:129 0.4632664326923077
126 ihp_054:130 0.4632664326923077
127 ihp_054:131 0.4632664326923077
128 ihp_054:132 0.4632664326923077
129 ihp_054:133 0.4632664326923077
130 ihp_054:134 0.4632664326923077
131 ihp_054:135 0.4632664326923077
132 ihp_054:136 0.4632664326923077
133 ihp_054:137 0.4632664326923077
134 ihp_054:138 0.4632664326923077
135 ihp_054:139 0.4632664326923077
136 ihp_054:140 0.4632664326923077
137 ihp_054:141 0.4632664326923077
138 ihp_054:142 0.4632664326923077
139 ihp_054:143 0.4632664326923077
140 ihp_054:144 0.4632664326923077
141 ihp_054:145 0.4632664326923077
142 ihp_054:146 0.4632664326923077
143 ihp_054:147 0.4632664326923077
144 ihp_054:148 0.4632664326923077
145 ihp_054:149 0.4632664326923077
146 ihp_054:150 0.4632664326923077
147 ihp_054:151 0.4632664326923077
148 ihp_054:152 0.4632664326923077
149 ihp_054:7 0.4632664326923077
150 ihp_054:153 0.3376500738461539
151 ihp_054:154 0.3376500738461539
152 ihp_054:155 0.3376500738461539
153 ihp_054:156 0.3376500738461539
154 ihp_054:157 0.3376500738461539
155 ihp_054:158 0.3376500738461539
156 ihp_054:159 0.3376500738461539
157 ihp_054:160 0.3376500738461539
158 ihp_054:161 0.3376500738461539
159 ihp_054:162 0.3376500738461539
160 ihp_054:163 0.3376500738461539
161 ihp_054:164 0.3376500738461539
162 ihp_054:165 0.3376500738461539
163 ihp_054:166 0.3376500738461539
164 ihp_054:167 0.3376500738461539
165 ihp_054:168 0.3376500738461539
166 ihp_054:169 0.3376500738461539
167 ihp_054:170 0.3376500738461539
168 ihp_054:171 0.3376500738461539
169 ihp_054:172 0.3376500738461539
170 ihp_054:173 0.3376500738461539
171 ihp_054:174 0.3376500738461539
172 ihp_054:175 0.3376500738461539
173 ihp_054:176 0.3376500738461539
174 ihp_054:177 0.3376500738461539
175 ihp_054:178 0.3376500738461539
176 ihp_054:179 0.3376500738461539
177 ihp_054:180 0.3376500738461539
178 ihp_054:181 0.3376500738461539
179 ihp_054:182 0.3376500738461539
180 ihp_054:183 0.3376500738461539
181 ihp_054:184 0.3376500738461539
182 ihp_054:185 0.3376500738461539
183 ihp_054:186 0.3376500738461539
184 ihp_054:187 0.3376500738461539
185 ihp_054:188 0.3376500738461539
186 ihp_054:189 0.3376500738461539
187 ihp_054:190 0.3376500738461539
188 ihp_054:191 0.3376500738461539
189 ihp_054:192 0.3376500738461539
190 ihp_054:193 0.3376500738461539
191 ihp_054:194 0.3376500738461539
192 ihp_054:195 0.3376500738461539
193 ihp_054:196 0.3376500738461539
194 ihp_054:197 0.3376500738461539
195 ihp_054:198 0.3376500738461539
196 ihp_054:199 0.3376500738461539
197 ihp_054:200 0.3376500738461539
198 ihp_054:201 0.3376500738461539
199 ihp_054:202 0.3376500738461539
200 ihp_054:203 0.3376500738461539
201 ld2:B 0.3376500738461539
*RES
1 ihp_054:1 ihp_054:9 2.4518828124999996
2 ihp_054:9 ihp_054:10 2.4518828124999996
3 ihp_054:10 ihp_054:11 2.4518828124999996
4 ihp_054:11 ihp_054:12 2.4518828124999996
5 ihp_054:12 ihp_054:13 2.4518828124999996
6 ihp_054:13 ihp_054:14 2.4518828124999996
7 ihp_054:14 ihp_054:15 2.4518828124999996
8 ihp_054:15 ihp_054:16 2.4518828124999996
9 ihp_054:16 ihp_054:17 2.4518828124999996
10 ihp_054:17 ihp_054:18 2.4518828124999996
11 ihp_054:18 ihp_054:19 2.4518828124999996
12 ihp_054:19 ihp_054:20 2.4518828124999996
13 ihp_054:20 ihp_054:21 2.4518828124999996
14 ihp_054:21 ihp_054:22 2.4518828124999996
15 ihp_054:22 ihp_054:23 2.4518828124999996
16 ihp_054:23 ihp_054:2 2.4518828124999996
17 ihp_054:3 ihp_054:24 4.191388392857143
18 ihp_054:24 ihp_054:25 4.191388392857143
19 ihp_054:25 ihp_054:26 4.191388392857143
20 ihp_054:26 ihp_054:27 4.191388392857143
21 ihp_054:27 ihp_054:28 4.191388392857143
22 ihp_054:28 ihp_054:29 4.191388392857143
23 ihp_054:29 ihp_054:30 4.191388392857143
24 ihp_054:30 ihp_054:31 4.191388392857143
25 ihp_054:31 ihp_054:32 4.191388392857143
26 ihp_054:32 ihp_054:33 4.191388392857143
27 ihp_054:33 ihp_054:34 4.191388392857143
28 ihp_054:34 ihp_054:35 4.191388392857143
29 ihp_054:35 ihp_054:36 4.191388392857143
30 ihp_054:36 ihp_054:37 4.191388392857143
31 ihp_054:37 ihp_054:38 4.191388392857143
32 ihp_054:38 ihp_054:39 4.191388392857143
33 ihp_054:39 ihp_054:40 4.191388392857143
34 ihp_054:40 ihp_054:41 4.191388392857143
35 ihp_054:41 ihp_054:42 4.191388392857143
36 ihp_054:42 ihp_054:43 4.191388392857143
37 ihp_054:43 ihp_054:44 4.191388392857143
38 ihp_054:44 ihp_054:45 4.191388392857143
39 ihp_054:45 ihp_054:46 4.191388392857143
40 ihp_054:46 ihp_054:47 4.191388392857143
41 ihp_054:47 ihp_054:48 4.191388392857143
42 ihp_054:48 ihp_054:49 4.191388392857143
43 ihp_054:49 ihp_054:50 4.191388392857143
44 ihp_054:50 ihp_054:51 4.191388392857143
45 ihp_054:51 ihp_054:52 4.191388392857143
46 ihp_054:52 ihp_054:53 4.191388392857143
47 ihp_054:53 ihp_054:54 4.191388392857143
48 ihp_054:54 ihp_054:55 4.191388392857143
49 ihp_054:55 ihp_054:56 4.191388392857143
50 ihp_054:56 ihp_054:57 4.191388392857143
51 ihp_054:57 ld1:A0 4.191388392857143
52 ihp_054:4 ihp_054:58 2.42845909090909
53 ihp_054:58 ihp_054:59 2.42845909090909
54 ihp_054:59 ihp_054:60 2.42845909090909
55 ihp_054:60 ihp_054:61 2.42845909090909
56 ihp_054:61 ihp_054:62 2.42845909090909
57 ihp_054:62 ihp_054:63 2.42845909090909
58 ihp_054:63 ihp_054:64 2.42845909090909
59 ihp_054:64 ihp_054:65 2.42845909090909
60 ihp_054:65 ihp_054:66 2.42845909090909
61 ihp_054:66 ihp_054:67 2.42845909090909
62 ihp_054:67 ihp_054:5 2.42845909090909
63 ihp_054:6 ihp_054:68 4.165955357142857
64 ihp_054:68 ihp_054:69 4.165955357142857
65 ihp_054:69 ihp_054:70 4.165955357142857
66 ihp_054:70 ihp_054:71 4.165955357142857
67 ihp_054:71 ihp_054:72 4.165955357142857
68 ihp_054:72 ihp_054:73 4.165955357142857
69 ihp_054:73 ihp_054:74 4.165955357142857
70 ihp_054:74 ihp_054:75 4.165955357142857
71 ihp_054:75 ihp_054:76 4.165955357142857
72 ihp_054:76 ihp_054:77 4.165955357142857
73 ihp_054:77 ihp_054:78 4.165955357142857
74 ihp_054:78 ihp_054:79 4.165955357142857
75 ihp_054:79 ihp_054:80 4.165955357142857
76 ihp_054:80 ihp_054:81 4.165955357142857
77 ihp_054:81 ihp_054:82 4.165955357142857
78 ihp_054:82 ihp_054:83 4.165955357142857
79 ihp_054:83 ihp_054:84 4.165955357142857
80 ihp_054:84 ihp_054:85 4.165955357142857
81 ihp_054:85 ihp_054:86 4.165955357142857
82 ihp_054:86 ihp_054:87 4.165955357142857
83 ihp_054:87 ihp_054:88 4.165955357142857
84 ihp_054:88 ihp_054:89 4.165955357142857
85 ihp_054:89 ihp_054:90 4.165955357142857
86 ihp_054:90 ihp_054:91 4.165955357142857
87 ihp_054:91 ihp_054:92 4.165955357142857
88 ihp_054:92 ihp_054:93 4.165955357142857
89 ihp_054:93 ihp_054:94 4.165955357142857
90 ihp_054:94 ihp_054:95 4.165955357142857
91 ihp_054:95 ihp_054:96 4.165955357142857
92 ihp_054:96 ihp_054:97 4.165955357142857
93 ihp_054:97 ihp_054:98 4.165955357142857
94 ihp_054:98 ihp_054:99 4.165955357142857
95 ihp_054:99 ihp_054:100 4.165955357142857
96 ihp_054:100 ihp_054:101 4.165955357142857
97 ihp_054:101 ld3:B 4.165955357142857
98 ihp_054:1 ihp_054:102 2.5648485576923075
99 ihp_054:102 ihp_054:103 2.5648485576923075
100 ihp_054:103 ihp_054:104 2.5648485576923075
101 ihp_054:104 ihp_054:105 2.5648485576923075
102 ihp_054:105 ihp_054:106 2.5648485576923075
103 ihp_054:106 ihp_054:107 2.5648485576923075
104 ihp_054:107 ihp_054:108 2.5648485576923075
105 ihp_054:108 ihp_054:109 2.5648485576923075
106 ihp_054:109 ihp_054:110 2.5648485576923075
107 ihp_054:110 ihp_054:111 2.5648485576923075
108 ihp_054:111 ihp_054:112 2.5648485576923075
109 ihp_054:112 ihp_054:113 2.5648485576923075
110 ihp_054:113 ihp_054:114 2.5648485576923075
111 ihp_054:114 ihp_054:115 2.5648485576923075
112 ihp_054:115 ihp_054:116 2.5648485576923075
113 ihp_054:116 ihp_054:117 2.5648485576923075
114 ihp_054:117 ihp_054:118 2.5648485576923075
115 ihp_054:118 ihp_054:119 2.5648485576923075
116 ihp_054:119 ihp_054:120 2.5648485576923075
117 ihp_054:120 ihp_054:121 2.5648485576923075
118 ihp_054:121 ihp_054:122 2.5648485576923075
119 ihp_054:122 ihp_054:123 2.5648485576923075
120 ihp_054:123 ihp_054:124 2.5648485576923075
121 ihp_054:124 ihp_054:125 2.5648485576923075
122 ihp_054:125 ihp_054:126 2.5648485576923075
123 ihp_054:126 ihp_054:127 2.5648485576923075
124 ihp_054:127 ihp_054:128 2.5648485576923075
125 ihp_054:128 ihp_054:129 2.5648485576923075
126 ihp_054:129 ihp_054:130 2.5648485576923075
127 ihp_054:130 ihp_054:131 2.5648485576923075
128 ihp_054:131 ihp_054:132 2.5648485576923075
129 ihp_054:132 ihp_054:133 2.5648485576923075
130 ihp_054:133 ihp_054:134 2.5648485576923075
131 ihp_054:134 ihp_054:135 2.5648485576923075
132 ihp_054:135 ihp_054:136 2.5648485576923075
133 ihp_054:136 ihp_054:137 2.5648485576923075
134 ihp_054:137 ihp_054:138 2.5648485576923075
135 ihp_054:138 ihp_054:139 2.5648485576923075
136 ihp_054:139 ihp_054:140 2.5648485576923075
137 ihp_054:140 ihp_054:141 2.5648485576923075
138 ihp_054:141 ihp_054:142 2.5648485576923075
139 ihp_054:142 ihp_054:143 2.5648485576923075
140 ihp_054:143 ihp_054:144 2.5648485576923075
141 ihp_054:144 ihp_054:145 2.5648485576923075
142 ihp_054:145 ihp_054:146 2.5648485576923075
143 ihp_054:146 ihp_054:147 2.5648485576923075
144 ihp_054:147 ihp_054:148 2.5648485576923075
145 ihp_054:148 ihp_054:149 2.5648485576923075
146 ihp_054:149 ihp_054:150 2.5648485576923075
147 ihp_054:150 ihp_054:151 2.5648485576923075
148 ihp_054:151 ihp_054:152 2.5648485576923075
149 ihp_054:152 ihp_054:7 2.5648485576923075
150 ihp_054:8 ihp_054:153 4.141838942307692
151 ihp_054:153 ihp_054:154 4.141838942307692
152 ihp_054:154 ihp_054:155 4.141838942307692
153 ihp_054:155 ihp_054:156 4.141838942307692
154 ihp_054:156 ihp_054:157 4.141838942307692
155 ihp_054:157 ihp_054:158 4.141838942307692
156 ihp_054:158 ihp_054:159 4.141838942307692
157 ihp_054:159 ihp_054:160 4.141838942307692
158 ihp_054:160 ihp_054:161 4.141838942307692
159 ihp_054:161 ihp_054:162 4.141838942307692
160 ihp_054:162 ihp_054:163 4.141838942307692
161 ihp_054:163 ihp_054:164 4.141838942307692
162 ihp_054:164 ihp_054:165 4.141838942307692
163 ihp_054:165 ihp_054:166 4.141838942307692
164 ihp_054:166 ihp_054:167 4.141838942307692
165 ihp_054:167 ihp_054:168 4.141838942307692
166 ihp_054:168 ihp_054:169 4.141838942307692
167 ihp_054:169 ihp_054:170 4.141838942307692
168 ihp_054:170 ihp_054:171 4.141838942307692
169 ihp_054:171 ihp_054:172 4.141838942307692
170 ihp_054:172 ihp_054:173 4.141838942307692
171 ihp_054:173 ihp_054:174 4.141838942307692
172 ihp_054:174 ihp_054:175 4.141838942307692
173 ihp_054:175 ihp_054:176 4.141838942307692
174 ihp_054:176 ihp_054:177 4.141838942307692
175 ihp_054:177 ihp_054:178 4.141838942307692
176 ihp_054:178 ihp_054:179 4.141838942307692
177 ihp_054:179 ihp_054:180 4.141838942307692
178 ihp_054:180 ihp_054:181 4.141838942307692
179 ihp_054:181 ihp_054:182 4.141838942307692
180 ihp_054:182 ihp_054:183 4.141838942307692
181 ihp_054:183 ihp_054:184 4.141838942307692
182 ihp_054:184 ihp_054:185 4.141838942307692
183 ihp_054:185 ihp_054:186 4.141838942307692
184 ihp_054:186 ihp_054:187 4.141838942307692
185 ihp_054:187 ihp_054:188 4.141838942307692
186 ihp_054:188 ihp_054:189 4.141838942307692
187 ihp_054:189 ihp_054:190 4.141838942307692
188 ihp_054:190 ihp_054:191 4.141838942307692
189 ihp_054:191 ihp_054:192 4.141838942307692
190 ihp_054:192 ihp_054:193 4.141838942307692
191 ihp_054:193 ihp_054:194 4.141838942307692
192 ihp_054:194 ihp_054:195 4.141838942307692
193 ihp_054:195 ihp_054:196 4.141838942307692
194 ihp_054:196 ihp_054:197 4.141838942307692
195 ihp_054:197 ihp_054:198 4.141838942307692
196 ihp_054:198 ihp_054:199 4.141838942307692
197 ihp_054:199 ihp_054:200 4.141838942307692
198 ihp_054:200 ihp_054:201 4.141838942307692
199 ihp_054:201 ihp_054:202 4.141838942307692
200 ihp_054:202 ihp_054:203 4.141838942307692
201 ihp_054:203 ld2:B 4.141838942307692
202 drv:X ihp_054:1 20.0
203 ld1:A0 ihp_054:4 20.0
204 ihp_054:3 ihp_054:2 20.0
205 ihp_054:6 ihp_054:5 20.0
206 ihp_054:8 ihp_054:7 20.0
*END
