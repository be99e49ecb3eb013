*SPEF "IEEE 1481-1998"
*DESIGN "ihp_059"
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

*D_NET ihp_059 5.939608099999999
*CONN
*I drv:Y O *D sg13g2_nand2_1
*I ld1:A1 I *D sg13g2_mux2_1
*I ld2:A1 I *D sg13g2_mux2_1
*I ld3:S I *D sg13g2_mux2_1
*I ld4:B I *D sg13g2_nand2_1
*I ld5:A1 I *D sg13g2_mux2_1
*I ld6:A1 I *D sg13g2_mux2_1
*CAP
1 ihp_059:2 0.08511330000000002
2 ihp_059:3 0.1985977
3 ihp_059:25 0.29163999999999995
4 ihp_059:5 0.29163999999999995
5 ihp_059:7 0.24011999999999994
6 ihp_059:26 0.4069625
7 ihp_059:9 0.4069625
8 ihp_059:27 0.42440375
9 ihp_059:10 0.42440375
10 ihp_059:12 0.0414
11 ihp_059:28 0.36730999999999997
12 ihp_059:13 0.36730999999999997
13 ihp_059:15 0.32789550000000006
14 ihp_059:29 0.43607999999999997
15 ihp_059:30 0.43607999999999997
16 ihp_059:17 0.43607999999999997
17 ihp_059:31 0.33510455000000006
18 ihp_059:19 0.33510455000000006
19 ihp_059:21 0.08739999999999999
*RES
1 ihp_059:1 ihp_059:2 0.47122499999999995
2 ihp_059:2 ihp_059:3 1.0995249999999996
3 ihp_059:4 ihp_059:25 1.6325499999999997
4 ihp_059:25 ihp_059:5 1.6325499999999997
5 ihp_059:6 ihp_059:7 1.3441499999999997
6 ihp_059:8 ihp_059:26 2.2531249999999994
7 ihp_059:26 ihp_059:9 2.2531249999999994
8 ihp_059:3 ihp_059:27 2.3496874999999995
9 ihp_059:27 ihp_059:10 2.3496874999999995
10 ihp_059:11 ihp_059:12 0.23174999999999996
11 ihp_059:5 ihp_059:28 2.0561374999999997
12 ihp_059:28 ihp_059:13 2.0561374999999997
13 ihp_059:14 ihp_059:15 1.8153749999999995
14 ihp_059:16 ihp_059:29 2.4410999999999996
15 ihp_059:29 ihp_059:30 2.4410999999999996
16 ihp_059:30 ihp_059:17 2.4410999999999996
17 ihp_059:18 ihp_059:31 1.8552874999999998
18 ihp_059:31 ihp_059:19 1.8552874999999998
19 ihp_059:20 ihp_059:21 0.4892499999999999
20 drv:Y ihp_059:1 20.0
21 ihp_059:1 ihp_059:6 20.0
22 ld1:A1 ihp_059:22 20.0
23 ihp_059:22 ihp_059:5 20.0
24 ld2:A1 ihp_059:23 20.0
25 ihp_059:23 ihp_059:21 20.0
26 ld3:S ihp_059:15 20.0
27 ld4:B ihp_059:24 20.0
28 ihp_059:24 ihp_059:12 20.0
29 ld5:A1 ihp_059:9 20.0
30 ld6:A1 ihp_059:18 20.0
31 ihp_059:18 ihp_059:17 20.0
32 ihp_059:3 ihp_059:4 20.0
33 ihp_059:8 ihp_059:7 20.0
34 ihp_059:10 ihp_059:11 20.0
35 ihp_059:14 ihp_059:13 20.0
36 ihp_059:2 ihp_059:16 20.0
37 ihp_059:19 ihp_059:20 20.0
*END
