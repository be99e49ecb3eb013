*SPEF "IEEE 1481-1998"
*DESIGN "ihp_018"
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

*D_NET ihp_018 12.313166600000004
*CONN
*I drv:Y O *D sg13g2_inv_1
*I ld1:S I *D sg13g2_mux2_1
*I ld2:B I *D sg13g2_nand2b_1
*I ld3:S I *D sg13g2_mux2_1
*I ld4:A_N I *D sg13g2_nand2b_1
*I ld5:A I *D sg13g2_buf_8
*I ld6:A I *D sg13g2_buf_8
*I ld7:B I *D sg13g2_nand2b_1
*I ld8:A I *D sg13g2_inv_1
*CAP
1 ihp_018:2 0.08949330000000001
2 ihp_018:40 0.29141
3 ihp_018:4 0.29141
4 ihp_018:5 0.33487999999999996
5 ihp_018:41 0.31605668000000003
6 ihp_018:42 0.31605668000000003
7 ihp_018:7 0.31605668000000003
8 ihp_018:8 0.25517064
9 ihp_018:43 0.3097333333333333
10 ihp_018:44 0.3097333333333333
11 ihp_018:10 0.3097333333333333
12 ihp_018:11 0.19826208000000003
13 ihp_018:13 0.11039999999999998
14 ihp_018:14 0.00874
15 ihp_018:45 0.40409667000000005
16 ihp_018:46 0.40409667000000005
17 ihp_018:47 0.40409667000000005
18 ihp_018:15 0.40409667000000005
19 ihp_018:17 0.029899999999999996
20 ihp_018:48 0.4034082600000001
21 ihp_018:49 0.4034082600000001
22 ihp_018:19 0.4034082600000001
23 ihp_018:50 0.45816
24 ihp_018:51 0.45816
25 ihp_018:52 0.45816
26 ihp_018:21 0.45816
27 ihp_018:23 0.39055794000000005
28 ihp_018:53 0.25953057000000007
29 ihp_018:25 0.25953057000000007
30 ihp_018:54 0.40715749999999995
31 ihp_018:55 0.40715749999999995
32 ihp_018:56 0.40715749999999995
33 ihp_018:57 0.40715749999999995
34 ihp_018:58 0.40715749999999995
35 ihp_018:59 0.40715749999999995
36 ihp_018:60 0.40715749999999995
37 ihp_018:27 0.40715749999999995
*RES
1 ihp_018:1 ihp_018:2 0.5021249999999999
2 ihp_018:3 ihp_018:40 1.6312624999999996
3 ihp_018:40 ihp_018:4 1.6312624999999996
4 ihp_018:4 ihp_018:5 1.8745999999999996
5 ihp_018:6 ihp_018:41 1.7733166666666662
6 ihp_018:41 ihp_018:42 1.7733166666666662
7 ihp_018:42 ihp_018:7 1.7733166666666662
8 ihp_018:6 ihp_018:8 1.4316999999999995
9 ihp_018:9 ihp_018:43 1.733833333333333
10 ihp_018:43 ihp_018:44 1.733833333333333
11 ihp_018:44 ihp_018:10 1.733833333333333
12 ihp_018:7 ihp_018:11 1.1123999999999998
13 ihp_018:12 ihp_018:13 0.6179999999999999
14 ihp_018:13 ihp_018:14 0.04892499999999999
15 ihp_018:8 ihp_018:45 2.2672874999999997
16 ihp_018:45 ihp_018:46 2.2672874999999997
17 ihp_018:46 ihp_018:47 2.2672874999999997
18 ihp_018:47 ihp_018:15 2.2672874999999997
19 ihp_018:16 ihp_018:17 0.16737499999999997
20 ihp_018:18 ihp_018:48 2.263425
21 ihp_018:48 ihp_018:49 2.263425
22 ihp_018:49 ihp_018:19 2.263425
23 ihp_018:20 ihp_018:50 2.5646999999999998
24 ihp_018:50 ihp_018:51 2.5646999999999998
25 ihp_018:51 ihp_018:52 2.5646999999999998
26 ihp_018:52 ihp_018:21 2.5646999999999998
27 ihp_018:22 ihp_018:23 2.1913249999999995
28 ihp_018:24 ihp_018:53 1.4561624999999998
29 ihp_018:53 ihp_018:25 1.4561624999999998
30 ihp_018:26 ihp_018:54 2.279196875
31 ihp_018:54 ihp_018:55 2.279196875
32 ihp_018:55 ihp_018:56 2.279196875
33 ihp_018:56 ihp_018:57 2.279196875
34 ihp_018:57 ihp_018:58 2.279196875
35 ihp_018:58 ihp_018:59 2.279196875
36 ihp_018:59 ihp_018:60 2.279196875
37 ihp_018:60 ihp_018:27 2.279196875
38 drv:Y ihp_018:28 20.0
39 ihp_018:28 ihp_018:29 20.0
40 ihp_018:29 ihp_018:1 20.0
41 ld1:S ihp_018:30 20.0
42 ihp_018:30 ihp_018:10 20.0
43 ld2:B ihp_018:31 20.0
44 ihp_018:31 ihp_018:14 20.0
45 ld3:S ihp_018:32 20.0
46 ihp_018:32 ihp_018:4 20.0
47 ld4:A_N ihp_018:33 20.0
48 ihp_018:33 ihp_018:17 20.0
49 ihp_018:17 ihp_018:24 20.0
50 ld5:A ihp_018:34 20.0
51 ihp_018:34 ihp_018:20 20.0
52 ihp_018:20 ihp_018:19 20.0
53 ld6:A ihp_018:35 20.0
54 ihp_018:35 ihp_018:36 20.0
55 ihp_018:36 ihp_018:7 20.0
56 ld7:B ihp_018:37 20.0
57 ihp_018:37 ihp_018:38 20.0
58 ihp_018:38 ihp_018:23 20.0
59 ld8:A ihp_018:39 20.0
60 ihp_018:39 ihp_018:27 20.0
61 ihp_018:3 ihp_018:2 20.0
62 ihp_018:5 ihp_018:6 20.0
63 ihp_018:9 ihp_018:8 20.0
64 ihp_018:12 ihp_018:11 20.0
65 ihp_018:16 ihp_018:15 20.0
66 ihp_018:13 ihp_018:18 20.0
67 ihp_018:21 ihp_018:22 20.0
68 ihp_018:26 ihp_018:25 20.0
*END
