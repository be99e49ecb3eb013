*SPEF "IEEE 1481-1998"
*DESIGN "sky130_040"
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

*D_NET sky130_040 42.67490816032507
*CONN
*I drv:Y O *D sky130_fd_sc_hd__inv_1
*I ld1:A I *D sky130_fd_sc_hd__nor2_2
*I ld2:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:B1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_040:27 0.35002829111937506
2 sky130_040:28 0.35002829111937506
3 sky130_040:29 0.35002829111937506
4 sky130_040:30 0.35002829111937506
5 sky130_040:31 0.35002829111937506
6 sky130_040:32 0.35002829111937506
7 sky130_040:33 0.35002829111937506
8 sky130_040:2 0.35002829111937506
9 sky130_040:34 0.4180594532625
10 sky130_040:35 0.4180594532625
11 sky130_040:36 0.4180594532625
12 sky130_040:37 0.4180594532625
13 sky130_040:38 0.4180594532625
14 sky130_040:39 0.4180594532625
15 sky130_040:40 0.4180594532625
16 sky130_040:41 0.4180594532625
17 sky130_040:42 0.4180594532625
18 sky130_040:43 0.4180594532625
19 sky130_040:44 0.4180594532625
20 sky130_040:4 0.4180594532625
21 sky130_040:45 0.334236471455
22 sky130_040:5 0.334236471455
23 sky130_040:46 0.4211153052441176
24 sky130_040:47 0.4211153052441176
25 sky130_040:48 0.4211153052441176
26 sky130_040:49 0.4211153052441176
27 sky130_040:50 0.4211153052441176
28 sky130_040:51 0.4211153052441176
29 sky130_040:52 0.4211153052441176
30 sky130_040:53 0.4211153052441176
31 sky130_040:54 0.4211153052441176
32 sky130_040:55 0.4211153052441176
33 sky130_040:56 0.4211153052441176
34 sky130_040:57 0.4211153052441176
35 sky130_040:58 0.4211153052441176
36 sky130_040:59 0.4211153052441176
37 sky130_040:60 0.4211153052441176
38 sky130_040:61 0.4211153052441176
39 sky130_040:7 0.4211153052441176
40 sky130_040:62 0.42520537634999994
41 sky130_040:63 0.42520537634999994
42 sky130_040:64 0.42520537634999994
43 sky130_040:65 0.42520537634999994
44 sky130_040:66 0.42520537634999994
45 sky130_040:67 0.42520537634999994
46 sky130_040:68 0.42520537634999994
47 sky130_040:69 0.42520537634999994
48 sky130_040:70 0.42520537634999994
49 sky130_040:71 0.42520537634999994
50 sky130_040:72 0.42520537634999994
51 sky130_040:73 0.42520537634999994
52 sky130_040:74 0.42520537634999994
53 sky130_040:8 0.42520537634999994
54 sky130_040:75 0.32424605100666665
55 sky130_040:76 0.32424605100666665
56 sky130_040:10 0.32424605100666665
57 sky130_040:77 0.4195275223588235
58 sky130_040:78 0.4195275223588235
59 sky130_040:79 0.4195275223588235
60 sky130_040:80 0.4195275223588235
61 sky130_040:81 0.4195275223588235
62 sky130_040:82 0.4195275223588235
63 sky130_040:83 0.4195275223588235
64 sky130_040:84 0.4195275223588235
65 sky130_040:85 0.4195275223588235
66 sky130_040:86 0.4195275223588235
67 sky130_040:87 0.4195275223588235
68 sky130_040:88 0.4195275223588235
69 sky130_040:89 0.4195275223588235
70 sky130_040:90 0.4195275223588235
71 sky130_040:91 0.4195275223588235
72 sky130_040:92 0.4195275223588235
73 sky130_040:12 0.4195275223588235
74 sky130_040:93 0.3699687347462963
75 sky130_040:94 0.3699687347462963
76 sky130_040:95 0.3699687347462963
77 sky130_040:96 0.3699687347462963
78 sky130_040:97 0.3699687347462963
79 sky130_040:98 0.3699687347462963
80 sky130_040:99 0.3699687347462963
81 sky130_040:100 0.3699687347462963
82 sky130_040:101 0.3699687347462963
83 sky130_040:102 0.3699687347462963
84 sky130_040:103 0.3699687347462963
85 sky130_040:104 0.3699687347462963
86 sky130_040:105 0.3699687347462963
87 sky130_040:106 0.3699687347462963
88 sky130_040:107 0.3699687347462963
89 sky130_040:108 0.3699687347462963
90 sky130_040:109 0.3699687347462963
91 sky130_040:110 0.3699687347462963
92 sky130_040:111 0.3699687347462963
93 sky130_040:112 0.3699687347462963
94 sky130_040:113 0.3699687347462963
95 sky130_040:114 0.3699687347462963
96 sky130_040:115 0.3699687347462963
97 sky130_040:116 0.3699687347462963
98 sky130_040:117 0.3699687347462963
99 sky130_040:118 0.3699687347462963
100 sky130_040:14 0.3699687347462963
101 sky130_040:119 0.38003457344999997
102 sky130_040:120 0.38003457344999997
103 sky130_040:121 0.38003457344999997
104 sky130_040:15 0.38003457344999997
105 sky130_040:122 0.36591495654749995
106 sky130_040:123 0.36591495654749995
107 sky130_040:124 0.36591495654749995
108 sky130_040:17 0.36591495654749995
*RES
1 sky130_040:1 sky130_040:27 0.7227229166666668
2 sky130_040:27 sky130_040:28 0.7227229166666668
3 sky130_040:28 sky130_040:29 0.7227229166666668
4 sky130_040:29 sky130_040:30 0.7227229166666668
5 sky130_040:30 sky130_040:31 0.7227229166666668
6 sky130_040:31 sky130_040:32 0.7227229166666668
7 sky130_040:32 sky130_040:33 0.7227229166666668
8 sky130_040:33 sky130_040:2 0.7227229166666668
9 sky130_040:3 sky130_040:34 0.7643375
10 sky130_040:34 sky130_040:35 0.7643375
11 sky130_040:35 sky130_040:36 0.7643375
12 sky130_040:36 sky130_040:37 0.7643375
13 sky130_040:37 sky130_040:38 0.7643375
14 sky130_040:38 sky130_040:39 0.7643375
15 sky130_040:39 sky130_040:40 0.7643375
16 sky130_040:40 sky130_040:41 0.7643375
17 sky130_040:41 sky130_040:42 0.7643375
18 sky130_040:42 sky130_040:43 0.7643375
19 sky130_040:43 sky130_040:44 0.7643375
20 sky130_040:44 sky130_040:4 0.7643375
21 sky130_040:1 sky130_040:45 0.6901166666666667
22 sky130_040:45 sky130_040:5 0.6901166666666667
23 sky130_040:6 sky130_040:46 0.7699245098039217
24 sky130_040:46 sky130_040:47 0.7699245098039217
25 sky130_040:47 sky130_040:48 0.7699245098039217
26 sky130_040:48 sky130_040:49 0.7699245098039217
27 sky130_040:49 sky130_040:50 0.7699245098039217
28 sky130_040:50 sky130_040:51 0.7699245098039217
29 sky130_040:51 sky130_040:52 0.7699245098039217
30 sky130_040:52 sky130_040:53 0.7699245098039217
31 sky130_040:53 sky130_040:54 0.7699245098039217
32 sky130_040:54 sky130_040:55 0.7699245098039217
33 sky130_040:55 sky130_040:56 0.7699245098039217
34 sky130_040:56 sky130_040:57 0.7699245098039217
35 sky130_040:57 sky130_040:58 0.7699245098039217
36 sky130_040:58 sky130_040:59 0.7699245098039217
37 sky130_040:59 sky130_040:60 0.7699245098039217
38 sky130_040:60 sky130_040:61 0.7699245098039217
39 sky130_040:61 sky130_040:7 0.7699245098039217
40 sky130_040:7 sky130_040:62 0.777402380952381
41 sky130_040:62 sky130_040:63 0.777402380952381
42 sky130_040:63 sky130_040:64 0.777402380952381
43 sky130_040:64 sky130_040:65 0.777402380952381
44 sky130_040:65 sky130_040:66 0.777402380952381
45 sky130_040:66 sky130_040:67 0.777402380952381
46 sky130_040:67 sky130_040:68 0.777402380952381
47 sky130_040:68 sky130_040:69 0.777402380952381
48 sky130_040:69 sky130_040:70 0.777402380952381
49 sky130_040:70 sky130_040:71 0.777402380952381
50 sky130_040:71 sky130_040:72 0.777402380952381
51 sky130_040:72 sky130_040:73 0.777402380952381
52 sky130_040:73 sky130_040:74 0.777402380952381
53 sky130_040:74 sky130_040:8 0.777402380952381
54 sky130_040:9 sky130_040:75 0.6694888888888889
55 sky130_040:75 sky130_040:76 0.6694888888888889
56 sky130_040:76 sky130_040:10 0.6694888888888889
57 sky130_040:11 sky130_040:77 0.7670215686274511
58 sky130_040:77 sky130_040:78 0.7670215686274511
59 sky130_040:78 sky130_040:79 0.7670215686274511
60 sky130_040:79 sky130_040:80 0.7670215686274511
61 sky130_040:80 sky130_040:81 0.7670215686274511
62 sky130_040:81 sky130_040:82 0.7670215686274511
63 sky130_040:82 sky130_040:83 0.7670215686274511
64 sky130_040:83 sky130_040:84 0.7670215686274511
65 sky130_040:84 sky130_040:85 0.7670215686274511
66 sky130_040:85 sky130_040:86 0.7670215686274511
67 sky130_040:86 sky130_040:87 0.7670215686274511
68 sky130_040:87 sky130_040:88 0.7670215686274511
69 sky130_040:88 sky130_040:89 0.7670215686274511
70 sky130_040:89 sky130_040:90 0.7670215686274511
71 sky130_040:90 sky130_040:91 0.7670215686274511
72 sky130_040:91 sky130_040:92 0.7670215686274511
73 sky130_040:92 sky130_040:12 0.7670215686274511
74 sky130_040:13 sky130_040:93 0.7638950617283952
75 sky130_040:93 sky130_040:94 0.7638950617283952
76 sky130_040:94 sky130_040:95 0.7638950617283952
77 sky130_040:95 sky130_040:96 0.7638950617283952
78 sky130_040:96 sky130_040:97 0.7638950617283952
79 sky130_040:97 sky130_040:98 0.7638950617283952
80 sky130_040:98 sky130_040:99 0.7638950617283952
81 sky130_040:99 sky130_040:100 0.7638950617283952
82 sky130_040:100 sky130_040:101 0.7638950617283952
83 sky130_040:101 sky130_040:102 0.7638950617283952
84 sky130_040:102 sky130_040:103 0.7638950617283952
85 sky130_040:103 sky130_040:104 0.7638950617283952
86 sky130_040:104 sky130_040:105 0.7638950617283952
87 sky130_040:105 sky130_040:106 0.7638950617283952
88 sky130_040:106 sky130_040:107 0.7638950617283952
89 sky130_040:107 sky130_040:108 0.7638950617283952
90 sky130_040:108 sky130_040:109 0.7638950617283952
91 sky130_040:109 sky130_040:110 0.7638950617283952
92 sky130_040:110 sky130_040:111 0.7638950617283952
93 sky130_040:111 sky130_040:112 0.7638950617283952
94 sky130_040:112 sky130_040:113 0.7638950617283952
95 sky130_040:113 sky130_040:114 0.7638950617283952
96 sky130_040:114 sky130_040:115 0.7638950617283952
97 sky130_040:115 sky130_040:116 0.7638950617283952
98 sky130_040:116 sky130_040:117 0.7638950617283952
99 sky130_040:117 sky130_040:118 0.7638950617283952
100 sky130_040:118 sky130_040:14 0.7638950617283952
101 sky130_040:12 sky130_040:119 0.6948166666666666
102 sky130_040:119 sky130_040:120 0.6948166666666666
103 sky130_040:120 sky130_040:121 0.6948166666666666
104 sky130_040:121 sky130_040:15 0.6948166666666666
105 sky130_040:16 sky130_040:122 0.755525
106 sky130_040:122 sky130_040:123 0.755525
107 sky130_040:123 sky130_040:124 0.755525
108 sky130_040:124 sky130_040:17 0.755525
109 drv:Y sky130_040:18 4.5
110 sky130_040:18 sky130_040:19 3.41
111 sky130_040:19 sky130_040:1 3.41
112 ld1:A sky130_040:20 4.5
113 sky130_040:20 sky130_040:21 3.41
114 sky130_040:21 sky130_040:17 3.41
115 ld2:B1 sky130_040:22 4.5
116 sky130_040:22 sky130_040:8 3.41
117 ld3:A sky130_040:23 4.5
118 sky130_040:23 sky130_040:4 3.41
119 sky130_040:4 sky130_040:9 3.41
120 ld4:A sky130_040:24 4.5
121 sky130_040:24 sky130_040:25 3.41
122 sky130_040:25 sky130_040:14 3.41
123 ld5:B1 sky130_040:26 4.5
124 sky130_040:26 sky130_040:12 3.41
125 sky130_040:3 sky130_040:2 3.41
126 sky130_040:6 sky130_040:5 3.41
127 sky130_040:11 sky130_040:10 3.41
128 sky130_040:7 sky130_040:13 3.41
129 sky130_040:15 sky130_040:16 3.41
*END
