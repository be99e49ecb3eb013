*SPEF "IEEE 1481-1998"
*DESIGN "ihp_016"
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

*D_NET ihp_016 9.788805859999997
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:B I *D sg13g2_nand2b_1
*I ld2:A I *D sg13g2_buf_8
*I ld3:A_N I *D sg13g2_nand2b_1
*I ld4:B I *D sg13g2_nand2b_1
*I ld5:B I *D sg13g2_nand2_1
*I ld6:A I *D sg13g2_buf_8
*CAP
1 ihp_016:16 0.22681524000000003
2 ihp_016:1 0.22681524000000003
3 ihp_016:2 0.011005440000000002
4 ihp_016:17 0.33510455000000006
5 ihp_016:4 0.33510455000000006
6 ihp_016:18 0.3930095
7 ihp_016:19 0.3930095
8 ihp_016:20 0.3930095
9 ihp_016:6 0.3930095
10 ihp_016:21 0.28556824000000003
11 ihp_016:22 0.28556824000000003
12 ihp_016:7 0.28556824000000003
13 ihp_016:23 0.23789865000000002
14 ihp_016:9 0.23789865000000002
15 ihp_016:10 0.29719890000000004
16 ihp_016:24 0.3812269666666667
17 ihp_016:25 0.3812269666666667
18 ihp_016:11 0.3812269666666667
19 ihp_016:12 0.4339383
20 ihp_016:26 0.2732444400000001
21 ld2:A 0.2732444400000001
22 ld6:A 0.029233200000000004
23 ihp_016:27 0.32988806400000004
24 ihp_016:28 0.32988806400000004
25 ihp_016:29 0.32988806400000004
26 ihp_016:30 0.32988806400000004
27 ihp_016:31 0.32988806400000004
28 ihp_016:32 0.32988806400000004
29 ihp_016:33 0.32988806400000004
30 ihp_016:34 0.32988806400000004
31 ihp_016:35 0.32988806400000004
32 ld5:B 0.32988806400000004
*RES
1 drv:X ihp_016:16 2.782265625
2 ihp_016:16 ihp_016:1 2.782265625
3 ihp_016:1 ihp_016:2 0.135
4 ihp_016:3 ihp_016:17 1.8552874999999998
5 ihp_016:17 ihp_016:4 1.8552874999999998
6 ihp_016:5 ihp_016:18 2.1758749999999996
7 ihp_016:18 ihp_016:19 2.1758749999999996
8 ihp_016:19 ihp_016:20 2.1758749999999996
9 ihp_016:20 ihp_016:6 2.1758749999999996
10 ld1:B ihp_016:21 3.5029687500000004
11 ihp_016:21 ihp_016:22 3.5029687500000004
12 ihp_016:22 ihp_016:7 3.5029687500000004
13 ihp_016:8 ihp_016:23 1.3171125
14 ihp_016:23 ihp_016:9 1.3171125
15 ihp_016:6 ihp_016:10 1.6454249999999997
16 ihp_016:10 ihp_016:24 2.1106416666666665
17 ihp_016:24 ihp_016:25 2.1106416666666665
18 ihp_016:25 ihp_016:11 2.1106416666666665
19 ihp_016:11 ihp_016:12 2.4024749999999995
20 ihp_016:13 ihp_016:26 3.3517968750000002
21 ihp_016:26 ld2:A 3.3517968750000002
22 ihp_016:14 ld6:A 0.35859375
23 ihp_016:15 ihp_016:27 4.046625000000001
24 ihp_016:27 ihp_016:28 4.046625000000001
25 ihp_016:28 ihp_016:29 4.046625000000001
26 ihp_016:29 ihp_016:30 4.046625000000001
27 ihp_016:30 ihp_016:31 4.046625000000001
28 ihp_016:31 ihp_016:32 4.046625000000001
29 ihp_016:32 ihp_016:33 4.046625000000001
30 ihp_016:33 ihp_016:34 4.046625000000001
31 ihp_016:34 ihp_016:35 4.046625000000001
32 ihp_016:35 ld5:B 4.046625000000001
33 ld1:B ihp_016:4 20.0
34 ld3:A_N ihp_016:6 20.0
35 ld4:B ihp_016:9 20.0
36 ihp_016:2 ihp_016:3 20.0
37 ihp_016:1 ihp_016:5 20.0
38 ihp_016:7 ihp_016:8 20.0
39 ihp_016:13 ihp_016:12 20.0
40 ihp_016:14 ihp_016:11 20.0
41 ihp_016:15 ihp_016:10 20.0
*END
