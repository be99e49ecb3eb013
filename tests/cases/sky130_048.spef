*SPEF "IEEE 1481-1998"
*DESIGN "sky130_048"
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

*D_NET sky130_048 24.938999818219994
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_048:10 0.42032744058260857
2 sky130_048:11 0.42032744058260857
3 sky130_048:12 0.42032744058260857
4 sky130_048:13 0.42032744058260857
5 sky130_048:14 0.42032744058260857
6 sky130_048:15 0.42032744058260857
7 sky130_048:16 0.42032744058260857
8 sky130_048:17 0.42032744058260857
9 sky130_048:18 0.42032744058260857
10 sky130_048:19 0.42032744058260857
11 sky130_048:20 0.42032744058260857
12 sky130_048:21 0.42032744058260857
13 sky130_048:22 0.42032744058260857
14 sky130_048:23 0.42032744058260857
15 sky130_048:24 0.42032744058260857
16 sky130_048:25 0.42032744058260857
17 sky130_048:26 0.42032744058260857
18 sky130_048:27 0.42032744058260857
19 sky130_048:28 0.42032744058260857
20 sky130_048:29 0.42032744058260857
21 sky130_048:30 0.42032744058260857
22 sky130_048:31 0.42032744058260857
23 sky130_048:2 0.42032744058260857
24 sky130_048:32 0.3690212077300001
25 sky130_048:33 0.3690212077300001
26 sky130_048:34 0.3690212077300001
27 sky130_048:35 0.3690212077300001
28 sky130_048:36 0.3690212077300001
29 sky130_048:37 0.3690212077300001
30 sky130_048:38 0.3690212077300001
31 sky130_048:39 0.3690212077300001
32 sky130_048:40 0.3690212077300001
33 sky130_048:41 0.3690212077300001
34 sky130_048:4 0.3690212077300001
35 sky130_048:42 0.35386365188625
36 sky130_048:43 0.35386365188625
37 sky130_048:44 0.35386365188625
38 sky130_048:45 0.35386365188625
39 sky130_048:46 0.35386365188625
40 sky130_048:47 0.35386365188625
41 sky130_048:48 0.35386365188625
42 sky130_048:5 0.35386365188625
43 sky130_048:49 0.419066309235
44 sky130_048:50 0.419066309235
45 sky130_048:51 0.419066309235
46 sky130_048:52 0.419066309235
47 sky130_048:53 0.419066309235
48 sky130_048:54 0.419066309235
49 sky130_048:55 0.419066309235
50 sky130_048:56 0.419066309235
51 sky130_048:57 0.419066309235
52 sky130_048:58 0.419066309235
53 sky130_048:59 0.419066309235
54 sky130_048:60 0.419066309235
55 sky130_048:61 0.419066309235
56 sky130_048:62 0.419066309235
57 sky130_048:63 0.419066309235
58 sky130_048:64 0.419066309235
59 sky130_048:65 0.419066309235
60 sky130_048:66 0.419066309235
61 sky130_048:67 0.419066309235
62 sky130_048:7 0.419066309235
*RES
1 sky130_048:1 sky130_048:10 0.7684840579710146
2 sky130_048:10 sky130_048:11 0.7684840579710146
3 sky130_048:11 sky130_048:12 0.7684840579710146
4 sky130_048:12 sky130_048:13 0.7684840579710146
5 sky130_048:13 sky130_048:14 0.7684840579710146
6 sky130_048:14 sky130_048:15 0.7684840579710146
7 sky130_048:15 sky130_048:16 0.7684840579710146
8 sky130_048:16 sky130_048:17 0.7684840579710146
9 sky130_048:17 sky130_048:18 0.7684840579710146
10 sky130_048:18 sky130_048:19 0.7684840579710146
11 sky130_048:19 sky130_048:20 0.7684840579710146
12 sky130_048:20 sky130_048:21 0.7684840579710146
13 sky130_048:21 sky130_048:22 0.7684840579710146
14 sky130_048:22 sky130_048:23 0.7684840579710146
15 sky130_048:23 sky130_048:24 0.7684840579710146
16 sky130_048:24 sky130_048:25 0.7684840579710146
17 sky130_048:25 sky130_048:26 0.7684840579710146
18 sky130_048:26 sky130_048:27 0.7684840579710146
19 sky130_048:27 sky130_048:28 0.7684840579710146
20 sky130_048:28 sky130_048:29 0.7684840579710146
21 sky130_048:29 sky130_048:30 0.7684840579710146
22 sky130_048:30 sky130_048:31 0.7684840579710146
23 sky130_048:31 sky130_048:2 0.7684840579710146
24 sky130_048:3 sky130_048:32 4.230113636363637
25 sky130_048:32 sky130_048:33 4.230113636363637
26 sky130_048:33 sky130_048:34 4.230113636363637
27 sky130_048:34 sky130_048:35 4.230113636363637
28 sky130_048:35 sky130_048:36 4.230113636363637
29 sky130_048:36 sky130_048:37 4.230113636363637
30 sky130_048:37 sky130_048:38 4.230113636363637
31 sky130_048:38 sky130_048:39 4.230113636363637
32 sky130_048:39 sky130_048:40 4.230113636363637
33 sky130_048:40 sky130_048:41 4.230113636363637
34 sky130_048:41 sky130_048:4 4.230113636363637
35 sky130_048:4 sky130_048:42 4.056361607142857
36 sky130_048:42 sky130_048:43 4.056361607142857
37 sky130_048:43 sky130_048:44 4.056361607142857
38 sky130_048:44 sky130_048:45 4.056361607142857
39 sky130_048:45 sky130_048:46 4.056361607142857
40 sky130_048:46 sky130_048:47 4.056361607142857
41 sky130_048:47 sky130_048:48 4.056361607142857
42 sky130_048:48 sky130_048:5 4.056361607142857
43 sky130_048:6 sky130_048:49 0.7661783333333334
44 sky130_048:49 sky130_048:50 0.7661783333333334
45 sky130_048:50 sky130_048:51 0.7661783333333334
46 sky130_048:51 sky130_048:52 0.7661783333333334
47 sky130_048:52 sky130_048:53 0.7661783333333334
48 sky130_048:53 sky130_048:54 0.7661783333333334
49 sky130_048:54 sky130_048:55 0.7661783333333334
50 sky130_048:55 sky130_048:56 0.7661783333333334
51 sky130_048:56 sky130_048:57 0.7661783333333334
52 sky130_048:57 sky130_048:58 0.7661783333333334
53 sky130_048:58 sky130_048:59 0.7661783333333334
54 sky130_048:59 sky130_048:60 0.7661783333333334
55 sky130_048:60 sky130_048:61 0.7661783333333334
56 sky130_048:61 sky130_048:62 0.7661783333333334
57 sky130_048:62 sky130_048:63 0.7661783333333334
58 sky130_048:63 sky130_048:64 0.7661783333333334
59 sky130_048:64 sky130_048:65 0.7661783333333334
60 sky130_048:65 sky130_048:66 0.7661783333333334
61 sky130_048:66 sky130_048:67 0.7661783333333334
62 sky130_048:67 sky130_048:7 0.7661783333333334
63 drv:Y sky130_048:8 4.5
64 sky130_048:8 sky130_048:1 3.41
65 ld1:B1 sky130_048:5 4.5
66 ld2:A sky130_048:9 4.5
67 sky130_048:9 sky130_048:7 3.41
68 sky130_048:3 sky130_048:2 3.41
69 sky130_048:4 sky130_048:6 3.41
*END
