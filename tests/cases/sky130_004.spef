*SPEF "IEEE 1481-1998"
*DESIGN "sky130_004"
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

*D_NET sky130_004 14.946093064070004
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B I *D sky130_fd_sc_hd__nor2_2
*I ld2:A I *D sky130_fd_sc_hd__inv_1
*I ld3:A I *D sky130_fd_sc_hd__nor2_2
*I ld4:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld5:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld6:A I *D sky130_fd_sc_hd__clkbuf_4
*CAP
1 sky130_004:32 0.29136618624
2 sky130_004:2 0.29136618624
3 sky130_004:4 0.21636692174999997
4 sky130_004:33 0.38974609204999994
5 sky130_004:34 0.38974609204999994
6 sky130_004:6 0.38974609204999994
7 sky130_004:35 0.29996553548666666
8 sky130_004:36 0.29996553548666666
9 sky130_004:8 0.29996553548666666
10 sky130_004:37 0.326193550689
11 sky130_004:38 0.326193550689
12 sky130_004:39 0.326193550689
13 sky130_004:40 0.326193550689
14 sky130_004:9 0.326193550689
15 sky130_004:41 0.39631564874999997
16 sky130_004:42 0.39631564874999997
17 sky130_004:43 0.39631564874999997
18 sky130_004:11 0.39631564874999997
19 sky130_004:44 0.2802376166266667
20 sky130_004:45 0.2802376166266667
21 sky130_004:13 0.2802376166266667
22 sky130_004:46 0.38243388981
23 sky130_004:47 0.38243388981
24 sky130_004:48 0.38243388981
25 sky130_004:49 0.38243388981
26 sky130_004:15 0.38243388981
27 sky130_004:50 0.29563005149999994
28 sky130_004:51 0.29563005149999994
29 sky130_004:16 0.29563005149999994
30 sky130_004:52 0.3692661735333333
31 sky130_004:53 0.3692661735333333
32 sky130_004:54 0.3692661735333333
33 sky130_004:55 0.3692661735333333
34 sky130_004:56 0.3692661735333333
35 sky130_004:18 0.3692661735333333
36 sky130_004:57 0.386532721925
37 sky130_004:58 0.386532721925
38 sky130_004:59 0.386532721925
39 sky130_004:60 0.386532721925
40 sky130_004:61 0.386532721925
41 sky130_004:20 0.386532721925
42 sky130_004:62 0.34353135630250003
43 sky130_004:22 0.34353135630250003
*RES
1 sky130_004:1 sky130_004:32 0.6016
2 sky130_004:32 sky130_004:2 0.6016
3 sky130_004:3 sky130_004:4 0.39558333333333334
4 sky130_004:5 sky130_004:33 0.7125722222222223
5 sky130_004:33 sky130_004:34 0.7125722222222223
6 sky130_004:34 sky130_004:6 0.7125722222222223
7 sky130_004:7 sky130_004:35 0.6193555555555555
8 sky130_004:35 sky130_004:36 0.6193555555555555
9 sky130_004:36 sky130_004:8 0.6193555555555555
10 sky130_004:8 sky130_004:37 0.67351
11 sky130_004:37 sky130_004:38 0.67351
12 sky130_004:38 sky130_004:39 0.67351
13 sky130_004:39 sky130_004:40 0.67351
14 sky130_004:40 sky130_004:9 0.67351
15 sky130_004:10 sky130_004:41 0.7245833333333334
16 sky130_004:41 sky130_004:42 0.7245833333333334
17 sky130_004:42 sky130_004:43 0.7245833333333334
18 sky130_004:43 sky130_004:11 0.7245833333333334
19 sky130_004:12 sky130_004:44 0.5786222222222223
20 sky130_004:44 sky130_004:45 0.5786222222222223
21 sky130_004:45 sky130_004:13 0.5786222222222223
22 sky130_004:14 sky130_004:46 0.6992033333333334
23 sky130_004:46 sky130_004:47 0.6992033333333334
24 sky130_004:47 sky130_004:48 0.6992033333333334
25 sky130_004:48 sky130_004:49 0.6992033333333334
26 sky130_004:49 sky130_004:15 0.6992033333333334
27 sky130_004:15 sky130_004:50 0.5405
28 sky130_004:50 sky130_004:51 0.5405
29 sky130_004:51 sky130_004:16 0.5405
30 sky130_004:17 sky130_004:52 0.7624444444444444
31 sky130_004:52 sky130_004:53 0.7624444444444444
32 sky130_004:53 sky130_004:54 0.7624444444444444
33 sky130_004:54 sky130_004:55 0.7624444444444444
34 sky130_004:55 sky130_004:56 0.7624444444444444
35 sky130_004:56 sky130_004:18 0.7624444444444444
36 sky130_004:19 sky130_004:57 0.7066972222222222
37 sky130_004:57 sky130_004:58 0.7066972222222222
38 sky130_004:58 sky130_004:59 0.7066972222222222
39 sky130_004:59 sky130_004:60 0.7066972222222222
40 sky130_004:60 sky130_004:61 0.7066972222222222
41 sky130_004:61 sky130_004:20 0.7066972222222222
42 sky130_004:21 sky130_004:62 0.7093083333333333
43 sky130_004:62 sky130_004:22 0.7093083333333333
44 drv:Y sky130_004:23 4.5
45 sky130_004:23 sky130_004:5 3.41
46 sky130_004:5 sky130_004:1 3.41
47 ld1:B sky130_004:24 4.5
48 sky130_004:24 sky130_004:16 3.41
49 ld2:A sky130_004:25 4.5
50 sky130_004:25 sky130_004:10 3.41
51 sky130_004:10 sky130_004:9 3.41
52 ld3:A sky130_004:26 4.5
53 sky130_004:26 sky130_004:27 3.41
54 sky130_004:27 sky130_004:18 3.41
55 ld4:A2 sky130_004:28 4.5
56 sky130_004:28 sky130_004:19 3.41
57 sky130_004:19 sky130_004:13 3.41
58 ld5:A sky130_004:29 4.5
59 sky130_004:29 sky130_004:4 3.41
60 ld6:A sky130_004:30 4.5
61 sky130_004:30 sky130_004:31 3.41
62 sky130_004:31 sky130_004:22 3.41
63 sky130_004:3 sky130_004:2 3.41
64 sky130_004:6 sky130_004:7 3.41
65 sky130_004:11 sky130_004:12 3.41
66 sky130_004:14 sky130_004:8 3.41
67 sky130_004:15 sky130_004:17 3.41
68 sky130_004:20 sky130_004:21 3.41
*END
