*SPEF "IEEE 1481-1998"
*DESIGN "ihp_038"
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

*D_NET ihp_038 1.6199479
*CONN
*I drv:Y O *D sg13g2_inv_1
*I ld1:A0 I *D sg13g2_mux2_1
*I ld2:A_N I *D sg13g2_nand2b_1
*I ld3:A I *D sg13g2_nand2_1
*I ld4:A I *D sg13g2_inv_1
*CAP
1 ihp_038:2 0.08046230000000001
2 ihp_038:4 0.16376
3 ihp_038:5 0.27115330000000004
4 ihp_038:7 0.17112
5 ihp_038:8 0.27186
6 ihp_038:10 0.04604490000000001
7 ihp_038:12 0.17394740000000003
8 ihp_038:14 0.44159999999999994
*RES
1 ihp_038:1 ihp_038:2 0.4454749999999999
2 ihp_038:3 ihp_038:4 0.9166999999999998
3 ihp_038:2 ihp_038:5 1.5012249999999998
4 ihp_038:6 ihp_038:7 0.9578999999999999
5 ihp_038:4 ihp_038:8 1.5218249999999998
6 ihp_038:9 ihp_038:10 0.25492499999999996
7 ihp_038:11 ihp_038:12 0.9630499999999999
8 ihp_038:13 ihp_038:14 2.4719999999999995
9 drv:Y ihp_038:1 20.0
10 ld1:A0 ihp_038:15 20.0
11 ihp_038:15 ihp_038:4 20.0
12 ld2:A_N ihp_038:11 20.0
13 ihp_038:11 ihp_038:7 20.0
14 ld3:A ihp_038:16 20.0
15 ihp_038:16 ihp_038:14 20.0
16 ld4:A ihp_038:10 20.0
17 ihp_038:2 ihp_038:3 20.0
18 ihp_038:5 ihp_038:6 20.0
19 ihp_038:9 ihp_038:8 20.0
20 ihp_038:12 ihp_038:13 20.0
*END
