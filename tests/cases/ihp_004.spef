*SPEF "IEEE 1481-1998"
*DESIGN "ihp_004"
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

*D_NET ihp_004 1.7502604800000001
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:B I *D sg13g2_nand2_1
*I ld2:A1 I *D sg13g2_mux2_1
*I ld3:B I *D sg13g2_nand2_1
*I ld4:A0 I *D sg13g2_mux2_1
*I ld5:S I *D sg13g2_mux2_1
*I ld6:A I *D sg13g2_buf_8
*CAP
1 ihp_004:1 0.0066931199999999995
2 ihp_004:3 0.17926720000000002
3 ihp_004:4 0.08701055999999999
4 ihp_004:6 0.12321599999999999
5 ihp_004:7 0.05428864
6 ihp_004:9 0.05170240000000001
7 ihp_004:10 0.34915776000000004
8 ihp_004:12 0.021744
9 ihp_004:13 0.21752639999999998
10 ihp_004:15 0.1517248
11 ihp_004:16 0.21752639999999998
12 ihp_004:18 0.29040320000000003
*RES
1 drv:X ihp_004:1 0.037968749999999996
2 ihp_004:2 ihp_004:3 0.4776624999999999
3 ihp_004:1 ihp_004:4 0.49359374999999994
4 ihp_004:5 ihp_004:6 0.3283124999999999
5 ld6:A ihp_004:7 0.30796875
6 ihp_004:8 ihp_004:9 0.13776249999999998
7 ld1:B ihp_004:10 1.9807031250000002
8 ihp_004:11 ihp_004:12 0.05793749999999999
9 ld3:B ihp_004:13 1.233984375
10 ihp_004:14 ihp_004:15 0.40427499999999994
11 ld6:A ihp_004:16 1.233984375
12 ihp_004:17 ihp_004:18 0.7737874999999999
13 ld1:B ihp_004:6 20.0
14 ld2:A1 ihp_004:15 20.0
15 ld3:B ihp_004:9 20.0
16 ld4:A0 ihp_004:12 20.0
17 ld5:S ihp_004:18 20.0
18 ld6:A ihp_004:3 20.0
19 ihp_004:1 ihp_004:2 20.0
20 ihp_004:4 ihp_004:5 20.0
21 ihp_004:7 ihp_004:8 20.0
22 ihp_004:10 ihp_004:11 20.0
23 ihp_004:13 ihp_004:14 20.0
24 ihp_004:16 ihp_004:17 20.0
*END
