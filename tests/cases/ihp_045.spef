*SPEF "IEEE 1481-1998"
*DESIGN "ihp_045"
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

*D_NET ihp_045 5.044155459999999
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A I *D sg13g2_buf_8
*I ld2:A1 I *D sg13g2_mux2_1
*I ld3:A_N I *D sg13g2_nand2b_1
*I ld4:A1 I *D sg13g2_mux2_1
*I ld5:B I *D sg13g2_nand2b_1
*I ld6:A I *D sg13g2_inv_1
*CAP
1 ihp_045:2 0.11769444999999998
2 ihp_045:4 0.3767897400000001
3 ihp_045:5 0.0027536400000000003
4 ihp_045:7 0.12035922999999998
5 ihp_045:39 0.28867326000000004
6 ihp_045:8 0.28867326000000004
7 ihp_045:9 0.06562842
8 ihp_045:11 0.027091929999999997
9 ihp_045:40 0.35337943666666666
10 ihp_045:41 0.35337943666666666
11 ihp_045:13 0.35337943666666666
12 ihp_045:14 0.32998858999999997
13 ihp_045:42 0.32905998000000003
14 ihp_045:16 0.32905998000000003
15 ihp_045:17 0.18265812
16 ihp_045:43 0.3813966375
17 ihp_045:44 0.3813966375
18 ihp_045:45 0.3813966375
19 ihp_045:19 0.3813966375
*RES
1 ihp_045:1 ihp_045:2 0.6823749999999998
2 ihp_045:3 ihp_045:4 2.1140749999999997
3 ihp_045:4 ihp_045:5 0.015449999999999997
4 ihp_045:6 ihp_045:7 0.6978249999999998
5 ihp_045:3 ihp_045:39 1.6196749999999998
6 ihp_045:39 ihp_045:8 1.6196749999999998
7 ihp_045:8 ihp_045:9 0.3682249999999999
8 ihp_045:10 ihp_045:11 0.15707499999999996
9 ihp_045:12 ihp_045:40 2.0488416666666662
10 ihp_045:40 ihp_045:41 2.0488416666666662
11 ihp_045:41 ihp_045:13 2.0488416666666662
12 ihp_045:7 ihp_045:14 1.9132249999999995
13 ihp_045:15 ihp_045:42 1.8462749999999997
14 ihp_045:42 ihp_045:16 1.8462749999999997
15 ihp_045:16 ihp_045:17 1.0248499999999998
16 ihp_045:18 ihp_045:43 2.21128125
17 ihp_045:43 ihp_045:44 2.21128125
18 ihp_045:44 ihp_045:45 2.21128125
19 ihp_045:45 ihp_045:19 2.21128125
20 drv:X ihp_045:20 20.0
21 ihp_045:20 ihp_045:21 20.0
22 ihp_045:21 ihp_045:22 20.0
23 ihp_045:22 ihp_045:1 20.0
24 ld1:A ihp_045:23 20.0
25 ihp_045:23 ihp_045:24 20.0
26 ihp_045:24 ihp_045:25 20.0
27 ihp_045:25 ihp_045:11 20.0
28 ld2:A1 ihp_045:26 20.0
29 ihp_045:26 ihp_045:27 20.0
30 ihp_045:27 ihp_045:5 20.0
31 ld3:A_N ihp_045:28 20.0
32 ihp_045:28 ihp_045:29 20.0
33 ihp_045:29 ihp_045:30 20.0
34 ihp_045:30 ihp_045:19 20.0
35 ld4:A1 ihp_045:31 20.0
36 ihp_045:31 ihp_045:32 20.0
37 ihp_045:32 ihp_045:33 20.0
38 ihp_045:33 ihp_045:7 20.0
39 ld5:B ihp_045:34 20.0
40 ihp_045:34 ihp_045:35 20.0
41 ihp_045:35 ihp_045:17 20.0
42 ld6:A ihp_045:36 20.0
43 ihp_045:36 ihp_045:37 20.0
44 ihp_045:37 ihp_045:38 20.0
45 ihp_045:38 ihp_045:13 20.0
46 ihp_045:3 ihp_045:2 20.0
47 ihp_045:4 ihp_045:6 20.0
48 ihp_045:9 ihp_045:10 20.0
49 ihp_045:8 ihp_045:12 20.0
50 ihp_045:15 ihp_045:14 20.0
51 ihp_045:16 ihp_045:18 20.0
*END
