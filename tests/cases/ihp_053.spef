*SPEF "IEEE 1481-1998"
*DESIGN "ihp_053"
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

*D_NET ihp_053 5.1813727200000015
*CONN
*I drv:Y O *D sg13g2_nand2b_1
*I ld1:A_N I *D sg13g2_nand2b_1
*I ld2:S I *D sg13g2_mux2_1
*I ld3:A I *D sg13g2_inv_1
*CAP
1 ihp_053:20 0.25930110000000006
2 ihp_053:2 0.25930110000000006
3 ihp_053:21 0.35708051999999996
4 ihp_053:4 0.35708051999999996
5 ihp_053:22 0.44368587000000004
6 ihp_053:5 0.44368587000000004
7 ihp_053:23 0.34672917000000003
8 ihp_053:24 0.34672917000000003
9 ihp_053:25 0.34672917000000003
10 ihp_053:7 0.34672917000000003
11 ihp_053:26 0.42503240999999997
12 ihp_053:8 0.42503240999999997
13 ihp_053:27 0.41212812000000004
14 ihp_053:10 0.41212812000000004
*RES
1 ihp_053:1 ihp_053:20 1.454875
2 ihp_053:20 ihp_053:2 1.454875
3 ihp_053:3 ihp_053:21 2.0702999999999996
4 ihp_053:21 ihp_053:4 2.0702999999999996
5 ihp_053:3 ihp_053:22 2.5724249999999995
6 ihp_053:22 ihp_053:5 2.5724249999999995
7 ihp_053:6 ihp_053:23 1.9454124999999995
8 ihp_053:23 ihp_053:24 1.9454124999999995
9 ihp_053:24 ihp_053:25 1.9454124999999995
10 ihp_053:25 ihp_053:7 1.9454124999999995
11 ihp_053:4 ihp_053:26 2.4642749999999998
12 ihp_053:26 ihp_053:8 2.4642749999999998
13 ihp_053:9 ihp_053:27 2.3123499999999995
14 ihp_053:27 ihp_053:10 2.3123499999999995
15 drv:Y ihp_053:11 20.0
16 ihp_053:11 ihp_053:12 20.0
17 ihp_053:12 ihp_053:1 20.0
18 ld1:A_N ihp_053:13 20.0
19 ihp_053:13 ihp_053:14 20.0
20 ihp_053:14 ihp_053:10 20.0
21 ld2:S ihp_053:15 20.0
22 ihp_053:15 ihp_053:16 20.0
23 ihp_053:16 ihp_053:17 20.0
24 ihp_053:17 ihp_053:4 20.0
25 ld3:A ihp_053:18 20.0
26 ihp_053:18 ihp_053:19 20.0
27 ihp_053:19 ihp_053:7 20.0
28 ihp_053:2 ihp_053:3 20.0
29 ihp_053:6 ihp_053:5 20.0
30 ihp_053:9 ihp_053:8 20.0
*END
