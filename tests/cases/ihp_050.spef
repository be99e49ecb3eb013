*SPEF "IEEE 1481-1998"
*DESIGN "ihp_050"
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

*D_NET ihp_050 5.059960400000001
*CONN
*I drv:Y O *D sg13g2_nand2_1
*I ld1:B I *D sg13g2_nand2b_1
*I ld2:B I *D sg13g2_nand2b_1
*I ld3:S I *D sg13g2_mux2_1
*CAP
1 ihp_050:14 0.44347285000000003
2 ihp_050:2 0.44347285000000003
3 ihp_050:15 0.28451
4 ihp_050:4 0.28451
5 ihp_050:6 0.11999580000000001
6 ihp_050:16 0.31816666666666665
7 ihp_050:17 0.31816666666666665
8 ihp_050:8 0.31816666666666665
9 ihp_050:18 0.3410133333333333
10 ihp_050:19 0.3410133333333333
11 ihp_050:10 0.3410133333333333
12 ihp_050:20 0.376614725
13 ihp_050:21 0.376614725
14 ihp_050:22 0.376614725
15 ihp_050:12 0.376614725
*RES
1 ihp_050:1 ihp_050:14 2.4552624999999995
2 ihp_050:14 ihp_050:2 2.4552624999999995
3 ihp_050:3 ihp_050:15 1.5926374999999997
4 ihp_050:15 ihp_050:4 1.5926374999999997
5 ihp_050:5 ihp_050:6 0.6643499999999999
6 ihp_050:7 ihp_050:16 1.7810416666666662
7 ihp_050:16 ihp_050:17 1.7810416666666662
8 ihp_050:17 ihp_050:8 1.7810416666666662
9 ihp_050:9 ihp_050:18 1.9089333333333327
10 ihp_050:18 ihp_050:19 1.9089333333333327
11 ihp_050:19 ihp_050:10 1.9089333333333327
12 ihp_050:11 ihp_050:20 2.0851062499999995
13 ihp_050:20 ihp_050:21 2.0851062499999995
14 ihp_050:21 ihp_050:22 2.0851062499999995
15 ihp_050:22 ihp_050:12 2.0851062499999995
16 drv:Y ihp_050:1 20.0
17 ihp_050:1 ihp_050:9 20.0
18 ld1:B ihp_050:13 20.0
19 ihp_050:13 ihp_050:8 20.0
20 ld2:B ihp_050:12 20.0
21 ld3:S ihp_050:5 20.0
22 ihp_050:5 ihp_050:4 20.0
23 ihp_050:2 ihp_050:3 20.0
24 ihp_050:6 ihp_050:7 20.0
25 ihp_050:11 ihp_050:10 20.0
*END
