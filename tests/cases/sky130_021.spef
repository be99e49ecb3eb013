*SPEF "IEEE 1481-1998"
*DESIGN "sky130_021"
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

*D_NET sky130_021 25.99763112250998
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_4
*I ld1:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A I *D sky130_fd_sc_hd__inv_1
*I ld3:B1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_021:18 0.42737822662499997
2 sky130_021:19 0.42737822662499997
3 sky130_021:20 0.42737822662499997
4 sky130_021:21 0.42737822662499997
5 sky130_021:22 0.42737822662499997
6 sky130_021:23 0.42737822662499997
7 sky130_021:24 0.42737822662499997
8 sky130_021:25 0.42737822662499997
9 sky130_021:26 0.42737822662499997
10 sky130_021:27 0.42737822662499997
11 sky130_021:28 0.42737822662499997
12 sky130_021:29 0.42737822662499997
13 sky130_021:30 0.42737822662499997
14 sky130_021:31 0.42737822662499997
15 sky130_021:32 0.42737822662499997
16 sky130_021:33 0.42737822662499997
17 sky130_021:34 0.42737822662499997
18 sky130_021:2 0.42737822662499997
19 sky130_021:35 0.36117266836
20 sky130_021:36 0.36117266836
21 sky130_021:37 0.36117266836
22 sky130_021:38 0.36117266836
23 sky130_021:39 0.36117266836
24 sky130_021:4 0.36117266836
25 sky130_021:40 0.31744877127125
26 sky130_021:41 0.31744877127125
27 sky130_021:42 0.31744877127125
28 sky130_021:6 0.31744877127125
29 sky130_021:43 0.40916912925
30 sky130_021:44 0.40916912925
31 sky130_021:45 0.40916912925
32 sky130_021:46 0.40916912925
33 sky130_021:47 0.40916912925
34 sky130_021:48 0.40916912925
35 sky130_021:49 0.40916912925
36 sky130_021:50 0.40916912925
37 sky130_021:51 0.40916912925
38 sky130_021:52 0.40916912925
39 sky130_021:53 0.40916912925
40 sky130_021:54 0.40916912925
41 sky130_021:55 0.40916912925
42 sky130_021:56 0.40916912925
43 sky130_021:57 0.40916912925
44 sky130_021:58 0.40916912925
45 sky130_021:59 0.40916912925
46 sky130_021:60 0.40916912925
47 sky130_021:61 0.40916912925
48 sky130_021:62 0.40916912925
49 sky130_021:63 0.40916912925
50 sky130_021:8 0.40916912925
51 sky130_021:64 0.21808071914999996
52 sky130_021:10 0.21808071914999996
53 sky130_021:65 0.362007311081
54 sky130_021:66 0.362007311081
55 sky130_021:67 0.362007311081
56 sky130_021:68 0.362007311081
57 sky130_021:69 0.362007311081
58 sky130_021:70 0.362007311081
59 sky130_021:71 0.362007311081
60 sky130_021:72 0.362007311081
61 sky130_021:73 0.362007311081
62 sky130_021:74 0.362007311081
63 sky130_021:75 0.362007311081
64 sky130_021:76 0.362007311081
65 sky130_021:77 0.362007311081
66 sky130_021:78 0.362007311081
67 sky130_021:12 0.362007311081
*RES
1 sky130_021:1 sky130_021:18 0.7813750000000002
2 sky130_021:18 sky130_021:19 0.7813750000000002
3 sky130_021:19 sky130_021:20 0.7813750000000002
4 sky130_021:20 sky130_021:21 0.7813750000000002
5 sky130_021:21 sky130_021:22 0.7813750000000002
6 sky130_021:22 sky130_021:23 0.7813750000000002
7 sky130_021:23 sky130_021:24 0.7813750000000002
8 sky130_021:24 sky130_021:25 0.7813750000000002
9 sky130_021:25 sky130_021:26 0.7813750000000002
10 sky130_021:26 sky130_021:27 0.7813750000000002
11 sky130_021:27 sky130_021:28 0.7813750000000002
12 sky130_021:28 sky130_021:29 0.7813750000000002
13 sky130_021:29 sky130_021:30 0.7813750000000002
14 sky130_021:30 sky130_021:31 0.7813750000000002
15 sky130_021:31 sky130_021:32 0.7813750000000002
16 sky130_021:32 sky130_021:33 0.7813750000000002
17 sky130_021:33 sky130_021:34 0.7813750000000002
18 sky130_021:34 sky130_021:2 0.7813750000000002
19 sky130_021:3 sky130_021:35 0.7457333333333334
20 sky130_021:35 sky130_021:36 0.7457333333333334
21 sky130_021:36 sky130_021:37 0.7457333333333334
22 sky130_021:37 sky130_021:38 0.7457333333333334
23 sky130_021:38 sky130_021:39 0.7457333333333334
24 sky130_021:39 sky130_021:4 0.7457333333333334
25 sky130_021:5 sky130_021:40 0.6554541666666667
26 sky130_021:40 sky130_021:41 0.6554541666666667
27 sky130_021:41 sky130_021:42 0.6554541666666667
28 sky130_021:42 sky130_021:6 0.6554541666666667
29 sky130_021:7 sky130_021:43 0.7480833333333333
30 sky130_021:43 sky130_021:44 0.7480833333333333
31 sky130_021:44 sky130_021:45 0.7480833333333333
32 sky130_021:45 sky130_021:46 0.7480833333333333
33 sky130_021:46 sky130_021:47 0.7480833333333333
34 sky130_021:47 sky130_021:48 0.7480833333333333
35 sky130_021:48 sky130_021:49 0.7480833333333333
36 sky130_021:49 sky130_021:50 0.7480833333333333
37 sky130_021:50 sky130_021:51 0.7480833333333333
38 sky130_021:51 sky130_021:52 0.7480833333333333
39 sky130_021:52 sky130_021:53 0.7480833333333333
40 sky130_021:53 sky130_021:54 0.7480833333333333
41 sky130_021:54 sky130_021:55 0.7480833333333333
42 sky130_021:55 sky130_021:56 0.7480833333333333
43 sky130_021:56 sky130_021:57 0.7480833333333333
44 sky130_021:57 sky130_021:58 0.7480833333333333
45 sky130_021:58 sky130_021:59 0.7480833333333333
46 sky130_021:59 sky130_021:60 0.7480833333333333
47 sky130_021:60 sky130_021:61 0.7480833333333333
48 sky130_021:61 sky130_021:62 0.7480833333333333
49 sky130_021:62 sky130_021:63 0.7480833333333333
50 sky130_021:63 sky130_021:8 0.7480833333333333
51 sky130_021:9 sky130_021:64 0.39871666666666666
52 sky130_021:64 sky130_021:10 0.39871666666666666
53 sky130_021:11 sky130_021:65 0.7474566666666667
54 sky130_021:65 sky130_021:66 0.7474566666666667
55 sky130_021:66 sky130_021:67 0.7474566666666667
56 sky130_021:67 sky130_021:68 0.7474566666666667
57 sky130_021:68 sky130_021:69 0.7474566666666667
58 sky130_021:69 sky130_021:70 0.7474566666666667
59 sky130_021:70 sky130_021:71 0.7474566666666667
60 sky130_021:71 sky130_021:72 0.7474566666666667
61 sky130_021:72 sky130_021:73 0.7474566666666667
62 sky130_021:73 sky130_021:74 0.7474566666666667
63 sky130_021:74 sky130_021:75 0.7474566666666667
64 sky130_021:75 sky130_021:76 0.7474566666666667
65 sky130_021:76 sky130_021:77 0.7474566666666667
66 sky130_021:77 sky130_021:78 0.7474566666666667
67 sky130_021:78 sky130_021:12 0.7474566666666667
68 drv:X sky130_021:13 4.5
69 sky130_021:13 sky130_021:1 3.41
70 sky130_021:1 sky130_021:5 3.41
71 ld1:A1 sky130_021:14 4.5
72 sky130_021:14 sky130_021:9 3.41
73 sky130_021:9 sky130_021:4 3.41
74 ld2:A sky130_021:15 4.5
75 sky130_021:15 sky130_021:8 3.41
76 ld3:B1 sky130_021:16 4.5
77 sky130_021:16 sky130_021:17 3.41
78 sky130_021:17 sky130_021:12 3.41
79 sky130_021:2 sky130_021:3 3.41
80 sky130_021:7 sky130_021:6 3.41
81 sky130_021:10 sky130_021:11 3.41
*END
