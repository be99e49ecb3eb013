*SPEF "IEEE 1481-1998"
*DESIGN "ihp_060"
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

*D_NET ihp_060 0.8486924800000001
*CONN
*I drv:Y O *D sg13g2_nand2_1
*I ld1:B I *D sg13g2_nand2_1
*I ld2:A_N I *D sg13g2_nand2b_1
*I ld3:B I *D sg13g2_nand2_1
*I ld4:A1 I *D sg13g2_mux2_1
*I ld5:A0 I *D sg13g2_mux2_1
*I ld6:A1 I *D sg13g2_mux2_1
*I ld7:S I *D sg13g2_mux2_1
*I ld8:B I *D sg13g2_nand2b_1
*CAP
1 ihp_060:2 0.026576000000000002
2 ld6:A1 0.05875072000000001
3 ihp_060:4 0.10872000000000001
4 ld8:B 0.006321280000000001
5 ihp_060:6 0.06693120000000001
6 ihp_060:8 0.04832
7 ihp_060:9 0.01189888
8 ihp_060:11 0.0439712
9 ihp_060:12 0.0091808
10 ihp_060:13 0.01636096
11 ihp_060:15 0.06329920000000001
12 ihp_060:16 0.1551072
13 ld2:A_N 0.07883008000000001
14 ihp_060:18 0.06581568
15 ihp_060:20 0.00048320000000000004
16 ld7:S 0.08812608000000001
*RES
1 ihp_060:1 ihp_060:2 0.07081249999999999
2 ihp_060:3 ld6:A1 0.33328125000000003
3 ihp_060:2 ihp_060:4 0.28968749999999993
4 ihp_060:5 ld8:B 0.035859375000000006
5 ld6:A1 ihp_060:6 0.3796875
6 ihp_060:7 ihp_060:8 0.12874999999999998
7 ihp_060:5 ihp_060:9 0.0675
8 ihp_060:10 ihp_060:11 0.11716249999999997
9 ihp_060:11 ihp_060:12 0.024462499999999995
10 ld1:B ihp_060:13 0.0928125
11 ihp_060:14 ihp_060:15 0.16866249999999997
12 ihp_060:1 ihp_060:16 0.4132874999999999
13 ihp_060:17 ld2:A_N 0.4471875
14 ld4:A1 ihp_060:18 0.373359375
15 ihp_060:19 ihp_060:20 0.0012874999999999998
16 ihp_060:21 ld7:S 0.499921875
17 drv:Y ihp_060:1 20.0
18 ld1:B ihp_060:8 20.0
19 ld3:B ihp_060:20 20.0
20 ld4:A1 ihp_060:12 20.0
21 ld5:A0 ihp_060:15 20.0
22 ihp_060:3 ihp_060:2 20.0
23 ihp_060:5 ihp_060:4 20.0
24 ihp_060:6 ihp_060:7 20.0
25 ihp_060:9 ihp_060:10 20.0
26 ihp_060:13 ihp_060:14 20.0
27 ihp_060:17 ihp_060:16 20.0
28 ihp_060:18 ihp_060:19 20.0
29 ihp_060:21 ihp_060:11 20.0
*END
