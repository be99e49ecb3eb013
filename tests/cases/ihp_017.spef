*SPEF "IEEE 1481-1998"
*DESIGN "ihp_017"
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

*D_NET ihp_017 97.62762697999982
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A I *D sg13g2_buf_8
*I ld2:A I *D sg13g2_buf_8
*I ld3:B I *D sg13g2_nand2b_1
*I ld4:B I *D sg13g2_nand2_1
*I ld5:S I *D sg13g2_mux2_1
*I ld6:A1 I *D sg13g2_mux2_1
*I ld7:S I *D sg13g2_mux2_1
*I ld8:S I *D sg13g2_mux2_1
*CAP
1 ihp_017:52 0.44308570909090916
2 ihp_017:53 0.44308570909090916
3 ihp_017:54 0.44308570909090916
4 ihp_017:55 0.44308570909090916
5 ihp_017:56 0.44308570909090916
6 ihp_017:57 0.44308570909090916
7 ihp_017:58 0.44308570909090916
8 ihp_017:59 0.44308570909090916
9 ihp_017:60 0.44308570909090916
10 ihp_017:61 0.44308570909090916
11 ihp_017:2 0.44308570909090916
12 ihp_017:62 0.43702392
13 ihp_017:63 0.43702392
14 ihp_017:64 0.43702392
15 ihp_017:65 0.43702392
16 ihp_017:66 0.43702392
17 ihp_017:67 0.43702392
18 ihp_017:68 0.43702392
19 ihp_017:4 0.43702392
20 ihp_017:69 0.4130409
21 ihp_017:70 0.4130409
22 ihp_017:6 0.4130409
23 ihp_017:71 0.44578372000000005
24 ihp_017:72 0.44578372000000005
25 ihp_017:73 0.44578372000000005
26 ihp_017:74 0.44578372000000005
27 ihp_017:75 0.44578372000000005
28 ihp_017:76 0.44578372000000005
29 ihp_017:77 0.44578372000000005
30 ihp_017:78 0.44578372000000005
31 ihp_017:79 0.44578372000000005
32 ihp_017:80 0.44578372000000005
33 ihp_017:81 0.44578372000000005
34 ihp_017:82 0.44578372000000005
35 ihp_017:83 0.44578372000000005
36 ihp_017:84 0.44578372000000005
37 ihp_017:85 0.44578372000000005
38 ihp_017:86 0.44578372000000005
39 ihp_017:87 0.44578372000000005
40 ihp_017:8 0.44578372000000005
41 ihp_017:88 0.42497844000000007
42 ihp_017:89 0.42497844000000007
43 ihp_017:90 0.42497844000000007
44 ihp_017:91 0.42497844000000007
45 ihp_017:92 0.42497844000000007
46 ihp_017:9 0.42497844000000007
47 ihp_017:93 0.40247060599999995
48 ihp_017:94 0.40247060599999995
49 ihp_017:95 0.40247060599999995
50 ihp_017:96 0.40247060599999995
51 ihp_017:11 0.40247060599999995
52 ihp_017:97 0.4396886747368422
53 ihp_017:98 0.4396886747368422
54 ihp_017:99 0.4396886747368422
55 ihp_017:100 0.4396886747368422
56 ihp_017:101 0.4396886747368422
57 ihp_017:102 0.4396886747368422
58 ihp_017:103 0.4396886747368422
59 ihp_017:104 0.4396886747368422
60 ihp_017:105 0.4396886747368422
61 ihp_017:106 0.4396886747368422
62 ihp_017:107 0.4396886747368422
63 ihp_017:108 0.4396886747368422
64 ihp_017:109 0.4396886747368422
65 ihp_017:110 0.4396886747368422
66 ihp_017:111 0.4396886747368422
67 ihp_017:112 0.4396886747368422
68 ihp_017:113 0.4396886747368422
69 ihp_017:114 0.4396886747368422
70 ihp_017:13 0.4396886747368422
71 ihp_017:115 0.4209858922222222
72 ihp_017:116 0.4209858922222222
73 ihp_017:117 0.4209858922222222
74 ihp_017:118 0.4209858922222222
75 ihp_017:119 0.4209858922222222
76 ihp_017:120 0.4209858922222222
77 ihp_017:121 0.4209858922222222
78 ihp_017:122 0.4209858922222222
79 ihp_017:15 0.4209858922222222
80 ihp_017:123 0.27719976
81 ihp_017:16 0.27719976
82 ihp_017:124 0.44078193913043484
83 ihp_017:125 0.44078193913043484
84 ihp_017:126 0.44078193913043484
85 ihp_017:127 0.44078193913043484
86 ihp_017:128 0.44078193913043484
87 ihp_017:129 0.44078193913043484
88 ihp_017:130 0.44078193913043484
89 ihp_017:131 0.44078193913043484
90 ihp_017:132 0.44078193913043484
91 ihp_017:133 0.44078193913043484
92 ihp_017:134 0.44078193913043484
93 ihp_017:135 0.44078193913043484
94 ihp_017:136 0.44078193913043484
95 ihp_017:137 0.44078193913043484
96 ihp_017:138 0.44078193913043484
97 ihp_017:139 0.44078193913043484
98 ihp_017:140 0.44078193913043484
99 ihp_017:141 0.44078193913043484
100 ihp_017:142 0.44078193913043484
101 ihp_017:143 0.44078193913043484
102 ihp_017:144 0.44078193913043484
103 ihp_017:145 0.44078193913043484
104 ihp_017:17 0.44078193913043484
105 ihp_017:146 0.41707223384615383
106 ihp_017:147 0.41707223384615383
107 ihp_017:148 0.41707223384615383
108 ihp_017:149 0.41707223384615383
109 ihp_017:150 0.41707223384615383
110 ihp_017:151 0.41707223384615383
111 ihp_017:152 0.41707223384615383
112 ihp_017:153 0.41707223384615383
113 ihp_017:154 0.41707223384615383
114 ihp_017:155 0.41707223384615383
115 ihp_017:156 0.41707223384615383
116 ihp_017:157 0.41707223384615383
117 ihp_017:19 0.41707223384615383
118 ihp_017:158 0.4324966593548387
119 ihp_017:159 0.4324966593548387
120 ihp_017:160 0.4324966593548387
121 ihp_017:161 0.4324966593548387
122 ihp_017:162 0.4324966593548387
123 ihp_017:163 0.4324966593548387
124 ihp_017:164 0.4324966593548387
125 ihp_017:165 0.4324966593548387
126 ihp_017:166 0.4324966593548387
127 ihp_017:167 0.4324966593548387
128 ihp_017:168 0.4324966593548387
129 ihp_017:169 0.4324966593548387
130 ihp_017:170 0.4324966593548387
131 ihp_017:171 0.4324966593548387
132 ihp_017:172 0.4324966593548387
133 ihp_017:173 0.4324966593548387
134 ihp_017:174 0.4324966593548387
135 ihp_017:175 0.4324966593548387
136 ihp_017:176 0.4324966593548387
137 ihp_017:177 0.4324966593548387
138 ihp_017:178 0.4324966593548387
139 ihp_017:179 0.4324966593548387
140 ihp_017:180 0.4324966593548387
141 ihp_017:181 0.4324966593548387
142 ihp_017:182 0.4324966593548387
143 ihp_017:183 0.4324966593548387
144 ihp_017:184 0.4324966593548387
145 ihp_017:185 0.4324966593548387
146 ihp_017:186 0.4324966593548387
147 ihp_017:187 0.4324966593548387
148 ihp_017:21 0.4324966593548387
149 ihp_017:22 0.014227140000000003
150 ihp_017:188 0.4435378266666667
151 ihp_017:189 0.4435378266666667
152 ihp_017:190 0.4435378266666667
153 ihp_017:191 0.4435378266666667
154 ihp_017:192 0.4435378266666667
155 ihp_017:193 0.4435378266666667
156 ihp_017:194 0.4435378266666667
157 ihp_017:195 0.4435378266666667
158 ihp_017:196 0.4435378266666667
159 ihp_017:197 0.4435378266666667
160 ihp_017:198 0.4435378266666667
161 ihp_017:199 0.4435378266666667
162 ihp_017:200 0.4435378266666667
163 ihp_017:201 0.4435378266666667
164 ihp_017:202 0.4435378266666667
165 ihp_017:203 0.4435378266666667
166 ihp_017:204 0.4435378266666667
167 ihp_017:205 0.4435378266666667
168 ihp_017:206 0.4435378266666667
169 ihp_017:207 0.4435378266666667
170 ihp_017:208 0.4435378266666667
171 ihp_017:209 0.4435378266666667
172 ihp_017:210 0.4435378266666667
173 ihp_017:211 0.4435378266666667
174 ihp_017:212 0.4435378266666667
175 ihp_017:213 0.4435378266666667
176 ihp_017:214 0.4435378266666667
177 ihp_017:215 0.4435378266666667
178 ihp_017:216 0.4435378266666667
179 ihp_017:217 0.4435378266666667
180 ihp_017:218 0.4435378266666667
181 ihp_017:219 0.4435378266666667
182 ihp_017:220 0.4435378266666667
183 ihp_017:221 0.4435378266666667
184 ihp_017:222 0.4435378266666667
185 ihp_017:223 0.4435378266666667
186 ihp_017:224 0.4435378266666667
187 ihp_017:225 0.4435378266666667
188 ihp_017:226 0.4435378266666667
189 ihp_017:227 0.4435378266666667
190 ihp_017:228 0.4435378266666667
191 ihp_017:229 0.4435378266666667
192 ihp_017:230 0.4435378266666667
193 ihp_017:231 0.4435378266666667
194 ihp_017:24 0.4435378266666667
195 ihp_017:232 0.4519760843478261
196 ihp_017:233 0.4519760843478261
197 ihp_017:234 0.4519760843478261
198 ihp_017:235 0.4519760843478261
199 ihp_017:236 0.4519760843478261
200 ihp_017:237 0.4519760843478261
201 ihp_017:238 0.4519760843478261
202 ihp_017:239 0.4519760843478261
203 ihp_017:240 0.4519760843478261
204 ihp_017:241 0.4519760843478261
205 ihp_017:242 0.4519760843478261
206 ihp_017:243 0.4519760843478261
207 ihp_017:244 0.4519760843478261
208 ihp_017:245 0.4519760843478261
209 ihp_017:246 0.4519760843478261
210 ihp_017:247 0.4519760843478261
211 ihp_017:248 0.4519760843478261
212 ihp_017:249 0.4519760843478261
213 ihp_017:250 0.4519760843478261
214 ihp_017:251 0.4519760843478261
215 ihp_017:252 0.4519760843478261
216 ihp_017:253 0.4519760843478261
217 ihp_017:26 0.4519760843478261
218 ihp_017:254 0.424810345
219 ihp_017:255 0.424810345
220 ihp_017:256 0.424810345
221 ihp_017:257 0.424810345
222 ihp_017:258 0.424810345
223 ihp_017:259 0.424810345
224 ihp_017:260 0.424810345
225 ihp_017:28 0.424810345
*RES
1 ihp_017:1 ihp_017:52 2.486045454545454
2 ihp_017:52 ihp_017:53 2.486045454545454
3 ihp_017:53 ihp_017:54 2.486045454545454
4 ihp_017:54 ihp_017:55 2.486045454545454
5 ihp_017:55 ihp_017:56 2.486045454545454
6 ihp_017:56 ihp_017:57 2.486045454545454
7 ihp_017:57 ihp_017:58 2.486045454545454
8 ihp_017:58 ihp_017:59 2.486045454545454
9 ihp_017:59 ihp_017:60 2.486045454545454
10 ihp_017:60 ihp_017:61 2.486045454545454
11 ihp_017:61 ihp_017:2 2.486045454545454
12 ihp_017:3 ihp_017:62 2.5337999999999994
13 ihp_017:62 ihp_017:63 2.5337999999999994
14 ihp_017:63 ihp_017:64 2.5337999999999994
15 ihp_017:64 ihp_017:65 2.5337999999999994
16 ihp_017:65 ihp_017:66 2.5337999999999994
17 ihp_017:66 ihp_017:67 2.5337999999999994
18 ihp_017:67 ihp_017:68 2.5337999999999994
19 ihp_017:68 ihp_017:4 2.5337999999999994
20 ihp_017:5 ihp_017:69 2.3947499999999997
21 ihp_017:69 ihp_017:70 2.3947499999999997
22 ihp_017:70 ihp_017:6 2.3947499999999997
23 ihp_017:7 ihp_017:71 2.5011833333333326
24 ihp_017:71 ihp_017:72 2.5011833333333326
25 ihp_017:72 ihp_017:73 2.5011833333333326
26 ihp_017:73 ihp_017:74 2.5011833333333326
27 ihp_017:74 ihp_017:75 2.5011833333333326
28 ihp_017:75 ihp_017:76 2.5011833333333326
29 ihp_017:76 ihp_017:77 2.5011833333333326
30 ihp_017:77 ihp_017:78 2.5011833333333326
31 ihp_017:78 ihp_017:79 2.5011833333333326
32 ihp_017:79 ihp_017:80 2.5011833333333326
33 ihp_017:80 ihp_017:81 2.5011833333333326
34 ihp_017:81 ihp_017:82 2.5011833333333326
35 ihp_017:82 ihp_017:83 2.5011833333333326
36 ihp_017:83 ihp_017:84 2.5011833333333326
37 ihp_017:84 ihp_017:85 2.5011833333333326
38 ihp_017:85 ihp_017:86 2.5011833333333326
39 ihp_017:86 ihp_017:87 2.5011833333333326
40 ihp_017:87 ihp_017:8 2.5011833333333326
41 ihp_017:2 ihp_017:88 2.3844499999999997
42 ihp_017:88 ihp_017:89 2.3844499999999997
43 ihp_017:89 ihp_017:90 2.3844499999999997
44 ihp_017:90 ihp_017:91 2.3844499999999997
45 ihp_017:91 ihp_017:92 2.3844499999999997
46 ihp_017:92 ihp_017:9 2.3844499999999997
47 ihp_017:10 ihp_017:93 2.3334649999999995
48 ihp_017:93 ihp_017:94 2.3334649999999995
49 ihp_017:94 ihp_017:95 2.3334649999999995
50 ihp_017:95 ihp_017:96 2.3334649999999995
51 ihp_017:96 ihp_017:11 2.3334649999999995
52 ihp_017:12 ihp_017:97 2.466985526315789
53 ihp_017:97 ihp_017:98 2.466985526315789
54 ihp_017:98 ihp_017:99 2.466985526315789
55 ihp_017:99 ihp_017:100 2.466985526315789
56 ihp_017:100 ihp_017:101 2.466985526315789
57 ihp_017:101 ihp_017:102 2.466985526315789
58 ihp_017:102 ihp_017:103 2.466985526315789
59 ihp_017:103 ihp_017:104 2.466985526315789
60 ihp_017:104 ihp_017:105 2.466985526315789
61 ihp_017:105 ihp_017:106 2.466985526315789
62 ihp_017:106 ihp_017:107 2.466985526315789
63 ihp_017:107 ihp_017:108 2.466985526315789
64 ihp_017:108 ihp_017:109 2.466985526315789
65 ihp_017:109 ihp_017:110 2.466985526315789
66 ihp_017:110 ihp_017:111 2.466985526315789
67 ihp_017:111 ihp_017:112 2.466985526315789
68 ihp_017:112 ihp_017:113 2.466985526315789
69 ihp_017:113 ihp_017:114 2.466985526315789
70 ihp_017:114 ihp_017:13 2.466985526315789
71 ihp_017:14 ihp_017:115 2.440813888888888
72 ihp_017:115 ihp_017:116 2.440813888888888
73 ihp_017:116 ihp_017:117 2.440813888888888
74 ihp_017:117 ihp_017:118 2.440813888888888
75 ihp_017:118 ihp_017:119 2.440813888888888
76 ihp_017:119 ihp_017:120 2.440813888888888
77 ihp_017:120 ihp_017:121 2.440813888888888
78 ihp_017:121 ihp_017:122 2.440813888888888
79 ihp_017:122 ihp_017:15 2.440813888888888
80 ihp_017:8 ihp_017:123 1.5552999999999997
81 ihp_017:123 ihp_017:16 1.5552999999999997
82 ihp_017:16 ihp_017:124 2.4731195652173907
83 ihp_017:124 ihp_017:125 2.4731195652173907
84 ihp_017:125 ihp_017:126 2.4731195652173907
85 ihp_017:126 ihp_017:127 2.4731195652173907
86 ihp_017:127 ihp_017:128 2.4731195652173907
87 ihp_017:128 ihp_017:129 2.4731195652173907
88 ihp_017:129 ihp_017:130 2.4731195652173907
89 ihp_017:130 ihp_017:131 2.4731195652173907
90 ihp_017:131 ihp_017:132 2.4731195652173907
91 ihp_017:132 ihp_017:133 2.4731195652173907
92 ihp_017:133 ihp_017:134 2.4731195652173907
93 ihp_017:134 ihp_017:135 2.4731195652173907
94 ihp_017:135 ihp_017:136 2.4731195652173907
95 ihp_017:136 ihp_017:137 2.4731195652173907
96 ihp_017:137 ihp_017:138 2.4731195652173907
97 ihp_017:138 ihp_017:139 2.4731195652173907
98 ihp_017:139 ihp_017:140 2.4731195652173907
99 ihp_017:140 ihp_017:141 2.4731195652173907
100 ihp_017:141 ihp_017:142 2.4731195652173907
101 ihp_017:142 ihp_017:143 2.4731195652173907
102 ihp_017:143 ihp_017:144 2.4731195652173907
103 ihp_017:144 ihp_017:145 2.4731195652173907
104 ihp_017:145 ihp_017:17 2.4731195652173907
105 ihp_017:18 ihp_017:146 2.4181230769230764
106 ihp_017:146 ihp_017:147 2.4181230769230764
107 ihp_017:147 ihp_017:148 2.4181230769230764
108 ihp_017:148 ihp_017:149 2.4181230769230764
109 ihp_017:149 ihp_017:150 2.4181230769230764
110 ihp_017:150 ihp_017:151 2.4181230769230764
111 ihp_017:151 ihp_017:152 2.4181230769230764
112 ihp_017:152 ihp_017:153 2.4181230769230764
113 ihp_017:153 ihp_017:154 2.4181230769230764
114 ihp_017:154 ihp_017:155 2.4181230769230764
115 ihp_017:155 ihp_017:156 2.4181230769230764
116 ihp_017:156 ihp_017:157 2.4181230769230764
117 ihp_017:157 ihp_017:19 2.4181230769230764
118 ihp_017:20 ihp_017:158 2.5075516129032254
119 ihp_017:158 ihp_017:159 2.5075516129032254
120 ihp_017:159 ihp_017:160 2.5075516129032254
121 ihp_017:160 ihp_017:161 2.5075516129032254
122 ihp_017:161 ihp_017:162 2.5075516129032254
123 ihp_017:162 ihp_017:163 2.5075516129032254
124 ihp_017:163 ihp_017:164 2.5075516129032254
125 ihp_017:164 ihp_017:165 2.5075516129032254
126 ihp_017:165 ihp_017:166 2.5075516129032254
127 ihp_017:166 ihp_017:167 2.5075516129032254
128 ihp_017:167 ihp_017:168 2.5075516129032254
129 ihp_017:168 ihp_017:169 2.5075516129032254
130 ihp_017:169 ihp_017:170 2.5075516129032254
131 ihp_017:170 ihp_017:171 2.5075516129032254
132 ihp_017:171 ihp_017:172 2.5075516129032254
133 ihp_017:172 ihp_017:173 2.5075516129032254
134 ihp_017:173 ihp_017:174 2.5075516129032254
135 ihp_017:174 ihp_017:175 2.5075516129032254
136 ihp_017:175 ihp_017:176 2.5075516129032254
137 ihp_017:176 ihp_017:177 2.5075516129032254
138 ihp_017:177 ihp_017:178 2.5075516129032254
139 ihp_017:178 ihp_017:179 2.5075516129032254
140 ihp_017:179 ihp_017:180 2.5075516129032254
141 ihp_017:180 ihp_017:181 2.5075516129032254
142 ihp_017:181 ihp_017:182 2.5075516129032254
143 ihp_017:182 ihp_017:183 2.5075516129032254
144 ihp_017:183 ihp_017:184 2.5075516129032254
145 ihp_017:184 ihp_017:185 2.5075516129032254
146 ihp_017:185 ihp_017:186 2.5075516129032254
147 ihp_017:186 ihp_017:187 2.5075516129032254
148 ihp_017:187 ihp_017:21 2.5075516129032254
149 ihp_017:13 ihp_017:22 0.07982499999999998
150 ihp_017:23 ihp_017:188 2.571566666666666
151 ihp_017:188 ihp_017:189 2.571566666666666
152 ihp_017:189 ihp_017:190 2.571566666666666
153 ihp_017:190 ihp_017:191 2.571566666666666
154 ihp_017:191 ihp_017:192 2.571566666666666
155 ihp_017:192 ihp_017:193 2.571566666666666
156 ihp_017:193 ihp_017:194 2.571566666666666
157 ihp_017:194 ihp_017:195 2.571566666666666
158 ihp_017:195 ihp_017:196 2.571566666666666
159 ihp_017:196 ihp_017:197 2.571566666666666
160 ihp_017:197 ihp_017:198 2.571566666666666
161 ihp_017:198 ihp_017:199 2.571566666666666
162 ihp_017:199 ihp_017:200 2.571566666666666
163 ihp_017:200 ihp_017:201 2.571566666666666
164 ihp_017:201 ihp_017:202 2.571566666666666
165 ihp_017:202 ihp_017:203 2.571566666666666
166 ihp_017:203 ihp_017:204 2.571566666666666
167 ihp_017:204 ihp_017:205 2.571566666666666
168 ihp_017:205 ihp_017:206 2.571566666666666
169 ihp_017:206 ihp_017:207 2.571566666666666
170 ihp_017:207 ihp_017:208 2.571566666666666
171 ihp_017:208 ihp_017:209 2.571566666666666
172 ihp_017:209 ihp_017:210 2.571566666666666
173 ihp_017:210 ihp_017:211 2.571566666666666
174 ihp_017:211 ihp_017:212 2.571566666666666
175 ihp_017:212 ihp_017:213 2.571566666666666
176 ihp_017:213 ihp_017:214 2.571566666666666
177 ihp_017:214 ihp_017:215 2.571566666666666
178 ihp_017:215 ihp_017:216 2.571566666666666
179 ihp_017:216 ihp_017:217 2.571566666666666
180 ihp_017:217 ihp_017:218 2.571566666666666
181 ihp_017:218 ihp_017:219 2.571566666666666
182 ihp_017:219 ihp_017:220 2.571566666666666
183 ihp_017:220 ihp_017:221 2.571566666666666
184 ihp_017:221 ihp_017:222 2.571566666666666
185 ihp_017:222 ihp_017:223 2.571566666666666
186 ihp_017:223 ihp_017:224 2.571566666666666
187 ihp_017:224 ihp_017:225 2.571566666666666
188 ihp_017:225 ihp_017:226 2.571566666666666
189 ihp_017:226 ihp_017:227 2.571566666666666
190 ihp_017:227 ihp_017:228 2.571566666666666
191 ihp_017:228 ihp_017:229 2.571566666666666
192 ihp_017:229 ihp_017:230 2.571566666666666
193 ihp_017:230 ihp_017:231 2.571566666666666
194 ihp_017:231 ihp_017:24 2.571566666666666
195 ihp_017:25 ihp_017:232 2.535927173913043
196 ihp_017:232 ihp_017:233 2.535927173913043
197 ihp_017:233 ihp_017:234 2.535927173913043
198 ihp_017:234 ihp_017:235 2.535927173913043
199 ihp_017:235 ihp_017:236 2.535927173913043
200 ihp_017:236 ihp_017:237 2.535927173913043
201 ihp_017:237 ihp_017:238 2.535927173913043
202 ihp_017:238 ihp_017:239 2.535927173913043
203 ihp_017:239 ihp_017:240 2.535927173913043
204 ihp_017:240 ihp_017:241 2.535927173913043
205 ihp_017:241 ihp_017:242 2.535927173913043
206 ihp_017:242 ihp_017:243 2.535927173913043
207 ihp_017:243 ihp_017:244 2.535927173913043
208 ihp_017:244 ihp_017:245 2.535927173913043
209 ihp_017:245 ihp_017:246 2.535927173913043
210 ihp_017:246 ihp_017:247 2.535927173913043
211 ihp_017:247 ihp_017:248 2.535927173913043
212 ihp_017:248 ihp_017:249 2.535927173913043
213 ihp_017:249 ihp_017:250 2.535927173913043
214 ihp_017:250 ihp_017:251 2.535927173913043
215 ihp_017:251 ihp_017:252 2.535927173913043
216 ihp_017:252 ihp_017:253 2.535927173913043
217 ihp_017:253 ihp_017:26 2.535927173913043
218 ihp_017:27 ihp_017:254 2.462987499999999
219 ihp_017:254 ihp_017:255 2.462987499999999
220 ihp_017:255 ihp_017:256 2.462987499999999
221 ihp_017:256 ihp_017:257 2.462987499999999
222 ihp_017:257 ihp_017:258 2.462987499999999
223 ihp_017:258 ihp_017:259 2.462987499999999
224 ihp_017:259 ihp_017:260 2.462987499999999
225 ihp_017:260 ihp_017:28 2.462987499999999
226 drv:X ihp_017:29 20.0
227 ihp_017:29 ihp_017:30 20.0
228 ihp_017:30 ihp_017:1 20.0
229 ihp_017:1 ihp_017:5 20.0
230 ld1:A ihp_017:31 20.0
231 ihp_017:31 ihp_017:32 20.0
232 ihp_017:32 ihp_017:33 20.0
233 ihp_017:33 ihp_017:19 20.0
234 ld2:A ihp_017:34 20.0
235 ihp_017:34 ihp_017:35 20.0
236 ihp_017:35 ihp_017:12 20.0
237 ihp_017:12 ihp_017:4 20.0
238 ld3:B ihp_017:36 20.0
239 ihp_017:36 ihp_017:37 20.0
240 ihp_017:37 ihp_017:8 20.0
241 ld4:B ihp_017:38 20.0
242 ihp_017:38 ihp_017:39 20.0
243 ihp_017:39 ihp_017:25 20.0
244 ihp_017:25 ihp_017:21 20.0
245 ld5:S ihp_017:40 20.0
246 ihp_017:40 ihp_017:41 20.0
247 ihp_017:41 ihp_017:42 20.0
248 ihp_017:42 ihp_017:24 20.0
249 ld6:A1 ihp_017:43 20.0
250 ihp_017:43 ihp_017:44 20.0
251 ihp_017:44 ihp_017:45 20.0
252 ihp_017:45 ihp_017:15 20.0
253 ld7:S ihp_017:46 20.0
254 ihp_017:46 ihp_017:47 20.0
255 ihp_017:47 ihp_017:48 20.0
256 ihp_017:48 ihp_017:11 20.0
257 ld8:S ihp_017:49 20.0
258 ihp_017:49 ihp_017:50 20.0
259 ihp_017:50 ihp_017:51 20.0
260 ihp_017:51 ihp_017:28 20.0
261 ihp_017:2 ihp_017:3 20.0
262 ihp_017:7 ihp_017:6 20.0
263 ihp_017:9 ihp_017:10 20.0
264 ihp_017:13 ihp_017:14 20.0
265 ihp_017:17 ihp_017:18 20.0
266 ihp_017:16 ihp_017:20 20.0
267 ihp_017:22 ihp_017:23 20.0
268 ihp_017:26 ihp_017:27 20.0
*END
