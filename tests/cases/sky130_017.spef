*SPEF "IEEE 1481-1998"
*DESIGN "sky130_017"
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

*D_NET sky130_017 2.0521539865299996
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:B I *D sky130_fd_sc_hd__nor2_2
*I ld4:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld5:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld6:A1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_017:2 0.06942709906500001
2 sky130_017:4 0.12467876085
3 sky130_017:6 0.1216796154
4 sky130_017:8 0.22838859910999998
5 sky130_017:9 0.01928022075
6 sky130_017:11 0.168066693365
7 sky130_017:12 0.0379383055
8 sky130_017:13 0.12671394037
9 sky130_017:15 0.25749805935
10 sky130_017:17 0.3847475163
11 sky130_017:18 0.09256946542
12 sky130_017:20 0.42116571105
*RES
1 sky130_017:1 sky130_017:2 0.14335
2 sky130_017:3 sky130_017:4 0.22795
3 sky130_017:5 sky130_017:6 0.22246666666666667
4 sky130_017:7 sky130_017:8 0.4715666666666667
5 sky130_017:4 sky130_017:9 0.035250000000000004
6 sky130_017:10 sky130_017:11 0.34701666666666664
7 sky130_017:11 sky130_017:12 0.07833333333333334
8 sky130_017:12 sky130_017:13 0.26163333333333333
9 sky130_017:14 sky130_017:15 0.47078333333333333
10 sky130_017:16 sky130_017:17 0.7034333333333334
11 sky130_017:8 sky130_017:18 0.19113333333333335
12 sky130_017:19 sky130_017:20 0.7700166666666667
13 drv:Y sky130_017:21 4.5
14 sky130_017:21 sky130_017:5 3.41
15 sky130_017:5 sky130_017:1 3.41
16 ld1:A2 sky130_017:22 4.5
17 sky130_017:22 sky130_017:23 3.41
18 sky130_017:23 sky130_017:12 3.41
19 ld2:A1 sky130_017:24 4.5
20 sky130_017:24 sky130_017:4 3.41
21 ld3:B sky130_017:25 4.5
22 sky130_017:25 sky130_017:26 3.41
23 sky130_017:26 sky130_017:8 3.41
24 ld4:A1 sky130_017:27 4.5
25 sky130_017:27 sky130_017:17 3.41
26 ld5:A sky130_017:28 4.5
27 sky130_017:28 sky130_017:15 3.41
28 ld6:A1 sky130_017:29 4.5
29 sky130_017:29 sky130_017:20 3.41
30 sky130_017:3 sky130_017:2 3.41
31 sky130_017:6 sky130_017:7 3.41
32 sky130_017:9 sky130_017:10 3.41
33 sky130_017:14 sky130_017:13 3.41
34 sky130_017:16 sky130_017:11 3.41
35 sky130_017:19 sky130_017:18 3.41
*END
