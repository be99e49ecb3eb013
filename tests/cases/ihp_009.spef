*SPEF "IEEE 1481-1998"
*DESIGN "ihp_009"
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

*D_NET ihp_009 5.79311552
*CONN
*I drv:Y O *D sg13g2_nand2_1
*I ld1:B I *D sg13g2_nand2_1
*I ld2:A0 I *D sg13g2_mux2_1
*I ld3:A I *D sg13g2_nand2_1
*I ld4:A I *D sg13g2_inv_1
*I ld5:A0 I *D sg13g2_mux2_1
*I ld6:B I *D sg13g2_nand2_1
*CAP
1 ihp_009:1 0.28743232
2 ihp_009:3 0.2135744
3 ihp_009:4 0.005205760000000001
4 ihp_009:18 0.28594496
5 ihp_009:5 0.28594496
6 ihp_009:6 0.024913280000000003
7 ihp_009:19 0.38003680000000006
8 ihp_009:8 0.38003680000000006
9 ihp_009:20 0.4044384
10 ihp_009:21 0.4044384
11 ihp_009:22 0.4044384
12 ihp_009:10 0.4044384
13 ihp_009:23 0.4387456
14 ihp_009:12 0.4387456
15 ihp_009:13 0.23966720000000002
16 ihp_009:15 0.3402336
17 ld5:A0 0.25136384
18 ihp_009:24 0.30175840000000004
19 ihp_009:17 0.30175840000000004
*RES
1 drv:Y ihp_009:1 1.630546875
2 ihp_009:2 ihp_009:3 0.5690749999999999
3 drv:Y ihp_009:4 0.029531250000000002
4 ihp_009:4 ihp_009:18 1.6221093750000002
5 ihp_009:18 ihp_009:5 1.6221093750000002
6 ihp_009:5 ihp_009:6 0.141328125
7 ihp_009:7 ihp_009:19 1.01261875
8 ihp_009:19 ihp_009:8 1.01261875
9 ihp_009:9 ihp_009:20 1.0776374999999998
10 ihp_009:20 ihp_009:21 1.0776374999999998
11 ihp_009:21 ihp_009:22 1.0776374999999998
12 ihp_009:22 ihp_009:10 1.0776374999999998
13 ihp_009:11 ihp_009:23 1.1690499999999997
14 ihp_009:23 ihp_009:12 1.1690499999999997
15 ihp_009:12 ihp_009:13 0.6385999999999998
16 ihp_009:14 ihp_009:15 1.930078125
17 ihp_009:15 ld5:A0 1.4259374999999999
18 ihp_009:16 ihp_009:24 0.8040437499999998
19 ihp_009:24 ihp_009:17 0.8040437499999998
20 ld1:B ihp_009:13 20.0
21 ld2:A0 ihp_009:3 20.0
22 ld3:A ihp_009:10 20.0
23 ld4:A ihp_009:17 20.0
24 ld6:B ihp_009:8 20.0
25 ihp_009:1 ihp_009:2 20.0
26 ihp_009:6 ihp_009:7 20.0
27 ihp_009:4 ihp_009:9 20.0
28 ihp_009:5 ihp_009:11 20.0
29 ihp_009:14 ihp_009:12 20.0
30 ihp_009:15 ihp_009:16 20.0
*END
