*SPEF "IEEE 1481-1998"
*DESIGN "ihp_013"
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

*D_NET ihp_013 1.4145324200000002
*CONN
*I drv:Y O *D sg13g2_nand2b_1
*I ld1:A0 I *D sg13g2_mux2_1
*I ld2:A1 I *D sg13g2_mux2_1
*CAP
1 ihp_013:2 0.15455723999999998
2 ihp_013:4 0.07297146000000002
3 ihp_013:16 0.28660803000000007
4 ihp_013:5 0.28660803000000007
5 ihp_013:17 0.30689383
6 ihp_013:7 0.30689383
*RES
1 ihp_013:1 ihp_013:2 0.8960999999999998
2 ihp_013:3 ihp_013:4 0.40942499999999993
3 ihp_013:4 ihp_013:16 1.6080874999999997
4 ihp_013:16 ihp_013:5 1.6080874999999997
5 ihp_013:6 ihp_013:17 1.7793249999999996
6 ihp_013:17 ihp_013:7 1.7793249999999996
7 drv:Y ihp_013:8 20.0
8 ihp_013:8 ihp_013:9 20.0
9 ihp_013:9 ihp_013:10 20.0
10 ihp_013:10 ihp_013:1 20.0
11 ld1:A0 ihp_013:11 20.0
12 ihp_013:11 ihp_013:12 20.0
13 ihp_013:12 ihp_013:5 20.0
14 ld2:A1 ihp_013:13 20.0
15 ihp_013:13 ihp_013:14 20.0
16 ihp_013:14 ihp_013:15 20.0
17 ihp_013:15 ihp_013:7 20.0
18 ihp_013:3 ihp_013:2 20.0
19 ihp_013:4 ihp_013:6 20.0
*END
