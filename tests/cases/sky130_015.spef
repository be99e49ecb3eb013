*SPEF "IEEE 1481-1998"
*DESIGN "sky130_015"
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

*D_NET sky130_015 84.67893249799023
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A I *D sky130_fd_sc_hd__inv_1
*I ld2:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld6:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld7:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld8:A I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_015:41 0.415569091415625
2 sky130_015:42 0.415569091415625
3 sky130_015:43 0.415569091415625
4 sky130_015:44 0.415569091415625
5 sky130_015:45 0.415569091415625
6 sky130_015:46 0.415569091415625
7 sky130_015:47 0.415569091415625
8 sky130_015:48 0.415569091415625
9 sky130_015:49 0.415569091415625
10 sky130_015:50 0.415569091415625
11 sky130_015:51 0.415569091415625
12 sky130_015:52 0.415569091415625
13 sky130_015:53 0.415569091415625
14 sky130_015:54 0.415569091415625
15 sky130_015:55 0.415569091415625
16 sky130_015:2 0.415569091415625
17 sky130_015:56 0.327331699854
18 sky130_015:57 0.327331699854
19 sky130_015:58 0.327331699854
20 sky130_015:59 0.327331699854
21 sky130_015:4 0.327331699854
22 sky130_015:60 0.327407576465
23 sky130_015:61 0.327407576465
24 sky130_015:62 0.327407576465
25 sky130_015:5 0.327407576465
26 sky130_015:63 0.40713399483749996
27 sky130_015:64 0.40713399483749996
28 sky130_015:65 0.40713399483749996
29 sky130_015:66 0.40713399483749996
30 sky130_015:67 0.40713399483749996
31 sky130_015:68 0.40713399483749996
32 sky130_015:69 0.40713399483749996
33 sky130_015:70 0.40713399483749996
34 sky130_015:71 0.40713399483749996
35 sky130_015:72 0.40713399483749996
36 sky130_015:73 0.40713399483749996
37 sky130_015:7 0.40713399483749996
38 sky130_015:74 0.42235312781999995
39 sky130_015:75 0.42235312781999995
40 sky130_015:76 0.42235312781999995
41 sky130_015:77 0.42235312781999995
42 sky130_015:78 0.42235312781999995
43 sky130_015:79 0.42235312781999995
44 sky130_015:80 0.42235312781999995
45 sky130_015:81 0.42235312781999995
46 sky130_015:82 0.42235312781999995
47 sky130_015:83 0.42235312781999995
48 sky130_015:84 0.42235312781999995
49 sky130_015:85 0.42235312781999995
50 sky130_015:86 0.42235312781999995
51 sky130_015:87 0.42235312781999995
52 sky130_015:88 0.42235312781999995
53 sky130_015:89 0.42235312781999995
54 sky130_015:90 0.42235312781999995
55 sky130_015:91 0.42235312781999995
56 sky130_015:92 0.42235312781999995
57 sky130_015:93 0.42235312781999995
58 sky130_015:94 0.42235312781999995
59 sky130_015:95 0.42235312781999995
60 sky130_015:96 0.42235312781999995
61 sky130_015:97 0.42235312781999995
62 sky130_015:98 0.42235312781999995
63 sky130_015:99 0.42235312781999995
64 sky130_015:100 0.42235312781999995
65 sky130_015:101 0.42235312781999995
66 sky130_015:102 0.42235312781999995
67 sky130_015:103 0.42235312781999995
68 sky130_015:104 0.42235312781999995
69 sky130_015:105 0.42235312781999995
70 sky130_015:106 0.42235312781999995
71 sky130_015:107 0.42235312781999995
72 sky130_015:8 0.42235312781999995
73 sky130_015:108 0.34972794620083336
74 sky130_015:109 0.34972794620083336
75 sky130_015:110 0.34972794620083336
76 sky130_015:111 0.34972794620083336
77 sky130_015:112 0.34972794620083336
78 sky130_015:10 0.34972794620083336
79 sky130_015:113 0.3497595614554167
80 sky130_015:114 0.3497595614554167
81 sky130_015:115 0.3497595614554167
82 sky130_015:116 0.3497595614554167
83 sky130_015:117 0.3497595614554167
84 sky130_015:118 0.3497595614554167
85 sky130_015:119 0.3497595614554167
86 sky130_015:120 0.3497595614554167
87 sky130_015:121 0.3497595614554167
88 sky130_015:122 0.3497595614554167
89 sky130_015:123 0.3497595614554167
90 sky130_015:11 0.3497595614554167
91 sky130_015:124 0.39031735784999994
92 sky130_015:125 0.39031735784999994
93 sky130_015:126 0.39031735784999994
94 sky130_015:127 0.39031735784999994
95 sky130_015:13 0.39031735784999994
96 sky130_015:128 0.4084550469999999
97 sky130_015:129 0.4084550469999999
98 sky130_015:130 0.4084550469999999
99 sky130_015:131 0.4084550469999999
100 sky130_015:132 0.4084550469999999
101 sky130_015:133 0.4084550469999999
102 sky130_015:134 0.4084550469999999
103 sky130_015:135 0.4084550469999999
104 sky130_015:14 0.4084550469999999
105 sky130_015:136 0.3963545986909091
106 sky130_015:137 0.3963545986909091
107 sky130_015:138 0.3963545986909091
108 sky130_015:139 0.3963545986909091
109 sky130_015:140 0.3963545986909091
110 sky130_015:141 0.3963545986909091
111 sky130_015:142 0.3963545986909091
112 sky130_015:143 0.3963545986909091
113 sky130_015:144 0.3963545986909091
114 sky130_015:145 0.3963545986909091
115 sky130_015:15 0.3963545986909091
116 sky130_015:146 0.35405923607875
117 sky130_015:147 0.35405923607875
118 sky130_015:148 0.35405923607875
119 sky130_015:17 0.35405923607875
120 sky130_015:149 0.3694591929823684
121 sky130_015:150 0.3694591929823684
122 sky130_015:151 0.3694591929823684
123 sky130_015:152 0.3694591929823684
124 sky130_015:153 0.3694591929823684
125 sky130_015:154 0.3694591929823684
126 sky130_015:155 0.3694591929823684
127 sky130_015:156 0.3694591929823684
128 sky130_015:157 0.3694591929823684
129 sky130_015:158 0.3694591929823684
130 sky130_015:159 0.3694591929823684
131 sky130_015:160 0.3694591929823684
132 sky130_015:161 0.3694591929823684
133 sky130_015:162 0.3694591929823684
134 sky130_015:163 0.3694591929823684
135 sky130_015:164 0.3694591929823684
136 sky130_015:165 0.3694591929823684
137 sky130_015:166 0.3694591929823684
138 sky130_015:19 0.3694591929823684
139 sky130_015:167 0.405833345025
140 sky130_015:168 0.405833345025
141 sky130_015:169 0.405833345025
142 sky130_015:170 0.405833345025
143 sky130_015:171 0.405833345025
144 sky130_015:172 0.405833345025
145 sky130_015:173 0.405833345025
146 sky130_015:174 0.405833345025
147 sky130_015:175 0.405833345025
148 sky130_015:176 0.405833345025
149 sky130_015:177 0.405833345025
150 sky130_015:178 0.405833345025
151 sky130_015:179 0.405833345025
152 sky130_015:21 0.405833345025
153 sky130_015:180 0.37469849901652175
154 sky130_015:181 0.37469849901652175
155 sky130_015:182 0.37469849901652175
156 sky130_015:183 0.37469849901652175
157 sky130_015:184 0.37469849901652175
158 sky130_015:185 0.37469849901652175
159 sky130_015:186 0.37469849901652175
160 sky130_015:187 0.37469849901652175
161 sky130_015:188 0.37469849901652175
162 sky130_015:189 0.37469849901652175
163 sky130_015:190 0.37469849901652175
164 sky130_015:191 0.37469849901652175
165 sky130_015:192 0.37469849901652175
166 sky130_015:193 0.37469849901652175
167 sky130_015:194 0.37469849901652175
168 sky130_015:195 0.37469849901652175
169 sky130_015:196 0.37469849901652175
170 sky130_015:197 0.37469849901652175
171 sky130_015:198 0.37469849901652175
172 sky130_015:199 0.37469849901652175
173 sky130_015:200 0.37469849901652175
174 sky130_015:201 0.37469849901652175
175 sky130_015:23 0.37469849901652175
176 sky130_015:202 0.3721548094257895
177 sky130_015:203 0.3721548094257895
178 sky130_015:204 0.3721548094257895
179 sky130_015:205 0.3721548094257895
180 sky130_015:206 0.3721548094257895
181 sky130_015:207 0.3721548094257895
182 sky130_015:208 0.3721548094257895
183 sky130_015:209 0.3721548094257895
184 sky130_015:210 0.3721548094257895
185 sky130_015:211 0.3721548094257895
186 sky130_015:212 0.3721548094257895
187 sky130_015:213 0.3721548094257895
188 sky130_015:214 0.3721548094257895
189 sky130_015:215 0.3721548094257895
190 sky130_015:216 0.3721548094257895
191 sky130_015:217 0.3721548094257895
192 sky130_015:218 0.3721548094257895
193 sky130_015:219 0.3721548094257895
194 sky130_015:220 0.3721548094257895
195 sky130_015:221 0.3721548094257895
196 sky130_015:222 0.3721548094257895
197 sky130_015:223 0.3721548094257895
198 sky130_015:224 0.3721548094257895
199 sky130_015:225 0.3721548094257895
200 sky130_015:226 0.3721548094257895
201 sky130_015:227 0.3721548094257895
202 sky130_015:228 0.3721548094257895
203 sky130_015:229 0.3721548094257895
204 sky130_015:230 0.3721548094257895
205 sky130_015:231 0.3721548094257895
206 sky130_015:232 0.3721548094257895
207 sky130_015:233 0.3721548094257895
208 sky130_015:234 0.3721548094257895
209 sky130_015:235 0.3721548094257895
210 sky130_015:236 0.3721548094257895
211 sky130_015:237 0.3721548094257895
212 sky130_015:238 0.3721548094257895
213 sky130_015:25 0.3721548094257895
214 sky130_015:239 0.375821488175
215 sky130_015:240 0.375821488175
216 sky130_015:241 0.375821488175
217 sky130_015:242 0.375821488175
218 sky130_015:243 0.375821488175
219 sky130_015:27 0.375821488175
*RES
1 sky130_015:1 sky130_015:41 0.7597843750000001
2 sky130_015:41 sky130_015:42 0.7597843750000001
3 sky130_015:42 sky130_015:43 0.7597843750000001
4 sky130_015:43 sky130_015:44 0.7597843750000001
5 sky130_015:44 sky130_015:45 0.7597843750000001
6 sky130_015:45 sky130_015:46 0.7597843750000001
7 sky130_015:46 sky130_015:47 0.7597843750000001
8 sky130_015:47 sky130_015:48 0.7597843750000001
9 sky130_015:48 sky130_015:49 0.7597843750000001
10 sky130_015:49 sky130_015:50 0.7597843750000001
11 sky130_015:50 sky130_015:51 0.7597843750000001
12 sky130_015:51 sky130_015:52 0.7597843750000001
13 sky130_015:52 sky130_015:53 0.7597843750000001
14 sky130_015:53 sky130_015:54 0.7597843750000001
15 sky130_015:54 sky130_015:55 0.7597843750000001
16 sky130_015:55 sky130_015:2 0.7597843750000001
17 sky130_015:3 sky130_015:56 0.67586
18 sky130_015:56 sky130_015:57 0.67586
19 sky130_015:57 sky130_015:58 0.67586
20 sky130_015:58 sky130_015:59 0.67586
21 sky130_015:59 sky130_015:4 0.67586
22 sky130_015:3 sky130_015:60 0.6760166666666668
23 sky130_015:60 sky130_015:61 0.6760166666666668
24 sky130_015:61 sky130_015:62 0.6760166666666668
25 sky130_015:62 sky130_015:5 0.6760166666666668
26 sky130_015:6 sky130_015:63 0.7443625000000001
27 sky130_015:63 sky130_015:64 0.7443625000000001
28 sky130_015:64 sky130_015:65 0.7443625000000001
29 sky130_015:65 sky130_015:66 0.7443625000000001
30 sky130_015:66 sky130_015:67 0.7443625000000001
31 sky130_015:67 sky130_015:68 0.7443625000000001
32 sky130_015:68 sky130_015:69 0.7443625000000001
33 sky130_015:69 sky130_015:70 0.7443625000000001
34 sky130_015:70 sky130_015:71 0.7443625000000001
35 sky130_015:71 sky130_015:72 0.7443625000000001
36 sky130_015:72 sky130_015:73 0.7443625000000001
37 sky130_015:73 sky130_015:7 0.7443625000000001
38 sky130_015:1 sky130_015:74 0.7721876190476191
39 sky130_015:74 sky130_015:75 0.7721876190476191
40 sky130_015:75 sky130_015:76 0.7721876190476191
41 sky130_015:76 sky130_015:77 0.7721876190476191
42 sky130_015:77 sky130_015:78 0.7721876190476191
43 sky130_015:78 sky130_015:79 0.7721876190476191
44 sky130_015:79 sky130_015:80 0.7721876190476191
45 sky130_015:80 sky130_015:81 0.7721876190476191
46 sky130_015:81 sky130_015:82 0.7721876190476191
47 sky130_015:82 sky130_015:83 0.7721876190476191
48 sky130_015:83 sky130_015:84 0.7721876190476191
49 sky130_015:84 sky130_015:85 0.7721876190476191
50 sky130_015:85 sky130_015:86 0.7721876190476191
51 sky130_015:86 sky130_015:87 0.7721876190476191
52 sky130_015:87 sky130_015:88 0.7721876190476191
53 sky130_015:88 sky130_015:89 0.7721876190476191
54 sky130_015:89 sky130_015:90 0.7721876190476191
55 sky130_015:90 sky130_015:91 0.7721876190476191
56 sky130_015:91 sky130_015:92 0.7721876190476191
57 sky130_015:92 sky130_015:93 0.7721876190476191
58 sky130_015:93 sky130_015:94 0.7721876190476191
59 sky130_015:94 sky130_015:95 0.7721876190476191
60 sky130_015:95 sky130_015:96 0.7721876190476191
61 sky130_015:96 sky130_015:97 0.7721876190476191
62 sky130_015:97 sky130_015:98 0.7721876190476191
63 sky130_015:98 sky130_015:99 0.7721876190476191
64 sky130_015:99 sky130_015:100 0.7721876190476191
65 sky130_015:100 sky130_015:101 0.7721876190476191
66 sky130_015:101 sky130_015:102 0.7721876190476191
67 sky130_015:102 sky130_015:103 0.7721876190476191
68 sky130_015:103 sky130_015:104 0.7721876190476191
69 sky130_015:104 sky130_015:105 0.7721876190476191
70 sky130_015:105 sky130_015:106 0.7721876190476191
71 sky130_015:106 sky130_015:107 0.7721876190476191
72 sky130_015:107 sky130_015:8 0.7721876190476191
73 sky130_015:9 sky130_015:108 0.7221027777777779
74 sky130_015:108 sky130_015:109 0.7221027777777779
75 sky130_015:109 sky130_015:110 0.7221027777777779
76 sky130_015:110 sky130_015:111 0.7221027777777779
77 sky130_015:111 sky130_015:112 0.7221027777777779
78 sky130_015:112 sky130_015:10 0.7221027777777779
79 sky130_015:9 sky130_015:113 0.7221680555555556
80 sky130_015:113 sky130_015:114 0.7221680555555556
81 sky130_015:114 sky130_015:115 0.7221680555555556
82 sky130_015:115 sky130_015:116 0.7221680555555556
83 sky130_015:116 sky130_015:117 0.7221680555555556
84 sky130_015:117 sky130_015:118 0.7221680555555556
85 sky130_015:118 sky130_015:119 0.7221680555555556
86 sky130_015:119 sky130_015:120 0.7221680555555556
87 sky130_015:120 sky130_015:121 0.7221680555555556
88 sky130_015:121 sky130_015:122 0.7221680555555556
89 sky130_015:122 sky130_015:123 0.7221680555555556
90 sky130_015:123 sky130_015:11 0.7221680555555556
91 sky130_015:12 sky130_015:124 0.7136166666666667
92 sky130_015:124 sky130_015:125 0.7136166666666667
93 sky130_015:125 sky130_015:126 0.7136166666666667
94 sky130_015:126 sky130_015:127 0.7136166666666667
95 sky130_015:127 sky130_015:13 0.7136166666666667
96 sky130_015:7 sky130_015:128 0.7467777777777778
97 sky130_015:128 sky130_015:129 0.7467777777777778
98 sky130_015:129 sky130_015:130 0.7467777777777778
99 sky130_015:130 sky130_015:131 0.7467777777777778
100 sky130_015:131 sky130_015:132 0.7467777777777778
101 sky130_015:132 sky130_015:133 0.7467777777777778
102 sky130_015:133 sky130_015:134 0.7467777777777778
103 sky130_015:134 sky130_015:135 0.7467777777777778
104 sky130_015:135 sky130_015:14 0.7467777777777778
105 sky130_015:14 sky130_015:136 0.7246545454545456
106 sky130_015:136 sky130_015:137 0.7246545454545456
107 sky130_015:137 sky130_015:138 0.7246545454545456
108 sky130_015:138 sky130_015:139 0.7246545454545456
109 sky130_015:139 sky130_015:140 0.7246545454545456
110 sky130_015:140 sky130_015:141 0.7246545454545456
111 sky130_015:141 sky130_015:142 0.7246545454545456
112 sky130_015:142 sky130_015:143 0.7246545454545456
113 sky130_015:143 sky130_015:144 0.7246545454545456
114 sky130_015:144 sky130_015:145 0.7246545454545456
115 sky130_015:145 sky130_015:15 0.7246545454545456
116 sky130_015:16 sky130_015:146 0.7310458333333334
117 sky130_015:146 sky130_015:147 0.7310458333333334
118 sky130_015:147 sky130_015:148 0.7310458333333334
119 sky130_015:148 sky130_015:17 0.7310458333333334
120 sky130_015:18 sky130_015:149 0.7628429824561404
121 sky130_015:149 sky130_015:150 0.7628429824561404
122 sky130_015:150 sky130_015:151 0.7628429824561404
123 sky130_015:151 sky130_015:152 0.7628429824561404
124 sky130_015:152 sky130_015:153 0.7628429824561404
125 sky130_015:153 sky130_015:154 0.7628429824561404
126 sky130_015:154 sky130_015:155 0.7628429824561404
127 sky130_015:155 sky130_015:156 0.7628429824561404
128 sky130_015:156 sky130_015:157 0.7628429824561404
129 sky130_015:157 sky130_015:158 0.7628429824561404
130 sky130_015:158 sky130_015:159 0.7628429824561404
131 sky130_015:159 sky130_015:160 0.7628429824561404
132 sky130_015:160 sky130_015:161 0.7628429824561404
133 sky130_015:161 sky130_015:162 0.7628429824561404
134 sky130_015:162 sky130_015:163 0.7628429824561404
135 sky130_015:163 sky130_015:164 0.7628429824561404
136 sky130_015:164 sky130_015:165 0.7628429824561404
137 sky130_015:165 sky130_015:166 0.7628429824561404
138 sky130_015:166 sky130_015:19 0.7628429824561404
139 sky130_015:20 sky130_015:167 0.741984523809524
140 sky130_015:167 sky130_015:168 0.741984523809524
141 sky130_015:168 sky130_015:169 0.741984523809524
142 sky130_015:169 sky130_015:170 0.741984523809524
143 sky130_015:170 sky130_015:171 0.741984523809524
144 sky130_015:171 sky130_015:172 0.741984523809524
145 sky130_015:172 sky130_015:173 0.741984523809524
146 sky130_015:173 sky130_015:174 0.741984523809524
147 sky130_015:174 sky130_015:175 0.741984523809524
148 sky130_015:175 sky130_015:176 0.741984523809524
149 sky130_015:176 sky130_015:177 0.741984523809524
150 sky130_015:177 sky130_015:178 0.741984523809524
151 sky130_015:178 sky130_015:179 0.741984523809524
152 sky130_015:179 sky130_015:21 0.741984523809524
153 sky130_015:22 sky130_015:180 0.7736608695652174
154 sky130_015:180 sky130_015:181 0.7736608695652174
155 sky130_015:181 sky130_015:182 0.7736608695652174
156 sky130_015:182 sky130_015:183 0.7736608695652174
157 sky130_015:183 sky130_015:184 0.7736608695652174
158 sky130_015:184 sky130_015:185 0.7736608695652174
159 sky130_015:185 sky130_015:186 0.7736608695652174
160 sky130_015:186 sky130_015:187 0.7736608695652174
161 sky130_015:187 sky130_015:188 0.7736608695652174
162 sky130_015:188 sky130_015:189 0.7736608695652174
163 sky130_015:189 sky130_015:190 0.7736608695652174
164 sky130_015:190 sky130_015:191 0.7736608695652174
165 sky130_015:191 sky130_015:192 0.7736608695652174
166 sky130_015:192 sky130_015:193 0.7736608695652174
167 sky130_015:193 sky130_015:194 0.7736608695652174
168 sky130_015:194 sky130_015:195 0.7736608695652174
169 sky130_015:195 sky130_015:196 0.7736608695652174
170 sky130_015:196 sky130_015:197 0.7736608695652174
171 sky130_015:197 sky130_015:198 0.7736608695652174
172 sky130_015:198 sky130_015:199 0.7736608695652174
173 sky130_015:199 sky130_015:200 0.7736608695652174
174 sky130_015:200 sky130_015:201 0.7736608695652174
175 sky130_015:201 sky130_015:23 0.7736608695652174
176 sky130_015:24 sky130_015:202 0.7684087719298246
177 sky130_015:202 sky130_015:203 0.7684087719298246
178 sky130_015:203 sky130_015:204 0.7684087719298246
179 sky130_015:204 sky130_015:205 0.7684087719298246
180 sky130_015:205 sky130_015:206 0.7684087719298246
181 sky130_015:206 sky130_015:207 0.7684087719298246
182 sky130_015:207 sky130_015:208 0.7684087719298246
183 sky130_015:208 sky130_015:209 0.7684087719298246
184 sky130_015:209 sky130_015:210 0.7684087719298246
185 sky130_015:210 sky130_015:211 0.7684087719298246
186 sky130_015:211 sky130_015:212 0.7684087719298246
187 sky130_015:212 sky130_015:213 0.7684087719298246
188 sky130_015:213 sky130_015:214 0.7684087719298246
189 sky130_015:214 sky130_015:215 0.7684087719298246
190 sky130_015:215 sky130_015:216 0.7684087719298246
191 sky130_015:216 sky130_015:217 0.7684087719298246
192 sky130_015:217 sky130_015:218 0.7684087719298246
193 sky130_015:218 sky130_015:219 0.7684087719298246
194 sky130_015:219 sky130_015:220 0.7684087719298246
195 sky130_015:220 sky130_015:221 0.7684087719298246
196 sky130_015:221 sky130_015:222 0.7684087719298246
197 sky130_015:222 sky130_015:223 0.7684087719298246
198 sky130_015:223 sky130_015:224 0.7684087719298246
199 sky130_015:224 sky130_015:225 0.7684087719298246
200 sky130_015:225 sky130_015:226 0.7684087719298246
201 sky130_015:226 sky130_015:227 0.7684087719298246
202 sky130_015:227 sky130_015:228 0.7684087719298246
203 sky130_015:228 sky130_015:229 0.7684087719298246
204 sky130_015:229 sky130_015:230 0.7684087719298246
205 sky130_015:230 sky130_015:231 0.7684087719298246
206 sky130_015:231 sky130_015:232 0.7684087719298246
207 sky130_015:232 sky130_015:233 0.7684087719298246
208 sky130_015:233 sky130_015:234 0.7684087719298246
209 sky130_015:234 sky130_015:235 0.7684087719298246
210 sky130_015:235 sky130_015:236 0.7684087719298246
211 sky130_015:236 sky130_015:237 0.7684087719298246
212 sky130_015:237 sky130_015:238 0.7684087719298246
213 sky130_015:238 sky130_015:25 0.7684087719298246
214 sky130_015:26 sky130_015:239 0.6871138888888889
215 sky130_015:239 sky130_015:240 0.6871138888888889
216 sky130_015:240 sky130_015:241 0.6871138888888889
217 sky130_015:241 sky130_015:242 0.6871138888888889
218 sky130_015:242 sky130_015:243 0.6871138888888889
219 sky130_015:243 sky130_015:27 0.6871138888888889
220 drv:X sky130_015:28 4.5
221 sky130_015:28 sky130_015:1 3.41
222 ld1:A sky130_015:29 4.5
223 sky130_015:29 sky130_015:30 3.41
224 sky130_015:30 sky130_015:17 3.41
225 ld2:A2 sky130_015:31 4.5
226 sky130_015:31 sky130_015:32 3.41
227 sky130_015:32 sky130_015:19 3.41
228 ld3:A1 sky130_015:33 4.5
229 sky130_015:33 sky130_015:34 3.41
230 sky130_015:34 sky130_015:4 3.41
231 ld4:A sky130_015:35 4.5
232 sky130_015:35 sky130_015:36 3.41
233 sky130_015:36 sky130_015:23 3.41
234 ld5:A sky130_015:37 4.5
235 sky130_015:37 sky130_015:20 3.41
236 sky130_015:20 sky130_015:10 3.41
237 ld6:B1 sky130_015:38 4.5
238 sky130_015:38 sky130_015:27 3.41
239 ld7:A sky130_015:39 4.5
240 sky130_015:39 sky130_015:13 3.41
241 sky130_015:13 sky130_015:24 3.41
242 ld8:A sky130_015:40 4.5
243 sky130_015:40 sky130_015:7 3.41
244 sky130_015:2 sky130_015:3 3.41
245 sky130_015:6 sky130_015:5 3.41
246 sky130_015:8 sky130_015:9 3.41
247 sky130_015:12 sky130_015:11 3.41
248 sky130_015:15 sky130_015:16 3.41
249 sky130_015:14 sky130_015:18 3.41
250 sky130_015:21 sky130_015:22 3.41
251 sky130_015:26 sky130_015:25 3.41
*END
