*SPEF "IEEE 1481-1998"
*DESIGN "ihp_003"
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

*D_NET ihp_003 3.694756440000001
*CONN
*I drv:Y O *D sg13g2_nand2b_1
*I ld1:A1 I *D sg13g2_mux2_1
*I ld2:A I *D sg13g2_inv_1
*I ld3:A_N I *D sg13g2_nand2b_1
*CAP
1 ihp_003:9 0.26086332000000007
2 ihp_003:1 0.26086332000000007
3 ihp_003:2 0.20222496000000004
4 ihp_003:10 0.35022030000000004
5 ihp_003:4 0.35022030000000004
6 ihp_003:11 0.3688243
7 ihp_003:12 0.3688243
8 ihp_003:6 0.3688243
9 ihp_003:13 0.3195237
10 ihp_003:14 0.3195237
11 ihp_003:7 0.3195237
12 ld3:A_N 0.20532024000000004
*RES
1 drv:Y ihp_003:9 3.199921875
2 ihp_003:9 ihp_003:1 3.199921875
3 ihp_003:1 ihp_003:2 2.480625
4 ihp_003:3 ihp_003:10 1.9389749999999997
5 ihp_003:10 ihp_003:4 1.9389749999999997
6 ihp_003:5 ihp_003:11 2.0419749999999994
7 ihp_003:11 ihp_003:12 2.0419749999999994
8 ihp_003:12 ihp_003:6 2.0419749999999994
9 ihp_003:6 ihp_003:13 1.7690249999999994
10 ihp_003:13 ihp_003:14 1.7690249999999994
11 ihp_003:14 ihp_003:7 1.7690249999999994
12 ihp_003:8 ld3:A_N 2.51859375
13 ld1:A1 ihp_003:6 20.0
14 ld2:A ihp_003:4 20.0
15 ihp_003:2 ihp_003:3 20.0
16 ihp_003:1 ihp_003:5 20.0
17 ihp_003:8 ihp_003:7 20.0
*END
