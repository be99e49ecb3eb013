*SPEF "IEEE 1481-1998"
*DESIGN "ihp_012"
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

*D_NET ihp_012 79.3167444999999
*CONN
*I drv:Y O *D sg13g2_nand2b_1
*I ld1:A0 I *D sg13g2_mux2_1
*I ld2:S I *D sg13g2_mux2_1
*I ld3:B I *D sg13g2_nand2_1
*I ld4:A1 I *D sg13g2_mux2_1
*I ld5:A1 I *D sg13g2_mux2_1
*I ld6:B I *D sg13g2_nand2b_1
*CAP
1 ihp_012:25 0.4504825714285714
2 ihp_012:26 0.4504825714285714
3 ihp_012:27 0.4504825714285714
4 ihp_012:28 0.4504825714285714
5 ihp_012:29 0.4504825714285714
6 ihp_012:30 0.4504825714285714
7 ihp_012:2 0.4504825714285714
8 ihp_012:31 0.4420906666666666
9 ihp_012:32 0.4420906666666666
10 ihp_012:33 0.4420906666666666
11 ihp_012:34 0.4420906666666666
12 ihp_012:35 0.4420906666666666
13 ihp_012:36 0.4420906666666666
14 ihp_012:37 0.4420906666666666
15 ihp_012:38 0.4420906666666666
16 ihp_012:39 0.4420906666666666
17 ihp_012:40 0.4420906666666666
18 ihp_012:41 0.4420906666666666
19 ihp_012:42 0.4420906666666666
20 ihp_012:43 0.4420906666666666
21 ihp_012:44 0.4420906666666666
22 ihp_012:4 0.4420906666666666
23 ihp_012:45 0.42603160000000007
24 ihp_012:46 0.42603160000000007
25 ihp_012:47 0.42603160000000007
26 ihp_012:48 0.42603160000000007
27 ihp_012:49 0.42603160000000007
28 ihp_012:50 0.42603160000000007
29 ihp_012:51 0.42603160000000007
30 ihp_012:6 0.42603160000000007
31 ihp_012:52 0.43538999999999994
32 ihp_012:53 0.43538999999999994
33 ihp_012:54 0.43538999999999994
34 ihp_012:55 0.43538999999999994
35 ihp_012:56 0.43538999999999994
36 ihp_012:57 0.43538999999999994
37 ihp_012:58 0.43538999999999994
38 ihp_012:59 0.43538999999999994
39 ihp_012:60 0.43538999999999994
40 ihp_012:61 0.43538999999999994
41 ihp_012:62 0.43538999999999994
42 ihp_012:63 0.43538999999999994
43 ihp_012:64 0.43538999999999994
44 ihp_012:65 0.43538999999999994
45 ihp_012:66 0.43538999999999994
46 ihp_012:67 0.43538999999999994
47 ihp_012:68 0.43538999999999994
48 ihp_012:8 0.43538999999999994
49 ihp_012:69 0.44915371428571427
50 ihp_012:70 0.44915371428571427
51 ihp_012:71 0.44915371428571427
52 ihp_012:72 0.44915371428571427
53 ihp_012:73 0.44915371428571427
54 ihp_012:74 0.44915371428571427
55 ihp_012:75 0.44915371428571427
56 ihp_012:76 0.44915371428571427
57 ihp_012:77 0.44915371428571427
58 ihp_012:78 0.44915371428571427
59 ihp_012:79 0.44915371428571427
60 ihp_012:80 0.44915371428571427
61 ihp_012:81 0.44915371428571427
62 ihp_012:9 0.44915371428571427
63 ihp_012:82 0.34845
64 ihp_012:83 0.34845
65 ihp_012:84 0.34845
66 ihp_012:11 0.34845
67 ihp_012:85 0.4633326200000001
68 ihp_012:86 0.4633326200000001
69 ihp_012:87 0.4633326200000001
70 ihp_012:88 0.4633326200000001
71 ihp_012:89 0.4633326200000001
72 ihp_012:90 0.4633326200000001
73 ihp_012:91 0.4633326200000001
74 ihp_012:92 0.4633326200000001
75 ihp_012:93 0.4633326200000001
76 ihp_012:94 0.4633326200000001
77 ihp_012:95 0.4633326200000001
78 ihp_012:96 0.4633326200000001
79 ihp_012:97 0.4633326200000001
80 ihp_012:98 0.4633326200000001
81 ihp_012:12 0.4633326200000001
82 ihp_012:99 0.45285230769230767
83 ihp_012:100 0.45285230769230767
84 ihp_012:101 0.45285230769230767
85 ihp_012:102 0.45285230769230767
86 ihp_012:103 0.45285230769230767
87 ihp_012:104 0.45285230769230767
88 ihp_012:105 0.45285230769230767
89 ihp_012:106 0.45285230769230767
90 ihp_012:107 0.45285230769230767
91 ihp_012:108 0.45285230769230767
92 ihp_012:109 0.45285230769230767
93 ihp_012:110 0.45285230769230767
94 ihp_012:111 0.45285230769230767
95 ihp_012:112 0.45285230769230767
96 ihp_012:113 0.45285230769230767
97 ihp_012:114 0.45285230769230767
98 ihp_012:115 0.45285230769230767
99 ihp_012:116 0.45285230769230767
100 ihp_012:117 0.45285230769230767
101 ihp_012:118 0.45285230769230767
102 ihp_012:119 0.45285230769230767
103 ihp_012:120 0.45285230769230767
104 ihp_012:121 0.45285230769230767
105 ihp_012:122 0.45285230769230767
106 ihp_012:123 0.45285230769230767
107 ihp_012:14 0.45285230769230767
108 ihp_012:124 0.31816666666666665
109 ihp_012:125 0.31816666666666665
110 ihp_012:15 0.31816666666666665
111 ihp_012:126 0.4345584333333334
112 ihp_012:127 0.4345584333333334
113 ihp_012:128 0.4345584333333334
114 ihp_012:129 0.4345584333333334
115 ihp_012:130 0.4345584333333334
116 ihp_012:131 0.4345584333333334
117 ihp_012:132 0.4345584333333334
118 ihp_012:133 0.4345584333333334
119 ihp_012:134 0.4345584333333334
120 ihp_012:135 0.4345584333333334
121 ihp_012:136 0.4345584333333334
122 ihp_012:137 0.4345584333333334
123 ihp_012:138 0.4345584333333334
124 ihp_012:139 0.4345584333333334
125 ihp_012:17 0.4345584333333334
126 ihp_012:140 0.45444933333333326
127 ihp_012:141 0.45444933333333326
128 ihp_012:142 0.45444933333333326
129 ihp_012:143 0.45444933333333326
130 ihp_012:144 0.45444933333333326
131 ihp_012:145 0.45444933333333326
132 ihp_012:146 0.45444933333333326
133 ihp_012:147 0.45444933333333326
134 ihp_012:148 0.45444933333333326
135 ihp_012:149 0.45444933333333326
136 ihp_012:150 0.45444933333333326
137 ihp_012:151 0.45444933333333326
138 ihp_012:152 0.45444933333333326
139 ihp_012:153 0.45444933333333326
140 ihp_012:154 0.45444933333333326
141 ihp_012:155 0.45444933333333326
142 ihp_012:156 0.45444933333333326
143 ihp_012:157 0.45444933333333326
144 ihp_012:158 0.45444933333333326
145 ihp_012:159 0.45444933333333326
146 ihp_012:160 0.45444933333333326
147 ihp_012:161 0.45444933333333326
148 ihp_012:162 0.45444933333333326
149 ihp_012:163 0.45444933333333326
150 ihp_012:164 0.45444933333333326
151 ihp_012:165 0.45444933333333326
152 ihp_012:166 0.45444933333333326
153 ihp_012:167 0.45444933333333326
154 ihp_012:168 0.45444933333333326
155 ihp_012:169 0.45444933333333326
156 ihp_012:170 0.45444933333333326
157 ihp_012:171 0.45444933333333326
158 ihp_012:172 0.45444933333333326
159 ihp_012:173 0.45444933333333326
160 ihp_012:174 0.45444933333333326
161 ihp_012:175 0.45444933333333326
162 ihp_012:176 0.45444933333333326
163 ihp_012:177 0.45444933333333326
164 ihp_012:178 0.45444933333333326
165 ihp_012:179 0.45444933333333326
166 ihp_012:180 0.45444933333333326
167 ihp_012:181 0.45444933333333326
168 ihp_012:182 0.45444933333333326
169 ihp_012:183 0.45444933333333326
170 ihp_012:19 0.45444933333333326
171 ihp_012:184 0.4397262111111112
172 ihp_012:185 0.4397262111111112
173 ihp_012:186 0.4397262111111112
174 ihp_012:187 0.4397262111111112
175 ihp_012:188 0.4397262111111112
176 ihp_012:189 0.4397262111111112
177 ihp_012:190 0.4397262111111112
178 ihp_012:191 0.4397262111111112
179 ihp_012:21 0.4397262111111112
*RES
1 ihp_012:1 ihp_012:25 2.494071428571428
2 ihp_012:25 ihp_012:26 2.494071428571428
3 ihp_012:26 ihp_012:27 2.494071428571428
4 ihp_012:27 ihp_012:28 2.494071428571428
5 ihp_012:28 ihp_012:29 2.494071428571428
6 ihp_012:29 ihp_012:30 2.494071428571428
7 ihp_012:30 ihp_012:2 2.494071428571428
8 ihp_012:3 ihp_012:31 2.4747466666666664
9 ihp_012:31 ihp_012:32 2.4747466666666664
10 ihp_012:32 ihp_012:33 2.4747466666666664
11 ihp_012:33 ihp_012:34 2.4747466666666664
12 ihp_012:34 ihp_012:35 2.4747466666666664
13 ihp_012:35 ihp_012:36 2.4747466666666664
14 ihp_012:36 ihp_012:37 2.4747466666666664
15 ihp_012:37 ihp_012:38 2.4747466666666664
16 ihp_012:38 ihp_012:39 2.4747466666666664
17 ihp_012:39 ihp_012:40 2.4747466666666664
18 ihp_012:40 ihp_012:41 2.4747466666666664
19 ihp_012:41 ihp_012:42 2.4747466666666664
20 ihp_012:42 ihp_012:43 2.4747466666666664
21 ihp_012:43 ihp_012:44 2.4747466666666664
22 ihp_012:44 ihp_012:4 2.4747466666666664
23 ihp_012:5 ihp_012:45 2.3587
24 ihp_012:45 ihp_012:46 2.3587
25 ihp_012:46 ihp_012:47 2.3587
26 ihp_012:47 ihp_012:48 2.3587
27 ihp_012:48 ihp_012:49 2.3587
28 ihp_012:49 ihp_012:50 2.3587
29 ihp_012:50 ihp_012:51 2.3587
30 ihp_012:51 ihp_012:6 2.3587
31 ihp_012:7 ihp_012:52 2.4372374999999997
32 ihp_012:52 ihp_012:53 2.4372374999999997
33 ihp_012:53 ihp_012:54 2.4372374999999997
34 ihp_012:54 ihp_012:55 2.4372374999999997
35 ihp_012:55 ihp_012:56 2.4372374999999997
36 ihp_012:56 ihp_012:57 2.4372374999999997
37 ihp_012:57 ihp_012:58 2.4372374999999997
38 ihp_012:58 ihp_012:59 2.4372374999999997
39 ihp_012:59 ihp_012:60 2.4372374999999997
40 ihp_012:60 ihp_012:61 2.4372374999999997
41 ihp_012:61 ihp_012:62 2.4372374999999997
42 ihp_012:62 ihp_012:63 2.4372374999999997
43 ihp_012:63 ihp_012:64 2.4372374999999997
44 ihp_012:64 ihp_012:65 2.4372374999999997
45 ihp_012:65 ihp_012:66 2.4372374999999997
46 ihp_012:66 ihp_012:67 2.4372374999999997
47 ihp_012:67 ihp_012:68 2.4372374999999997
48 ihp_012:68 ihp_012:8 2.4372374999999997
49 ihp_012:5 ihp_012:69 2.486714285714285
50 ihp_012:69 ihp_012:70 2.486714285714285
51 ihp_012:70 ihp_012:71 2.486714285714285
52 ihp_012:71 ihp_012:72 2.486714285714285
53 ihp_012:72 ihp_012:73 2.486714285714285
54 ihp_012:73 ihp_012:74 2.486714285714285
55 ihp_012:74 ihp_012:75 2.486714285714285
56 ihp_012:75 ihp_012:76 2.486714285714285
57 ihp_012:76 ihp_012:77 2.486714285714285
58 ihp_012:77 ihp_012:78 2.486714285714285
59 ihp_012:78 ihp_012:79 2.486714285714285
60 ihp_012:79 ihp_012:80 2.486714285714285
61 ihp_012:80 ihp_012:81 2.486714285714285
62 ihp_012:81 ihp_012:9 2.486714285714285
63 ihp_012:10 ihp_012:82 1.9505624999999998
64 ihp_012:82 ihp_012:83 1.9505624999999998
65 ihp_012:83 ihp_012:84 1.9505624999999998
66 ihp_012:84 ihp_012:11 1.9505624999999998
67 ihp_012:1 ihp_012:85 2.565215
68 ihp_012:85 ihp_012:86 2.565215
69 ihp_012:86 ihp_012:87 2.565215
70 ihp_012:87 ihp_012:88 2.565215
71 ihp_012:88 ihp_012:89 2.565215
72 ihp_012:89 ihp_012:90 2.565215
73 ihp_012:90 ihp_012:91 2.565215
74 ihp_012:91 ihp_012:92 2.565215
75 ihp_012:92 ihp_012:93 2.565215
76 ihp_012:93 ihp_012:94 2.565215
77 ihp_012:94 ihp_012:95 2.565215
78 ihp_012:95 ihp_012:96 2.565215
79 ihp_012:96 ihp_012:97 2.565215
80 ihp_012:97 ihp_012:98 2.565215
81 ihp_012:98 ihp_012:12 2.565215
82 ihp_012:13 ihp_012:99 2.534988461538461
83 ihp_012:99 ihp_012:100 2.534988461538461
84 ihp_012:100 ihp_012:101 2.534988461538461
85 ihp_012:101 ihp_012:102 2.534988461538461
86 ihp_012:102 ihp_012:103 2.534988461538461
87 ihp_012:103 ihp_012:104 2.534988461538461
88 ihp_012:104 ihp_012:105 2.534988461538461
89 ihp_012:105 ihp_012:106 2.534988461538461
90 ihp_012:106 ihp_012:107 2.534988461538461
91 ihp_012:107 ihp_012:108 2.534988461538461
92 ihp_012:108 ihp_012:109 2.534988461538461
93 ihp_012:109 ihp_012:110 2.534988461538461
94 ihp_012:110 ihp_012:111 2.534988461538461
95 ihp_012:111 ihp_012:112 2.534988461538461
96 ihp_012:112 ihp_012:113 2.534988461538461
97 ihp_012:113 ihp_012:114 2.534988461538461
98 ihp_012:114 ihp_012:115 2.534988461538461
99 ihp_012:115 ihp_012:116 2.534988461538461
100 ihp_012:116 ihp_012:117 2.534988461538461
101 ihp_012:117 ihp_012:118 2.534988461538461
102 ihp_012:118 ihp_012:119 2.534988461538461
103 ihp_012:119 ihp_012:120 2.534988461538461
104 ihp_012:120 ihp_012:121 2.534988461538461
105 ihp_012:121 ihp_012:122 2.534988461538461
106 ihp_012:122 ihp_012:123 2.534988461538461
107 ihp_012:123 ihp_012:14 2.534988461538461
108 ihp_012:10 ihp_012:124 1.7810416666666662
109 ihp_012:124 ihp_012:125 1.7810416666666662
110 ihp_012:125 ihp_012:15 1.7810416666666662
111 ihp_012:16 ihp_012:126 2.405908333333333
112 ihp_012:126 ihp_012:127 2.405908333333333
113 ihp_012:127 ihp_012:128 2.405908333333333
114 ihp_012:128 ihp_012:129 2.405908333333333
115 ihp_012:129 ihp_012:130 2.405908333333333
116 ihp_012:130 ihp_012:131 2.405908333333333
117 ihp_012:131 ihp_012:132 2.405908333333333
118 ihp_012:132 ihp_012:133 2.405908333333333
119 ihp_012:133 ihp_012:134 2.405908333333333
120 ihp_012:134 ihp_012:135 2.405908333333333
121 ihp_012:135 ihp_012:136 2.405908333333333
122 ihp_012:136 ihp_012:137 2.405908333333333
123 ihp_012:137 ihp_012:138 2.405908333333333
124 ihp_012:138 ihp_012:139 2.405908333333333
125 ihp_012:139 ihp_012:17 2.405908333333333
126 ihp_012:18 ihp_012:140 2.5439283333333327
127 ihp_012:140 ihp_012:141 2.5439283333333327
128 ihp_012:141 ihp_012:142 2.5439283333333327
129 ihp_012:142 ihp_012:143 2.5439283333333327
130 ihp_012:143 ihp_012:144 2.5439283333333327
131 ihp_012:144 ihp_012:145 2.5439283333333327
132 ihp_012:145 ihp_012:146 2.5439283333333327
133 ihp_012:146 ihp_012:147 2.5439283333333327
134 ihp_012:147 ihp_012:148 2.5439283333333327
135 ihp_012:148 ihp_012:149 2.5439283333333327
136 ihp_012:149 ihp_012:150 2.5439283333333327
137 ihp_012:150 ihp_012:151 2.5439283333333327
138 ihp_012:151 ihp_012:152 2.5439283333333327
139 ihp_012:152 ihp_012:153 2.5439283333333327
140 ihp_012:153 ihp_012:154 2.5439283333333327
141 ihp_012:154 ihp_012:155 2.5439283333333327
142 ihp_012:155 ihp_012:156 2.5439283333333327
143 ihp_012:156 ihp_012:157 2.5439283333333327
144 ihp_012:157 ihp_012:158 2.5439283333333327
145 ihp_012:158 ihp_012:159 2.5439283333333327
146 ihp_012:159 ihp_012:160 2.5439283333333327
147 ihp_012:160 ihp_012:161 2.5439283333333327
148 ihp_012:161 ihp_012:162 2.5439283333333327
149 ihp_012:162 ihp_012:163 2.5439283333333327
150 ihp_012:163 ihp_012:164 2.5439283333333327
151 ihp_012:164 ihp_012:165 2.5439283333333327
152 ihp_012:165 ihp_012:166 2.5439283333333327
153 ihp_012:166 ihp_012:167 2.5439283333333327
154 ihp_012:167 ihp_012:168 2.5439283333333327
155 ihp_012:168 ihp_012:169 2.5439283333333327
156 ihp_012:169 ihp_012:170 2.5439283333333327
157 ihp_012:170 ihp_012:171 2.5439283333333327
158 ihp_012:171 ihp_012:172 2.5439283333333327
159 ihp_012:172 ihp_012:173 2.5439283333333327
160 ihp_012:173 ihp_012:174 2.5439283333333327
161 ihp_012:174 ihp_012:175 2.5439283333333327
162 ihp_012:175 ihp_012:176 2.5439283333333327
163 ihp_012:176 ihp_012:177 2.5439283333333327
164 ihp_012:177 ihp_012:178 2.5439283333333327
165 ihp_012:178 ihp_012:179 2.5439283333333327
166 ihp_012:179 ihp_012:180 2.5439283333333327
167 ihp_012:180 ihp_012:181 2.5439283333333327
168 ihp_012:181 ihp_012:182 2.5439283333333327
169 ihp_012:182 ihp_012:183 2.5439283333333327
170 ihp_012:183 ihp_012:19 2.5439283333333327
171 ihp_012:20 ihp_012:184 2.4345194444444442
172 ihp_012:184 ihp_012:185 2.4345194444444442
173 ihp_012:185 ihp_012:186 2.4345194444444442
174 ihp_012:186 ihp_012:187 2.4345194444444442
175 ihp_012:187 ihp_012:188 2.4345194444444442
176 ihp_012:188 ihp_012:189 2.4345194444444442
177 ihp_012:189 ihp_012:190 2.4345194444444442
178 ihp_012:190 ihp_012:191 2.4345194444444442
179 ihp_012:191 ihp_012:21 2.4345194444444442
180 drv:Y ihp_012:1 20.0
181 ld1:A0 ihp_012:22 20.0
182 ihp_012:22 ihp_012:8 20.0
183 ld2:S ihp_012:5 20.0
184 ihp_012:5 ihp_012:4 20.0
185 ld3:B ihp_012:21 20.0
186 ld4:A1 ihp_012:23 20.0
187 ihp_012:23 ihp_012:11 20.0
188 ld5:A1 ihp_012:24 20.0
189 ihp_012:24 ihp_012:14 20.0
190 ld6:B ihp_012:17 20.0
191 ihp_012:17 ihp_012:18 20.0
192 ihp_012:2 ihp_012:3 20.0
193 ihp_012:6 ihp_012:7 20.0
194 ihp_012:9 ihp_012:10 20.0
195 ihp_012:12 ihp_012:13 20.0
196 ihp_012:16 ihp_012:15 20.0
197 ihp_012:20 ihp_012:19 20.0
*END
