*SPEF "IEEE 1481-1998"
*DESIGN "ihp_039"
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

*D_NET ihp_039 14.031985739999994
*CONN
*I drv:Y O *D sg13g2_nand2_1
*I ld1:B I *D sg13g2_nand2_1
*I ld2:A I *D sg13g2_nand2_1
*I ld3:A0 I *D sg13g2_mux2_1
*I ld4:A I *D sg13g2_nand2_1
*I ld5:A_N I *D sg13g2_nand2b_1
*CAP
1 ihp_039:2 0.07594622999999999
2 ihp_039:33 0.40680441600000006
3 ihp_039:34 0.40680441600000006
4 ihp_039:35 0.40680441600000006
5 ihp_039:36 0.40680441600000006
6 ihp_039:4 0.40680441600000006
7 ihp_039:37 0.380974714
8 ihp_039:38 0.380974714
9 ihp_039:39 0.380974714
10 ihp_039:40 0.380974714
11 ihp_039:5 0.380974714
12 ihp_039:41 0.4011900500000001
13 ihp_039:42 0.4011900500000001
14 ihp_039:43 0.4011900500000001
15 ihp_039:44 0.4011900500000001
16 ihp_039:45 0.4011900500000001
17 ihp_039:7 0.4011900500000001
18 ihp_039:46 0.37610133000000007
19 ihp_039:8 0.37610133000000007
20 ihp_039:47 0.38816962
21 ihp_039:48 0.38816962
22 ihp_039:10 0.38816962
23 ihp_039:49 0.3967536300000001
24 ihp_039:50 0.3967536300000001
25 ihp_039:51 0.3967536300000001
26 ihp_039:52 0.3967536300000001
27 ihp_039:53 0.3967536300000001
28 ihp_039:11 0.3967536300000001
29 ihp_039:54 0.3722919725
30 ihp_039:55 0.3722919725
31 ihp_039:56 0.3722919725
32 ihp_039:13 0.3722919725
33 ihp_039:15 0.37174140000000006
34 ihp_039:57 0.36296524249999995
35 ihp_039:58 0.36296524249999995
36 ihp_039:59 0.36296524249999995
37 ihp_039:17 0.36296524249999995
*RES
1 ihp_039:1 ihp_039:2 0.4403249999999999
2 ihp_039:3 ihp_039:33 2.2824799999999996
3 ihp_039:33 ihp_039:34 2.2824799999999996
4 ihp_039:34 ihp_039:35 2.2824799999999996
5 ihp_039:35 ihp_039:36 2.2824799999999996
6 ihp_039:36 ihp_039:4 2.2824799999999996
7 ihp_039:1 ihp_039:37 2.2088349999999997
8 ihp_039:37 ihp_039:38 2.2088349999999997
9 ihp_039:38 ihp_039:39 2.2088349999999997
10 ihp_039:39 ihp_039:40 2.2088349999999997
11 ihp_039:40 ihp_039:5 2.2088349999999997
12 ihp_039:6 ihp_039:41 2.2509791666666663
13 ihp_039:41 ihp_039:42 2.2509791666666663
14 ihp_039:42 ihp_039:43 2.2509791666666663
15 ihp_039:43 ihp_039:44 2.2509791666666663
16 ihp_039:44 ihp_039:45 2.2509791666666663
17 ihp_039:45 ihp_039:7 2.2509791666666663
18 ihp_039:7 ihp_039:46 2.1102125
19 ihp_039:46 ihp_039:8 2.1102125
20 ihp_039:9 ihp_039:47 2.2505499999999996
21 ihp_039:47 ihp_039:48 2.2505499999999996
22 ihp_039:48 ihp_039:10 2.2505499999999996
23 ihp_039:4 ihp_039:49 2.2260874999999993
24 ihp_039:49 ihp_039:50 2.2260874999999993
25 ihp_039:50 ihp_039:51 2.2260874999999993
26 ihp_039:51 ihp_039:52 2.2260874999999993
27 ihp_039:52 ihp_039:53 2.2260874999999993
28 ihp_039:53 ihp_039:11 2.2260874999999993
29 ihp_039:12 ihp_039:54 2.15849375
30 ihp_039:54 ihp_039:55 2.15849375
31 ihp_039:55 ihp_039:56 2.15849375
32 ihp_039:56 ihp_039:13 2.15849375
33 ihp_039:14 ihp_039:15 2.0857499999999995
34 ihp_039:16 ihp_039:57 2.1044187499999993
35 ihp_039:57 ihp_039:58 2.1044187499999993
36 ihp_039:58 ihp_039:59 2.1044187499999993
37 ihp_039:59 ihp_039:17 2.1044187499999993
38 drv:Y ihp_039:18 20.0
39 ihp_039:18 ihp_039:19 20.0
40 ihp_039:19 ihp_039:20 20.0
41 ihp_039:20 ihp_039:1 20.0
42 ld1:B ihp_039:21 20.0
43 ihp_039:21 ihp_039:22 20.0
44 ihp_039:22 ihp_039:14 20.0
45 ihp_039:14 ihp_039:10 20.0
46 ld2:A ihp_039:23 20.0
47 ihp_039:23 ihp_039:24 20.0
48 ihp_039:24 ihp_039:25 20.0
49 ihp_039:25 ihp_039:17 20.0
50 ld3:A0 ihp_039:26 20.0
51 ihp_039:26 ihp_039:27 20.0
52 ihp_039:27 ihp_039:8 20.0
53 ld4:A ihp_039:28 20.0
54 ihp_039:28 ihp_039:29 20.0
55 ihp_039:29 ihp_039:4 20.0
56 ld5:A_N ihp_039:30 20.0
57 ihp_039:30 ihp_039:31 20.0
58 ihp_039:31 ihp_039:32 20.0
59 ihp_039:32 ihp_039:13 20.0
60 ihp_039:3 ihp_039:2 20.0
61 ihp_039:6 ihp_039:5 20.0
62 ihp_039:7 ihp_039:9 20.0
63 ihp_039:11 ihp_039:12 20.0
64 ihp_039:15 ihp_039:16 20.0
*END
