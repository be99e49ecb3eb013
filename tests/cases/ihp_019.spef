*SPEF "IEEE 1481-1998"
*DESIGN "ihp_019"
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

*D_NET ihp_019 7.249947440000004
*CONN
*I drv:Y O *D sg13g2_nand2_1
*I ld1:A I *D sg13g2_buf_8
*I ld2:B I *D sg13g2_nand2b_1
*I ld3:A1 I *D sg13g2_mux2_1
*CAP
1 ihp_019:9 0.32160819
2 ihp_019:10 0.32160819
3 ihp_019:11 0.32160819
4 ihp_019:12 0.32160819
5 ihp_019:13 0.32160819
6 ihp_019:14 0.32160819
7 ihp_019:15 0.32160819
8 ihp_019:1 0.32160819
9 ihp_019:3 0.0539516
10 ihp_019:16 0.32981928000000005
11 ihp_019:17 0.32981928000000005
12 ihp_019:18 0.32981928000000005
13 ihp_019:4 0.32981928000000005
14 ihp_019:19 0.40277660000000004
15 ihp_019:20 0.40277660000000004
16 ihp_019:21 0.40277660000000004
17 ihp_019:22 0.40277660000000004
18 ihp_019:6 0.40277660000000004
19 ihp_019:23 0.24603790000000003
20 ihp_019:7 0.24603790000000003
21 ihp_019:24 0.26596480000000006
22 ihp_019:25 0.26596480000000006
23 ld1:A 0.26596480000000006
*RES
1 drv:Y ihp_019:9 3.9450585937500002
2 ihp_019:9 ihp_019:10 3.9450585937500002
3 ihp_019:10 ihp_019:11 3.9450585937500002
4 ihp_019:11 ihp_019:12 3.9450585937500002
5 ihp_019:12 ihp_019:13 3.9450585937500002
6 ihp_019:13 ihp_019:14 3.9450585937500002
7 ihp_019:14 ihp_019:15 3.9450585937500002
8 ihp_019:15 ihp_019:1 3.9450585937500002
9 ihp_019:2 ihp_019:3 0.2986999999999999
10 drv:Y ihp_019:16 4.04578125
11 ihp_019:16 ihp_019:17 4.04578125
12 ihp_019:17 ihp_019:18 4.04578125
13 ihp_019:18 ihp_019:4 4.04578125
14 ihp_019:5 ihp_019:19 2.2299499999999997
15 ihp_019:19 ihp_019:20 2.2299499999999997
16 ihp_019:20 ihp_019:21 2.2299499999999997
17 ihp_019:21 ihp_019:22 2.2299499999999997
18 ihp_019:22 ihp_019:6 2.2299499999999997
19 ihp_019:6 ihp_019:23 1.3621749999999997
20 ihp_019:23 ihp_019:7 1.3621749999999997
21 ihp_019:8 ihp_019:24 3.2624999999999997
22 ihp_019:24 ihp_019:25 3.2624999999999997
23 ihp_019:25 ld1:A 3.2624999999999997
24 ld2:B ihp_019:6 20.0
25 ld3:A1 ihp_019:3 20.0
26 ihp_019:1 ihp_019:2 20.0
27 ihp_019:4 ihp_019:5 20.0
28 ihp_019:8 ihp_019:7 20.0
*END
