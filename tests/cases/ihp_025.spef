*SPEF "IEEE 1481-1998"
*DESIGN "ihp_025"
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

*D_NET ihp_025 33.17911944000003
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A I *D sg13g2_nand2_1
*I ld2:A0 I *D sg13g2_mux2_1
*I ld3:S I *D sg13g2_mux2_1
*I ld4:A_N I *D sg13g2_nand2b_1
*I ld5:B I *D sg13g2_nand2_1
*I ld6:B I *D sg13g2_nand2b_1
*CAP
1 ihp_025:37 0.3964503200000001
2 ihp_025:38 0.3964503200000001
3 ihp_025:39 0.3964503200000001
4 ihp_025:40 0.3964503200000001
5 ihp_025:41 0.3964503200000001
6 ihp_025:2 0.3964503200000001
7 ihp_025:42 0.434834136
8 ihp_025:43 0.434834136
9 ihp_025:44 0.434834136
10 ihp_025:45 0.434834136
11 ihp_025:4 0.434834136
12 ihp_025:5 0.09357600000000002
13 ihp_025:46 0.4324575
14 ihp_025:47 0.4324575
15 ihp_025:48 0.4324575
16 ihp_025:49 0.4324575
17 ihp_025:50 0.4324575
18 ihp_025:51 0.4324575
19 ihp_025:52 0.4324575
20 ihp_025:53 0.4324575
21 ihp_025:54 0.4324575
22 ihp_025:55 0.4324575
23 ihp_025:56 0.4324575
24 ihp_025:7 0.4324575
25 ihp_025:57 0.4078889
26 ihp_025:58 0.4078889
27 ihp_025:59 0.4078889
28 ihp_025:60 0.4078889
29 ihp_025:61 0.4078889
30 ihp_025:62 0.4078889
31 ihp_025:63 0.4078889
32 ihp_025:64 0.4078889
33 ihp_025:8 0.4078889
34 ihp_025:65 0.4426729650000001
35 ihp_025:66 0.4426729650000001
36 ihp_025:67 0.4426729650000001
37 ihp_025:68 0.4426729650000001
38 ihp_025:69 0.4426729650000001
39 ihp_025:70 0.4426729650000001
40 ihp_025:71 0.4426729650000001
41 ihp_025:10 0.4426729650000001
42 ihp_025:72 0.42418439999999996
43 ihp_025:73 0.42418439999999996
44 ihp_025:74 0.42418439999999996
45 ihp_025:75 0.42418439999999996
46 ihp_025:76 0.42418439999999996
47 ihp_025:77 0.42418439999999996
48 ihp_025:78 0.42418439999999996
49 ihp_025:79 0.42418439999999996
50 ihp_025:11 0.42418439999999996
51 ihp_025:80 0.43641507000000007
52 ihp_025:81 0.43641507000000007
53 ihp_025:82 0.43641507000000007
54 ihp_025:13 0.43641507000000007
55 ihp_025:83 0.46517669333333345
56 ihp_025:84 0.46517669333333345
57 ihp_025:85 0.46517669333333345
58 ihp_025:86 0.46517669333333345
59 ihp_025:87 0.46517669333333345
60 ihp_025:88 0.46517669333333345
61 ihp_025:89 0.46517669333333345
62 ihp_025:90 0.46517669333333345
63 ihp_025:15 0.46517669333333345
64 ihp_025:91 0.25067492999999996
65 ihp_025:17 0.25067492999999996
66 ihp_025:92 0.38251805999999994
67 ihp_025:93 0.38251805999999994
68 ihp_025:94 0.38251805999999994
69 ihp_025:95 0.38251805999999994
70 ihp_025:96 0.38251805999999994
71 ihp_025:18 0.38251805999999994
72 ihp_025:97 0.4480535850000001
73 ihp_025:98 0.4480535850000001
74 ihp_025:99 0.4480535850000001
75 ihp_025:100 0.4480535850000001
76 ihp_025:101 0.4480535850000001
77 ihp_025:102 0.4480535850000001
78 ihp_025:103 0.4480535850000001
79 ihp_025:20 0.4480535850000001
*RES
1 ihp_025:1 ihp_025:37 1.0909416666666665
2 ihp_025:37 ihp_025:38 1.0909416666666665
3 ihp_025:38 ihp_025:39 1.0909416666666665
4 ihp_025:39 ihp_025:40 1.0909416666666665
5 ihp_025:40 ihp_025:41 1.0909416666666665
6 ihp_025:41 ihp_025:2 1.0909416666666665
7 ihp_025:3 ihp_025:42 1.2406349999999997
8 ihp_025:42 ihp_025:43 1.2406349999999997
9 ihp_025:43 ihp_025:44 1.2406349999999997
10 ihp_025:44 ihp_025:45 1.2406349999999997
11 ihp_025:45 ihp_025:4 1.2406349999999997
12 ihp_025:1 ihp_025:5 0.25749999999999995
13 ihp_025:6 ihp_025:46 1.2338541666666665
14 ihp_025:46 ihp_025:47 1.2338541666666665
15 ihp_025:47 ihp_025:48 1.2338541666666665
16 ihp_025:48 ihp_025:49 1.2338541666666665
17 ihp_025:49 ihp_025:50 1.2338541666666665
18 ihp_025:50 ihp_025:51 1.2338541666666665
19 ihp_025:51 ihp_025:52 1.2338541666666665
20 ihp_025:52 ihp_025:53 1.2338541666666665
21 ihp_025:53 ihp_025:54 1.2338541666666665
22 ihp_025:54 ihp_025:55 1.2338541666666665
23 ihp_025:55 ihp_025:56 1.2338541666666665
24 ihp_025:56 ihp_025:7 1.2338541666666665
25 ihp_025:6 ihp_025:57 1.1637569444444442
26 ihp_025:57 ihp_025:58 1.1637569444444442
27 ihp_025:58 ihp_025:59 1.1637569444444442
28 ihp_025:59 ihp_025:60 1.1637569444444442
29 ihp_025:60 ihp_025:61 1.1637569444444442
30 ihp_025:61 ihp_025:62 1.1637569444444442
31 ihp_025:62 ihp_025:63 1.1637569444444442
32 ihp_025:63 ihp_025:64 1.1637569444444442
33 ihp_025:64 ihp_025:8 1.1637569444444442
34 ihp_025:9 ihp_025:65 1.2181359374999998
35 ihp_025:65 ihp_025:66 1.2181359374999998
36 ihp_025:66 ihp_025:67 1.2181359374999998
37 ihp_025:67 ihp_025:68 1.2181359374999998
38 ihp_025:68 ihp_025:69 1.2181359374999998
39 ihp_025:69 ihp_025:70 1.2181359374999998
40 ihp_025:70 ihp_025:71 1.2181359374999998
41 ihp_025:71 ihp_025:10 1.2181359374999998
42 ihp_025:8 ihp_025:72 1.2102499999999996
43 ihp_025:72 ihp_025:73 1.2102499999999996
44 ihp_025:73 ihp_025:74 1.2102499999999996
45 ihp_025:74 ihp_025:75 1.2102499999999996
46 ihp_025:75 ihp_025:76 1.2102499999999996
47 ihp_025:76 ihp_025:77 1.2102499999999996
48 ihp_025:77 ihp_025:78 1.2102499999999996
49 ihp_025:78 ihp_025:79 1.2102499999999996
50 ihp_025:79 ihp_025:11 1.2102499999999996
51 ihp_025:12 ihp_025:80 1.200915625
52 ihp_025:80 ihp_025:81 1.200915625
53 ihp_025:81 ihp_025:82 1.200915625
54 ihp_025:82 ihp_025:13 1.200915625
55 ihp_025:14 ihp_025:83 1.2800611111111109
56 ihp_025:83 ihp_025:84 1.2800611111111109
57 ihp_025:84 ihp_025:85 1.2800611111111109
58 ihp_025:85 ihp_025:86 1.2800611111111109
59 ihp_025:86 ihp_025:87 1.2800611111111109
60 ihp_025:87 ihp_025:88 1.2800611111111109
61 ihp_025:88 ihp_025:89 1.2800611111111109
62 ihp_025:89 ihp_025:90 1.2800611111111109
63 ihp_025:90 ihp_025:15 1.2800611111111109
64 ihp_025:16 ihp_025:91 0.7152062499999998
65 ihp_025:91 ihp_025:17 0.7152062499999998
66 ihp_025:7 ihp_025:92 1.0913708333333332
67 ihp_025:92 ihp_025:93 1.0913708333333332
68 ihp_025:93 ihp_025:94 1.0913708333333332
69 ihp_025:94 ihp_025:95 1.0913708333333332
70 ihp_025:95 ihp_025:96 1.0913708333333332
71 ihp_025:96 ihp_025:18 1.0913708333333332
72 ihp_025:19 ihp_025:97 1.2329421874999997
73 ihp_025:97 ihp_025:98 1.2329421874999997
74 ihp_025:98 ihp_025:99 1.2329421874999997
75 ihp_025:99 ihp_025:100 1.2329421874999997
76 ihp_025:100 ihp_025:101 1.2329421874999997
77 ihp_025:101 ihp_025:102 1.2329421874999997
78 ihp_025:102 ihp_025:103 1.2329421874999997
79 ihp_025:103 ihp_025:20 1.2329421874999997
80 drv:X ihp_025:21 20.0
81 ihp_025:21 ihp_025:22 20.0
82 ihp_025:22 ihp_025:1 20.0
83 ld1:A ihp_025:23 20.0
84 ihp_025:23 ihp_025:24 20.0
85 ihp_025:24 ihp_025:10 20.0
86 ld2:A0 ihp_025:25 20.0
87 ihp_025:25 ihp_025:26 20.0
88 ihp_025:26 ihp_025:27 20.0
89 ihp_025:27 ihp_025:4 20.0
90 ld3:S ihp_025:28 20.0
91 ihp_025:28 ihp_025:29 20.0
92 ihp_025:29 ihp_025:13 20.0
93 ld4:A_N ihp_025:30 20.0
94 ihp_025:30 ihp_025:31 20.0
95 ihp_025:31 ihp_025:32 20.0
96 ihp_025:32 ihp_025:17 20.0
97 ld5:B ihp_025:33 20.0
98 ihp_025:33 ihp_025:34 20.0
99 ihp_025:34 ihp_025:14 20.0
100 ihp_025:14 ihp_025:7 20.0
101 ld6:B ihp_025:35 20.0
102 ihp_025:35 ihp_025:36 20.0
103 ihp_025:36 ihp_025:20 20.0
104 ihp_025:2 ihp_025:3 20.0
105 ihp_025:5 ihp_025:6 20.0
106 ihp_025:9 ihp_025:8 20.0
107 ihp_025:12 ihp_025:11 20.0
108 ihp_025:15 ihp_025:16 20.0
109 ihp_025:19 ihp_025:18 20.0
*END
