*SPEF "IEEE 1481-1998"
*DESIGN "sky130_045"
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

*D_NET sky130_045 16.560365362129996
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld2:A I *D sky130_fd_sc_hd__nor2_2
*I ld3:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld5:A I *D sky130_fd_sc_hd__nor2_2
*I ld6:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld7:B I *D sky130_fd_sc_hd__nor2_2
*I ld8:B1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_045:32 0.29364500594000004
2 sky130_045:33 0.29364500594000004
3 sky130_045:2 0.29364500594000004
4 sky130_045:34 0.33490457524999995
5 sky130_045:35 0.33490457524999995
6 sky130_045:4 0.33490457524999995
7 sky130_045:36 0.3264885897166667
8 sky130_045:37 0.3264885897166667
9 sky130_045:6 0.3264885897166667
10 sky130_045:38 0.3767275894066667
11 sky130_045:39 0.3767275894066667
12 sky130_045:7 0.3767275894066667
13 sky130_045:40 0.40574153445
14 sky130_045:9 0.40574153445
15 sky130_045:41 0.38339076002499994
16 sky130_045:42 0.38339076002499994
17 sky130_045:43 0.38339076002499994
18 sky130_045:44 0.38339076002499994
19 sky130_045:45 0.38339076002499994
20 sky130_045:11 0.38339076002499994
21 sky130_045:46 0.33397626832499994
22 sky130_045:47 0.33397626832499994
23 sky130_045:48 0.33397626832499994
24 sky130_045:12 0.33397626832499994
25 sky130_045:49 0.353931805568
26 sky130_045:50 0.353931805568
27 sky130_045:51 0.353931805568
28 sky130_045:52 0.353931805568
29 sky130_045:14 0.353931805568
30 sky130_045:53 0.36851669346250004
31 sky130_045:54 0.36851669346250004
32 sky130_045:55 0.36851669346250004
33 sky130_045:15 0.36851669346250004
34 sky130_045:56 0.319408990425
35 sky130_045:17 0.319408990425
36 sky130_045:57 0.28406191905
37 sky130_045:18 0.28406191905
38 sky130_045:58 0.3842569485333334
39 sky130_045:59 0.3842569485333334
40 sky130_045:20 0.3842569485333334
41 sky130_045:60 0.3029917965800001
42 sky130_045:61 0.3029917965800001
43 sky130_045:21 0.3029917965800001
44 sky130_045:23 0.26735239439999997
45 sky130_045:62 0.34680487770500007
46 sky130_045:25 0.34680487770500007
47 sky130_045:63 0.3219796865249999
48 sky130_045:27 0.3219796865249999
*RES
1 sky130_045:1 sky130_045:32 3.3660714285714284
2 sky130_045:32 sky130_045:33 3.3660714285714284
3 sky130_045:33 sky130_045:2 3.3660714285714284
4 sky130_045:3 sky130_045:34 0.6123055555555555
5 sky130_045:34 sky130_045:35 0.6123055555555555
6 sky130_045:35 sky130_045:4 0.6123055555555555
7 sky130_045:5 sky130_045:36 3.7425595238095233
8 sky130_045:36 sky130_045:37 3.7425595238095233
9 sky130_045:37 sky130_045:6 3.7425595238095233
10 sky130_045:6 sky130_045:38 4.3184523809523805
11 sky130_045:38 sky130_045:39 4.3184523809523805
12 sky130_045:39 sky130_045:7 4.3184523809523805
13 sky130_045:8 sky130_045:40 0.7418166666666668
14 sky130_045:40 sky130_045:9 0.7418166666666668
15 sky130_045:10 sky130_045:41 0.7009527777777778
16 sky130_045:41 sky130_045:42 0.7009527777777778
17 sky130_045:42 sky130_045:43 0.7009527777777778
18 sky130_045:43 sky130_045:44 0.7009527777777778
19 sky130_045:44 sky130_045:45 0.7009527777777778
20 sky130_045:45 sky130_045:11 0.7009527777777778
21 sky130_045:8 sky130_045:46 0.6106083333333334
22 sky130_045:46 sky130_045:47 0.6106083333333334
23 sky130_045:47 sky130_045:48 0.6106083333333334
24 sky130_045:48 sky130_045:12 0.6106083333333334
25 sky130_045:13 sky130_045:49 4.057142857142857
26 sky130_045:49 sky130_045:50 4.057142857142857
27 sky130_045:50 sky130_045:51 4.057142857142857
28 sky130_045:51 sky130_045:52 4.057142857142857
29 sky130_045:52 sky130_045:14 4.057142857142857
30 sky130_045:14 sky130_045:53 4.224330357142857
31 sky130_045:53 sky130_045:54 4.224330357142857
32 sky130_045:54 sky130_045:55 4.224330357142857
33 sky130_045:55 sky130_045:15 4.224330357142857
34 sky130_045:16 sky130_045:56 0.583975
35 sky130_045:56 sky130_045:17 0.583975
36 sky130_045:11 sky130_045:57 0.51935
37 sky130_045:57 sky130_045:18 0.51935
38 sky130_045:19 sky130_045:58 4.404761904761904
39 sky130_045:58 sky130_045:59 4.404761904761904
40 sky130_045:59 sky130_045:20 4.404761904761904
41 sky130_045:20 sky130_045:60 3.473214285714285
42 sky130_045:60 sky130_045:61 3.473214285714285
43 sky130_045:61 sky130_045:21 3.473214285714285
44 sky130_045:22 sky130_045:23 0.48880000000000007
45 sky130_045:24 sky130_045:62 3.975446428571428
46 sky130_045:62 sky130_045:25 3.975446428571428
47 sky130_045:26 sky130_045:63 0.5886750000000001
48 sky130_045:63 sky130_045:27 0.5886750000000001
49 drv:Y sky130_045:1 4.5
50 ld1:A sky130_045:28 4.5
51 sky130_045:28 sky130_045:11 3.41
52 ld2:A sky130_045:29 4.5
53 sky130_045:29 sky130_045:27 3.41
54 ld3:A1 sky130_045:5 4.5
55 sky130_045:5 sky130_045:4 3.41
56 ld4:A sky130_045:30 4.5
57 sky130_045:30 sky130_045:9 3.41
58 ld5:A sky130_045:24 4.5
59 sky130_045:24 sky130_045:23 3.41
60 ld6:A sky130_045:31 4.5
61 sky130_045:31 sky130_045:17 3.41
62 ld7:B sky130_045:14 4.5
63 ld8:B1 sky130_045:20 4.5
64 sky130_045:2 sky130_045:3 3.41
65 sky130_045:7 sky130_045:8 3.41
66 sky130_045:6 sky130_045:10 3.41
67 sky130_045:13 sky130_045:12 3.41
68 sky130_045:15 sky130_045:16 3.41
69 sky130_045:19 sky130_045:18 3.41
70 sky130_045:21 sky130_045:22 3.41
71 sky130_045:25 sky130_045:26 3.41
*END
