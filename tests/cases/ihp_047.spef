*SPEF "IEEE 1481-1998"
*DESIGN "ihp_047"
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

*D_NET ihp_047 10.373943959999998
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A_N I *D sg13g2_nand2b_1
*I ld2:A0 I *D sg13g2_mux2_1
*CAP
1 ihp_047:13 0.35718999999999995
2 ihp_047:2 0.35718999999999995
3 ihp_047:14 0.40498176857142865
4 ihp_047:15 0.40498176857142865
5 ihp_047:16 0.40498176857142865
6 ihp_047:17 0.40498176857142865
7 ihp_047:18 0.40498176857142865
8 ihp_047:19 0.40498176857142865
9 ihp_047:4 0.40498176857142865
10 ihp_047:20 0.3834866666666667
11 ihp_047:21 0.3834866666666667
12 ihp_047:22 0.3834866666666667
13 ihp_047:23 0.3834866666666667
14 ihp_047:24 0.3834866666666667
15 ihp_047:5 0.3834866666666667
16 ihp_047:25 0.45237715800000006
17 ihp_047:26 0.45237715800000006
18 ihp_047:27 0.45237715800000006
19 ihp_047:28 0.45237715800000006
20 ihp_047:29 0.45237715800000006
21 ihp_047:30 0.45237715800000006
22 ihp_047:31 0.45237715800000006
23 ihp_047:32 0.45237715800000006
24 ihp_047:33 0.45237715800000006
25 ihp_047:7 0.45237715800000006
*RES
1 ihp_047:1 ihp_047:13 1.9994874999999996
2 ihp_047:13 ihp_047:2 1.9994874999999996
3 ihp_047:3 ihp_047:14 2.272253571428571
4 ihp_047:14 ihp_047:15 2.272253571428571
5 ihp_047:15 ihp_047:16 2.272253571428571
6 ihp_047:16 ihp_047:17 2.272253571428571
7 ihp_047:17 ihp_047:18 2.272253571428571
8 ihp_047:18 ihp_047:19 2.272253571428571
9 ihp_047:19 ihp_047:4 2.272253571428571
10 ihp_047:1 ihp_047:20 2.1466916666666664
11 ihp_047:20 ihp_047:21 2.1466916666666664
12 ihp_047:21 ihp_047:22 2.1466916666666664
13 ihp_047:22 ihp_047:23 2.1466916666666664
14 ihp_047:23 ihp_047:24 2.1466916666666664
15 ihp_047:24 ihp_047:5 2.1466916666666664
16 ihp_047:6 ihp_047:25 2.5381774999999993
17 ihp_047:25 ihp_047:26 2.5381774999999993
18 ihp_047:26 ihp_047:27 2.5381774999999993
19 ihp_047:27 ihp_047:28 2.5381774999999993
20 ihp_047:28 ihp_047:29 2.5381774999999993
21 ihp_047:29 ihp_047:30 2.5381774999999993
22 ihp_047:30 ihp_047:31 2.5381774999999993
23 ihp_047:31 ihp_047:32 2.5381774999999993
24 ihp_047:32 ihp_047:33 2.5381774999999993
25 ihp_047:33 ihp_047:7 2.5381774999999993
26 drv:X ihp_047:8 20.0
27 ihp_047:8 ihp_047:1 20.0
28 ld1:A_N ihp_047:9 20.0
29 ihp_047:9 ihp_047:10 20.0
30 ihp_047:10 ihp_047:4 20.0
31 ld2:A0 ihp_047:11 20.0
32 ihp_047:11 ihp_047:12 20.0
33 ihp_047:12 ihp_047:7 20.0
34 ihp_047:2 ihp_047:3 20.0
35 ihp_047:5 ihp_047:6 20.0
*END
