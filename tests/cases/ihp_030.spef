*SPEF "IEEE 1481-1998"
*DESIGN "ihp_030"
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

*D_NET ihp_030 0.9542096800000001
*CONN
*I drv:Y O *D sg13g2_nand2_1
*I ld1:A I *D sg13g2_buf_8
*I ld2:B I *D sg13g2_nand2b_1
*I ld3:A I *D sg13g2_nand2_1
*CAP
1 ihp_030:2 0.1283676
2 ld2:B 0.09045096000000001
3 ihp_030:4 0.03473592
4 ihp_030:6 0.3088264
5 ihp_030:7 0.21323040000000004
6 ihp_030:9 0.1785984
*RES
1 ihp_030:1 ihp_030:2 0.7106999999999998
2 ihp_030:3 ld2:B 1.1095312499999999
3 drv:Y ihp_030:4 0.42609375
4 ihp_030:5 ihp_030:6 1.7097999999999995
5 ihp_030:3 ihp_030:7 2.615625
6 ihp_030:8 ihp_030:9 0.9887999999999998
7 drv:Y ihp_030:1 20.0
8 ld1:A ihp_030:6 20.0
9 ld3:A ihp_030:9 20.0
10 ihp_030:3 ihp_030:2 20.0
11 ihp_030:4 ihp_030:5 20.0
12 ihp_030:7 ihp_030:8 20.0
*END
