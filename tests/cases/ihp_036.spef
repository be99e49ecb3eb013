*SPEF "IEEE 1481-1998"
*DESIGN "ihp_036"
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

*D_NET ihp_036 89.0319886999998
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A0 I *D sg13g2_mux2_1
*I ld2:B I *D sg13g2_nand2b_1
*I ld3:B I *D sg13g2_nand2_1
*I ld4:A1 I *D sg13g2_mux2_1
*CAP
1 ihp_036:17 0.4500923076923077
2 ihp_036:18 0.4500923076923077
3 ihp_036:19 0.4500923076923077
4 ihp_036:20 0.4500923076923077
5 ihp_036:21 0.4500923076923077
6 ihp_036:22 0.4500923076923077
7 ihp_036:23 0.4500923076923077
8 ihp_036:24 0.4500923076923077
9 ihp_036:25 0.4500923076923077
10 ihp_036:26 0.4500923076923077
11 ihp_036:27 0.4500923076923077
12 ihp_036:28 0.4500923076923077
13 ihp_036:29 0.4500923076923077
14 ihp_036:30 0.4500923076923077
15 ihp_036:31 0.4500923076923077
16 ihp_036:32 0.4500923076923077
17 ihp_036:33 0.4500923076923077
18 ihp_036:34 0.4500923076923077
19 ihp_036:35 0.4500923076923077
20 ihp_036:36 0.4500923076923077
21 ihp_036:37 0.4500923076923077
22 ihp_036:38 0.4500923076923077
23 ihp_036:39 0.4500923076923077
24 ihp_036:40 0.4500923076923077
25 ihp_036:41 0.4500923076923077
26 ihp_036:42 0.4500923076923077
27 ihp_036:43 0.4500923076923077
28 ihp_036:44 0.4500923076923077
29 ihp_036:45 0.4500923076923077
30 ihp_036:46 0.4500923076923077
31 ihp_036:47 0.4500923076923077
32 ihp_036:48 0.4500923076923077
33 ihp_036:49 0.4500923076923077
34 ihp_036:50 0.4500923076923077
35 ihp_036:51 0.4500923076923077
36 ihp_036:52 0.4500923076923077
37 ihp_036:53 0.4500923076923077
38 ihp_036:54 0.4500923076923077
39 ihp_036:2 0.4500923076923077
40 ihp_036:55 0.4135514166666667
41 ihp_036:56 0.4135514166666667
42 ihp_036:57 0.4135514166666667
43 ihp_036:58 0.4135514166666667
44 ihp_036:59 0.4135514166666667
45 ihp_036:4 0.4135514166666667
46 ihp_036:60 0.4425836882352942
47 ihp_036:61 0.4425836882352942
48 ihp_036:62 0.4425836882352942
49 ihp_036:63 0.4425836882352942
50 ihp_036:64 0.4425836882352942
51 ihp_036:65 0.4425836882352942
52 ihp_036:66 0.4425836882352942
53 ihp_036:67 0.4425836882352942
54 ihp_036:68 0.4425836882352942
55 ihp_036:69 0.4425836882352942
56 ihp_036:70 0.4425836882352942
57 ihp_036:71 0.4425836882352942
58 ihp_036:72 0.4425836882352942
59 ihp_036:73 0.4425836882352942
60 ihp_036:74 0.4425836882352942
61 ihp_036:75 0.4425836882352942
62 ihp_036:5 0.4425836882352942
63 ihp_036:76 0.4453882352941176
64 ihp_036:77 0.4453882352941176
65 ihp_036:78 0.4453882352941176
66 ihp_036:79 0.4453882352941176
67 ihp_036:80 0.4453882352941176
68 ihp_036:81 0.4453882352941176
69 ihp_036:82 0.4453882352941176
70 ihp_036:83 0.4453882352941176
71 ihp_036:84 0.4453882352941176
72 ihp_036:85 0.4453882352941176
73 ihp_036:86 0.4453882352941176
74 ihp_036:87 0.4453882352941176
75 ihp_036:88 0.4453882352941176
76 ihp_036:89 0.4453882352941176
77 ihp_036:90 0.4453882352941176
78 ihp_036:91 0.4453882352941176
79 ihp_036:6 0.4453882352941176
80 ihp_036:92 0.45686772999999997
81 ihp_036:93 0.45686772999999997
82 ihp_036:94 0.45686772999999997
83 ihp_036:95 0.45686772999999997
84 ihp_036:96 0.45686772999999997
85 ihp_036:97 0.45686772999999997
86 ihp_036:98 0.45686772999999997
87 ihp_036:99 0.45686772999999997
88 ihp_036:100 0.45686772999999997
89 ihp_036:101 0.45686772999999997
90 ihp_036:102 0.45686772999999997
91 ihp_036:103 0.45686772999999997
92 ihp_036:104 0.45686772999999997
93 ihp_036:105 0.45686772999999997
94 ihp_036:106 0.45686772999999997
95 ihp_036:107 0.45686772999999997
96 ihp_036:108 0.45686772999999997
97 ihp_036:109 0.45686772999999997
98 ihp_036:110 0.45686772999999997
99 ihp_036:111 0.45686772999999997
100 ihp_036:112 0.45686772999999997
101 ihp_036:113 0.45686772999999997
102 ihp_036:114 0.45686772999999997
103 ihp_036:115 0.45686772999999997
104 ihp_036:116 0.45686772999999997
105 ihp_036:117 0.45686772999999997
106 ihp_036:118 0.45686772999999997
107 ihp_036:119 0.45686772999999997
108 ihp_036:120 0.45686772999999997
109 ihp_036:8 0.45686772999999997
110 ihp_036:121 0.44862217142857147
111 ihp_036:122 0.44862217142857147
112 ihp_036:123 0.44862217142857147
113 ihp_036:124 0.44862217142857147
114 ihp_036:125 0.44862217142857147
115 ihp_036:126 0.44862217142857147
116 ihp_036:127 0.44862217142857147
117 ihp_036:128 0.44862217142857147
118 ihp_036:129 0.44862217142857147
119 ihp_036:130 0.44862217142857147
120 ihp_036:131 0.44862217142857147
121 ihp_036:132 0.44862217142857147
122 ihp_036:133 0.44862217142857147
123 ihp_036:134 0.44862217142857147
124 ihp_036:135 0.44862217142857147
125 ihp_036:136 0.44862217142857147
126 ihp_036:137 0.44862217142857147
127 ihp_036:138 0.44862217142857147
128 ihp_036:139 0.44862217142857147
129 ihp_036:140 0.44862217142857147
130 ihp_036:9 0.44862217142857147
131 ihp_036:141 0.4531551999999999
132 ihp_036:142 0.4531551999999999
133 ihp_036:143 0.4531551999999999
134 ihp_036:144 0.4531551999999999
135 ihp_036:145 0.4531551999999999
136 ihp_036:146 0.4531551999999999
137 ihp_036:147 0.4531551999999999
138 ihp_036:148 0.4531551999999999
139 ihp_036:149 0.4531551999999999
140 ihp_036:150 0.4531551999999999
141 ihp_036:151 0.4531551999999999
142 ihp_036:152 0.4531551999999999
143 ihp_036:153 0.4531551999999999
144 ihp_036:154 0.4531551999999999
145 ihp_036:155 0.4531551999999999
146 ihp_036:156 0.4531551999999999
147 ihp_036:157 0.4531551999999999
148 ihp_036:158 0.4531551999999999
149 ihp_036:159 0.4531551999999999
150 ihp_036:160 0.4531551999999999
151 ihp_036:161 0.4531551999999999
152 ihp_036:162 0.4531551999999999
153 ihp_036:163 0.4531551999999999
154 ihp_036:164 0.4531551999999999
155 ihp_036:11 0.4531551999999999
156 ihp_036:165 0.45222279069767435
157 ihp_036:166 0.45222279069767435
158 ihp_036:167 0.45222279069767435
159 ihp_036:168 0.45222279069767435
160 ihp_036:169 0.45222279069767435
161 ihp_036:170 0.45222279069767435
162 ihp_036:171 0.45222279069767435
163 ihp_036:172 0.45222279069767435
164 ihp_036:173 0.45222279069767435
165 ihp_036:174 0.45222279069767435
166 ihp_036:175 0.45222279069767435
167 ihp_036:176 0.45222279069767435
168 ihp_036:177 0.45222279069767435
169 ihp_036:178 0.45222279069767435
170 ihp_036:179 0.45222279069767435
171 ihp_036:180 0.45222279069767435
172 ihp_036:181 0.45222279069767435
173 ihp_036:182 0.45222279069767435
174 ihp_036:183 0.45222279069767435
175 ihp_036:184 0.45222279069767435
176 ihp_036:185 0.45222279069767435
177 ihp_036:186 0.45222279069767435
178 ihp_036:187 0.45222279069767435
179 ihp_036:188 0.45222279069767435
180 ihp_036:189 0.45222279069767435
181 ihp_036:190 0.45222279069767435
182 ihp_036:191 0.45222279069767435
183 ihp_036:192 0.45222279069767435
184 ihp_036:193 0.45222279069767435
185 ihp_036:194 0.45222279069767435
186 ihp_036:195 0.45222279069767435
187 ihp_036:196 0.45222279069767435
188 ihp_036:197 0.45222279069767435
189 ihp_036:198 0.45222279069767435
190 ihp_036:199 0.45222279069767435
191 ihp_036:200 0.45222279069767435
192 ihp_036:201 0.45222279069767435
193 ihp_036:202 0.45222279069767435
194 ihp_036:203 0.45222279069767435
195 ihp_036:204 0.45222279069767435
196 ihp_036:205 0.45222279069767435
197 ihp_036:206 0.45222279069767435
198 ihp_036:13 0.45222279069767435
*RES
1 ihp_036:1 ihp_036:17 2.519538461538461
2 ihp_036:17 ihp_036:18 2.519538461538461
3 ihp_036:18 ihp_036:19 2.519538461538461
4 ihp_036:19 ihp_036:20 2.519538461538461
5 ihp_036:20 ihp_036:21 2.519538461538461
6 ihp_036:21 ihp_036:22 2.519538461538461
7 ihp_036:22 ihp_036:23 2.519538461538461
8 ihp_036:23 ihp_036:24 2.519538461538461
9 ihp_036:24 ihp_036:25 2.519538461538461
10 ihp_036:25 ihp_036:26 2.519538461538461
11 ihp_036:26 ihp_036:27 2.519538461538461
12 ihp_036:27 ihp_036:28 2.519538461538461
13 ihp_036:28 ihp_036:29 2.519538461538461
14 ihp_036:29 ihp_036:30 2.519538461538461
15 ihp_036:30 ihp_036:31 2.519538461538461
16 ihp_036:31 ihp_036:32 2.519538461538461
17 ihp_036:32 ihp_036:33 2.519538461538461
18 ihp_036:33 ihp_036:34 2.519538461538461
19 ihp_036:34 ihp_036:35 2.519538461538461
20 ihp_036:35 ihp_036:36 2.519538461538461
21 ihp_036:36 ihp_036:37 2.519538461538461
22 ihp_036:37 ihp_036:38 2.519538461538461
23 ihp_036:38 ihp_036:39 2.519538461538461
24 ihp_036:39 ihp_036:40 2.519538461538461
25 ihp_036:40 ihp_036:41 2.519538461538461
26 ihp_036:41 ihp_036:42 2.519538461538461
27 ihp_036:42 ihp_036:43 2.519538461538461
28 ihp_036:43 ihp_036:44 2.519538461538461
29 ihp_036:44 ihp_036:45 2.519538461538461
30 ihp_036:45 ihp_036:46 2.519538461538461
31 ihp_036:46 ihp_036:47 2.519538461538461
32 ihp_036:47 ihp_036:48 2.519538461538461
33 ihp_036:48 ihp_036:49 2.519538461538461
34 ihp_036:49 ihp_036:50 2.519538461538461
35 ihp_036:50 ihp_036:51 2.519538461538461
36 ihp_036:51 ihp_036:52 2.519538461538461
37 ihp_036:52 ihp_036:53 2.519538461538461
38 ihp_036:53 ihp_036:54 2.519538461538461
39 ihp_036:54 ihp_036:2 2.519538461538461
40 ihp_036:3 ihp_036:55 2.2896041666666664
41 ihp_036:55 ihp_036:56 2.2896041666666664
42 ihp_036:56 ihp_036:57 2.2896041666666664
43 ihp_036:57 ihp_036:58 2.2896041666666664
44 ihp_036:58 ihp_036:59 2.2896041666666664
45 ihp_036:59 ihp_036:4 2.2896041666666664
46 ihp_036:4 ihp_036:60 2.4503397058823526
47 ihp_036:60 ihp_036:61 2.4503397058823526
48 ihp_036:61 ihp_036:62 2.4503397058823526
49 ihp_036:62 ihp_036:63 2.4503397058823526
50 ihp_036:63 ihp_036:64 2.4503397058823526
51 ihp_036:64 ihp_036:65 2.4503397058823526
52 ihp_036:65 ihp_036:66 2.4503397058823526
53 ihp_036:66 ihp_036:67 2.4503397058823526
54 ihp_036:67 ihp_036:68 2.4503397058823526
55 ihp_036:68 ihp_036:69 2.4503397058823526
56 ihp_036:69 ihp_036:70 2.4503397058823526
57 ihp_036:70 ihp_036:71 2.4503397058823526
58 ihp_036:71 ihp_036:72 2.4503397058823526
59 ihp_036:72 ihp_036:73 2.4503397058823526
60 ihp_036:73 ihp_036:74 2.4503397058823526
61 ihp_036:74 ihp_036:75 2.4503397058823526
62 ihp_036:75 ihp_036:5 2.4503397058823526
63 ihp_036:1 ihp_036:76 2.4932058823529406
64 ihp_036:76 ihp_036:77 2.4932058823529406
65 ihp_036:77 ihp_036:78 2.4932058823529406
66 ihp_036:78 ihp_036:79 2.4932058823529406
67 ihp_036:79 ihp_036:80 2.4932058823529406
68 ihp_036:80 ihp_036:81 2.4932058823529406
69 ihp_036:81 ihp_036:82 2.4932058823529406
70 ihp_036:82 ihp_036:83 2.4932058823529406
71 ihp_036:83 ihp_036:84 2.4932058823529406
72 ihp_036:84 ihp_036:85 2.4932058823529406
73 ihp_036:85 ihp_036:86 2.4932058823529406
74 ihp_036:86 ihp_036:87 2.4932058823529406
75 ihp_036:87 ihp_036:88 2.4932058823529406
76 ihp_036:88 ihp_036:89 2.4932058823529406
77 ihp_036:89 ihp_036:90 2.4932058823529406
78 ihp_036:90 ihp_036:91 2.4932058823529406
79 ihp_036:91 ihp_036:6 2.4932058823529406
80 ihp_036:7 ihp_036:92 2.5294225
81 ihp_036:92 ihp_036:93 2.5294225
82 ihp_036:93 ihp_036:94 2.5294225
83 ihp_036:94 ihp_036:95 2.5294225
84 ihp_036:95 ihp_036:96 2.5294225
85 ihp_036:96 ihp_036:97 2.5294225
86 ihp_036:97 ihp_036:98 2.5294225
87 ihp_036:98 ihp_036:99 2.5294225
88 ihp_036:99 ihp_036:100 2.5294225
89 ihp_036:100 ihp_036:101 2.5294225
90 ihp_036:101 ihp_036:102 2.5294225
91 ihp_036:102 ihp_036:103 2.5294225
92 ihp_036:103 ihp_036:104 2.5294225
93 ihp_036:104 ihp_036:105 2.5294225
94 ihp_036:105 ihp_036:106 2.5294225
95 ihp_036:106 ihp_036:107 2.5294225
96 ihp_036:107 ihp_036:108 2.5294225
97 ihp_036:108 ihp_036:109 2.5294225
98 ihp_036:109 ihp_036:110 2.5294225
99 ihp_036:110 ihp_036:111 2.5294225
100 ihp_036:111 ihp_036:112 2.5294225
101 ihp_036:112 ihp_036:113 2.5294225
102 ihp_036:113 ihp_036:114 2.5294225
103 ihp_036:114 ihp_036:115 2.5294225
104 ihp_036:115 ihp_036:116 2.5294225
105 ihp_036:116 ihp_036:117 2.5294225
106 ihp_036:117 ihp_036:118 2.5294225
107 ihp_036:118 ihp_036:119 2.5294225
108 ihp_036:119 ihp_036:120 2.5294225
109 ihp_036:120 ihp_036:8 2.5294225
110 ihp_036:8 ihp_036:121 2.483771428571428
111 ihp_036:121 ihp_036:122 2.483771428571428
112 ihp_036:122 ihp_036:123 2.483771428571428
113 ihp_036:123 ihp_036:124 2.483771428571428
114 ihp_036:124 ihp_036:125 2.483771428571428
115 ihp_036:125 ihp_036:126 2.483771428571428
116 ihp_036:126 ihp_036:127 2.483771428571428
117 ihp_036:127 ihp_036:128 2.483771428571428
118 ihp_036:128 ihp_036:129 2.483771428571428
119 ihp_036:129 ihp_036:130 2.483771428571428
120 ihp_036:130 ihp_036:131 2.483771428571428
121 ihp_036:131 ihp_036:132 2.483771428571428
122 ihp_036:132 ihp_036:133 2.483771428571428
123 ihp_036:133 ihp_036:134 2.483771428571428
124 ihp_036:134 ihp_036:135 2.483771428571428
125 ihp_036:135 ihp_036:136 2.483771428571428
126 ihp_036:136 ihp_036:137 2.483771428571428
127 ihp_036:137 ihp_036:138 2.483771428571428
128 ihp_036:138 ihp_036:139 2.483771428571428
129 ihp_036:139 ihp_036:140 2.483771428571428
130 ihp_036:140 ihp_036:9 2.483771428571428
131 ihp_036:10 ihp_036:141 2.5366839999999997
132 ihp_036:141 ihp_036:142 2.5366839999999997
133 ihp_036:142 ihp_036:143 2.5366839999999997
134 ihp_036:143 ihp_036:144 2.5366839999999997
135 ihp_036:144 ihp_036:145 2.5366839999999997
136 ihp_036:145 ihp_036:146 2.5366839999999997
137 ihp_036:146 ihp_036:147 2.5366839999999997
138 ihp_036:147 ihp_036:148 2.5366839999999997
139 ihp_036:148 ihp_036:149 2.5366839999999997
140 ihp_036:149 ihp_036:150 2.5366839999999997
141 ihp_036:150 ihp_036:151 2.5366839999999997
142 ihp_036:151 ihp_036:152 2.5366839999999997
143 ihp_036:152 ihp_036:153 2.5366839999999997
144 ihp_036:153 ihp_036:154 2.5366839999999997
145 ihp_036:154 ihp_036:155 2.5366839999999997
146 ihp_036:155 ihp_036:156 2.5366839999999997
147 ihp_036:156 ihp_036:157 2.5366839999999997
148 ihp_036:157 ihp_036:158 2.5366839999999997
149 ihp_036:158 ihp_036:159 2.5366839999999997
150 ihp_036:159 ihp_036:160 2.5366839999999997
151 ihp_036:160 ihp_036:161 2.5366839999999997
152 ihp_036:161 ihp_036:162 2.5366839999999997
153 ihp_036:162 ihp_036:163 2.5366839999999997
154 ihp_036:163 ihp_036:164 2.5366839999999997
155 ihp_036:164 ihp_036:11 2.5366839999999997
156 ihp_036:12 ihp_036:165 2.5314645348837206
157 ihp_036:165 ihp_036:166 2.5314645348837206
158 ihp_036:166 ihp_036:167 2.5314645348837206
159 ihp_036:167 ihp_036:168 2.5314645348837206
160 ihp_036:168 ihp_036:169 2.5314645348837206
161 ihp_036:169 ihp_036:170 2.5314645348837206
162 ihp_036:170 ihp_036:171 2.5314645348837206
163 ihp_036:171 ihp_036:172 2.5314645348837206
164 ihp_036:172 ihp_036:173 2.5314645348837206
165 ihp_036:173 ihp_036:174 2.5314645348837206
166 ihp_036:174 ihp_036:175 2.5314645348837206
167 ihp_036:175 ihp_036:176 2.5314645348837206
168 ihp_036:176 ihp_036:177 2.5314645348837206
169 ihp_036:177 ihp_036:178 2.5314645348837206
170 ihp_036:178 ihp_036:179 2.5314645348837206
171 ihp_036:179 ihp_036:180 2.5314645348837206
172 ihp_036:180 ihp_036:181 2.5314645348837206
173 ihp_036:181 ihp_036:182 2.5314645348837206
174 ihp_036:182 ihp_036:183 2.5314645348837206
175 ihp_036:183 ihp_036:184 2.5314645348837206
176 ihp_036:184 ihp_036:185 2.5314645348837206
177 ihp_036:185 ihp_036:186 2.5314645348837206
178 ihp_036:186 ihp_036:187 2.5314645348837206
179 ihp_036:187 ihp_036:188 2.5314645348837206
180 ihp_036:188 ihp_036:189 2.5314645348837206
181 ihp_036:189 ihp_036:190 2.5314645348837206
182 ihp_036:190 ihp_036:191 2.5314645348837206
183 ihp_036:191 ihp_036:192 2.5314645348837206
184 ihp_036:192 ihp_036:193 2.5314645348837206
185 ihp_036:193 ihp_036:194 2.5314645348837206
186 ihp_036:194 ihp_036:195 2.5314645348837206
187 ihp_036:195 ihp_036:196 2.5314645348837206
188 ihp_036:196 ihp_036:197 2.5314645348837206
189 ihp_036:197 ihp_036:198 2.5314645348837206
190 ihp_036:198 ihp_036:199 2.5314645348837206
191 ihp_036:199 ihp_036:200 2.5314645348837206
192 ihp_036:200 ihp_036:201 2.5314645348837206
193 ihp_036:201 ihp_036:202 2.5314645348837206
194 ihp_036:202 ihp_036:203 2.5314645348837206
195 ihp_036:203 ihp_036:204 2.5314645348837206
196 ihp_036:204 ihp_036:205 2.5314645348837206
197 ihp_036:205 ihp_036:206 2.5314645348837206
198 ihp_036:206 ihp_036:13 2.5314645348837206
199 drv:X ihp_036:14 20.0
200 ihp_036:14 ihp_036:1 20.0
201 ld1:A0 ihp_036:15 20.0
202 ihp_036:15 ihp_036:13 20.0
203 ld2:B ihp_036:9 20.0
204 ld3:B ihp_036:5 20.0
205 ld4:A1 ihp_036:16 20.0
206 ihp_036:16 ihp_036:11 20.0
207 ihp_036:3 ihp_036:2 20.0
208 ihp_036:7 ihp_036:6 20.0
209 ihp_036:4 ihp_036:10 20.0
210 ihp_036:8 ihp_036:12 20.0
*END
