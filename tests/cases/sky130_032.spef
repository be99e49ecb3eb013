*SPEF "IEEE 1481-1998"
*DESIGN "sky130_032"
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

*D_NET sky130_032 21.46194028776999
*CONN
*I drv:Y O *D sky130_fd_sc_hd__inv_1
*I ld1:B I *D sky130_fd_sc_hd__nor2_2
*I ld2:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld3:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld6:B I *D sky130_fd_sc_hd__nor2_2
*I ld7:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld8:B I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_032:23 0.38282896663000004
2 sky130_032:2 0.38282896663000004
3 sky130_032:24 0.23706847535999998
4 ld7:A1 0.23706847535999998
5 sky130_032:4 0.39617341279999996
6 sky130_032:25 0.2887119775466667
7 sky130_032:26 0.2887119775466667
8 sky130_032:6 0.2887119775466667
9 sky130_032:7 0.37498766879999995
10 sky130_032:27 0.26638353324
11 sky130_032:28 0.26638353324
12 sky130_032:9 0.26638353324
13 sky130_032:29 0.36510900937500007
14 sky130_032:10 0.36510900937500007
15 sky130_032:30 0.40888485920000006
16 sky130_032:31 0.40888485920000006
17 sky130_032:32 0.40888485920000006
18 sky130_032:33 0.40888485920000006
19 ld1:B 0.40888485920000006
20 sky130_032:34 0.30698365508250003
21 sky130_032:35 0.30698365508250003
22 sky130_032:36 0.30698365508250003
23 sky130_032:12 0.30698365508250003
24 sky130_032:37 0.3994218935466667
25 sky130_032:38 0.3994218935466667
26 ld3:A 0.3994218935466667
27 sky130_032:39 0.42127851944000005
28 sky130_032:40 0.42127851944000005
29 sky130_032:41 0.42127851944000005
30 sky130_032:42 0.42127851944000005
31 sky130_032:43 0.42127851944000005
32 sky130_032:44 0.42127851944000005
33 sky130_032:45 0.42127851944000005
34 sky130_032:14 0.42127851944000005
35 sky130_032:16 0.01752523245
36 sky130_032:46 0.40864273641142856
37 sky130_032:47 0.40864273641142856
38 sky130_032:48 0.40864273641142856
39 sky130_032:49 0.40864273641142856
40 sky130_032:50 0.40864273641142856
41 sky130_032:51 0.40864273641142856
42 sky130_032:17 0.40864273641142856
43 sky130_032:52 0.33798662582142863
44 sky130_032:53 0.33798662582142863
45 sky130_032:54 0.33798662582142863
46 sky130_032:55 0.33798662582142863
47 sky130_032:56 0.33798662582142863
48 sky130_032:57 0.33798662582142863
49 sky130_032:19 0.33798662582142863
50 sky130_032:58 0.29237929470750007
51 sky130_032:59 0.29237929470750007
52 sky130_032:60 0.29237929470750007
53 sky130_032:21 0.29237929470750007
54 sky130_032:61 0.4001684388114286
55 sky130_032:62 0.4001684388114286
56 sky130_032:63 0.4001684388114286
57 sky130_032:64 0.4001684388114286
58 sky130_032:65 0.4001684388114286
59 sky130_032:66 0.4001684388114286
60 ld2:A 0.4001684388114286
*RES
1 sky130_032:1 sky130_032:23 4.388392857142857
2 sky130_032:23 sky130_032:2 4.388392857142857
3 sky130_032:3 sky130_032:24 2.4977678571428568
4 sky130_032:24 ld7:A1 2.4977678571428568
5 drv:Y sky130_032:4 4.174107142857142
6 sky130_032:5 sky130_032:25 3.309523809523809
7 sky130_032:25 sky130_032:26 3.309523809523809
8 sky130_032:26 sky130_032:6 3.309523809523809
9 sky130_032:3 sky130_032:7 3.9508928571428568
10 sky130_032:8 sky130_032:27 3.0535714285714284
11 sky130_032:27 sky130_032:28 3.0535714285714284
12 sky130_032:28 sky130_032:9 3.0535714285714284
13 sky130_032:6 sky130_032:29 4.185267857142857
14 sky130_032:29 sky130_032:10 4.185267857142857
15 sky130_032:11 sky130_032:30 4.3080357142857135
16 sky130_032:30 sky130_032:31 4.3080357142857135
17 sky130_032:31 sky130_032:32 4.3080357142857135
18 sky130_032:32 sky130_032:33 4.3080357142857135
19 sky130_032:33 ld1:B 4.3080357142857135
20 sky130_032:10 sky130_032:34 3.518973214285714
21 sky130_032:34 sky130_032:35 3.518973214285714
22 sky130_032:35 sky130_032:36 3.518973214285714
23 sky130_032:36 sky130_032:12 3.518973214285714
24 sky130_032:13 sky130_032:37 4.208333333333333
25 sky130_032:37 sky130_032:38 4.208333333333333
26 sky130_032:38 ld3:A 4.208333333333333
27 ld7:A1 sky130_032:39 4.438616071428571
28 sky130_032:39 sky130_032:40 4.438616071428571
29 sky130_032:40 sky130_032:41 4.438616071428571
30 sky130_032:41 sky130_032:42 4.438616071428571
31 sky130_032:42 sky130_032:43 4.438616071428571
32 sky130_032:43 sky130_032:44 4.438616071428571
33 sky130_032:44 sky130_032:45 4.438616071428571
34 sky130_032:45 sky130_032:14 4.438616071428571
35 sky130_032:15 sky130_032:16 0.20089285714285712
36 ld4:A sky130_032:46 4.305484693877551
37 sky130_032:46 sky130_032:47 4.305484693877551
38 sky130_032:47 sky130_032:48 4.305484693877551
39 sky130_032:48 sky130_032:49 4.305484693877551
40 sky130_032:49 sky130_032:50 4.305484693877551
41 sky130_032:50 sky130_032:51 4.305484693877551
42 sky130_032:51 sky130_032:17 4.305484693877551
43 sky130_032:18 sky130_032:52 3.874362244897959
44 sky130_032:52 sky130_032:53 3.874362244897959
45 sky130_032:53 sky130_032:54 3.874362244897959
46 sky130_032:54 sky130_032:55 3.874362244897959
47 sky130_032:55 sky130_032:56 3.874362244897959
48 sky130_032:56 sky130_032:57 3.874362244897959
49 sky130_032:57 sky130_032:19 3.874362244897959
50 sky130_032:20 sky130_032:58 3.3515625
51 sky130_032:58 sky130_032:59 3.3515625
52 sky130_032:59 sky130_032:60 3.3515625
53 sky130_032:60 sky130_032:21 3.3515625
54 sky130_032:22 sky130_032:61 4.216198979591836
55 sky130_032:61 sky130_032:62 4.216198979591836
56 sky130_032:62 sky130_032:63 4.216198979591836
57 sky130_032:63 sky130_032:64 4.216198979591836
58 sky130_032:64 sky130_032:65 4.216198979591836
59 sky130_032:65 sky130_032:66 4.216198979591836
60 sky130_032:66 ld2:A 4.216198979591836
61 drv:Y sky130_032:1 4.5
62 ld3:A sky130_032:20 4.5
63 ld4:A sky130_032:9 4.5
64 ld5:A sky130_032:6 4.5
65 ld6:B sky130_032:16 4.5
66 ld8:B sky130_032:19 4.5
67 sky130_032:3 sky130_032:2 4.5
68 sky130_032:4 sky130_032:5 4.5
69 sky130_032:7 sky130_032:8 4.5
70 sky130_032:11 sky130_032:10 4.5
71 sky130_032:13 sky130_032:12 4.5
72 sky130_032:14 sky130_032:15 4.5
73 sky130_032:17 sky130_032:18 4.5
74 sky130_032:22 sky130_032:21 4.5
*END
