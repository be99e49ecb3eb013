*SPEF "IEEE 1481-1998"
*DESIGN "sky130_009"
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

*D_NET sky130_009 4.05265140432
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B I *D sky130_fd_sc_hd__nor2_2
*I ld2:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A I *D sky130_fd_sc_hd__inv_1
*I ld4:B I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_009:2 0.0379383055
2 sky130_009:4 0.17866337894999998
3 sky130_009:22 0.27220734196249996
4 sky130_009:5 0.27220734196249996
5 sky130_009:23 0.3950303007
6 sky130_009:7 0.3950303007
7 sky130_009:8 0.39203115525
8 sky130_009:10 0.363828349745
9 sky130_009:11 0.00814053765
10 sky130_009:24 0.34751487838
11 sky130_009:25 0.34751487838
12 sky130_009:26 0.34751487838
13 sky130_009:27 0.34751487838
14 sky130_009:13 0.34751487838
*RES
1 sky130_009:1 sky130_009:2 0.07833333333333334
2 sky130_009:3 sky130_009:4 0.32665
3 sky130_009:1 sky130_009:22 0.5620416666666667
4 sky130_009:22 sky130_009:5 0.5620416666666667
5 sky130_009:6 sky130_009:23 0.7222333333333334
6 sky130_009:23 sky130_009:7 0.7222333333333334
7 sky130_009:7 sky130_009:8 0.7167500000000001
8 sky130_009:9 sky130_009:10 0.7512166666666668
9 sky130_009:8 sky130_009:11 0.014883333333333335
10 sky130_009:12 sky130_009:24 0.7175333333333334
11 sky130_009:24 sky130_009:25 0.7175333333333334
12 sky130_009:25 sky130_009:26 0.7175333333333334
13 sky130_009:26 sky130_009:27 0.7175333333333334
14 sky130_009:27 sky130_009:13 0.7175333333333334
15 drv:Y sky130_009:14 4.5
16 sky130_009:14 sky130_009:15 3.41
17 sky130_009:15 sky130_009:1 3.41
18 ld1:B sky130_009:16 4.5
19 sky130_009:16 sky130_009:7 3.41
20 ld2:B1 sky130_009:17 4.5
21 sky130_009:17 sky130_009:18 3.41
22 sky130_009:18 sky130_009:10 3.41
23 ld3:A sky130_009:19 4.5
24 sky130_009:19 sky130_009:20 3.41
25 sky130_009:20 sky130_009:13 3.41
26 ld4:B sky130_009:21 4.5
27 sky130_009:21 sky130_009:4 3.41
28 sky130_009:3 sky130_009:2 3.41
29 sky130_009:6 sky130_009:5 3.41
30 sky130_009:8 sky130_009:9 3.41
31 sky130_009:11 sky130_009:12 3.41
*END
