*SPEF "IEEE 1481-1998"
*DESIGN "sky130_046"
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

*D_NET sky130_046 1.2795121745099998
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:A I *D sky130_fd_sc_hd__nor2_2
*I ld2:B I *D sky130_fd_sc_hd__nor2_2
*I ld3:A I *D sky130_fd_sc_hd__nor2_2
*I ld4:B I *D sky130_fd_sc_hd__nor2_2
*I ld5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 sky130_046:2 0.009484576375
2 sky130_046:4 0.25706960999999995
3 sky130_046:5 0.0008568987
4 sky130_046:7 0.09712206208
5 sky130_046:8 0.13695728285499997
6 sky130_046:10 0.38603286434999995
7 sky130_046:11 0.11495306566499999
8 sky130_046:13 0.11439597644999998
9 sky130_046:15 0.044387817435
10 sky130_046:17 0.1182520206
*RES
1 sky130_046:1 sky130_046:2 0.019583333333333335
2 sky130_046:3 sky130_046:4 0.47000000000000003
3 sky130_046:3 sky130_046:5 0.0015666666666666667
4 sky130_046:6 sky130_046:7 0.20053333333333334
5 sky130_046:7 sky130_046:8 0.28278333333333333
6 sky130_046:9 sky130_046:10 0.7057833333333333
7 sky130_046:8 sky130_046:11 0.23735
8 sky130_046:12 sky130_046:13 0.20915
9 sky130_046:14 sky130_046:15 0.09165
10 sky130_046:16 sky130_046:17 0.2162
11 drv:Y sky130_046:18 4.5
12 sky130_046:18 sky130_046:19 3.41
13 sky130_046:19 sky130_046:1 3.41
14 ld1:A sky130_046:20 4.5
15 sky130_046:20 sky130_046:13 3.41
16 sky130_046:13 sky130_046:14 3.41
17 ld2:B sky130_046:21 4.5
18 sky130_046:21 sky130_046:10 3.41
19 ld3:A sky130_046:22 4.5
20 sky130_046:22 sky130_046:4 3.41
21 ld4:B sky130_046:23 4.5
22 sky130_046:23 sky130_046:17 3.41
23 ld5:A sky130_046:24 4.5
24 sky130_046:24 sky130_046:25 3.41
25 sky130_046:25 sky130_046:8 3.41
26 sky130_046:3 sky130_046:2 3.41
27 sky130_046:5 sky130_046:6 3.41
28 sky130_046:9 sky130_046:7 3.41
29 sky130_046:12 sky130_046:11 3.41
30 sky130_046:16 sky130_046:15 3.41
*END
