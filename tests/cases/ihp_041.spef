*SPEF "IEEE 1481-1998"
*DESIGN "ihp_041"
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

*D_NET ihp_041 8.911356540000002
*CONN
*I drv:X O *D sg13g2_buf_8
*I ld1:A1 I *D sg13g2_mux2_1
*I ld2:S I *D sg13g2_mux2_1
*I ld3:A_N I *D sg13g2_nand2b_1
*I ld4:S I *D sg13g2_mux2_1
*I ld5:A_N I *D sg13g2_nand2b_1
*I ld6:B I *D sg13g2_nand2_1
*I ld7:S I *D sg13g2_mux2_1
*I ld8:S I *D sg13g2_mux2_1
*CAP
1 ihp_041:2 0.42236763
2 ihp_041:4 0.29831100000000005
3 ihp_041:5 0.28959114
4 ihp_041:6 0.19413162000000003
5 ihp_041:8 0.1598868
6 ihp_041:10 0.40549069000000004
7 ihp_041:12 0.30381828000000005
8 ihp_041:49 0.33273150000000007
9 ihp_041:13 0.33273150000000007
10 ihp_041:15 0.26781039
11 ihp_041:50 0.39660809
12 ihp_041:17 0.39660809
13 ihp_041:51 0.41082025
14 ihp_041:52 0.41082025
15 ihp_041:18 0.41082025
16 ihp_041:53 0.44104134000000006
17 ihp_041:54 0.44104134000000006
18 ihp_041:20 0.44104134000000006
19 ihp_041:55 0.282688745
20 ihp_041:21 0.282688745
21 ihp_041:56 0.4362224700000001
22 ihp_041:23 0.4362224700000001
23 ihp_041:57 0.31311164999999996
24 ihp_041:58 0.31311164999999996
25 ihp_041:24 0.31311164999999996
26 ihp_041:26 0.17852766
*RES
1 ihp_041:1 ihp_041:2 2.4488249999999994
2 ihp_041:3 ihp_041:4 1.6737499999999996
3 ihp_041:4 ihp_041:5 1.6248249999999995
4 ihp_041:5 ihp_041:6 1.0892249999999999
5 ihp_041:7 ihp_041:8 0.9269999999999998
6 ihp_041:9 ihp_041:10 2.3509749999999996
7 ihp_041:11 ihp_041:12 1.7046499999999998
8 ihp_041:12 ihp_041:49 1.8668749999999996
9 ihp_041:49 ihp_041:13 1.8668749999999996
10 ihp_041:14 ihp_041:15 1.5527249999999997
11 ihp_041:16 ihp_041:50 2.2994749999999993
12 ihp_041:50 ihp_041:17 2.2994749999999993
13 ihp_041:1 ihp_041:51 2.3818749999999995
14 ihp_041:51 ihp_041:52 2.3818749999999995
15 ihp_041:52 ihp_041:18 2.3818749999999995
16 ihp_041:19 ihp_041:53 2.4745749999999993
17 ihp_041:53 ihp_041:54 2.4745749999999993
18 ihp_041:54 ihp_041:20 2.4745749999999993
19 ihp_041:18 ihp_041:55 1.6389874999999998
20 ihp_041:55 ihp_041:21 1.6389874999999998
21 ihp_041:22 ihp_041:56 2.4475374999999997
22 ihp_041:56 ihp_041:23 2.4475374999999997
23 ihp_041:15 ihp_041:57 1.8153749999999995
24 ihp_041:57 ihp_041:58 1.8153749999999995
25 ihp_041:58 ihp_041:24 1.8153749999999995
26 ihp_041:25 ihp_041:26 1.0016749999999999
27 drv:X ihp_041:27 20.0
28 ihp_041:27 ihp_041:28 20.0
29 ihp_041:28 ihp_041:29 20.0
30 ihp_041:29 ihp_041:1 20.0
31 ld1:A1 ihp_041:30 20.0
32 ihp_041:30 ihp_041:31 20.0
33 ihp_041:31 ihp_041:11 20.0
34 ihp_041:11 ihp_041:8 20.0
35 ld2:S ihp_041:32 20.0
36 ihp_041:32 ihp_041:33 20.0
37 ihp_041:33 ihp_041:34 20.0
38 ihp_041:34 ihp_041:15 20.0
39 ld3:A_N ihp_041:35 20.0
40 ihp_041:35 ihp_041:36 20.0
41 ihp_041:36 ihp_041:26 20.0
42 ld4:S ihp_041:37 20.0
43 ihp_041:37 ihp_041:38 20.0
44 ihp_041:38 ihp_041:39 20.0
45 ihp_041:39 ihp_041:17 20.0
46 ld5:A_N ihp_041:40 20.0
47 ihp_041:40 ihp_041:41 20.0
48 ihp_041:41 ihp_041:20 20.0
49 ld6:B ihp_041:42 20.0
50 ihp_041:42 ihp_041:43 20.0
51 ihp_041:43 ihp_041:23 20.0
52 ld7:S ihp_041:44 20.0
53 ihp_041:44 ihp_041:45 20.0
54 ihp_041:45 ihp_041:5 20.0
55 ld8:S ihp_041:46 20.0
56 ihp_041:46 ihp_041:47 20.0
57 ihp_041:47 ihp_041:48 20.0
58 ihp_041:48 ihp_041:10 20.0
59 ihp_041:3 ihp_041:2 20.0
60 ihp_041:6 ihp_041:7 20.0
61 ihp_041:4 ihp_041:9 20.0
62 ihp_041:13 ihp_041:14 20.0
63 ihp_041:12 ihp_041:16 20.0
64 ihp_041:19 ihp_041:18 20.0
65 ihp_041:22 ihp_041:21 20.0
66 ihp_041:25 ihp_041:24 20.0
*END
