*SPEF "IEEE 1481-1998"
*DESIGN "ihp_055"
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

*D_NET ihp_055 1.51123632
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:S I *D sg13g2_mux2_1
*I ld2:B I *D sg13g2_nand2_1
*I ld3:B I *D sg13g2_nand2b_1
*I ld4:S I *D sg13g2_mux2_1
*CAP
1 ihp_055:2 0.10647408
2 ihp_055:4 0.061289939999999994
3 ihp_055:5 0.1287977
4 ihp_055:7 0.25654746
5 ihp_055:26 0.233390315
6 ihp_055:8 0.233390315
7 ihp_055:10 0.06012114000000001
8 ihp_055:12 0.04663365
9 ihp_055:14 0.3845917200000001
*RES
1 ihp_055:1 ihp_055:2 0.5973999999999998
2 ihp_055:3 ihp_055:4 0.3553499999999999
3 ihp_055:4 ihp_055:5 0.7467499999999998
4 ihp_055:6 ihp_055:7 1.4394249999999997
5 ihp_055:5 ihp_055:26 1.3531624999999998
6 ihp_055:26 ihp_055:8 1.3531624999999998
7 ihp_055:9 ihp_055:10 0.33732499999999993
8 ihp_055:11 ihp_055:12 0.270375
9 ihp_055:13 ihp_055:14 2.15785
10 drv:X ihp_055:15 20.0
11 ihp_055:15 ihp_055:16 20.0
12 ihp_055:16 ihp_055:1 20.0
13 ld1:S ihp_055:17 20.0
14 ihp_055:17 ihp_055:18 20.0
15 ihp_055:18 ihp_055:14 20.0
16 ld2:B ihp_055:19 20.0
17 ihp_055:19 ihp_055:20 20.0
18 ihp_055:20 ihp_055:7 20.0
19 ihp_055:7 ihp_055:11 20.0
20 ld3:B ihp_055:21 20.0
21 ihp_055:21 ihp_055:22 20.0
22 ihp_055:22 ihp_055:23 20.0
23 ihp_055:23 ihp_055:4 20.0
24 ld4:S ihp_055:24 20.0
25 ihp_055:24 ihp_055:25 20.0
26 ihp_055:25 ihp_055:10 20.0
27 ihp_055:2 ihp_055:3 20.0
28 ihp_055:6 ihp_055:5 20.0
29 ihp_055:9 ihp_055:8 20.0
30 ihp_055:13 ihp_055:12 20.0
*END
