*SPEF "IEEE 1481-1998"
*DESIGN "ihp_021"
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

*D_NET ihp_021 1.4653725999999998
*CONN
*I drv:X O *D sg13g2_buf_8
*I ld1:A I *D sg13g2_inv_1
*I ld2:A I *D sg13g2_inv_1
*CAP
1 ihp_021:10 0.24126999999999998
2 ihp_021:2 0.24126999999999998
3 ihp_021:4 0.2195272
4 ihp_021:6 0.35068540000000004
5 ihp_021:8 0.41262
*RES
1 ihp_021:1 ihp_021:10 1.3505874999999998
2 ihp_021:10 ihp_021:2 1.3505874999999998
3 ihp_021:3 ihp_021:4 1.2153999999999998
4 ihp_021:5 ihp_021:6 1.9415499999999997
5 ihp_021:7 ihp_021:8 2.3097749999999997
6 drv:X ihp_021:5 20.0
7 ihp_021:5 ihp_021:1 20.0
8 ld1:A ihp_021:9 20.0
9 ihp_021:9 ihp_021:8 20.0
10 ld2:A ihp_021:4 20.0
11 ihp_021:3 ihp_021:2 20.0
12 ihp_021:6 ihp_021:7 20.0
*END
