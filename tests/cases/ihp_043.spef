*SPEF "IEEE 1481-1998"
*DESIGN "ihp_043"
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

*D_NET ihp_043 1.3952720799999998
*CONN
*I drv:Y O *D sg13g2_nand2b_1
*I ld1:B I *D sg13g2_nand2b_1
*I ld2:A I *D sg13g2_buf_8
*I ld3:A I *D sg13g2_inv_1
*I ld4:A I *D sg13g2_nand2_1
*I ld5:S I *D sg13g2_mux2_1
*I ld6:A I *D sg13g2_inv_1
*CAP
1 ihp_043:2 0.21627150000000003
2 ld2:A 0.07325496000000001
3 ihp_043:4 0.26928936000000003
4 ihp_043:6 0.0055812
5 ihp_043:7 0.1376696
6 ld3:A 0.0030952800000000006
7 ihp_043:9 0.19809792000000004
8 ihp_043:11 0.0897643
9 ihp_043:12 0.12002808000000002
10 ihp_043:14 0.1088334
11 ihp_043:15 0.10455168000000002
12 ihp_043:17 0.0688348
*RES
1 ihp_043:1 ihp_043:2 1.1973749999999999
2 ihp_043:3 ld2:A 0.89859375
3 drv:Y ihp_043:4 3.30328125
4 ihp_043:5 ihp_043:6 0.030899999999999993
5 ihp_043:5 ihp_043:7 0.7621999999999999
6 ihp_043:8 ld3:A 0.037968749999999996
7 ihp_043:3 ihp_043:9 2.4299999999999997
8 ihp_043:10 ihp_043:11 0.4969749999999999
9 ld2:A ihp_043:12 1.47234375
10 ihp_043:13 ihp_043:14 0.6025499999999998
11 ld4:A ihp_043:15 1.2825
12 ihp_043:16 ihp_043:17 0.38109999999999994
13 drv:Y ihp_043:1 20.0
14 ld1:B ihp_043:17 20.0
15 ld4:A ihp_043:14 20.0
16 ld5:S ihp_043:6 20.0
17 ld6:A ihp_043:11 20.0
18 ihp_043:3 ihp_043:2 20.0
19 ihp_043:4 ihp_043:5 20.0
20 ihp_043:8 ihp_043:7 20.0
21 ihp_043:9 ihp_043:10 20.0
22 ihp_043:12 ihp_043:13 20.0
23 ihp_043:15 ihp_043:16 20.0
*END
