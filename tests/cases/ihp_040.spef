*SPEF "IEEE 1481-1998"
*DESIGN "ihp_040"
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

*D_NET ihp_040 78.27097297000022
*CONN
*I drv:Y O *D sg13g2_nand2_1
*I ld1:A0 I *D sg13g2_mux2_1
*I ld2:B I *D sg13g2_nand2_1
*I ld3:B I *D sg13g2_nand2b_1
*CAP
1 ihp_040:21 0.4267828047058824
2 ihp_040:22 0.4267828047058824
3 ihp_040:23 0.4267828047058824
4 ihp_040:24 0.4267828047058824
5 ihp_040:25 0.4267828047058824
6 ihp_040:26 0.4267828047058824
7 ihp_040:27 0.4267828047058824
8 ihp_040:28 0.4267828047058824
9 ihp_040:29 0.4267828047058824
10 ihp_040:30 0.4267828047058824
11 ihp_040:31 0.4267828047058824
12 ihp_040:32 0.4267828047058824
13 ihp_040:33 0.4267828047058824
14 ihp_040:34 0.4267828047058824
15 ihp_040:35 0.4267828047058824
16 ihp_040:36 0.4267828047058824
17 ihp_040:2 0.4267828047058824
18 ihp_040:4 0.3891811200000001
19 ihp_040:37 0.4406805903333333
20 ihp_040:38 0.4406805903333333
21 ihp_040:39 0.4406805903333333
22 ihp_040:40 0.4406805903333333
23 ihp_040:41 0.4406805903333333
24 ihp_040:42 0.4406805903333333
25 ihp_040:43 0.4406805903333333
26 ihp_040:44 0.4406805903333333
27 ihp_040:45 0.4406805903333333
28 ihp_040:46 0.4406805903333333
29 ihp_040:47 0.4406805903333333
30 ihp_040:48 0.4406805903333333
31 ihp_040:49 0.4406805903333333
32 ihp_040:50 0.4406805903333333
33 ihp_040:51 0.4406805903333333
34 ihp_040:52 0.4406805903333333
35 ihp_040:53 0.4406805903333333
36 ihp_040:54 0.4406805903333333
37 ihp_040:55 0.4406805903333333
38 ihp_040:56 0.4406805903333333
39 ihp_040:57 0.4406805903333333
40 ihp_040:58 0.4406805903333333
41 ihp_040:59 0.4406805903333333
42 ihp_040:60 0.4406805903333333
43 ihp_040:61 0.4406805903333333
44 ihp_040:62 0.4406805903333333
45 ihp_040:63 0.4406805903333333
46 ihp_040:64 0.4406805903333333
47 ihp_040:65 0.4406805903333333
48 ihp_040:5 0.4406805903333333
49 ihp_040:66 0.45679828000000006
50 ihp_040:67 0.45679828000000006
51 ihp_040:68 0.45679828000000006
52 ihp_040:69 0.45679828000000006
53 ihp_040:70 0.45679828000000006
54 ihp_040:71 0.45679828000000006
55 ihp_040:72 0.45679828000000006
56 ihp_040:73 0.45679828000000006
57 ihp_040:74 0.45679828000000006
58 ihp_040:75 0.45679828000000006
59 ihp_040:76 0.45679828000000006
60 ihp_040:77 0.45679828000000006
61 ihp_040:78 0.45679828000000006
62 ihp_040:79 0.45679828000000006
63 ihp_040:80 0.45679828000000006
64 ihp_040:81 0.45679828000000006
65 ihp_040:82 0.45679828000000006
66 ihp_040:83 0.45679828000000006
67 ihp_040:84 0.45679828000000006
68 ihp_040:85 0.45679828000000006
69 ihp_040:86 0.45679828000000006
70 ihp_040:87 0.45679828000000006
71 ihp_040:88 0.45679828000000006
72 ihp_040:89 0.45679828000000006
73 ihp_040:90 0.45679828000000006
74 ihp_040:91 0.45679828000000006
75 ihp_040:92 0.45679828000000006
76 ihp_040:93 0.45679828000000006
77 ihp_040:94 0.45679828000000006
78 ihp_040:95 0.45679828000000006
79 ihp_040:96 0.45679828000000006
80 ihp_040:97 0.45679828000000006
81 ihp_040:98 0.45679828000000006
82 ihp_040:99 0.45679828000000006
83 ihp_040:100 0.45679828000000006
84 ihp_040:101 0.45679828000000006
85 ihp_040:102 0.45679828000000006
86 ihp_040:103 0.45679828000000006
87 ihp_040:104 0.45679828000000006
88 ihp_040:105 0.45679828000000006
89 ihp_040:106 0.45679828000000006
90 ihp_040:107 0.45679828000000006
91 ihp_040:108 0.45679828000000006
92 ihp_040:109 0.45679828000000006
93 ihp_040:110 0.45679828000000006
94 ihp_040:111 0.45679828000000006
95 ihp_040:112 0.45679828000000006
96 ihp_040:7 0.45679828000000006
97 ihp_040:113 0.45824309111111117
98 ihp_040:114 0.45824309111111117
99 ihp_040:115 0.45824309111111117
100 ihp_040:116 0.45824309111111117
101 ihp_040:117 0.45824309111111117
102 ihp_040:118 0.45824309111111117
103 ihp_040:119 0.45824309111111117
104 ihp_040:120 0.45824309111111117
105 ihp_040:121 0.45824309111111117
106 ihp_040:122 0.45824309111111117
107 ihp_040:123 0.45824309111111117
108 ihp_040:124 0.45824309111111117
109 ihp_040:125 0.45824309111111117
110 ihp_040:126 0.45824309111111117
111 ihp_040:127 0.45824309111111117
112 ihp_040:128 0.45824309111111117
113 ihp_040:129 0.45824309111111117
114 ihp_040:130 0.45824309111111117
115 ihp_040:131 0.45824309111111117
116 ihp_040:132 0.45824309111111117
117 ihp_040:133 0.45824309111111117
118 ihp_040:134 0.45824309111111117
119 ihp_040:135 0.45824309111111117
120 ihp_040:136 0.45824309111111117
121 ihp_040:137 0.45824309111111117
122 ihp_040:138 0.45824309111111117
123 ihp_040:139 0.45824309111111117
124 ihp_040:140 0.45824309111111117
125 ihp_040:141 0.45824309111111117
126 ihp_040:142 0.45824309111111117
127 ihp_040:143 0.45824309111111117
128 ihp_040:144 0.45824309111111117
129 ihp_040:145 0.45824309111111117
130 ihp_040:146 0.45824309111111117
131 ihp_040:147 0.45824309111111117
132 ihp_040:148 0.45824309111111117
133 ihp_040:149 0.45824309111111117
134 ihp_040:150 0.45824309111111117
135 ihp_040:151 0.45824309111111117
136 ihp_040:152 0.45824309111111117
137 ihp_040:153 0.45824309111111117
138 ihp_040:154 0.45824309111111117
139 ihp_040:155 0.45824309111111117
140 ihp_040:156 0.45824309111111117
141 ihp_040:157 0.45824309111111117
142 ihp_040:158 0.45824309111111117
143 ihp_040:159 0.45824309111111117
144 ihp_040:160 0.45824309111111117
145 ihp_040:161 0.45824309111111117
146 ihp_040:162 0.45824309111111117
147 ihp_040:163 0.45824309111111117
148 ihp_040:164 0.45824309111111117
149 ihp_040:165 0.45824309111111117
150 ihp_040:8 0.45824309111111117
151 ihp_040:166 0.42938488399999997
152 ihp_040:167 0.42938488399999997
153 ihp_040:168 0.42938488399999997
154 ihp_040:169 0.42938488399999997
155 ihp_040:170 0.42938488399999997
156 ihp_040:171 0.42938488399999997
157 ihp_040:172 0.42938488399999997
158 ihp_040:173 0.42938488399999997
159 ihp_040:174 0.42938488399999997
160 ihp_040:175 0.42938488399999997
161 ihp_040:176 0.42938488399999997
162 ihp_040:177 0.42938488399999997
163 ihp_040:178 0.42938488399999997
164 ihp_040:179 0.42938488399999997
165 ihp_040:180 0.42938488399999997
166 ihp_040:181 0.42938488399999997
167 ihp_040:182 0.42938488399999997
168 ihp_040:183 0.42938488399999997
169 ihp_040:184 0.42938488399999997
170 ihp_040:185 0.42938488399999997
171 ihp_040:186 0.42938488399999997
172 ihp_040:187 0.42938488399999997
173 ihp_040:188 0.42938488399999997
174 ihp_040:189 0.42938488399999997
175 ihp_040:10 0.42938488399999997
*RES
1 ihp_040:1 ihp_040:21 2.4744235294117645
2 ihp_040:21 ihp_040:22 2.4744235294117645
3 ihp_040:22 ihp_040:23 2.4744235294117645
4 ihp_040:23 ihp_040:24 2.4744235294117645
5 ihp_040:24 ihp_040:25 2.4744235294117645
6 ihp_040:25 ihp_040:26 2.4744235294117645
7 ihp_040:26 ihp_040:27 2.4744235294117645
8 ihp_040:27 ihp_040:28 2.4744235294117645
9 ihp_040:28 ihp_040:29 2.4744235294117645
10 ihp_040:29 ihp_040:30 2.4744235294117645
11 ihp_040:30 ihp_040:31 2.4744235294117645
12 ihp_040:31 ihp_040:32 2.4744235294117645
13 ihp_040:32 ihp_040:33 2.4744235294117645
14 ihp_040:33 ihp_040:34 2.4744235294117645
15 ihp_040:34 ihp_040:35 2.4744235294117645
16 ihp_040:35 ihp_040:36 2.4744235294117645
17 ihp_040:36 ihp_040:2 2.4744235294117645
18 ihp_040:3 ihp_040:4 2.1835999999999998
19 ihp_040:1 ihp_040:37 2.5550008333333327
20 ihp_040:37 ihp_040:38 2.5550008333333327
21 ihp_040:38 ihp_040:39 2.5550008333333327
22 ihp_040:39 ihp_040:40 2.5550008333333327
23 ihp_040:40 ihp_040:41 2.5550008333333327
24 ihp_040:41 ihp_040:42 2.5550008333333327
25 ihp_040:42 ihp_040:43 2.5550008333333327
26 ihp_040:43 ihp_040:44 2.5550008333333327
27 ihp_040:44 ihp_040:45 2.5550008333333327
28 ihp_040:45 ihp_040:46 2.5550008333333327
29 ihp_040:46 ihp_040:47 2.5550008333333327
30 ihp_040:47 ihp_040:48 2.5550008333333327
31 ihp_040:48 ihp_040:49 2.5550008333333327
32 ihp_040:49 ihp_040:50 2.5550008333333327
33 ihp_040:50 ihp_040:51 2.5550008333333327
34 ihp_040:51 ihp_040:52 2.5550008333333327
35 ihp_040:52 ihp_040:53 2.5550008333333327
36 ihp_040:53 ihp_040:54 2.5550008333333327
37 ihp_040:54 ihp_040:55 2.5550008333333327
38 ihp_040:55 ihp_040:56 2.5550008333333327
39 ihp_040:56 ihp_040:57 2.5550008333333327
40 ihp_040:57 ihp_040:58 2.5550008333333327
41 ihp_040:58 ihp_040:59 2.5550008333333327
42 ihp_040:59 ihp_040:60 2.5550008333333327
43 ihp_040:60 ihp_040:61 2.5550008333333327
44 ihp_040:61 ihp_040:62 2.5550008333333327
45 ihp_040:62 ihp_040:63 2.5550008333333327
46 ihp_040:63 ihp_040:64 2.5550008333333327
47 ihp_040:64 ihp_040:65 2.5550008333333327
48 ihp_040:65 ihp_040:5 2.5550008333333327
49 ihp_040:6 ihp_040:66 2.562983333333333
50 ihp_040:66 ihp_040:67 2.562983333333333
51 ihp_040:67 ihp_040:68 2.562983333333333
52 ihp_040:68 ihp_040:69 2.562983333333333
53 ihp_040:69 ihp_040:70 2.562983333333333
54 ihp_040:70 ihp_040:71 2.562983333333333
55 ihp_040:71 ihp_040:72 2.562983333333333
56 ihp_040:72 ihp_040:73 2.562983333333333
57 ihp_040:73 ihp_040:74 2.562983333333333
58 ihp_040:74 ihp_040:75 2.562983333333333
59 ihp_040:75 ihp_040:76 2.562983333333333
60 ihp_040:76 ihp_040:77 2.562983333333333
61 ihp_040:77 ihp_040:78 2.562983333333333
62 ihp_040:78 ihp_040:79 2.562983333333333
63 ihp_040:79 ihp_040:80 2.562983333333333
64 ihp_040:80 ihp_040:81 2.562983333333333
65 ihp_040:81 ihp_040:82 2.562983333333333
66 ihp_040:82 ihp_040:83 2.562983333333333
67 ihp_040:83 ihp_040:84 2.562983333333333
68 ihp_040:84 ihp_040:85 2.562983333333333
69 ihp_040:85 ihp_040:86 2.562983333333333
70 ihp_040:86 ihp_040:87 2.562983333333333
71 ihp_040:87 ihp_040:88 2.562983333333333
72 ihp_040:88 ihp_040:89 2.562983333333333
73 ihp_040:89 ihp_040:90 2.562983333333333
74 ihp_040:90 ihp_040:91 2.562983333333333
75 ihp_040:91 ihp_040:92 2.562983333333333
76 ihp_040:92 ihp_040:93 2.562983333333333
77 ihp_040:93 ihp_040:94 2.562983333333333
78 ihp_040:94 ihp_040:95 2.562983333333333
79 ihp_040:95 ihp_040:96 2.562983333333333
80 ihp_040:96 ihp_040:97 2.562983333333333
81 ihp_040:97 ihp_040:98 2.562983333333333
82 ihp_040:98 ihp_040:99 2.562983333333333
83 ihp_040:99 ihp_040:100 2.562983333333333
84 ihp_040:100 ihp_040:101 2.562983333333333
85 ihp_040:101 ihp_040:102 2.562983333333333
86 ihp_040:102 ihp_040:103 2.562983333333333
87 ihp_040:103 ihp_040:104 2.562983333333333
88 ihp_040:104 ihp_040:105 2.562983333333333
89 ihp_040:105 ihp_040:106 2.562983333333333
90 ihp_040:106 ihp_040:107 2.562983333333333
91 ihp_040:107 ihp_040:108 2.562983333333333
92 ihp_040:108 ihp_040:109 2.562983333333333
93 ihp_040:109 ihp_040:110 2.562983333333333
94 ihp_040:110 ihp_040:111 2.562983333333333
95 ihp_040:111 ihp_040:112 2.562983333333333
96 ihp_040:112 ihp_040:7 2.562983333333333
97 ihp_040:6 ihp_040:113 2.571089814814814
98 ihp_040:113 ihp_040:114 2.571089814814814
99 ihp_040:114 ihp_040:115 2.571089814814814
100 ihp_040:115 ihp_040:116 2.571089814814814
101 ihp_040:116 ihp_040:117 2.571089814814814
102 ihp_040:117 ihp_040:118 2.571089814814814
103 ihp_040:118 ihp_040:119 2.571089814814814
104 ihp_040:119 ihp_040:120 2.571089814814814
105 ihp_040:120 ihp_040:121 2.571089814814814
106 ihp_040:121 ihp_040:122 2.571089814814814
107 ihp_040:122 ihp_040:123 2.571089814814814
108 ihp_040:123 ihp_040:124 2.571089814814814
109 ihp_040:124 ihp_040:125 2.571089814814814
110 ihp_040:125 ihp_040:126 2.571089814814814
111 ihp_040:126 ihp_040:127 2.571089814814814
112 ihp_040:127 ihp_040:128 2.571089814814814
113 ihp_040:128 ihp_040:129 2.571089814814814
114 ihp_040:129 ihp_040:130 2.571089814814814
115 ihp_040:130 ihp_040:131 2.571089814814814
116 ihp_040:131 ihp_040:132 2.571089814814814
117 ihp_040:132 ihp_040:133 2.571089814814814
118 ihp_040:133 ihp_040:134 2.571089814814814
119 ihp_040:134 ihp_040:135 2.571089814814814
120 ihp_040:135 ihp_040:136 2.571089814814814
121 ihp_040:136 ihp_040:137 2.571089814814814
122 ihp_040:137 ihp_040:138 2.571089814814814
123 ihp_040:138 ihp_040:139 2.571089814814814
124 ihp_040:139 ihp_040:140 2.571089814814814
125 ihp_040:140 ihp_040:141 2.571089814814814
126 ihp_040:141 ihp_040:142 2.571089814814814
127 ihp_040:142 ihp_040:143 2.571089814814814
128 ihp_040:143 ihp_040:144 2.571089814814814
129 ihp_040:144 ihp_040:145 2.571089814814814
130 ihp_040:145 ihp_040:146 2.571089814814814
131 ihp_040:146 ihp_040:147 2.571089814814814
132 ihp_040:147 ihp_040:148 2.571089814814814
133 ihp_040:148 ihp_040:149 2.571089814814814
134 ihp_040:149 ihp_040:150 2.571089814814814
135 ihp_040:150 ihp_040:151 2.571089814814814
136 ihp_040:151 ihp_040:152 2.571089814814814
137 ihp_040:152 ihp_040:153 2.571089814814814
138 ihp_040:153 ihp_040:154 2.571089814814814
139 ihp_040:154 ihp_040:155 2.571089814814814
140 ihp_040:155 ihp_040:156 2.571089814814814
141 ihp_040:156 ihp_040:157 2.571089814814814
142 ihp_040:157 ihp_040:158 2.571089814814814
143 ihp_040:158 ihp_040:159 2.571089814814814
144 ihp_040:159 ihp_040:160 2.571089814814814
145 ihp_040:160 ihp_040:161 2.571089814814814
146 ihp_040:161 ihp_040:162 2.571089814814814
147 ihp_040:162 ihp_040:163 2.571089814814814
148 ihp_040:163 ihp_040:164 2.571089814814814
149 ihp_040:164 ihp_040:165 2.571089814814814
150 ihp_040:165 ihp_040:8 2.571089814814814
151 ihp_040:9 ihp_040:166 2.4895099999999992
152 ihp_040:166 ihp_040:167 2.4895099999999992
153 ihp_040:167 ihp_040:168 2.4895099999999992
154 ihp_040:168 ihp_040:169 2.4895099999999992
155 ihp_040:169 ihp_040:170 2.4895099999999992
156 ihp_040:170 ihp_040:171 2.4895099999999992
157 ihp_040:171 ihp_040:172 2.4895099999999992
158 ihp_040:172 ihp_040:173 2.4895099999999992
159 ihp_040:173 ihp_040:174 2.4895099999999992
160 ihp_040:174 ihp_040:175 2.4895099999999992
161 ihp_040:175 ihp_040:176 2.4895099999999992
162 ihp_040:176 ihp_040:177 2.4895099999999992
163 ihp_040:177 ihp_040:178 2.4895099999999992
164 ihp_040:178 ihp_040:179 2.4895099999999992
165 ihp_040:179 ihp_040:180 2.4895099999999992
166 ihp_040:180 ihp_040:181 2.4895099999999992
167 ihp_040:181 ihp_040:182 2.4895099999999992
168 ihp_040:182 ihp_040:183 2.4895099999999992
169 ihp_040:183 ihp_040:184 2.4895099999999992
170 ihp_040:184 ihp_040:185 2.4895099999999992
171 ihp_040:185 ihp_040:186 2.4895099999999992
172 ihp_040:186 ihp_040:187 2.4895099999999992
173 ihp_040:187 ihp_040:188 2.4895099999999992
174 ihp_040:188 ihp_040:189 2.4895099999999992
175 ihp_040:189 ihp_040:10 2.4895099999999992
176 drv:Y ihp_040:11 20.0
177 ihp_040:11 ihp_040:12 20.0
178 ihp_040:12 ihp_040:13 20.0
179 ihp_040:13 ihp_040:1 20.0
180 ld1:A0 ihp_040:14 20.0
181 ihp_040:14 ihp_040:15 20.0
182 ihp_040:15 ihp_040:7 20.0
183 ld2:B ihp_040:16 20.0
184 ihp_040:16 ihp_040:17 20.0
185 ihp_040:17 ihp_040:18 20.0
186 ihp_040:18 ihp_040:10 20.0
187 ld3:B ihp_040:19 20.0
188 ihp_040:19 ihp_040:20 20.0
189 ihp_040:20 ihp_040:4 20.0
190 ihp_040:3 ihp_040:2 20.0
191 ihp_040:6 ihp_040:5 20.0
192 ihp_040:8 ihp_040:9 20.0
*END
