*SPEF "IEEE 1481-1998"
*DESIGN "sky130_039"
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

*D_NET sky130_039 18.511792040700012
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:A I *D sky130_fd_sc_hd__nor2_2
*I ld2:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:B I *D sky130_fd_sc_hd__nor2_2
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld6:B I *D sky130_fd_sc_hd__nor2_2
*I ld7:B I *D sky130_fd_sc_hd__nor2_2
*I ld8:A2 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_039:31 0.24259142349000004
2 sky130_039:2 0.24259142349000004
3 sky130_039:4 0.1510889406
4 sky130_039:32 0.36554136442499996
5 sky130_039:33 0.36554136442499996
6 sky130_039:34 0.36554136442499996
7 sky130_039:5 0.36554136442499996
8 sky130_039:7 0.10714956174
9 sky130_039:35 0.373518556515
10 sky130_039:36 0.373518556515
11 sky130_039:37 0.373518556515
12 sky130_039:8 0.373518556515
13 sky130_039:38 0.346096485975
14 sky130_039:39 0.346096485975
15 sky130_039:40 0.346096485975
16 sky130_039:10 0.346096485975
17 sky130_039:41 0.3437882318
18 sky130_039:42 0.3437882318
19 sky130_039:43 0.3437882318
20 sky130_039:44 0.3437882318
21 sky130_039:45 0.3437882318
22 sky130_039:11 0.3437882318
23 sky130_039:12 0.09149850216
24 sky130_039:46 0.44238961009999994
25 sky130_039:47 0.44238961009999994
26 sky130_039:14 0.44238961009999994
27 sky130_039:48 0.37414628189999993
28 sky130_039:49 0.37414628189999993
29 sky130_039:50 0.37414628189999993
30 sky130_039:51 0.37414628189999993
31 sky130_039:52 0.37414628189999993
32 sky130_039:16 0.37414628189999993
33 sky130_039:53 0.366547134
34 sky130_039:54 0.366547134
35 sky130_039:17 0.366547134
36 sky130_039:55 0.22774298235
37 sky130_039:19 0.22774298235
38 sky130_039:56 0.32162275965
39 sky130_039:21 0.32162275965
40 sky130_039:57 0.3858874799742857
41 sky130_039:58 0.3858874799742857
42 sky130_039:59 0.3858874799742857
43 sky130_039:60 0.3858874799742857
44 sky130_039:61 0.3858874799742857
45 sky130_039:62 0.3858874799742857
46 sky130_039:23 0.3858874799742857
47 sky130_039:63 0.43039487665
48 sky130_039:64 0.43039487665
49 sky130_039:65 0.43039487665
50 sky130_039:66 0.43039487665
51 sky130_039:67 0.43039487665
52 sky130_039:24 0.43039487665
53 sky130_039:26 0.21951614334
*RES
1 sky130_039:1 sky130_039:31 1.349330357142857
2 sky130_039:31 sky130_039:2 1.349330357142857
3 sky130_039:3 sky130_039:4 0.13238333333333333
4 sky130_039:4 sky130_039:32 0.3202854166666667
5 sky130_039:32 sky130_039:33 0.3202854166666667
6 sky130_039:33 sky130_039:34 0.3202854166666667
7 sky130_039:34 sky130_039:5 0.3202854166666667
8 sky130_039:6 sky130_039:7 0.5959821428571428
9 sky130_039:2 sky130_039:35 2.077566964285714
10 sky130_039:35 sky130_039:36 2.077566964285714
11 sky130_039:36 sky130_039:37 2.077566964285714
12 sky130_039:37 sky130_039:8 2.077566964285714
13 sky130_039:9 sky130_039:38 0.3032479166666667
14 sky130_039:38 sky130_039:39 0.3032479166666667
15 sky130_039:39 sky130_039:40 0.3032479166666667
16 sky130_039:40 sky130_039:10 0.3032479166666667
17 sky130_039:1 sky130_039:41 1.9122023809523807
18 sky130_039:41 sky130_039:42 1.9122023809523807
19 sky130_039:42 sky130_039:43 1.9122023809523807
20 sky130_039:43 sky130_039:44 1.9122023809523807
21 sky130_039:44 sky130_039:45 1.9122023809523807
22 sky130_039:45 sky130_039:11 1.9122023809523807
23 sky130_039:11 sky130_039:12 0.5089285714285714
24 sky130_039:13 sky130_039:46 0.3876194444444445
25 sky130_039:46 sky130_039:47 0.3876194444444445
26 sky130_039:47 sky130_039:14 0.3876194444444445
27 sky130_039:15 sky130_039:48 0.327825
28 sky130_039:48 sky130_039:49 0.327825
29 sky130_039:49 sky130_039:50 0.327825
30 sky130_039:50 sky130_039:51 0.327825
31 sky130_039:51 sky130_039:52 0.327825
32 sky130_039:52 sky130_039:16 0.327825
33 sky130_039:14 sky130_039:53 0.3211666666666667
34 sky130_039:53 sky130_039:54 0.3211666666666667
35 sky130_039:54 sky130_039:17 0.3211666666666667
36 sky130_039:18 sky130_039:55 1.2667410714285714
37 sky130_039:55 sky130_039:19 1.2667410714285714
38 sky130_039:20 sky130_039:56 0.2818041666666667
39 sky130_039:56 sky130_039:21 0.2818041666666667
40 sky130_039:22 sky130_039:57 2.1463647959183674
41 sky130_039:57 sky130_039:58 2.1463647959183674
42 sky130_039:58 sky130_039:59 2.1463647959183674
43 sky130_039:59 sky130_039:60 2.1463647959183674
44 sky130_039:60 sky130_039:61 2.1463647959183674
45 sky130_039:61 sky130_039:62 2.1463647959183674
46 sky130_039:62 sky130_039:23 2.1463647959183674
47 sky130_039:10 sky130_039:63 0.3771097222222222
48 sky130_039:63 sky130_039:64 0.3771097222222222
49 sky130_039:64 sky130_039:65 0.3771097222222222
50 sky130_039:65 sky130_039:66 0.3771097222222222
51 sky130_039:66 sky130_039:67 0.3771097222222222
52 sky130_039:67 sky130_039:24 0.3771097222222222
53 sky130_039:25 sky130_039:26 1.2209821428571428
54 drv:Y sky130_039:1 4.5
55 ld1:A sky130_039:7 4.5
56 sky130_039:7 sky130_039:20 3.41
57 ld2:A1 sky130_039:19 4.5
58 ld3:B sky130_039:23 4.5
59 ld4:A sky130_039:27 4.5
60 sky130_039:27 sky130_039:10 3.41
61 ld5:A1 sky130_039:28 4.5
62 sky130_039:28 sky130_039:14 3.41
63 ld6:B sky130_039:29 4.5
64 sky130_039:29 sky130_039:16 3.41
65 ld7:B sky130_039:30 4.5
66 sky130_039:30 sky130_039:4 3.41
67 ld8:A2 sky130_039:26 4.5
68 sky130_039:2 sky130_039:3 3.41
69 sky130_039:6 sky130_039:5 3.41
70 sky130_039:8 sky130_039:9 3.41
71 sky130_039:12 sky130_039:13 3.41
72 sky130_039:11 sky130_039:15 3.41
73 sky130_039:18 sky130_039:17 3.41
74 sky130_039:22 sky130_039:21 3.41
75 sky130_039:25 sky130_039:24 3.41
*END
