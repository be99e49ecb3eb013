*SPEF "IEEE 1481-1998"
*DESIGN "ihp_042"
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

*D_NET ihp_042 7.7265136000000005
*CONN
*I drv:Y O *D sg13g2_nand2b_1
*I ld1:A1 I *D sg13g2_mux2_1
*I ld2:A I *D sg13g2_buf_8
*I ld3:S I *D sg13g2_mux2_1
*I ld4:A I *D sg13g2_nand2_1
*I ld5:A I *D sg13g2_inv_1
*I ld6:A0 I *D sg13g2_mux2_1
*I ld7:A0 I *D sg13g2_mux2_1
*CAP
1 ihp_042:2 0.3114199999999999
2 ihp_042:4 0.1292978
3 ihp_042:5 0.3571968
4 ihp_042:28 0.26022344999999997
5 ihp_042:6 0.26022344999999997
6 ihp_042:8 0.06577999999999999
7 ihp_042:29 0.379868
8 ihp_042:30 0.379868
9 ihp_042:31 0.379868
10 ihp_042:32 0.379868
11 ihp_042:10 0.379868
12 ihp_042:33 0.26611
13 ihp_042:11 0.26611
14 ihp_042:13 0.29580360000000006
15 ihp_042:34 0.32068645
16 ihp_042:15 0.32068645
17 ihp_042:17 0.19825999999999996
18 ihp_042:35 0.4475812333333334
19 ihp_042:36 0.4475812333333334
20 ihp_042:18 0.4475812333333334
21 ihp_042:37 0.32476
22 ihp_042:38 0.32476
23 ihp_042:20 0.32476
24 ihp_042:21 0.1472
25 ihp_042:23 0.31115190000000004
*RES
1 ihp_042:1 ihp_042:2 1.7432749999999995
2 ihp_042:3 ihp_042:4 0.7158499999999998
3 ihp_042:3 ihp_042:5 1.9775999999999996
4 ihp_042:5 ihp_042:28 1.4407124999999996
5 ihp_042:28 ihp_042:6 1.4407124999999996
6 ihp_042:7 ihp_042:8 0.3682249999999999
7 ihp_042:9 ihp_042:29 2.126435
8 ihp_042:29 ihp_042:30 2.126435
9 ihp_042:30 ihp_042:31 2.126435
10 ihp_042:31 ihp_042:32 2.126435
11 ihp_042:32 ihp_042:10 2.126435
12 ihp_042:8 ihp_042:33 1.4896374999999997
13 ihp_042:33 ihp_042:11 1.4896374999999997
14 ihp_042:12 ihp_042:13 1.6376999999999997
15 ihp_042:14 ihp_042:34 1.7754624999999995
16 ihp_042:34 ihp_042:15 1.7754624999999995
17 ihp_042:16 ihp_042:17 1.1098249999999996
18 ihp_042:4 ihp_042:35 2.478008333333333
19 ihp_042:35 ihp_042:36 2.478008333333333
20 ihp_042:36 ihp_042:18 2.478008333333333
21 ihp_042:19 ihp_042:37 1.8179499999999997
22 ihp_042:37 ihp_042:38 1.8179499999999997
23 ihp_042:38 ihp_042:20 1.8179499999999997
24 ihp_042:20 ihp_042:21 0.8239999999999998
25 ihp_042:22 ihp_042:23 1.7226749999999997
26 drv:Y ihp_042:24 20.0
27 ihp_042:24 ihp_042:1 20.0
28 ld1:A1 ihp_042:13 20.0
29 ld2:A ihp_042:4 20.0
30 ld3:S ihp_042:25 20.0
31 ihp_042:25 ihp_042:8 20.0
32 ld4:A ihp_042:26 20.0
33 ihp_042:26 ihp_042:17 20.0
34 ld5:A ihp_042:27 20.0
35 ihp_042:27 ihp_042:21 20.0
36 ld6:A0 ihp_042:14 20.0
37 ihp_042:14 ihp_042:10 20.0
38 ld7:A0 ihp_042:23 20.0
39 ihp_042:3 ihp_042:2 20.0
40 ihp_042:6 ihp_042:7 20.0
41 ihp_042:5 ihp_042:9 20.0
42 ihp_042:12 ihp_042:11 20.0
43 ihp_042:15 ihp_042:16 20.0
44 ihp_042:18 ihp_042:19 20.0
45 ihp_042:22 ihp_042:20 20.0
*END
