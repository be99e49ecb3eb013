*SPEF "IEEE 1481-1998"
*DESIGN "sky130_053"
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

*D_NET sky130_053 48.895864468819994
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld2:A I *D sky130_fd_sc_hd__inv_1
*I ld3:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld5:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld6:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld7:B I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_053:21 0.42028985138666664
2 sky130_053:22 0.42028985138666664
3 sky130_053:23 0.42028985138666664
4 sky130_053:24 0.42028985138666664
5 sky130_053:25 0.42028985138666664
6 sky130_053:26 0.42028985138666664
7 sky130_053:27 0.42028985138666664
8 sky130_053:28 0.42028985138666664
9 sky130_053:29 0.42028985138666664
10 sky130_053:30 0.42028985138666664
11 sky130_053:31 0.42028985138666664
12 sky130_053:1 0.42028985138666664
13 sky130_053:32 0.38828126117000006
14 sky130_053:33 0.38828126117000006
15 sky130_053:34 0.38828126117000006
16 sky130_053:35 0.38828126117000006
17 sky130_053:36 0.38828126117000006
18 sky130_053:3 0.38828126117000006
19 sky130_053:37 0.370833918642
20 sky130_053:38 0.370833918642
21 sky130_053:39 0.370833918642
22 sky130_053:40 0.370833918642
23 sky130_053:41 0.370833918642
24 sky130_053:42 0.370833918642
25 sky130_053:43 0.370833918642
26 sky130_053:44 0.370833918642
27 sky130_053:45 0.370833918642
28 sky130_053:46 0.370833918642
29 sky130_053:47 0.370833918642
30 sky130_053:48 0.370833918642
31 sky130_053:49 0.370833918642
32 sky130_053:50 0.370833918642
33 sky130_053:51 0.370833918642
34 sky130_053:52 0.370833918642
35 sky130_053:53 0.370833918642
36 sky130_053:54 0.370833918642
37 sky130_053:55 0.370833918642
38 sky130_053:5 0.370833918642
39 sky130_053:56 0.41095046924
40 sky130_053:57 0.41095046924
41 sky130_053:58 0.41095046924
42 sky130_053:59 0.41095046924
43 sky130_053:60 0.41095046924
44 sky130_053:61 0.41095046924
45 sky130_053:62 0.41095046924
46 ld6:A1 0.41095046924
47 sky130_053:63 0.3928307731911111
48 sky130_053:64 0.3928307731911111
49 sky130_053:65 0.3928307731911111
50 sky130_053:66 0.3928307731911111
51 sky130_053:67 0.3928307731911111
52 sky130_053:68 0.3928307731911111
53 sky130_053:69 0.3928307731911111
54 sky130_053:70 0.3928307731911111
55 sky130_053:7 0.3928307731911111
56 sky130_053:71 0.36563754813142857
57 sky130_053:72 0.36563754813142857
58 sky130_053:73 0.36563754813142857
59 sky130_053:74 0.36563754813142857
60 sky130_053:75 0.36563754813142857
61 sky130_053:76 0.36563754813142857
62 sky130_053:9 0.36563754813142857
63 sky130_053:77 0.3724501345235001
64 sky130_053:78 0.3724501345235001
65 sky130_053:79 0.3724501345235001
66 sky130_053:80 0.3724501345235001
67 sky130_053:81 0.3724501345235001
68 sky130_053:82 0.3724501345235001
69 sky130_053:83 0.3724501345235001
70 sky130_053:84 0.3724501345235001
71 sky130_053:85 0.3724501345235001
72 sky130_053:86 0.3724501345235001
73 sky130_053:87 0.3724501345235001
74 sky130_053:88 0.3724501345235001
75 sky130_053:89 0.3724501345235001
76 sky130_053:90 0.3724501345235001
77 sky130_053:91 0.3724501345235001
78 sky130_053:92 0.3724501345235001
79 sky130_053:93 0.3724501345235001
80 sky130_053:94 0.3724501345235001
81 sky130_053:95 0.3724501345235001
82 sky130_053:10 0.3724501345235001
83 sky130_053:96 0.422486106848
84 sky130_053:97 0.422486106848
85 sky130_053:98 0.422486106848
86 sky130_053:99 0.422486106848
87 sky130_053:100 0.422486106848
88 sky130_053:101 0.422486106848
89 sky130_053:102 0.422486106848
90 sky130_053:103 0.422486106848
91 sky130_053:104 0.422486106848
92 ld2:A 0.422486106848
93 sky130_053:105 0.36187657761200004
94 sky130_053:106 0.36187657761200004
95 sky130_053:107 0.36187657761200004
96 sky130_053:108 0.36187657761200004
97 sky130_053:13 0.36187657761200004
98 sky130_053:109 0.31905730464000004
99 sky130_053:15 0.31905730464000004
100 sky130_053:110 0.37668252832000004
101 sky130_053:111 0.37668252832000004
102 sky130_053:112 0.37668252832000004
103 sky130_053:113 0.37668252832000004
104 sky130_053:114 0.37668252832000004
105 ld7:B 0.37668252832000004
106 sky130_053:115 0.3382648041142858
107 sky130_053:116 0.3382648041142858
108 sky130_053:117 0.3382648041142858
109 sky130_053:118 0.3382648041142858
110 sky130_053:119 0.3382648041142858
111 sky130_053:120 0.3382648041142858
112 sky130_053:17 0.3382648041142858
113 sky130_053:121 0.417062556384
114 sky130_053:122 0.417062556384
115 sky130_053:123 0.417062556384
116 sky130_053:124 0.417062556384
117 sky130_053:125 0.417062556384
118 sky130_053:126 0.417062556384
119 sky130_053:127 0.417062556384
120 sky130_053:128 0.417062556384
121 sky130_053:129 0.417062556384
122 sky130_053:18 0.417062556384
123 sky130_053:130 0.36070822878200004
124 sky130_053:131 0.36070822878200004
125 sky130_053:132 0.36070822878200004
126 sky130_053:133 0.36070822878200004
127 sky130_053:20 0.36070822878200004
*RES
1 drv:Y sky130_053:21 4.428199404761904
2 sky130_053:21 sky130_053:22 4.428199404761904
3 sky130_053:22 sky130_053:23 4.428199404761904
4 sky130_053:23 sky130_053:24 4.428199404761904
5 sky130_053:24 sky130_053:25 4.428199404761904
6 sky130_053:25 sky130_053:26 4.428199404761904
7 sky130_053:26 sky130_053:27 4.428199404761904
8 sky130_053:27 sky130_053:28 4.428199404761904
9 sky130_053:28 sky130_053:29 4.428199404761904
10 sky130_053:29 sky130_053:30 4.428199404761904
11 sky130_053:30 sky130_053:31 4.428199404761904
12 sky130_053:31 sky130_053:1 4.428199404761904
13 sky130_053:2 sky130_053:32 4.450892857142857
14 sky130_053:32 sky130_053:33 4.450892857142857
15 sky130_053:33 sky130_053:34 4.450892857142857
16 sky130_053:34 sky130_053:35 4.450892857142857
17 sky130_053:35 sky130_053:36 4.450892857142857
18 sky130_053:36 sky130_053:3 4.450892857142857
19 sky130_053:4 sky130_053:37 4.250892857142857
20 sky130_053:37 sky130_053:38 4.250892857142857
21 sky130_053:38 sky130_053:39 4.250892857142857
22 sky130_053:39 sky130_053:40 4.250892857142857
23 sky130_053:40 sky130_053:41 4.250892857142857
24 sky130_053:41 sky130_053:42 4.250892857142857
25 sky130_053:42 sky130_053:43 4.250892857142857
26 sky130_053:43 sky130_053:44 4.250892857142857
27 sky130_053:44 sky130_053:45 4.250892857142857
28 sky130_053:45 sky130_053:46 4.250892857142857
29 sky130_053:46 sky130_053:47 4.250892857142857
30 sky130_053:47 sky130_053:48 4.250892857142857
31 sky130_053:48 sky130_053:49 4.250892857142857
32 sky130_053:49 sky130_053:50 4.250892857142857
33 sky130_053:50 sky130_053:51 4.250892857142857
34 sky130_053:51 sky130_053:52 4.250892857142857
35 sky130_053:52 sky130_053:53 4.250892857142857
36 sky130_053:53 sky130_053:54 4.250892857142857
37 sky130_053:54 sky130_053:55 4.250892857142857
38 sky130_053:55 sky130_053:5 4.250892857142857
39 sky130_053:6 sky130_053:56 4.329799107142857
40 sky130_053:56 sky130_053:57 4.329799107142857
41 sky130_053:57 sky130_053:58 4.329799107142857
42 sky130_053:58 sky130_053:59 4.329799107142857
43 sky130_053:59 sky130_053:60 4.329799107142857
44 sky130_053:60 sky130_053:61 4.329799107142857
45 sky130_053:61 sky130_053:62 4.329799107142857
46 sky130_053:62 ld6:A1 4.329799107142857
47 ld6:A1 sky130_053:63 4.138888888888888
48 sky130_053:63 sky130_053:64 4.138888888888888
49 sky130_053:64 sky130_053:65 4.138888888888888
50 sky130_053:65 sky130_053:66 4.138888888888888
51 sky130_053:66 sky130_053:67 4.138888888888888
52 sky130_053:67 sky130_053:68 4.138888888888888
53 sky130_053:68 sky130_053:69 4.138888888888888
54 sky130_053:69 sky130_053:70 4.138888888888888
55 sky130_053:70 sky130_053:7 4.138888888888888
56 sky130_053:8 sky130_053:71 4.191326530612245
57 sky130_053:71 sky130_053:72 4.191326530612245
58 sky130_053:72 sky130_053:73 4.191326530612245
59 sky130_053:73 sky130_053:74 4.191326530612245
60 sky130_053:74 sky130_053:75 4.191326530612245
61 sky130_053:75 sky130_053:76 4.191326530612245
62 sky130_053:76 sky130_053:9 4.191326530612245
63 sky130_053:4 sky130_053:77 4.269419642857143
64 sky130_053:77 sky130_053:78 4.269419642857143
65 sky130_053:78 sky130_053:79 4.269419642857143
66 sky130_053:79 sky130_053:80 4.269419642857143
67 sky130_053:80 sky130_053:81 4.269419642857143
68 sky130_053:81 sky130_053:82 4.269419642857143
69 sky130_053:82 sky130_053:83 4.269419642857143
70 sky130_053:83 sky130_053:84 4.269419642857143
71 sky130_053:84 sky130_053:85 4.269419642857143
72 sky130_053:85 sky130_053:86 4.269419642857143
73 sky130_053:86 sky130_053:87 4.269419642857143
74 sky130_053:87 sky130_053:88 4.269419642857143
75 sky130_053:88 sky130_053:89 4.269419642857143
76 sky130_053:89 sky130_053:90 4.269419642857143
77 sky130_053:90 sky130_053:91 4.269419642857143
78 sky130_053:91 sky130_053:92 4.269419642857143
79 sky130_053:92 sky130_053:93 4.269419642857143
80 sky130_053:93 sky130_053:94 4.269419642857143
81 sky130_053:94 sky130_053:95 4.269419642857143
82 sky130_053:95 sky130_053:10 4.269419642857143
83 sky130_053:11 sky130_053:96 4.451339285714285
84 sky130_053:96 sky130_053:97 4.451339285714285
85 sky130_053:97 sky130_053:98 4.451339285714285
86 sky130_053:98 sky130_053:99 4.451339285714285
87 sky130_053:99 sky130_053:100 4.451339285714285
88 sky130_053:100 sky130_053:101 4.451339285714285
89 sky130_053:101 sky130_053:102 4.451339285714285
90 sky130_053:102 sky130_053:103 4.451339285714285
91 sky130_053:103 sky130_053:104 4.451339285714285
92 sky130_053:104 ld2:A 4.451339285714285
93 sky130_053:12 sky130_053:105 4.148214285714285
94 sky130_053:105 sky130_053:106 4.148214285714285
95 sky130_053:106 sky130_053:107 4.148214285714285
96 sky130_053:107 sky130_053:108 4.148214285714285
97 sky130_053:108 sky130_053:13 4.148214285714285
98 sky130_053:14 sky130_053:109 3.361607142857143
99 sky130_053:109 sky130_053:15 3.361607142857143
100 sky130_053:15 sky130_053:110 3.96875
101 sky130_053:110 sky130_053:111 3.96875
102 sky130_053:111 sky130_053:112 3.96875
103 sky130_053:112 sky130_053:113 3.96875
104 sky130_053:113 sky130_053:114 3.96875
105 sky130_053:114 ld7:B 3.96875
106 sky130_053:16 sky130_053:115 3.8775510204081627
107 sky130_053:115 sky130_053:116 3.8775510204081627
108 sky130_053:116 sky130_053:117 3.8775510204081627
109 sky130_053:117 sky130_053:118 3.8775510204081627
110 sky130_053:118 sky130_053:119 3.8775510204081627
111 sky130_053:119 sky130_053:120 3.8775510204081627
112 sky130_053:120 sky130_053:17 3.8775510204081627
113 sky130_053:7 sky130_053:121 4.394196428571428
114 sky130_053:121 sky130_053:122 4.394196428571428
115 sky130_053:122 sky130_053:123 4.394196428571428
116 sky130_053:123 sky130_053:124 4.394196428571428
117 sky130_053:124 sky130_053:125 4.394196428571428
118 sky130_053:125 sky130_053:126 4.394196428571428
119 sky130_053:126 sky130_053:127 4.394196428571428
120 sky130_053:127 sky130_053:128 4.394196428571428
121 sky130_053:128 sky130_053:129 4.394196428571428
122 sky130_053:129 sky130_053:18 4.394196428571428
123 sky130_053:19 sky130_053:130 4.134821428571429
124 sky130_053:130 sky130_053:131 4.134821428571429
125 sky130_053:131 sky130_053:132 4.134821428571429
126 sky130_053:132 sky130_053:133 4.134821428571429
127 sky130_053:133 sky130_053:20 4.134821428571429
128 drv:Y sky130_053:4 4.5
129 ld1:A sky130_053:20 4.5
130 ld2:A sky130_053:12 4.5
131 ld3:A2 sky130_053:17 4.5
132 ld4:B1 sky130_053:9 4.5
133 ld5:A2 sky130_053:3 4.5
134 sky130_053:1 sky130_053:2 4.5
135 sky130_053:6 sky130_053:5 4.5
136 sky130_053:7 sky130_053:8 4.5
137 sky130_053:11 sky130_053:10 4.5
138 sky130_053:14 sky130_053:13 4.5
139 sky130_053:15 sky130_053:16 4.5
140 sky130_053:18 sky130_053:19 4.5
*END
