*SPEF "IEEE 1481-1998"
*DESIGN "sky130_050"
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

*D_NET sky130_050 94.13588191667985
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A I *D sky130_fd_sc_hd__nor2_2
*I ld3:A I *D sky130_fd_sc_hd__inv_1
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld6:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld7:A I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_050:35 0.41559586949999994
2 sky130_050:36 0.41559586949999994
3 sky130_050:37 0.41559586949999994
4 sky130_050:38 0.41559586949999994
5 sky130_050:2 0.41559586949999994
6 sky130_050:39 0.35919144573944445
7 sky130_050:40 0.35919144573944445
8 sky130_050:41 0.35919144573944445
9 sky130_050:42 0.35919144573944445
10 sky130_050:43 0.35919144573944445
11 sky130_050:44 0.35919144573944445
12 sky130_050:45 0.35919144573944445
13 sky130_050:46 0.35919144573944445
14 sky130_050:4 0.35919144573944445
15 sky130_050:47 0.34952018881357144
16 sky130_050:48 0.34952018881357144
17 sky130_050:49 0.34952018881357144
18 sky130_050:50 0.34952018881357144
19 sky130_050:51 0.34952018881357144
20 sky130_050:52 0.34952018881357144
21 sky130_050:5 0.34952018881357144
22 sky130_050:53 0.42266528377499996
23 sky130_050:54 0.42266528377499996
24 sky130_050:55 0.42266528377499996
25 sky130_050:56 0.42266528377499996
26 sky130_050:57 0.42266528377499996
27 sky130_050:58 0.42266528377499996
28 sky130_050:59 0.42266528377499996
29 sky130_050:60 0.42266528377499996
30 sky130_050:61 0.42266528377499996
31 sky130_050:62 0.42266528377499996
32 sky130_050:63 0.42266528377499996
33 sky130_050:64 0.42266528377499996
34 sky130_050:65 0.42266528377499996
35 sky130_050:7 0.42266528377499996
36 sky130_050:66 0.4222773634175675
37 sky130_050:67 0.4222773634175675
38 sky130_050:68 0.4222773634175675
39 sky130_050:69 0.4222773634175675
40 sky130_050:70 0.4222773634175675
41 sky130_050:71 0.4222773634175675
42 sky130_050:72 0.4222773634175675
43 sky130_050:73 0.4222773634175675
44 sky130_050:74 0.4222773634175675
45 sky130_050:75 0.4222773634175675
46 sky130_050:76 0.4222773634175675
47 sky130_050:77 0.4222773634175675
48 sky130_050:78 0.4222773634175675
49 sky130_050:79 0.4222773634175675
50 sky130_050:80 0.4222773634175675
51 sky130_050:81 0.4222773634175675
52 sky130_050:82 0.4222773634175675
53 sky130_050:83 0.4222773634175675
54 sky130_050:84 0.4222773634175675
55 sky130_050:85 0.4222773634175675
56 sky130_050:86 0.4222773634175675
57 sky130_050:87 0.4222773634175675
58 sky130_050:88 0.4222773634175675
59 sky130_050:89 0.4222773634175675
60 sky130_050:90 0.4222773634175675
61 sky130_050:91 0.4222773634175675
62 sky130_050:92 0.4222773634175675
63 sky130_050:93 0.4222773634175675
64 sky130_050:94 0.4222773634175675
65 sky130_050:95 0.4222773634175675
66 sky130_050:96 0.4222773634175675
67 sky130_050:97 0.4222773634175675
68 sky130_050:98 0.4222773634175675
69 sky130_050:99 0.4222773634175675
70 sky130_050:100 0.4222773634175675
71 sky130_050:101 0.4222773634175675
72 sky130_050:8 0.4222773634175675
73 sky130_050:9 0.41602431885
74 sky130_050:102 0.3733671236992857
75 sky130_050:103 0.3733671236992857
76 sky130_050:104 0.3733671236992857
77 sky130_050:105 0.3733671236992857
78 sky130_050:106 0.3733671236992857
79 sky130_050:107 0.3733671236992857
80 sky130_050:11 0.3733671236992857
81 sky130_050:108 0.3781251006597368
82 sky130_050:109 0.3781251006597368
83 sky130_050:110 0.3781251006597368
84 sky130_050:111 0.3781251006597368
85 sky130_050:112 0.3781251006597368
86 sky130_050:113 0.3781251006597368
87 sky130_050:114 0.3781251006597368
88 sky130_050:115 0.3781251006597368
89 sky130_050:116 0.3781251006597368
90 sky130_050:117 0.3781251006597368
91 sky130_050:118 0.3781251006597368
92 sky130_050:119 0.3781251006597368
93 sky130_050:120 0.3781251006597368
94 sky130_050:121 0.3781251006597368
95 sky130_050:122 0.3781251006597368
96 sky130_050:123 0.3781251006597368
97 sky130_050:124 0.3781251006597368
98 sky130_050:125 0.3781251006597368
99 sky130_050:12 0.3781251006597368
100 sky130_050:126 0.30745202777200004
101 sky130_050:127 0.30745202777200004
102 sky130_050:128 0.30745202777200004
103 sky130_050:129 0.30745202777200004
104 sky130_050:13 0.30745202777200004
105 sky130_050:130 0.42694977727499994
106 sky130_050:131 0.42694977727499994
107 sky130_050:132 0.42694977727499994
108 sky130_050:133 0.42694977727499994
109 sky130_050:134 0.42694977727499994
110 sky130_050:135 0.42694977727499994
111 sky130_050:136 0.42694977727499994
112 sky130_050:15 0.42694977727499994
113 sky130_050:137 0.3747245839990698
114 sky130_050:138 0.3747245839990698
115 sky130_050:139 0.3747245839990698
116 sky130_050:140 0.3747245839990698
117 sky130_050:141 0.3747245839990698
118 sky130_050:142 0.3747245839990698
119 sky130_050:143 0.3747245839990698
120 sky130_050:144 0.3747245839990698
121 sky130_050:145 0.3747245839990698
122 sky130_050:146 0.3747245839990698
123 sky130_050:147 0.3747245839990698
124 sky130_050:148 0.3747245839990698
125 sky130_050:149 0.3747245839990698
126 sky130_050:150 0.3747245839990698
127 sky130_050:151 0.3747245839990698
128 sky130_050:152 0.3747245839990698
129 sky130_050:153 0.3747245839990698
130 sky130_050:154 0.3747245839990698
131 sky130_050:155 0.3747245839990698
132 sky130_050:156 0.3747245839990698
133 sky130_050:157 0.3747245839990698
134 sky130_050:158 0.3747245839990698
135 sky130_050:159 0.3747245839990698
136 sky130_050:160 0.3747245839990698
137 sky130_050:161 0.3747245839990698
138 sky130_050:162 0.3747245839990698
139 sky130_050:163 0.3747245839990698
140 sky130_050:164 0.3747245839990698
141 sky130_050:165 0.3747245839990698
142 sky130_050:166 0.3747245839990698
143 sky130_050:167 0.3747245839990698
144 sky130_050:168 0.3747245839990698
145 sky130_050:169 0.3747245839990698
146 sky130_050:170 0.3747245839990698
147 sky130_050:171 0.3747245839990698
148 sky130_050:172 0.3747245839990698
149 sky130_050:173 0.3747245839990698
150 sky130_050:174 0.3747245839990698
151 sky130_050:175 0.3747245839990698
152 sky130_050:176 0.3747245839990698
153 sky130_050:177 0.3747245839990698
154 sky130_050:178 0.3747245839990698
155 sky130_050:17 0.3747245839990698
156 sky130_050:179 0.41669759640000004
157 sky130_050:180 0.41669759640000004
158 sky130_050:181 0.41669759640000004
159 sky130_050:182 0.41669759640000004
160 sky130_050:183 0.41669759640000004
161 sky130_050:184 0.41669759640000004
162 sky130_050:185 0.41669759640000004
163 sky130_050:186 0.41669759640000004
164 sky130_050:187 0.41669759640000004
165 sky130_050:188 0.41669759640000004
166 sky130_050:189 0.41669759640000004
167 sky130_050:190 0.41669759640000004
168 sky130_050:191 0.41669759640000004
169 sky130_050:192 0.41669759640000004
170 sky130_050:193 0.41669759640000004
171 sky130_050:194 0.41669759640000004
172 sky130_050:195 0.41669759640000004
173 sky130_050:196 0.41669759640000004
174 sky130_050:197 0.41669759640000004
175 sky130_050:198 0.41669759640000004
176 sky130_050:19 0.41669759640000004
177 sky130_050:199 0.3788222278752174
178 sky130_050:200 0.3788222278752174
179 sky130_050:201 0.3788222278752174
180 sky130_050:202 0.3788222278752174
181 sky130_050:203 0.3788222278752174
182 sky130_050:204 0.3788222278752174
183 sky130_050:205 0.3788222278752174
184 sky130_050:206 0.3788222278752174
185 sky130_050:207 0.3788222278752174
186 sky130_050:208 0.3788222278752174
187 sky130_050:209 0.3788222278752174
188 sky130_050:210 0.3788222278752174
189 sky130_050:211 0.3788222278752174
190 sky130_050:212 0.3788222278752174
191 sky130_050:213 0.3788222278752174
192 sky130_050:214 0.3788222278752174
193 sky130_050:215 0.3788222278752174
194 sky130_050:216 0.3788222278752174
195 sky130_050:217 0.3788222278752174
196 sky130_050:218 0.3788222278752174
197 sky130_050:219 0.3788222278752174
198 sky130_050:220 0.3788222278752174
199 sky130_050:21 0.3788222278752174
200 sky130_050:221 0.42351090749210524
201 sky130_050:222 0.42351090749210524
202 sky130_050:223 0.42351090749210524
203 sky130_050:224 0.42351090749210524
204 sky130_050:225 0.42351090749210524
205 sky130_050:226 0.42351090749210524
206 sky130_050:227 0.42351090749210524
207 sky130_050:228 0.42351090749210524
208 sky130_050:229 0.42351090749210524
209 sky130_050:230 0.42351090749210524
210 sky130_050:231 0.42351090749210524
211 sky130_050:232 0.42351090749210524
212 sky130_050:233 0.42351090749210524
213 sky130_050:234 0.42351090749210524
214 sky130_050:235 0.42351090749210524
215 sky130_050:236 0.42351090749210524
216 sky130_050:237 0.42351090749210524
217 sky130_050:238 0.42351090749210524
218 sky130_050:239 0.42351090749210524
219 sky130_050:240 0.42351090749210524
220 sky130_050:241 0.42351090749210524
221 sky130_050:242 0.42351090749210524
222 sky130_050:243 0.42351090749210524
223 sky130_050:244 0.42351090749210524
224 sky130_050:245 0.42351090749210524
225 sky130_050:246 0.42351090749210524
226 sky130_050:247 0.42351090749210524
227 sky130_050:248 0.42351090749210524
228 sky130_050:249 0.42351090749210524
229 sky130_050:250 0.42351090749210524
230 sky130_050:251 0.42351090749210524
231 sky130_050:252 0.42351090749210524
232 sky130_050:253 0.42351090749210524
233 sky130_050:254 0.42351090749210524
234 sky130_050:255 0.42351090749210524
235 sky130_050:256 0.42351090749210524
236 sky130_050:257 0.42351090749210524
237 sky130_050:23 0.42351090749210524
*RES
1 sky130_050:1 sky130_050:35 0.7598333333333334
2 sky130_050:35 sky130_050:36 0.7598333333333334
3 sky130_050:36 sky130_050:37 0.7598333333333334
4 sky130_050:37 sky130_050:38 0.7598333333333334
5 sky130_050:38 sky130_050:2 0.7598333333333334
6 sky130_050:3 sky130_050:39 0.7416425925925926
7 sky130_050:39 sky130_050:40 0.7416425925925926
8 sky130_050:40 sky130_050:41 0.7416425925925926
9 sky130_050:41 sky130_050:42 0.7416425925925926
10 sky130_050:42 sky130_050:43 0.7416425925925926
11 sky130_050:43 sky130_050:44 0.7416425925925926
12 sky130_050:44 sky130_050:45 0.7416425925925926
13 sky130_050:45 sky130_050:46 0.7416425925925926
14 sky130_050:46 sky130_050:4 0.7416425925925926
15 sky130_050:4 sky130_050:47 0.7216738095238096
16 sky130_050:47 sky130_050:48 0.7216738095238096
17 sky130_050:48 sky130_050:49 0.7216738095238096
18 sky130_050:49 sky130_050:50 0.7216738095238096
19 sky130_050:50 sky130_050:51 0.7216738095238096
20 sky130_050:51 sky130_050:52 0.7216738095238096
21 sky130_050:52 sky130_050:5 0.7216738095238096
22 sky130_050:6 sky130_050:53 0.7727583333333335
23 sky130_050:53 sky130_050:54 0.7727583333333335
24 sky130_050:54 sky130_050:55 0.7727583333333335
25 sky130_050:55 sky130_050:56 0.7727583333333335
26 sky130_050:56 sky130_050:57 0.7727583333333335
27 sky130_050:57 sky130_050:58 0.7727583333333335
28 sky130_050:58 sky130_050:59 0.7727583333333335
29 sky130_050:59 sky130_050:60 0.7727583333333335
30 sky130_050:60 sky130_050:61 0.7727583333333335
31 sky130_050:61 sky130_050:62 0.7727583333333335
32 sky130_050:62 sky130_050:63 0.7727583333333335
33 sky130_050:63 sky130_050:64 0.7727583333333335
34 sky130_050:64 sky130_050:65 0.7727583333333335
35 sky130_050:65 sky130_050:7 0.7727583333333335
36 sky130_050:2 sky130_050:66 0.7720490990990992
37 sky130_050:66 sky130_050:67 0.7720490990990992
38 sky130_050:67 sky130_050:68 0.7720490990990992
39 sky130_050:68 sky130_050:69 0.7720490990990992
40 sky130_050:69 sky130_050:70 0.7720490990990992
41 sky130_050:70 sky130_050:71 0.7720490990990992
42 sky130_050:71 sky130_050:72 0.7720490990990992
43 sky130_050:72 sky130_050:73 0.7720490990990992
44 sky130_050:73 sky130_050:74 0.7720490990990992
45 sky130_050:74 sky130_050:75 0.7720490990990992
46 sky130_050:75 sky130_050:76 0.7720490990990992
47 sky130_050:76 sky130_050:77 0.7720490990990992
48 sky130_050:77 sky130_050:78 0.7720490990990992
49 sky130_050:78 sky130_050:79 0.7720490990990992
50 sky130_050:79 sky130_050:80 0.7720490990990992
51 sky130_050:80 sky130_050:81 0.7720490990990992
52 sky130_050:81 sky130_050:82 0.7720490990990992
53 sky130_050:82 sky130_050:83 0.7720490990990992
54 sky130_050:83 sky130_050:84 0.7720490990990992
55 sky130_050:84 sky130_050:85 0.7720490990990992
56 sky130_050:85 sky130_050:86 0.7720490990990992
57 sky130_050:86 sky130_050:87 0.7720490990990992
58 sky130_050:87 sky130_050:88 0.7720490990990992
59 sky130_050:88 sky130_050:89 0.7720490990990992
60 sky130_050:89 sky130_050:90 0.7720490990990992
61 sky130_050:90 sky130_050:91 0.7720490990990992
62 sky130_050:91 sky130_050:92 0.7720490990990992
63 sky130_050:92 sky130_050:93 0.7720490990990992
64 sky130_050:93 sky130_050:94 0.7720490990990992
65 sky130_050:94 sky130_050:95 0.7720490990990992
66 sky130_050:95 sky130_050:96 0.7720490990990992
67 sky130_050:96 sky130_050:97 0.7720490990990992
68 sky130_050:97 sky130_050:98 0.7720490990990992
69 sky130_050:98 sky130_050:99 0.7720490990990992
70 sky130_050:99 sky130_050:100 0.7720490990990992
71 sky130_050:100 sky130_050:101 0.7720490990990992
72 sky130_050:101 sky130_050:8 0.7720490990990992
73 sky130_050:8 sky130_050:9 0.7606166666666668
74 sky130_050:10 sky130_050:102 0.7709119047619047
75 sky130_050:102 sky130_050:103 0.7709119047619047
76 sky130_050:103 sky130_050:104 0.7709119047619047
77 sky130_050:104 sky130_050:105 0.7709119047619047
78 sky130_050:105 sky130_050:106 0.7709119047619047
79 sky130_050:106 sky130_050:107 0.7709119047619047
80 sky130_050:107 sky130_050:11 0.7709119047619047
81 sky130_050:5 sky130_050:108 0.7807359649122807
82 sky130_050:108 sky130_050:109 0.7807359649122807
83 sky130_050:109 sky130_050:110 0.7807359649122807
84 sky130_050:110 sky130_050:111 0.7807359649122807
85 sky130_050:111 sky130_050:112 0.7807359649122807
86 sky130_050:112 sky130_050:113 0.7807359649122807
87 sky130_050:113 sky130_050:114 0.7807359649122807
88 sky130_050:114 sky130_050:115 0.7807359649122807
89 sky130_050:115 sky130_050:116 0.7807359649122807
90 sky130_050:116 sky130_050:117 0.7807359649122807
91 sky130_050:117 sky130_050:118 0.7807359649122807
92 sky130_050:118 sky130_050:119 0.7807359649122807
93 sky130_050:119 sky130_050:120 0.7807359649122807
94 sky130_050:120 sky130_050:121 0.7807359649122807
95 sky130_050:121 sky130_050:122 0.7807359649122807
96 sky130_050:122 sky130_050:123 0.7807359649122807
97 sky130_050:123 sky130_050:124 0.7807359649122807
98 sky130_050:124 sky130_050:125 0.7807359649122807
99 sky130_050:125 sky130_050:12 0.7807359649122807
100 sky130_050:12 sky130_050:126 0.6348133333333335
101 sky130_050:126 sky130_050:127 0.6348133333333335
102 sky130_050:127 sky130_050:128 0.6348133333333335
103 sky130_050:128 sky130_050:129 0.6348133333333335
104 sky130_050:129 sky130_050:13 0.6348133333333335
105 sky130_050:14 sky130_050:130 0.7805916666666667
106 sky130_050:130 sky130_050:131 0.7805916666666667
107 sky130_050:131 sky130_050:132 0.7805916666666667
108 sky130_050:132 sky130_050:133 0.7805916666666667
109 sky130_050:133 sky130_050:134 0.7805916666666667
110 sky130_050:134 sky130_050:135 0.7805916666666667
111 sky130_050:135 sky130_050:136 0.7805916666666667
112 sky130_050:136 sky130_050:15 0.7805916666666667
113 sky130_050:16 sky130_050:137 0.7737147286821706
114 sky130_050:137 sky130_050:138 0.7737147286821706
115 sky130_050:138 sky130_050:139 0.7737147286821706
116 sky130_050:139 sky130_050:140 0.7737147286821706
117 sky130_050:140 sky130_050:141 0.7737147286821706
118 sky130_050:141 sky130_050:142 0.7737147286821706
119 sky130_050:142 sky130_050:143 0.7737147286821706
120 sky130_050:143 sky130_050:144 0.7737147286821706
121 sky130_050:144 sky130_050:145 0.7737147286821706
122 sky130_050:145 sky130_050:146 0.7737147286821706
123 sky130_050:146 sky130_050:147 0.7737147286821706
124 sky130_050:147 sky130_050:148 0.7737147286821706
125 sky130_050:148 sky130_050:149 0.7737147286821706
126 sky130_050:149 sky130_050:150 0.7737147286821706
127 sky130_050:150 sky130_050:151 0.7737147286821706
128 sky130_050:151 sky130_050:152 0.7737147286821706
129 sky130_050:152 sky130_050:153 0.7737147286821706
130 sky130_050:153 sky130_050:154 0.7737147286821706
131 sky130_050:154 sky130_050:155 0.7737147286821706
132 sky130_050:155 sky130_050:156 0.7737147286821706
133 sky130_050:156 sky130_050:157 0.7737147286821706
134 sky130_050:157 sky130_050:158 0.7737147286821706
135 sky130_050:158 sky130_050:159 0.7737147286821706
136 sky130_050:159 sky130_050:160 0.7737147286821706
137 sky130_050:160 sky130_050:161 0.7737147286821706
138 sky130_050:161 sky130_050:162 0.7737147286821706
139 sky130_050:162 sky130_050:163 0.7737147286821706
140 sky130_050:163 sky130_050:164 0.7737147286821706
141 sky130_050:164 sky130_050:165 0.7737147286821706
142 sky130_050:165 sky130_050:166 0.7737147286821706
143 sky130_050:166 sky130_050:167 0.7737147286821706
144 sky130_050:167 sky130_050:168 0.7737147286821706
145 sky130_050:168 sky130_050:169 0.7737147286821706
146 sky130_050:169 sky130_050:170 0.7737147286821706
147 sky130_050:170 sky130_050:171 0.7737147286821706
148 sky130_050:171 sky130_050:172 0.7737147286821706
149 sky130_050:172 sky130_050:173 0.7737147286821706
150 sky130_050:173 sky130_050:174 0.7737147286821706
151 sky130_050:174 sky130_050:175 0.7737147286821706
152 sky130_050:175 sky130_050:176 0.7737147286821706
153 sky130_050:176 sky130_050:177 0.7737147286821706
154 sky130_050:177 sky130_050:178 0.7737147286821706
155 sky130_050:178 sky130_050:17 0.7737147286821706
156 sky130_050:18 sky130_050:179 0.7618476190476191
157 sky130_050:179 sky130_050:180 0.7618476190476191
158 sky130_050:180 sky130_050:181 0.7618476190476191
159 sky130_050:181 sky130_050:182 0.7618476190476191
160 sky130_050:182 sky130_050:183 0.7618476190476191
161 sky130_050:183 sky130_050:184 0.7618476190476191
162 sky130_050:184 sky130_050:185 0.7618476190476191
163 sky130_050:185 sky130_050:186 0.7618476190476191
164 sky130_050:186 sky130_050:187 0.7618476190476191
165 sky130_050:187 sky130_050:188 0.7618476190476191
166 sky130_050:188 sky130_050:189 0.7618476190476191
167 sky130_050:189 sky130_050:190 0.7618476190476191
168 sky130_050:190 sky130_050:191 0.7618476190476191
169 sky130_050:191 sky130_050:192 0.7618476190476191
170 sky130_050:192 sky130_050:193 0.7618476190476191
171 sky130_050:193 sky130_050:194 0.7618476190476191
172 sky130_050:194 sky130_050:195 0.7618476190476191
173 sky130_050:195 sky130_050:196 0.7618476190476191
174 sky130_050:196 sky130_050:197 0.7618476190476191
175 sky130_050:197 sky130_050:198 0.7618476190476191
176 sky130_050:198 sky130_050:19 0.7618476190476191
177 sky130_050:20 sky130_050:199 0.7821753623188406
178 sky130_050:199 sky130_050:200 0.7821753623188406
179 sky130_050:200 sky130_050:201 0.7821753623188406
180 sky130_050:201 sky130_050:202 0.7821753623188406
181 sky130_050:202 sky130_050:203 0.7821753623188406
182 sky130_050:203 sky130_050:204 0.7821753623188406
183 sky130_050:204 sky130_050:205 0.7821753623188406
184 sky130_050:205 sky130_050:206 0.7821753623188406
185 sky130_050:206 sky130_050:207 0.7821753623188406
186 sky130_050:207 sky130_050:208 0.7821753623188406
187 sky130_050:208 sky130_050:209 0.7821753623188406
188 sky130_050:209 sky130_050:210 0.7821753623188406
189 sky130_050:210 sky130_050:211 0.7821753623188406
190 sky130_050:211 sky130_050:212 0.7821753623188406
191 sky130_050:212 sky130_050:213 0.7821753623188406
192 sky130_050:213 sky130_050:214 0.7821753623188406
193 sky130_050:214 sky130_050:215 0.7821753623188406
194 sky130_050:215 sky130_050:216 0.7821753623188406
195 sky130_050:216 sky130_050:217 0.7821753623188406
196 sky130_050:217 sky130_050:218 0.7821753623188406
197 sky130_050:218 sky130_050:219 0.7821753623188406
198 sky130_050:219 sky130_050:220 0.7821753623188406
199 sky130_050:220 sky130_050:21 0.7821753623188406
200 sky130_050:22 sky130_050:221 0.7743043859649124
201 sky130_050:221 sky130_050:222 0.7743043859649124
202 sky130_050:222 sky130_050:223 0.7743043859649124
203 sky130_050:223 sky130_050:224 0.7743043859649124
204 sky130_050:224 sky130_050:225 0.7743043859649124
205 sky130_050:225 sky130_050:226 0.7743043859649124
206 sky130_050:226 sky130_050:227 0.7743043859649124
207 sky130_050:227 sky130_050:228 0.7743043859649124
208 sky130_050:228 sky130_050:229 0.7743043859649124
209 sky130_050:229 sky130_050:230 0.7743043859649124
210 sky130_050:230 sky130_050:231 0.7743043859649124
211 sky130_050:231 sky130_050:232 0.7743043859649124
212 sky130_050:232 sky130_050:233 0.7743043859649124
213 sky130_050:233 sky130_050:234 0.7743043859649124
214 sky130_050:234 sky130_050:235 0.7743043859649124
215 sky130_050:235 sky130_050:236 0.7743043859649124
216 sky130_050:236 sky130_050:237 0.7743043859649124
217 sky130_050:237 sky130_050:238 0.7743043859649124
218 sky130_050:238 sky130_050:239 0.7743043859649124
219 sky130_050:239 sky130_050:240 0.7743043859649124
220 sky130_050:240 sky130_050:241 0.7743043859649124
221 sky130_050:241 sky130_050:242 0.7743043859649124
222 sky130_050:242 sky130_050:243 0.7743043859649124
223 sky130_050:243 sky130_050:244 0.7743043859649124
224 sky130_050:244 sky130_050:245 0.7743043859649124
225 sky130_050:245 sky130_050:246 0.7743043859649124
226 sky130_050:246 sky130_050:247 0.7743043859649124
227 sky130_050:247 sky130_050:248 0.7743043859649124
228 sky130_050:248 sky130_050:249 0.7743043859649124
229 sky130_050:249 sky130_050:250 0.7743043859649124
230 sky130_050:250 sky130_050:251 0.7743043859649124
231 sky130_050:251 sky130_050:252 0.7743043859649124
232 sky130_050:252 sky130_050:253 0.7743043859649124
233 sky130_050:253 sky130_050:254 0.7743043859649124
234 sky130_050:254 sky130_050:255 0.7743043859649124
235 sky130_050:255 sky130_050:256 0.7743043859649124
236 sky130_050:256 sky130_050:257 0.7743043859649124
237 sky130_050:257 sky130_050:23 0.7743043859649124
238 drv:X sky130_050:24 4.5
239 sky130_050:24 sky130_050:1 3.41
240 sky130_050:1 sky130_050:16 3.41
241 ld1:A1 sky130_050:25 4.5
242 sky130_050:25 sky130_050:26 3.41
243 sky130_050:26 sky130_050:21 3.41
244 ld2:A sky130_050:27 4.5
245 sky130_050:27 sky130_050:15 3.41
246 ld3:A sky130_050:28 4.5
247 sky130_050:28 sky130_050:29 3.41
248 sky130_050:29 sky130_050:4 3.41
249 ld4:A sky130_050:30 4.5
250 sky130_050:30 sky130_050:19 3.41
251 ld5:A2 sky130_050:31 4.5
252 sky130_050:31 sky130_050:7 3.41
253 ld6:A1 sky130_050:32 4.5
254 sky130_050:32 sky130_050:23 3.41
255 ld7:A sky130_050:33 4.5
256 sky130_050:33 sky130_050:34 3.41
257 sky130_050:34 sky130_050:11 3.41
258 sky130_050:2 sky130_050:3 3.41
259 sky130_050:6 sky130_050:5 3.41
260 sky130_050:9 sky130_050:10 3.41
261 sky130_050:14 sky130_050:13 3.41
262 sky130_050:18 sky130_050:17 3.41
263 sky130_050:8 sky130_050:20 3.41
264 sky130_050:22 sky130_050:12 3.41
*END
