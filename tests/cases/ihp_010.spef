*SPEF "IEEE 1481-1998"
*DESIGN "ihp_010"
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

*D_NET ihp_010 17.338842919999994
*CONN
*I drv:Y O *D sg13g2_nand2_1
*I ld1:A I *D sg13g2_buf_8
*I ld2:B I *D sg13g2_nand2_1
*I ld3:B I *D sg13g2_nand2b_1
*I ld4:A I *D sg13g2_buf_8
*I ld5:B I *D sg13g2_nand2_1
*I ld6:A I *D sg13g2_buf_8
*CAP
1 ihp_010:17 0.3158905200000001
2 ihp_010:18 0.3158905200000001
3 ihp_010:19 0.3158905200000001
4 ihp_010:1 0.3158905200000001
5 ihp_010:20 0.2845364800000001
6 ihp_010:21 0.2845364800000001
7 ihp_010:2 0.2845364800000001
8 ihp_010:22 0.3511505
9 ihp_010:23 0.3511505
10 ihp_010:4 0.3511505
11 ihp_010:24 0.46308456666666675
12 ihp_010:25 0.46308456666666675
13 ihp_010:26 0.46308456666666675
14 ihp_010:27 0.46308456666666675
15 ihp_010:28 0.46308456666666675
16 ihp_010:6 0.46308456666666675
17 ihp_010:29 0.41226463999999996
18 ihp_010:30 0.41226463999999996
19 ihp_010:31 0.41226463999999996
20 ihp_010:32 0.41226463999999996
21 ihp_010:7 0.41226463999999996
22 ihp_010:33 0.23512664000000005
23 ihp_010:34 0.23512664000000005
24 ld3:B 0.23512664000000005
25 ihp_010:35 0.4492866
26 ihp_010:36 0.4492866
27 ihp_010:37 0.4492866
28 ihp_010:38 0.4492866
29 ihp_010:9 0.4492866
30 ihp_010:39 0.3373282000000001
31 ihp_010:40 0.3373282000000001
32 ihp_010:41 0.3373282000000001
33 ihp_010:42 0.3373282000000001
34 ihp_010:43 0.3373282000000001
35 ihp_010:11 0.3373282000000001
36 ld6:A 0.08288472000000001
37 ihp_010:44 0.45277484999999995
38 ihp_010:45 0.45277484999999995
39 ihp_010:46 0.45277484999999995
40 ihp_010:13 0.45277484999999995
41 ihp_010:47 0.3248897600000001
42 ihp_010:48 0.3248897600000001
43 ihp_010:49 0.3248897600000001
44 ihp_010:50 0.3248897600000001
45 ihp_010:51 0.3248897600000001
46 ihp_010:14 0.3248897600000001
47 ihp_010:52 0.25464225
48 ihp_010:16 0.25464225
*RES
1 drv:Y ihp_010:17 3.874921875
2 ihp_010:17 ihp_010:18 3.874921875
3 ihp_010:18 ihp_010:19 3.874921875
4 ihp_010:19 ihp_010:1 3.874921875
5 ihp_010:1 ihp_010:20 3.4903125
6 ihp_010:20 ihp_010:21 3.4903125
7 ihp_010:21 ihp_010:2 3.4903125
8 ihp_010:3 ihp_010:22 1.9441249999999994
9 ihp_010:22 ihp_010:23 1.9441249999999994
10 ihp_010:23 ihp_010:4 1.9441249999999994
11 ihp_010:5 ihp_010:24 2.5638416666666664
12 ihp_010:24 ihp_010:25 2.5638416666666664
13 ihp_010:25 ihp_010:26 2.5638416666666664
14 ihp_010:26 ihp_010:27 2.5638416666666664
15 ihp_010:27 ihp_010:28 2.5638416666666664
16 ihp_010:28 ihp_010:6 2.5638416666666664
17 ihp_010:6 ihp_010:29 2.2824799999999996
18 ihp_010:29 ihp_010:30 2.2824799999999996
19 ihp_010:30 ihp_010:31 2.2824799999999996
20 ihp_010:31 ihp_010:32 2.2824799999999996
21 ihp_010:32 ihp_010:7 2.2824799999999996
22 ihp_010:8 ihp_010:33 2.8842187500000005
23 ihp_010:33 ihp_010:34 2.8842187500000005
24 ihp_010:34 ld3:B 2.8842187500000005
25 ihp_010:3 ihp_010:35 2.4874499999999995
26 ihp_010:35 ihp_010:36 2.4874499999999995
27 ihp_010:36 ihp_010:37 2.4874499999999995
28 ihp_010:37 ihp_010:38 2.4874499999999995
29 ihp_010:38 ihp_010:9 2.4874499999999995
30 ihp_010:10 ihp_010:39 4.137890625
31 ihp_010:39 ihp_010:40 4.137890625
32 ihp_010:40 ihp_010:41 4.137890625
33 ihp_010:41 ihp_010:42 4.137890625
34 ihp_010:42 ihp_010:43 4.137890625
35 ihp_010:43 ihp_010:11 4.137890625
36 ihp_010:11 ld6:A 1.0167187500000001
37 ihp_010:12 ihp_010:44 2.5067624999999993
38 ihp_010:44 ihp_010:45 2.5067624999999993
39 ihp_010:45 ihp_010:46 2.5067624999999993
40 ihp_010:46 ihp_010:13 2.5067624999999993
41 ihp_010:8 ihp_010:47 3.9853124999999996
42 ihp_010:47 ihp_010:48 3.9853124999999996
43 ihp_010:48 ihp_010:49 3.9853124999999996
44 ihp_010:49 ihp_010:50 3.9853124999999996
45 ihp_010:50 ihp_010:51 3.9853124999999996
46 ihp_010:51 ihp_010:14 3.9853124999999996
47 ihp_010:15 ihp_010:52 1.4098124999999997
48 ihp_010:52 ihp_010:16 1.4098124999999997
49 ld1:A ihp_010:13 20.0
50 ld2:B ihp_010:4 20.0
51 ld4:A ihp_010:6 20.0
52 ld5:B ihp_010:16 20.0
53 ihp_010:2 ihp_010:3 20.0
54 ihp_010:1 ihp_010:5 20.0
55 ihp_010:8 ihp_010:7 20.0
56 ihp_010:10 ihp_010:9 20.0
57 ihp_010:11 ihp_010:12 20.0
58 ihp_010:14 ihp_010:15 20.0
*END
