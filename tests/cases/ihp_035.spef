*SPEF "IEEE 1481-1998"
*DESIGN "ihp_035"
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

*D_NET ihp_035 8.0684623
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:B I *D sg13g2_nand2_1
*I ld2:B I *D sg13g2_nand2b_1
*CAP
1 ihp_035:2 0.1269723
2 ihp_035:9 0.4533299999999999
3 ihp_035:10 0.4533299999999999
4 ihp_035:11 0.4533299999999999
5 ihp_035:12 0.4533299999999999
6 ihp_035:13 0.4533299999999999
7 ihp_035:4 0.4533299999999999
8 ihp_035:14 0.43364857142857133
9 ihp_035:15 0.43364857142857133
10 ihp_035:16 0.43364857142857133
11 ihp_035:17 0.43364857142857133
12 ihp_035:18 0.43364857142857133
13 ihp_035:19 0.43364857142857133
14 ihp_035:5 0.43364857142857133
15 ihp_035:20 0.4371940000000001
16 ihp_035:21 0.4371940000000001
17 ihp_035:22 0.4371940000000001
18 ihp_035:23 0.4371940000000001
19 ihp_035:7 0.4371940000000001
*RES
1 ihp_035:1 ihp_035:2 0.7029749999999999
2 ihp_035:3 ihp_035:9 2.5376624999999997
3 ihp_035:9 ihp_035:10 2.5376624999999997
4 ihp_035:10 ihp_035:11 2.5376624999999997
5 ihp_035:11 ihp_035:12 2.5376624999999997
6 ihp_035:12 ihp_035:13 2.5376624999999997
7 ihp_035:13 ihp_035:4 2.5376624999999997
8 ihp_035:3 ihp_035:14 2.427489285714285
9 ihp_035:14 ihp_035:15 2.427489285714285
10 ihp_035:15 ihp_035:16 2.427489285714285
11 ihp_035:16 ihp_035:17 2.427489285714285
12 ihp_035:17 ihp_035:18 2.427489285714285
13 ihp_035:18 ihp_035:19 2.427489285714285
14 ihp_035:19 ihp_035:5 2.427489285714285
15 ihp_035:6 ihp_035:20 2.4204999999999997
16 ihp_035:20 ihp_035:21 2.4204999999999997
17 ihp_035:21 ihp_035:22 2.4204999999999997
18 ihp_035:22 ihp_035:23 2.4204999999999997
19 ihp_035:23 ihp_035:7 2.4204999999999997
20 drv:X ihp_035:1 20.0
21 ld1:B ihp_035:8 20.0
22 ihp_035:8 ihp_035:4 20.0
23 ld2:B ihp_035:7 20.0
24 ihp_035:2 ihp_035:3 20.0
25 ihp_035:6 ihp_035:5 20.0
*END
