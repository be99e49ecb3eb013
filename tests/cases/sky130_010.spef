*SPEF "IEEE 1481-1998"
*DESIGN "sky130_010"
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

*D_NET sky130_010 2.647156455685
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:A I *D sky130_fd_sc_hd__nor2_2
*I ld2:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:B I *D sky130_fd_sc_hd__nor2_2
*I ld5:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld6:A I *D sky130_fd_sc_hd__nor2_2
*I ld7:B1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_010:2 0.23436179444999997
2 sky130_010:4 0.016313471365
3 sky130_010:5 0.080808590715
4 sky130_010:7 0.27335068529999995
5 sky130_010:8 0.3667526436
6 sky130_010:9 0.12810635565
7 sky130_010:11 0.09560452986000001
8 sky130_010:13 0.22611230078
9 sky130_010:15 0.01928022075
10 sky130_010:36 0.2084709887225
11 sky130_010:17 0.2084709887225
12 sky130_010:18 0.00227629833
13 sky130_010:20 0.2947731528
14 sky130_010:22 0.1328192985
15 sky130_010:24 0.35965513614
*RES
1 sky130_010:1 sky130_010:2 0.4284833333333333
2 sky130_010:3 sky130_010:4 0.033683333333333336
3 sky130_010:4 sky130_010:5 0.16685
4 sky130_010:6 sky130_010:7 0.4997666666666667
5 sky130_010:1 sky130_010:8 0.6705333333333334
6 sky130_010:8 sky130_010:9 0.23421666666666668
7 sky130_010:10 sky130_010:11 0.19740000000000002
8 sky130_010:12 sky130_010:13 0.4668666666666667
9 sky130_010:14 sky130_010:15 0.035250000000000004
10 sky130_010:16 sky130_010:36 0.4304416666666667
11 sky130_010:36 sky130_010:17 0.4304416666666667
12 sky130_010:17 sky130_010:18 0.0047
13 sky130_010:19 sky130_010:20 0.5389333333333334
14 sky130_010:21 sky130_010:22 0.24283333333333335
15 sky130_010:23 sky130_010:24 0.7426
16 drv:Y sky130_010:25 4.5
17 sky130_010:25 sky130_010:1 3.41
18 ld1:A sky130_010:26 4.5
19 sky130_010:26 sky130_010:7 3.41
20 sky130_010:7 sky130_010:12 3.41
21 ld2:A1 sky130_010:27 4.5
22 sky130_010:27 sky130_010:15 3.41
23 ld3:A2 sky130_010:28 4.5
24 sky130_010:28 sky130_010:21 3.41
25 sky130_010:21 sky130_010:11 3.41
26 ld4:B sky130_010:29 4.5
27 sky130_010:29 sky130_010:20 3.41
28 ld5:A1 sky130_010:30 4.5
29 sky130_010:30 sky130_010:31 3.41
30 sky130_010:31 sky130_010:5 3.41
31 ld6:A sky130_010:32 4.5
32 sky130_010:32 sky130_010:33 3.41
33 sky130_010:33 sky130_010:18 3.41
34 ld7:B1 sky130_010:34 4.5
35 sky130_010:34 sky130_010:35 3.41
36 sky130_010:35 sky130_010:24 3.41
37 sky130_010:2 sky130_010:3 3.41
38 sky130_010:6 sky130_010:4 3.41
39 sky130_010:9 sky130_010:10 3.41
40 sky130_010:14 sky130_010:13 3.41
41 sky130_010:8 sky130_010:16 3.41
42 sky130_010:19 sky130_010:17 3.41
43 sky130_010:22 sky130_010:23 3.41
*END
