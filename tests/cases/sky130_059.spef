*SPEF "IEEE 1481-1998"
*DESIGN "sky130_059"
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

*D_NET sky130_059 95.06532631482011
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:B I *D sky130_fd_sc_hd__nor2_2
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld6:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld7:A I *D sky130_fd_sc_hd__clkbuf_4
*CAP
1 sky130_059:28 0.39214599280999995
2 sky130_059:29 0.39214599280999995
3 sky130_059:30 0.39214599280999995
4 sky130_059:31 0.39214599280999995
5 sky130_059:32 0.39214599280999995
6 sky130_059:33 0.39214599280999995
7 sky130_059:34 0.39214599280999995
8 sky130_059:35 0.39214599280999995
9 sky130_059:36 0.39214599280999995
10 sky130_059:37 0.39214599280999995
11 sky130_059:38 0.39214599280999995
12 sky130_059:39 0.39214599280999995
13 sky130_059:40 0.39214599280999995
14 sky130_059:41 0.39214599280999995
15 sky130_059:42 0.39214599280999995
16 sky130_059:43 0.39214599280999995
17 sky130_059:44 0.39214599280999995
18 sky130_059:45 0.39214599280999995
19 sky130_059:46 0.39214599280999995
20 sky130_059:47 0.39214599280999995
21 sky130_059:48 0.39214599280999995
22 sky130_059:49 0.39214599280999995
23 sky130_059:50 0.39214599280999995
24 sky130_059:51 0.39214599280999995
25 sky130_059:52 0.39214599280999995
26 sky130_059:53 0.39214599280999995
27 sky130_059:54 0.39214599280999995
28 sky130_059:55 0.39214599280999995
29 sky130_059:56 0.39214599280999995
30 sky130_059:2 0.39214599280999995
31 sky130_059:4 0.26373513299999995
32 sky130_059:57 0.35706487849500007
33 sky130_059:58 0.35706487849500007
34 sky130_059:59 0.35706487849500007
35 sky130_059:60 0.35706487849500007
36 sky130_059:61 0.35706487849500007
37 sky130_059:62 0.35706487849500007
38 sky130_059:63 0.35706487849500007
39 sky130_059:5 0.35706487849500007
40 sky130_059:64 0.3874974943450001
41 sky130_059:65 0.3874974943450001
42 sky130_059:66 0.3874974943450001
43 sky130_059:67 0.3874974943450001
44 sky130_059:68 0.3874974943450001
45 sky130_059:69 0.3874974943450001
46 sky130_059:70 0.3874974943450001
47 sky130_059:71 0.3874974943450001
48 sky130_059:72 0.3874974943450001
49 sky130_059:73 0.3874974943450001
50 sky130_059:74 0.3874974943450001
51 sky130_059:75 0.3874974943450001
52 sky130_059:76 0.3874974943450001
53 sky130_059:77 0.3874974943450001
54 sky130_059:78 0.3874974943450001
55 sky130_059:79 0.3874974943450001
56 sky130_059:80 0.3874974943450001
57 sky130_059:81 0.3874974943450001
58 sky130_059:82 0.3874974943450001
59 sky130_059:83 0.3874974943450001
60 sky130_059:84 0.3874974943450001
61 sky130_059:85 0.3874974943450001
62 sky130_059:86 0.3874974943450001
63 sky130_059:6 0.3874974943450001
64 sky130_059:87 0.44082507964999995
65 sky130_059:88 0.44082507964999995
66 sky130_059:89 0.44082507964999995
67 sky130_059:90 0.44082507964999995
68 sky130_059:91 0.44082507964999995
69 sky130_059:92 0.44082507964999995
70 sky130_059:93 0.44082507964999995
71 sky130_059:94 0.44082507964999995
72 sky130_059:95 0.44082507964999995
73 sky130_059:96 0.44082507964999995
74 sky130_059:97 0.44082507964999995
75 sky130_059:8 0.44082507964999995
76 sky130_059:98 0.44651911904285707
77 sky130_059:99 0.44651911904285707
78 sky130_059:100 0.44651911904285707
79 sky130_059:101 0.44651911904285707
80 sky130_059:102 0.44651911904285707
81 sky130_059:103 0.44651911904285707
82 sky130_059:104 0.44651911904285707
83 sky130_059:105 0.44651911904285707
84 sky130_059:106 0.44651911904285707
85 sky130_059:107 0.44651911904285707
86 sky130_059:108 0.44651911904285707
87 sky130_059:109 0.44651911904285707
88 sky130_059:110 0.44651911904285707
89 sky130_059:111 0.44651911904285707
90 sky130_059:112 0.44651911904285707
91 sky130_059:113 0.44651911904285707
92 sky130_059:114 0.44651911904285707
93 sky130_059:115 0.44651911904285707
94 sky130_059:116 0.44651911904285707
95 sky130_059:117 0.44651911904285707
96 sky130_059:118 0.44651911904285707
97 sky130_059:119 0.44651911904285707
98 sky130_059:120 0.44651911904285707
99 sky130_059:121 0.44651911904285707
100 sky130_059:122 0.44651911904285707
101 sky130_059:123 0.44651911904285707
102 sky130_059:124 0.44651911904285707
103 sky130_059:125 0.44651911904285707
104 sky130_059:126 0.44651911904285707
105 sky130_059:127 0.44651911904285707
106 sky130_059:128 0.44651911904285707
107 sky130_059:129 0.44651911904285707
108 sky130_059:130 0.44651911904285707
109 sky130_059:131 0.44651911904285707
110 sky130_059:132 0.44651911904285707
111 sky130_059:133 0.44651911904285707
112 sky130_059:134 0.44651911904285707
113 sky130_059:135 0.44651911904285707
114 sky130_059:136 0.44651911904285707
115 sky130_059:137 0.44651911904285707
116 sky130_059:138 0.44651911904285707
117 sky130_059:10 0.44651911904285707
118 sky130_059:139 0.37236479250750004
119 sky130_059:140 0.37236479250750004
120 sky130_059:141 0.37236479250750004
121 sky130_059:142 0.37236479250750004
122 sky130_059:143 0.37236479250750004
123 sky130_059:144 0.37236479250750004
124 sky130_059:145 0.37236479250750004
125 sky130_059:11 0.37236479250750004
126 sky130_059:146 0.44544416955000005
127 sky130_059:147 0.44544416955000005
128 sky130_059:148 0.44544416955000005
129 sky130_059:149 0.44544416955000005
130 sky130_059:150 0.44544416955000005
131 sky130_059:151 0.44544416955000005
132 sky130_059:152 0.44544416955000005
133 sky130_059:153 0.44544416955000005
134 sky130_059:154 0.44544416955000005
135 sky130_059:155 0.44544416955000005
136 sky130_059:156 0.44544416955000005
137 sky130_059:157 0.44544416955000005
138 sky130_059:158 0.44544416955000005
139 sky130_059:159 0.44544416955000005
140 sky130_059:160 0.44544416955000005
141 sky130_059:161 0.44544416955000005
142 sky130_059:162 0.44544416955000005
143 sky130_059:163 0.44544416955000005
144 sky130_059:164 0.44544416955000005
145 sky130_059:13 0.44544416955000005
146 sky130_059:165 0.36726482117
147 sky130_059:166 0.36726482117
148 sky130_059:167 0.36726482117
149 sky130_059:168 0.36726482117
150 sky130_059:169 0.36726482117
151 sky130_059:15 0.36726482117
152 sky130_059:170 0.44630625775714283
153 sky130_059:171 0.44630625775714283
154 sky130_059:172 0.44630625775714283
155 sky130_059:173 0.44630625775714283
156 sky130_059:174 0.44630625775714283
157 sky130_059:175 0.44630625775714283
158 sky130_059:176 0.44630625775714283
159 sky130_059:177 0.44630625775714283
160 sky130_059:178 0.44630625775714283
161 sky130_059:179 0.44630625775714283
162 sky130_059:180 0.44630625775714283
163 sky130_059:181 0.44630625775714283
164 sky130_059:182 0.44630625775714283
165 sky130_059:183 0.44630625775714283
166 sky130_059:184 0.44630625775714283
167 sky130_059:185 0.44630625775714283
168 sky130_059:186 0.44630625775714283
169 sky130_059:187 0.44630625775714283
170 sky130_059:188 0.44630625775714283
171 sky130_059:189 0.44630625775714283
172 sky130_059:17 0.44630625775714283
173 sky130_059:190 0.41094999819999994
174 sky130_059:191 0.41094999819999994
175 sky130_059:192 0.41094999819999994
176 sky130_059:193 0.41094999819999994
177 sky130_059:194 0.41094999819999994
178 sky130_059:18 0.41094999819999994
179 sky130_059:195 0.3997912242547826
180 sky130_059:196 0.3997912242547826
181 sky130_059:197 0.3997912242547826
182 sky130_059:198 0.3997912242547826
183 sky130_059:199 0.3997912242547826
184 sky130_059:200 0.3997912242547826
185 sky130_059:201 0.3997912242547826
186 sky130_059:202 0.3997912242547826
187 sky130_059:203 0.3997912242547826
188 sky130_059:204 0.3997912242547826
189 sky130_059:205 0.3997912242547826
190 sky130_059:206 0.3997912242547826
191 sky130_059:207 0.3997912242547826
192 sky130_059:208 0.3997912242547826
193 sky130_059:209 0.3997912242547826
194 sky130_059:210 0.3997912242547826
195 sky130_059:211 0.3997912242547826
196 sky130_059:212 0.3997912242547826
197 sky130_059:213 0.3997912242547826
198 sky130_059:214 0.3997912242547826
199 sky130_059:215 0.3997912242547826
200 sky130_059:216 0.3997912242547826
201 sky130_059:20 0.3997912242547826
202 sky130_059:217 0.44195406316153846
203 sky130_059:218 0.44195406316153846
204 sky130_059:219 0.44195406316153846
205 sky130_059:220 0.44195406316153846
206 sky130_059:221 0.44195406316153846
207 sky130_059:222 0.44195406316153846
208 sky130_059:223 0.44195406316153846
209 sky130_059:224 0.44195406316153846
210 sky130_059:225 0.44195406316153846
211 sky130_059:226 0.44195406316153846
212 sky130_059:227 0.44195406316153846
213 sky130_059:228 0.44195406316153846
214 sky130_059:229 0.44195406316153846
215 sky130_059:230 0.44195406316153846
216 sky130_059:231 0.44195406316153846
217 sky130_059:232 0.44195406316153846
218 sky130_059:233 0.44195406316153846
219 sky130_059:234 0.44195406316153846
220 sky130_059:235 0.44195406316153846
221 sky130_059:236 0.44195406316153846
222 sky130_059:237 0.44195406316153846
223 sky130_059:238 0.44195406316153846
224 sky130_059:239 0.44195406316153846
225 sky130_059:240 0.44195406316153846
226 sky130_059:241 0.44195406316153846
227 sky130_059:21 0.44195406316153846
228 sky130_059:23 0.22152268944
*RES
1 sky130_059:1 sky130_059:28 2.181175595238095
2 sky130_059:28 sky130_059:29 2.181175595238095
3 sky130_059:29 sky130_059:30 2.181175595238095
4 sky130_059:30 sky130_059:31 2.181175595238095
5 sky130_059:31 sky130_059:32 2.181175595238095
6 sky130_059:32 sky130_059:33 2.181175595238095
7 sky130_059:33 sky130_059:34 2.181175595238095
8 sky130_059:34 sky130_059:35 2.181175595238095
9 sky130_059:35 sky130_059:36 2.181175595238095
10 sky130_059:36 sky130_059:37 2.181175595238095
11 sky130_059:37 sky130_059:38 2.181175595238095
12 sky130_059:38 sky130_059:39 2.181175595238095
13 sky130_059:39 sky130_059:40 2.181175595238095
14 sky130_059:40 sky130_059:41 2.181175595238095
15 sky130_059:41 sky130_059:42 2.181175595238095
16 sky130_059:42 sky130_059:43 2.181175595238095
17 sky130_059:43 sky130_059:44 2.181175595238095
18 sky130_059:44 sky130_059:45 2.181175595238095
19 sky130_059:45 sky130_059:46 2.181175595238095
20 sky130_059:46 sky130_059:47 2.181175595238095
21 sky130_059:47 sky130_059:48 2.181175595238095
22 sky130_059:48 sky130_059:49 2.181175595238095
23 sky130_059:49 sky130_059:50 2.181175595238095
24 sky130_059:50 sky130_059:51 2.181175595238095
25 sky130_059:51 sky130_059:52 2.181175595238095
26 sky130_059:52 sky130_059:53 2.181175595238095
27 sky130_059:53 sky130_059:54 2.181175595238095
28 sky130_059:54 sky130_059:55 2.181175595238095
29 sky130_059:55 sky130_059:56 2.181175595238095
30 sky130_059:56 sky130_059:2 2.181175595238095
31 sky130_059:3 sky130_059:4 0.23108333333333336
32 sky130_059:1 sky130_059:57 1.9860491071428572
33 sky130_059:57 sky130_059:58 1.9860491071428572
34 sky130_059:58 sky130_059:59 1.9860491071428572
35 sky130_059:59 sky130_059:60 1.9860491071428572
36 sky130_059:60 sky130_059:61 1.9860491071428572
37 sky130_059:61 sky130_059:62 1.9860491071428572
38 sky130_059:62 sky130_059:63 1.9860491071428572
39 sky130_059:63 sky130_059:5 1.9860491071428572
40 sky130_059:5 sky130_059:64 2.1553199404761902
41 sky130_059:64 sky130_059:65 2.1553199404761902
42 sky130_059:65 sky130_059:66 2.1553199404761902
43 sky130_059:66 sky130_059:67 2.1553199404761902
44 sky130_059:67 sky130_059:68 2.1553199404761902
45 sky130_059:68 sky130_059:69 2.1553199404761902
46 sky130_059:69 sky130_059:70 2.1553199404761902
47 sky130_059:70 sky130_059:71 2.1553199404761902
48 sky130_059:71 sky130_059:72 2.1553199404761902
49 sky130_059:72 sky130_059:73 2.1553199404761902
50 sky130_059:73 sky130_059:74 2.1553199404761902
51 sky130_059:74 sky130_059:75 2.1553199404761902
52 sky130_059:75 sky130_059:76 2.1553199404761902
53 sky130_059:76 sky130_059:77 2.1553199404761902
54 sky130_059:77 sky130_059:78 2.1553199404761902
55 sky130_059:78 sky130_059:79 2.1553199404761902
56 sky130_059:79 sky130_059:80 2.1553199404761902
57 sky130_059:80 sky130_059:81 2.1553199404761902
58 sky130_059:81 sky130_059:82 2.1553199404761902
59 sky130_059:82 sky130_059:83 2.1553199404761902
60 sky130_059:83 sky130_059:84 2.1553199404761902
61 sky130_059:84 sky130_059:85 2.1553199404761902
62 sky130_059:85 sky130_059:86 2.1553199404761902
63 sky130_059:86 sky130_059:6 2.1553199404761902
64 sky130_059:7 sky130_059:87 0.38624861111111114
65 sky130_059:87 sky130_059:88 0.38624861111111114
66 sky130_059:88 sky130_059:89 0.38624861111111114
67 sky130_059:89 sky130_059:90 0.38624861111111114
68 sky130_059:90 sky130_059:91 0.38624861111111114
69 sky130_059:91 sky130_059:92 0.38624861111111114
70 sky130_059:92 sky130_059:93 0.38624861111111114
71 sky130_059:93 sky130_059:94 0.38624861111111114
72 sky130_059:94 sky130_059:95 0.38624861111111114
73 sky130_059:95 sky130_059:96 0.38624861111111114
74 sky130_059:96 sky130_059:97 0.38624861111111114
75 sky130_059:97 sky130_059:8 0.38624861111111114
76 sky130_059:9 sky130_059:98 0.39123769841269845
77 sky130_059:98 sky130_059:99 0.39123769841269845
78 sky130_059:99 sky130_059:100 0.39123769841269845
79 sky130_059:100 sky130_059:101 0.39123769841269845
80 sky130_059:101 sky130_059:102 0.39123769841269845
81 sky130_059:102 sky130_059:103 0.39123769841269845
82 sky130_059:103 sky130_059:104 0.39123769841269845
83 sky130_059:104 sky130_059:105 0.39123769841269845
84 sky130_059:105 sky130_059:106 0.39123769841269845
85 sky130_059:106 sky130_059:107 0.39123769841269845
86 sky130_059:107 sky130_059:108 0.39123769841269845
87 sky130_059:108 sky130_059:109 0.39123769841269845
88 sky130_059:109 sky130_059:110 0.39123769841269845
89 sky130_059:110 sky130_059:111 0.39123769841269845
90 sky130_059:111 sky130_059:112 0.39123769841269845
91 sky130_059:112 sky130_059:113 0.39123769841269845
92 sky130_059:113 sky130_059:114 0.39123769841269845
93 sky130_059:114 sky130_059:115 0.39123769841269845
94 sky130_059:115 sky130_059:116 0.39123769841269845
95 sky130_059:116 sky130_059:117 0.39123769841269845
96 sky130_059:117 sky130_059:118 0.39123769841269845
97 sky130_059:118 sky130_059:119 0.39123769841269845
98 sky130_059:119 sky130_059:120 0.39123769841269845
99 sky130_059:120 sky130_059:121 0.39123769841269845
100 sky130_059:121 sky130_059:122 0.39123769841269845
101 sky130_059:122 sky130_059:123 0.39123769841269845
102 sky130_059:123 sky130_059:124 0.39123769841269845
103 sky130_059:124 sky130_059:125 0.39123769841269845
104 sky130_059:125 sky130_059:126 0.39123769841269845
105 sky130_059:126 sky130_059:127 0.39123769841269845
106 sky130_059:127 sky130_059:128 0.39123769841269845
107 sky130_059:128 sky130_059:129 0.39123769841269845
108 sky130_059:129 sky130_059:130 0.39123769841269845
109 sky130_059:130 sky130_059:131 0.39123769841269845
110 sky130_059:131 sky130_059:132 0.39123769841269845
111 sky130_059:132 sky130_059:133 0.39123769841269845
112 sky130_059:133 sky130_059:134 0.39123769841269845
113 sky130_059:134 sky130_059:135 0.39123769841269845
114 sky130_059:135 sky130_059:136 0.39123769841269845
115 sky130_059:136 sky130_059:137 0.39123769841269845
116 sky130_059:137 sky130_059:138 0.39123769841269845
117 sky130_059:138 sky130_059:10 0.39123769841269845
118 sky130_059:6 sky130_059:139 2.0711495535714284
119 sky130_059:139 sky130_059:140 2.0711495535714284
120 sky130_059:140 sky130_059:141 2.0711495535714284
121 sky130_059:141 sky130_059:142 2.0711495535714284
122 sky130_059:142 sky130_059:143 2.0711495535714284
123 sky130_059:143 sky130_059:144 2.0711495535714284
124 sky130_059:144 sky130_059:145 2.0711495535714284
125 sky130_059:145 sky130_059:11 2.0711495535714284
126 sky130_059:12 sky130_059:146 0.3902958333333334
127 sky130_059:146 sky130_059:147 0.3902958333333334
128 sky130_059:147 sky130_059:148 0.3902958333333334
129 sky130_059:148 sky130_059:149 0.3902958333333334
130 sky130_059:149 sky130_059:150 0.3902958333333334
131 sky130_059:150 sky130_059:151 0.3902958333333334
132 sky130_059:151 sky130_059:152 0.3902958333333334
133 sky130_059:152 sky130_059:153 0.3902958333333334
134 sky130_059:153 sky130_059:154 0.3902958333333334
135 sky130_059:154 sky130_059:155 0.3902958333333334
136 sky130_059:155 sky130_059:156 0.3902958333333334
137 sky130_059:156 sky130_059:157 0.3902958333333334
138 sky130_059:157 sky130_059:158 0.3902958333333334
139 sky130_059:158 sky130_059:159 0.3902958333333334
140 sky130_059:159 sky130_059:160 0.3902958333333334
141 sky130_059:160 sky130_059:161 0.3902958333333334
142 sky130_059:161 sky130_059:162 0.3902958333333334
143 sky130_059:162 sky130_059:163 0.3902958333333334
144 sky130_059:163 sky130_059:164 0.3902958333333334
145 sky130_059:164 sky130_059:13 0.3902958333333334
146 sky130_059:14 sky130_059:165 2.0427827380952377
147 sky130_059:165 sky130_059:166 2.0427827380952377
148 sky130_059:166 sky130_059:167 2.0427827380952377
149 sky130_059:167 sky130_059:168 2.0427827380952377
150 sky130_059:168 sky130_059:169 2.0427827380952377
151 sky130_059:169 sky130_059:15 2.0427827380952377
152 sky130_059:16 sky130_059:170 0.3910511904761905
153 sky130_059:170 sky130_059:171 0.3910511904761905
154 sky130_059:171 sky130_059:172 0.3910511904761905
155 sky130_059:172 sky130_059:173 0.3910511904761905
156 sky130_059:173 sky130_059:174 0.3910511904761905
157 sky130_059:174 sky130_059:175 0.3910511904761905
158 sky130_059:175 sky130_059:176 0.3910511904761905
159 sky130_059:176 sky130_059:177 0.3910511904761905
160 sky130_059:177 sky130_059:178 0.3910511904761905
161 sky130_059:178 sky130_059:179 0.3910511904761905
162 sky130_059:179 sky130_059:180 0.3910511904761905
163 sky130_059:180 sky130_059:181 0.3910511904761905
164 sky130_059:181 sky130_059:182 0.3910511904761905
165 sky130_059:182 sky130_059:183 0.3910511904761905
166 sky130_059:183 sky130_059:184 0.3910511904761905
167 sky130_059:184 sky130_059:185 0.3910511904761905
168 sky130_059:185 sky130_059:186 0.3910511904761905
169 sky130_059:186 sky130_059:187 0.3910511904761905
170 sky130_059:187 sky130_059:188 0.3910511904761905
171 sky130_059:188 sky130_059:189 0.3910511904761905
172 sky130_059:189 sky130_059:17 0.3910511904761905
173 sky130_059:17 sky130_059:190 0.3600722222222222
174 sky130_059:190 sky130_059:191 0.3600722222222222
175 sky130_059:191 sky130_059:192 0.3600722222222222
176 sky130_059:192 sky130_059:193 0.3600722222222222
177 sky130_059:193 sky130_059:194 0.3600722222222222
178 sky130_059:194 sky130_059:18 0.3600722222222222
179 sky130_059:19 sky130_059:195 2.2236995341614905
180 sky130_059:195 sky130_059:196 2.2236995341614905
181 sky130_059:196 sky130_059:197 2.2236995341614905
182 sky130_059:197 sky130_059:198 2.2236995341614905
183 sky130_059:198 sky130_059:199 2.2236995341614905
184 sky130_059:199 sky130_059:200 2.2236995341614905
185 sky130_059:200 sky130_059:201 2.2236995341614905
186 sky130_059:201 sky130_059:202 2.2236995341614905
187 sky130_059:202 sky130_059:203 2.2236995341614905
188 sky130_059:203 sky130_059:204 2.2236995341614905
189 sky130_059:204 sky130_059:205 2.2236995341614905
190 sky130_059:205 sky130_059:206 2.2236995341614905
191 sky130_059:206 sky130_059:207 2.2236995341614905
192 sky130_059:207 sky130_059:208 2.2236995341614905
193 sky130_059:208 sky130_059:209 2.2236995341614905
194 sky130_059:209 sky130_059:210 2.2236995341614905
195 sky130_059:210 sky130_059:211 2.2236995341614905
196 sky130_059:211 sky130_059:212 2.2236995341614905
197 sky130_059:212 sky130_059:213 2.2236995341614905
198 sky130_059:213 sky130_059:214 2.2236995341614905
199 sky130_059:214 sky130_059:215 2.2236995341614905
200 sky130_059:215 sky130_059:216 2.2236995341614905
201 sky130_059:216 sky130_059:20 2.2236995341614905
202 sky130_059:13 sky130_059:217 0.3872378205128205
203 sky130_059:217 sky130_059:218 0.3872378205128205
204 sky130_059:218 sky130_059:219 0.3872378205128205
205 sky130_059:219 sky130_059:220 0.3872378205128205
206 sky130_059:220 sky130_059:221 0.3872378205128205
207 sky130_059:221 sky130_059:222 0.3872378205128205
208 sky130_059:222 sky130_059:223 0.3872378205128205
209 sky130_059:223 sky130_059:224 0.3872378205128205
210 sky130_059:224 sky130_059:225 0.3872378205128205
211 sky130_059:225 sky130_059:226 0.3872378205128205
212 sky130_059:226 sky130_059:227 0.3872378205128205
213 sky130_059:227 sky130_059:228 0.3872378205128205
214 sky130_059:228 sky130_059:229 0.3872378205128205
215 sky130_059:229 sky130_059:230 0.3872378205128205
216 sky130_059:230 sky130_059:231 0.3872378205128205
217 sky130_059:231 sky130_059:232 0.3872378205128205
218 sky130_059:232 sky130_059:233 0.3872378205128205
219 sky130_059:233 sky130_059:234 0.3872378205128205
220 sky130_059:234 sky130_059:235 0.3872378205128205
221 sky130_059:235 sky130_059:236 0.3872378205128205
222 sky130_059:236 sky130_059:237 0.3872378205128205
223 sky130_059:237 sky130_059:238 0.3872378205128205
224 sky130_059:238 sky130_059:239 0.3872378205128205
225 sky130_059:239 sky130_059:240 0.3872378205128205
226 sky130_059:240 sky130_059:241 0.3872378205128205
227 sky130_059:241 sky130_059:21 0.3872378205128205
228 sky130_059:22 sky130_059:23 1.232142857142857
229 drv:X sky130_059:1 4.5
230 ld1:A2 sky130_059:14 4.5
231 sky130_059:14 sky130_059:8 3.41
232 ld2:A2 sky130_059:20 4.5
233 ld3:B sky130_059:23 4.5
234 ld4:A sky130_059:24 4.5
235 sky130_059:24 sky130_059:10 3.41
236 ld5:A2 sky130_059:25 4.5
237 sky130_059:25 sky130_059:13 3.41
238 ld6:A sky130_059:26 4.5
239 sky130_059:26 sky130_059:4 3.41
240 ld7:A sky130_059:27 4.5
241 sky130_059:27 sky130_059:18 3.41
242 sky130_059:2 sky130_059:3 3.41
243 sky130_059:6 sky130_059:7 3.41
244 sky130_059:5 sky130_059:9 3.41
245 sky130_059:11 sky130_059:12 3.41
246 sky130_059:15 sky130_059:16 3.41
247 sky130_059:19 sky130_059:17 3.41
248 sky130_059:22 sky130_059:21 3.41
*END
