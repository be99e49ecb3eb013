*SPEF "IEEE 1481-1998"
*DESIGN "ihp_051"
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

*D_NET ihp_051 2.84691204
*CONN
*I drv:X O *D sg13g2_buf_8
*I ld1:A_N I *D sg13g2_nand2b_1
*CAP
1 ihp_051:10 0.41380542
2 ihp_051:11 0.41380542
3 ihp_051:12 0.41380542
4 ihp_051:2 0.41380542
5 ihp_051:13 0.3972301200000001
6 ihp_051:14 0.3972301200000001
7 ihp_051:4 0.3972301200000001
*RES
1 ihp_051:1 ihp_051:10 1.1806374999999998
2 ihp_051:10 ihp_051:11 1.1806374999999998
3 ihp_051:11 ihp_051:12 1.1806374999999998
4 ihp_051:12 ihp_051:2 1.1806374999999998
5 ihp_051:3 ihp_051:13 1.0930874999999998
6 ihp_051:13 ihp_051:14 1.0930874999999998
7 ihp_051:14 ihp_051:4 1.0930874999999998
8 drv:X ihp_051:5 20.0
9 ihp_051:5 ihp_051:6 20.0
10 ihp_051:6 ihp_051:7 20.0
11 ihp_051:7 ihp_051:1 20.0
12 ld1:A_N ihp_051:8 20.0
13 ihp_051:8 ihp_051:9 20.0
14 ihp_051:9 ihp_051:4 20.0
15 ihp_051:3 ihp_051:2 20.0
*END
