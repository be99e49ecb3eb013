*SPEF "IEEE 1481-1998"
*DESIGN "sky130_005"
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

*D_NET sky130_005 81.37782211720982
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A I *D sky130_fd_sc_hd__inv_1
*I ld2:A I *D sky130_fd_sc_hd__nor2_2
*I ld3:B I *D sky130_fd_sc_hd__nor2_2
*I ld4:A I *D sky130_fd_sc_hd__inv_1
*I ld5:A I *D sky130_fd_sc_hd__nor2_2
*I ld6:A I *D sky130_fd_sc_hd__clkbuf_4
*CAP
1 sky130_005:32 0.41009194323461534
2 sky130_005:33 0.41009194323461534
3 sky130_005:34 0.41009194323461534
4 sky130_005:35 0.41009194323461534
5 sky130_005:36 0.41009194323461534
6 sky130_005:37 0.41009194323461534
7 sky130_005:38 0.41009194323461534
8 sky130_005:39 0.41009194323461534
9 sky130_005:40 0.41009194323461534
10 sky130_005:41 0.41009194323461534
11 sky130_005:42 0.41009194323461534
12 sky130_005:43 0.41009194323461534
13 sky130_005:2 0.41009194323461534
14 sky130_005:44 0.3761312002428571
15 sky130_005:45 0.3761312002428571
16 sky130_005:46 0.3761312002428571
17 sky130_005:47 0.3761312002428571
18 sky130_005:48 0.3761312002428571
19 sky130_005:49 0.3761312002428571
20 sky130_005:4 0.3761312002428571
21 sky130_005:50 0.35725237679166666
22 sky130_005:51 0.35725237679166666
23 sky130_005:5 0.35725237679166666
24 sky130_005:52 0.4054299349227273
25 sky130_005:53 0.4054299349227273
26 sky130_005:54 0.4054299349227273
27 sky130_005:55 0.4054299349227273
28 sky130_005:56 0.4054299349227273
29 sky130_005:57 0.4054299349227273
30 sky130_005:58 0.4054299349227273
31 sky130_005:59 0.4054299349227273
32 sky130_005:60 0.4054299349227273
33 sky130_005:61 0.4054299349227273
34 sky130_005:7 0.4054299349227273
35 sky130_005:62 0.39074580719999996
36 sky130_005:63 0.39074580719999996
37 sky130_005:64 0.39074580719999996
38 sky130_005:65 0.39074580719999996
39 sky130_005:66 0.39074580719999996
40 sky130_005:8 0.39074580719999996
41 sky130_005:67 0.36277946718117643
42 sky130_005:68 0.36277946718117643
43 sky130_005:69 0.36277946718117643
44 sky130_005:70 0.36277946718117643
45 sky130_005:71 0.36277946718117643
46 sky130_005:72 0.36277946718117643
47 sky130_005:73 0.36277946718117643
48 sky130_005:74 0.36277946718117643
49 sky130_005:75 0.36277946718117643
50 sky130_005:76 0.36277946718117643
51 sky130_005:77 0.36277946718117643
52 sky130_005:78 0.36277946718117643
53 sky130_005:79 0.36277946718117643
54 sky130_005:80 0.36277946718117643
55 sky130_005:81 0.36277946718117643
56 sky130_005:82 0.36277946718117643
57 sky130_005:10 0.36277946718117643
58 sky130_005:83 0.4249965522970588
59 sky130_005:84 0.4249965522970588
60 sky130_005:85 0.4249965522970588
61 sky130_005:86 0.4249965522970588
62 sky130_005:87 0.4249965522970588
63 sky130_005:88 0.4249965522970588
64 sky130_005:89 0.4249965522970588
65 sky130_005:90 0.4249965522970588
66 sky130_005:91 0.4249965522970588
67 sky130_005:92 0.4249965522970588
68 sky130_005:93 0.4249965522970588
69 sky130_005:94 0.4249965522970588
70 sky130_005:95 0.4249965522970588
71 sky130_005:96 0.4249965522970588
72 sky130_005:97 0.4249965522970588
73 sky130_005:98 0.4249965522970588
74 sky130_005:99 0.4249965522970588
75 sky130_005:100 0.4249965522970588
76 sky130_005:101 0.4249965522970588
77 sky130_005:102 0.4249965522970588
78 sky130_005:103 0.4249965522970588
79 sky130_005:104 0.4249965522970588
80 sky130_005:105 0.4249965522970588
81 sky130_005:106 0.4249965522970588
82 sky130_005:107 0.4249965522970588
83 sky130_005:108 0.4249965522970588
84 sky130_005:109 0.4249965522970588
85 sky130_005:110 0.4249965522970588
86 sky130_005:111 0.4249965522970588
87 sky130_005:112 0.4249965522970588
88 sky130_005:113 0.4249965522970588
89 sky130_005:114 0.4249965522970588
90 sky130_005:115 0.4249965522970588
91 sky130_005:116 0.4249965522970588
92 sky130_005:117 0.4249965522970588
93 sky130_005:118 0.4249965522970588
94 sky130_005:119 0.4249965522970588
95 sky130_005:120 0.4249965522970588
96 sky130_005:121 0.4249965522970588
97 sky130_005:122 0.4249965522970588
98 sky130_005:123 0.4249965522970588
99 sky130_005:124 0.4249965522970588
100 sky130_005:125 0.4249965522970588
101 sky130_005:126 0.4249965522970588
102 sky130_005:127 0.4249965522970588
103 sky130_005:128 0.4249965522970588
104 sky130_005:129 0.4249965522970588
105 sky130_005:130 0.4249965522970588
106 sky130_005:131 0.4249965522970588
107 sky130_005:132 0.4249965522970588
108 sky130_005:12 0.4249965522970588
109 sky130_005:133 0.3807486557
110 sky130_005:134 0.3807486557
111 sky130_005:13 0.3807486557
112 sky130_005:135 0.3761351659193902
113 sky130_005:136 0.3761351659193902
114 sky130_005:137 0.3761351659193902
115 sky130_005:138 0.3761351659193902
116 sky130_005:139 0.3761351659193902
117 sky130_005:140 0.3761351659193902
118 sky130_005:141 0.3761351659193902
119 sky130_005:142 0.3761351659193902
120 sky130_005:143 0.3761351659193902
121 sky130_005:144 0.3761351659193902
122 sky130_005:145 0.3761351659193902
123 sky130_005:146 0.3761351659193902
124 sky130_005:147 0.3761351659193902
125 sky130_005:148 0.3761351659193902
126 sky130_005:149 0.3761351659193902
127 sky130_005:150 0.3761351659193902
128 sky130_005:151 0.3761351659193902
129 sky130_005:152 0.3761351659193902
130 sky130_005:153 0.3761351659193902
131 sky130_005:154 0.3761351659193902
132 sky130_005:155 0.3761351659193902
133 sky130_005:156 0.3761351659193902
134 sky130_005:157 0.3761351659193902
135 sky130_005:158 0.3761351659193902
136 sky130_005:159 0.3761351659193902
137 sky130_005:160 0.3761351659193902
138 sky130_005:161 0.3761351659193902
139 sky130_005:162 0.3761351659193902
140 sky130_005:163 0.3761351659193902
141 sky130_005:164 0.3761351659193902
142 sky130_005:165 0.3761351659193902
143 sky130_005:166 0.3761351659193902
144 sky130_005:167 0.3761351659193902
145 sky130_005:168 0.3761351659193902
146 sky130_005:169 0.3761351659193902
147 sky130_005:170 0.3761351659193902
148 sky130_005:171 0.3761351659193902
149 sky130_005:172 0.3761351659193902
150 sky130_005:173 0.3761351659193902
151 sky130_005:174 0.3761351659193902
152 sky130_005:15 0.3761351659193902
153 sky130_005:175 0.3677205388648148
154 sky130_005:176 0.3677205388648148
155 sky130_005:177 0.3677205388648148
156 sky130_005:178 0.3677205388648148
157 sky130_005:179 0.3677205388648148
158 sky130_005:180 0.3677205388648148
159 sky130_005:181 0.3677205388648148
160 sky130_005:182 0.3677205388648148
161 sky130_005:183 0.3677205388648148
162 sky130_005:184 0.3677205388648148
163 sky130_005:185 0.3677205388648148
164 sky130_005:186 0.3677205388648148
165 sky130_005:187 0.3677205388648148
166 sky130_005:188 0.3677205388648148
167 sky130_005:189 0.3677205388648148
168 sky130_005:190 0.3677205388648148
169 sky130_005:191 0.3677205388648148
170 sky130_005:192 0.3677205388648148
171 sky130_005:193 0.3677205388648148
172 sky130_005:194 0.3677205388648148
173 sky130_005:195 0.3677205388648148
174 sky130_005:196 0.3677205388648148
175 sky130_005:197 0.3677205388648148
176 sky130_005:198 0.3677205388648148
177 sky130_005:199 0.3677205388648148
178 sky130_005:200 0.3677205388648148
179 sky130_005:17 0.3677205388648148
180 sky130_005:201 0.4228465508076923
181 sky130_005:202 0.4228465508076923
182 sky130_005:203 0.4228465508076923
183 sky130_005:204 0.4228465508076923
184 sky130_005:205 0.4228465508076923
185 sky130_005:206 0.4228465508076923
186 sky130_005:207 0.4228465508076923
187 sky130_005:208 0.4228465508076923
188 sky130_005:209 0.4228465508076923
189 sky130_005:210 0.4228465508076923
190 sky130_005:211 0.4228465508076923
191 sky130_005:212 0.4228465508076923
192 sky130_005:213 0.4228465508076923
193 sky130_005:214 0.4228465508076923
194 sky130_005:215 0.4228465508076923
195 sky130_005:216 0.4228465508076923
196 sky130_005:217 0.4228465508076923
197 sky130_005:218 0.4228465508076923
198 sky130_005:219 0.4228465508076923
199 sky130_005:220 0.4228465508076923
200 sky130_005:221 0.4228465508076923
201 sky130_005:222 0.4228465508076923
202 sky130_005:223 0.4228465508076923
203 sky130_005:224 0.4228465508076923
204 sky130_005:225 0.4228465508076923
205 sky130_005:19 0.4228465508076923
206 sky130_005:21 0.20941944635999998
*RES
1 sky130_005:1 sky130_005:32 0.7497705128205129
2 sky130_005:32 sky130_005:33 0.7497705128205129
3 sky130_005:33 sky130_005:34 0.7497705128205129
4 sky130_005:34 sky130_005:35 0.7497705128205129
5 sky130_005:35 sky130_005:36 0.7497705128205129
6 sky130_005:36 sky130_005:37 0.7497705128205129
7 sky130_005:37 sky130_005:38 0.7497705128205129
8 sky130_005:38 sky130_005:39 0.7497705128205129
9 sky130_005:39 sky130_005:40 0.7497705128205129
10 sky130_005:40 sky130_005:41 0.7497705128205129
11 sky130_005:41 sky130_005:42 0.7497705128205129
12 sky130_005:42 sky130_005:43 0.7497705128205129
13 sky130_005:43 sky130_005:2 0.7497705128205129
14 sky130_005:3 sky130_005:44 0.7766190476190477
15 sky130_005:44 sky130_005:45 0.7766190476190477
16 sky130_005:45 sky130_005:46 0.7766190476190477
17 sky130_005:46 sky130_005:47 0.7766190476190477
18 sky130_005:47 sky130_005:48 0.7766190476190477
19 sky130_005:48 sky130_005:49 0.7766190476190477
20 sky130_005:49 sky130_005:4 0.7766190476190477
21 sky130_005:4 sky130_005:50 0.7376388888888888
22 sky130_005:50 sky130_005:51 0.7376388888888888
23 sky130_005:51 sky130_005:5 0.7376388888888888
24 sky130_005:6 sky130_005:52 0.7412469696969698
25 sky130_005:52 sky130_005:53 0.7412469696969698
26 sky130_005:53 sky130_005:54 0.7412469696969698
27 sky130_005:54 sky130_005:55 0.7412469696969698
28 sky130_005:55 sky130_005:56 0.7412469696969698
29 sky130_005:56 sky130_005:57 0.7412469696969698
30 sky130_005:57 sky130_005:58 0.7412469696969698
31 sky130_005:58 sky130_005:59 0.7412469696969698
32 sky130_005:59 sky130_005:60 0.7412469696969698
33 sky130_005:60 sky130_005:61 0.7412469696969698
34 sky130_005:61 sky130_005:7 0.7412469696969698
35 sky130_005:7 sky130_005:62 0.7144
36 sky130_005:62 sky130_005:63 0.7144
37 sky130_005:63 sky130_005:64 0.7144
38 sky130_005:64 sky130_005:65 0.7144
39 sky130_005:65 sky130_005:66 0.7144
40 sky130_005:66 sky130_005:8 0.7144
41 sky130_005:9 sky130_005:67 0.7490509803921569
42 sky130_005:67 sky130_005:68 0.7490509803921569
43 sky130_005:68 sky130_005:69 0.7490509803921569
44 sky130_005:69 sky130_005:70 0.7490509803921569
45 sky130_005:70 sky130_005:71 0.7490509803921569
46 sky130_005:71 sky130_005:72 0.7490509803921569
47 sky130_005:72 sky130_005:73 0.7490509803921569
48 sky130_005:73 sky130_005:74 0.7490509803921569
49 sky130_005:74 sky130_005:75 0.7490509803921569
50 sky130_005:75 sky130_005:76 0.7490509803921569
51 sky130_005:76 sky130_005:77 0.7490509803921569
52 sky130_005:77 sky130_005:78 0.7490509803921569
53 sky130_005:78 sky130_005:79 0.7490509803921569
54 sky130_005:79 sky130_005:80 0.7490509803921569
55 sky130_005:80 sky130_005:81 0.7490509803921569
56 sky130_005:81 sky130_005:82 0.7490509803921569
57 sky130_005:82 sky130_005:10 0.7490509803921569
58 sky130_005:11 sky130_005:83 0.7770205882352942
59 sky130_005:83 sky130_005:84 0.7770205882352942
60 sky130_005:84 sky130_005:85 0.7770205882352942
61 sky130_005:85 sky130_005:86 0.7770205882352942
62 sky130_005:86 sky130_005:87 0.7770205882352942
63 sky130_005:87 sky130_005:88 0.7770205882352942
64 sky130_005:88 sky130_005:89 0.7770205882352942
65 sky130_005:89 sky130_005:90 0.7770205882352942
66 sky130_005:90 sky130_005:91 0.7770205882352942
67 sky130_005:91 sky130_005:92 0.7770205882352942
68 sky130_005:92 sky130_005:93 0.7770205882352942
69 sky130_005:93 sky130_005:94 0.7770205882352942
70 sky130_005:94 sky130_005:95 0.7770205882352942
71 sky130_005:95 sky130_005:96 0.7770205882352942
72 sky130_005:96 sky130_005:97 0.7770205882352942
73 sky130_005:97 sky130_005:98 0.7770205882352942
74 sky130_005:98 sky130_005:99 0.7770205882352942
75 sky130_005:99 sky130_005:100 0.7770205882352942
76 sky130_005:100 sky130_005:101 0.7770205882352942
77 sky130_005:101 sky130_005:102 0.7770205882352942
78 sky130_005:102 sky130_005:103 0.7770205882352942
79 sky130_005:103 sky130_005:104 0.7770205882352942
80 sky130_005:104 sky130_005:105 0.7770205882352942
81 sky130_005:105 sky130_005:106 0.7770205882352942
82 sky130_005:106 sky130_005:107 0.7770205882352942
83 sky130_005:107 sky130_005:108 0.7770205882352942
84 sky130_005:108 sky130_005:109 0.7770205882352942
85 sky130_005:109 sky130_005:110 0.7770205882352942
86 sky130_005:110 sky130_005:111 0.7770205882352942
87 sky130_005:111 sky130_005:112 0.7770205882352942
88 sky130_005:112 sky130_005:113 0.7770205882352942
89 sky130_005:113 sky130_005:114 0.7770205882352942
90 sky130_005:114 sky130_005:115 0.7770205882352942
91 sky130_005:115 sky130_005:116 0.7770205882352942
92 sky130_005:116 sky130_005:117 0.7770205882352942
93 sky130_005:117 sky130_005:118 0.7770205882352942
94 sky130_005:118 sky130_005:119 0.7770205882352942
95 sky130_005:119 sky130_005:120 0.7770205882352942
96 sky130_005:120 sky130_005:121 0.7770205882352942
97 sky130_005:121 sky130_005:122 0.7770205882352942
98 sky130_005:122 sky130_005:123 0.7770205882352942
99 sky130_005:123 sky130_005:124 0.7770205882352942
100 sky130_005:124 sky130_005:125 0.7770205882352942
101 sky130_005:125 sky130_005:126 0.7770205882352942
102 sky130_005:126 sky130_005:127 0.7770205882352942
103 sky130_005:127 sky130_005:128 0.7770205882352942
104 sky130_005:128 sky130_005:129 0.7770205882352942
105 sky130_005:129 sky130_005:130 0.7770205882352942
106 sky130_005:130 sky130_005:131 0.7770205882352942
107 sky130_005:131 sky130_005:132 0.7770205882352942
108 sky130_005:132 sky130_005:12 0.7770205882352942
109 sky130_005:12 sky130_005:133 0.6961222222222223
110 sky130_005:133 sky130_005:134 0.6961222222222223
111 sky130_005:134 sky130_005:13 0.6961222222222223
112 sky130_005:14 sky130_005:135 0.7766272357723578
113 sky130_005:135 sky130_005:136 0.7766272357723578
114 sky130_005:136 sky130_005:137 0.7766272357723578
115 sky130_005:137 sky130_005:138 0.7766272357723578
116 sky130_005:138 sky130_005:139 0.7766272357723578
117 sky130_005:139 sky130_005:140 0.7766272357723578
118 sky130_005:140 sky130_005:141 0.7766272357723578
119 sky130_005:141 sky130_005:142 0.7766272357723578
120 sky130_005:142 sky130_005:143 0.7766272357723578
121 sky130_005:143 sky130_005:144 0.7766272357723578
122 sky130_005:144 sky130_005:145 0.7766272357723578
123 sky130_005:145 sky130_005:146 0.7766272357723578
124 sky130_005:146 sky130_005:147 0.7766272357723578
125 sky130_005:147 sky130_005:148 0.7766272357723578
126 sky130_005:148 sky130_005:149 0.7766272357723578
127 sky130_005:149 sky130_005:150 0.7766272357723578
128 sky130_005:150 sky130_005:151 0.7766272357723578
129 sky130_005:151 sky130_005:152 0.7766272357723578
130 sky130_005:152 sky130_005:153 0.7766272357723578
131 sky130_005:153 sky130_005:154 0.7766272357723578
132 sky130_005:154 sky130_005:155 0.7766272357723578
133 sky130_005:155 sky130_005:156 0.7766272357723578
134 sky130_005:156 sky130_005:157 0.7766272357723578
135 sky130_005:157 sky130_005:158 0.7766272357723578
136 sky130_005:158 sky130_005:159 0.7766272357723578
137 sky130_005:159 sky130_005:160 0.7766272357723578
138 sky130_005:160 sky130_005:161 0.7766272357723578
139 sky130_005:161 sky130_005:162 0.7766272357723578
140 sky130_005:162 sky130_005:163 0.7766272357723578
141 sky130_005:163 sky130_005:164 0.7766272357723578
142 sky130_005:164 sky130_005:165 0.7766272357723578
143 sky130_005:165 sky130_005:166 0.7766272357723578
144 sky130_005:166 sky130_005:167 0.7766272357723578
145 sky130_005:167 sky130_005:168 0.7766272357723578
146 sky130_005:168 sky130_005:169 0.7766272357723578
147 sky130_005:169 sky130_005:170 0.7766272357723578
148 sky130_005:170 sky130_005:171 0.7766272357723578
149 sky130_005:171 sky130_005:172 0.7766272357723578
150 sky130_005:172 sky130_005:173 0.7766272357723578
151 sky130_005:173 sky130_005:174 0.7766272357723578
152 sky130_005:174 sky130_005:15 0.7766272357723578
153 sky130_005:16 sky130_005:175 0.7592530864197532
154 sky130_005:175 sky130_005:176 0.7592530864197532
155 sky130_005:176 sky130_005:177 0.7592530864197532
156 sky130_005:177 sky130_005:178 0.7592530864197532
157 sky130_005:178 sky130_005:179 0.7592530864197532
158 sky130_005:179 sky130_005:180 0.7592530864197532
159 sky130_005:180 sky130_005:181 0.7592530864197532
160 sky130_005:181 sky130_005:182 0.7592530864197532
161 sky130_005:182 sky130_005:183 0.7592530864197532
162 sky130_005:183 sky130_005:184 0.7592530864197532
163 sky130_005:184 sky130_005:185 0.7592530864197532
164 sky130_005:185 sky130_005:186 0.7592530864197532
165 sky130_005:186 sky130_005:187 0.7592530864197532
166 sky130_005:187 sky130_005:188 0.7592530864197532
167 sky130_005:188 sky130_005:189 0.7592530864197532
168 sky130_005:189 sky130_005:190 0.7592530864197532
169 sky130_005:190 sky130_005:191 0.7592530864197532
170 sky130_005:191 sky130_005:192 0.7592530864197532
171 sky130_005:192 sky130_005:193 0.7592530864197532
172 sky130_005:193 sky130_005:194 0.7592530864197532
173 sky130_005:194 sky130_005:195 0.7592530864197532
174 sky130_005:195 sky130_005:196 0.7592530864197532
175 sky130_005:196 sky130_005:197 0.7592530864197532
176 sky130_005:197 sky130_005:198 0.7592530864197532
177 sky130_005:198 sky130_005:199 0.7592530864197532
178 sky130_005:199 sky130_005:200 0.7592530864197532
179 sky130_005:200 sky130_005:17 0.7592530864197532
180 sky130_005:18 sky130_005:201 0.7730897435897437
181 sky130_005:201 sky130_005:202 0.7730897435897437
182 sky130_005:202 sky130_005:203 0.7730897435897437
183 sky130_005:203 sky130_005:204 0.7730897435897437
184 sky130_005:204 sky130_005:205 0.7730897435897437
185 sky130_005:205 sky130_005:206 0.7730897435897437
186 sky130_005:206 sky130_005:207 0.7730897435897437
187 sky130_005:207 sky130_005:208 0.7730897435897437
188 sky130_005:208 sky130_005:209 0.7730897435897437
189 sky130_005:209 sky130_005:210 0.7730897435897437
190 sky130_005:210 sky130_005:211 0.7730897435897437
191 sky130_005:211 sky130_005:212 0.7730897435897437
192 sky130_005:212 sky130_005:213 0.7730897435897437
193 sky130_005:213 sky130_005:214 0.7730897435897437
194 sky130_005:214 sky130_005:215 0.7730897435897437
195 sky130_005:215 sky130_005:216 0.7730897435897437
196 sky130_005:216 sky130_005:217 0.7730897435897437
197 sky130_005:217 sky130_005:218 0.7730897435897437
198 sky130_005:218 sky130_005:219 0.7730897435897437
199 sky130_005:219 sky130_005:220 0.7730897435897437
200 sky130_005:220 sky130_005:221 0.7730897435897437
201 sky130_005:221 sky130_005:222 0.7730897435897437
202 sky130_005:222 sky130_005:223 0.7730897435897437
203 sky130_005:223 sky130_005:224 0.7730897435897437
204 sky130_005:224 sky130_005:225 0.7730897435897437
205 sky130_005:225 sky130_005:19 0.7730897435897437
206 sky130_005:20 sky130_005:21 0.4324
207 drv:X sky130_005:22 4.5
208 sky130_005:22 sky130_005:1 3.41
209 sky130_005:1 sky130_005:9 3.41
210 ld1:A sky130_005:23 4.5
211 sky130_005:23 sky130_005:18 3.41
212 sky130_005:18 sky130_005:15 3.41
213 ld2:A sky130_005:24 4.5
214 sky130_005:24 sky130_005:25 3.41
215 sky130_005:25 sky130_005:5 3.41
216 ld3:B sky130_005:26 4.5
217 sky130_005:26 sky130_005:27 3.41
218 sky130_005:27 sky130_005:21 3.41
219 ld4:A sky130_005:28 4.5
220 sky130_005:28 sky130_005:13 3.41
221 ld5:A sky130_005:29 4.5
222 sky130_005:29 sky130_005:8 3.41
223 ld6:A sky130_005:30 4.5
224 sky130_005:30 sky130_005:31 3.41
225 sky130_005:31 sky130_005:17 3.41
226 sky130_005:2 sky130_005:3 3.41
227 sky130_005:6 sky130_005:4 3.41
228 sky130_005:11 sky130_005:10 3.41
229 sky130_005:7 sky130_005:14 3.41
230 sky130_005:12 sky130_005:16 3.41
231 sky130_005:19 sky130_005:20 3.41
*END
