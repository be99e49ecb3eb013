*SPEF "IEEE 1481-1998"
*DESIGN "sky130_022"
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

*D_NET sky130_022 2.6449381483199996
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A I *D sky130_fd_sc_hd__inv_1
*I ld4:B I *D sky130_fd_sc_hd__nor2_2
*I ld5:A I *D sky130_fd_sc_hd__inv_1
*I ld6:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld7:B I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_022:2 0.1123665816
2 sky130_022:4 0.06436925279999998
3 sky130_022:5 0.02367724398
4 sky130_022:6 0.01886153334
5 sky130_022:8 0.17835647129999999
6 sky130_022:9 0.16718125379999998
7 sky130_022:11 0.040130922
8 sky130_022:12 0.25362742704
9 sky130_022:14 0.19847186279999998
10 sky130_022:28 0.26172359385
11 sky130_022:16 0.26172359385
12 sky130_022:17 0.38605946964
13 sky130_022:19 0.046488904799999994
14 sky130_022:20 0.22216332389999996
15 sky130_022:29 0.20486835681
16 sky130_022:22 0.20486835681
*RES
1 sky130_022:1 sky130_022:2 0.6249999999999999
2 sky130_022:3 sky130_022:4 0.0564
3 sky130_022:1 sky130_022:5 0.13169642857142855
4 sky130_022:5 sky130_022:6 0.10491071428571427
5 sky130_022:7 sky130_022:8 0.15627500000000003
6 sky130_022:8 sky130_022:9 0.14648333333333335
7 sky130_022:10 sky130_022:11 0.2232142857142857
8 sky130_022:6 sky130_022:12 1.4107142857142856
9 sky130_022:13 sky130_022:14 0.17390000000000003
10 sky130_022:15 sky130_022:28 0.22932083333333336
11 sky130_022:28 sky130_022:16 0.22932083333333336
12 sky130_022:11 sky130_022:17 2.1473214285714284
13 sky130_022:18 sky130_022:19 0.04073333333333334
14 sky130_022:9 sky130_022:20 0.19465833333333332
15 sky130_022:21 sky130_022:29 1.1395089285714286
16 sky130_022:29 sky130_022:22 1.1395089285714286
17 drv:Y sky130_022:1 4.5
18 ld1:A1 sky130_022:23 4.5
19 sky130_022:23 sky130_022:8 3.41
20 ld2:A2 sky130_022:22 4.5
21 ld3:A sky130_022:24 4.5
22 sky130_022:24 sky130_022:19 3.41
23 ld4:B sky130_022:25 4.5
24 sky130_022:25 sky130_022:4 3.41
25 ld5:A sky130_022:26 4.5
26 sky130_022:26 sky130_022:16 3.41
27 ld6:B1 sky130_022:27 4.5
28 sky130_022:27 sky130_022:14 3.41
29 ld7:B sky130_022:11 4.5
30 sky130_022:2 sky130_022:3 3.41
31 sky130_022:6 sky130_022:7 3.41
32 sky130_022:10 sky130_022:9 3.41
33 sky130_022:12 sky130_022:13 3.41
34 sky130_022:5 sky130_022:15 3.41
35 sky130_022:17 sky130_022:18 3.41
36 sky130_022:21 sky130_022:20 3.41
*END
