*SPEF "IEEE 1481-1998"
*DESIGN "ihp_052"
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

*D_NET ihp_052 14.4466966
*CONN
*I drv:Y O *D sg13g2_nand2b_1
*I ld1:A1 I *D sg13g2_mux2_1
*I ld2:A I *D sg13g2_inv_1
*I ld3:A0 I *D sg13g2_mux2_1
*I ld4:A0 I *D sg13g2_mux2_1
*I ld5:A I *D sg13g2_nand2_1
*I ld6:A_N I *D sg13g2_nand2b_1
*CAP
1 ihp_052:22 0.29696635
2 ihp_052:2 0.29696635
3 ihp_052:23 0.24333999999999997
4 ihp_052:4 0.24333999999999997
5 ihp_052:24 0.35925999999999997
6 ihp_052:25 0.35925999999999997
7 ihp_052:5 0.35925999999999997
8 ihp_052:26 0.28152
9 ihp_052:6 0.28152
10 ihp_052:27 0.32952335
11 ihp_052:8 0.32952335
12 ihp_052:28 0.3787464333333333
13 ihp_052:29 0.3787464333333333
14 ihp_052:10 0.3787464333333333
15 ihp_052:30 0.4141971428571429
16 ihp_052:31 0.4141971428571429
17 ihp_052:32 0.4141971428571429
18 ihp_052:33 0.4141971428571429
19 ihp_052:34 0.4141971428571429
20 ihp_052:35 0.4141971428571429
21 ihp_052:12 0.4141971428571429
22 ihp_052:14 0.2572003
23 ihp_052:36 0.3152533333333333
24 ihp_052:37 0.3152533333333333
25 ihp_052:15 0.3152533333333333
26 ihp_052:38 0.4651
27 ihp_052:39 0.4651
28 ihp_052:17 0.4651
29 ihp_052:18 0.25759999999999994
30 ihp_052:40 0.4638597333333334
31 ihp_052:41 0.4638597333333334
32 ihp_052:42 0.4638597333333334
33 ihp_052:43 0.4638597333333334
34 ihp_052:44 0.4638597333333334
35 ihp_052:45 0.4638597333333334
36 ihp_052:46 0.4638597333333334
37 ihp_052:47 0.4638597333333334
38 ihp_052:20 0.4638597333333334
*RES
1 ihp_052:1 ihp_052:22 1.6441374999999996
2 ihp_052:22 ihp_052:2 1.6441374999999996
3 ihp_052:3 ihp_052:23 1.3621749999999997
4 ihp_052:23 ihp_052:4 1.3621749999999997
5 ihp_052:4 ihp_052:24 2.0110749999999995
6 ihp_052:24 ihp_052:25 2.0110749999999995
7 ihp_052:25 ihp_052:5 2.0110749999999995
8 ihp_052:5 ihp_052:26 1.5758999999999996
9 ihp_052:26 ihp_052:6 1.5758999999999996
10 ihp_052:7 ihp_052:27 1.8243874999999996
11 ihp_052:27 ihp_052:8 1.8243874999999996
12 ihp_052:9 ihp_052:28 2.096908333333333
13 ihp_052:28 ihp_052:29 2.096908333333333
14 ihp_052:29 ihp_052:10 2.096908333333333
15 ihp_052:11 ihp_052:30 2.318603571428571
16 ihp_052:30 ihp_052:31 2.318603571428571
17 ihp_052:31 ihp_052:32 2.318603571428571
18 ihp_052:32 ihp_052:33 2.318603571428571
19 ihp_052:33 ihp_052:34 2.318603571428571
20 ihp_052:34 ihp_052:35 2.318603571428571
21 ihp_052:35 ihp_052:12 2.318603571428571
22 ihp_052:13 ihp_052:14 1.4239749999999998
23 ihp_052:6 ihp_052:36 1.7647333333333328
24 ihp_052:36 ihp_052:37 1.7647333333333328
25 ihp_052:37 ihp_052:15 1.7647333333333328
26 ihp_052:16 ihp_052:38 2.5749999999999997
27 ihp_052:38 ihp_052:39 2.5749999999999997
28 ihp_052:39 ihp_052:17 2.5749999999999997
29 ihp_052:12 ihp_052:18 1.4419999999999997
30 ihp_052:19 ihp_052:40 2.568133333333333
31 ihp_052:40 ihp_052:41 2.568133333333333
32 ihp_052:41 ihp_052:42 2.568133333333333
33 ihp_052:42 ihp_052:43 2.568133333333333
34 ihp_052:43 ihp_052:44 2.568133333333333
35 ihp_052:44 ihp_052:45 2.568133333333333
36 ihp_052:45 ihp_052:46 2.568133333333333
37 ihp_052:46 ihp_052:47 2.568133333333333
38 ihp_052:47 ihp_052:20 2.568133333333333
39 drv:Y ihp_052:1 20.0
40 ld1:A1 ihp_052:20 20.0
41 ld2:A ihp_052:8 20.0
42 ld3:A0 ihp_052:17 20.0
43 ld4:A0 ihp_052:21 20.0
44 ihp_052:21 ihp_052:5 20.0
45 ld5:A ihp_052:10 20.0
46 ihp_052:10 ihp_052:11 20.0
47 ld6:A_N ihp_052:14 20.0
48 ihp_052:2 ihp_052:3 20.0
49 ihp_052:7 ihp_052:6 20.0
50 ihp_052:9 ihp_052:4 20.0
51 ihp_052:13 ihp_052:12 20.0
52 ihp_052:16 ihp_052:15 20.0
53 ihp_052:19 ihp_052:18 20.0
*END
