*SPEF "IEEE 1481-1998"
*DESIGN "sky130_036"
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

*D_NET sky130_036 7.906870785599997
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B I *D sky130_fd_sc_hd__nor2_2
*I ld2:A I *D sky130_fd_sc_hd__nor2_2
*I ld3:B I *D sky130_fd_sc_hd__nor2_2
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_036:2 0.19277755695000004
2 ld2:A 0.0656758064
3 sky130_036:12 0.28579568656000004
4 sky130_036:4 0.28579568656000004
5 sky130_036:13 0.26755188207
6 sky130_036:14 0.26755188207
7 sky130_036:6 0.26755188207
8 sky130_036:15 0.38653389928000004
9 sky130_036:16 0.38653389928000004
10 sky130_036:17 0.38653389928000004
11 sky130_036:7 0.38653389928000004
12 sky130_036:18 0.3750399744300001
13 sky130_036:19 0.3750399744300001
14 sky130_036:9 0.3750399744300001
15 sky130_036:20 0.34534444166750006
16 sky130_036:21 0.34534444166750006
17 sky130_036:22 0.34534444166750006
18 sky130_036:10 0.34534444166750006
19 sky130_036:23 0.3702561859733333
20 sky130_036:24 0.3702561859733333
21 sky130_036:25 0.3702561859733333
22 sky130_036:26 0.3702561859733333
23 sky130_036:27 0.3702561859733333
24 ld3:B 0.3702561859733333
*RES
1 sky130_036:1 sky130_036:2 2.2098214285714284
2 sky130_036:3 ld2:A 0.6919642857142857
3 sky130_036:3 sky130_036:12 3.011160714285714
4 sky130_036:12 sky130_036:4 3.011160714285714
5 sky130_036:5 sky130_036:13 3.066964285714285
6 sky130_036:13 sky130_036:14 3.066964285714285
7 sky130_036:14 sky130_036:6 3.066964285714285
8 sky130_036:4 sky130_036:15 4.072544642857142
9 sky130_036:15 sky130_036:16 4.072544642857142
10 sky130_036:16 sky130_036:17 4.072544642857142
11 sky130_036:17 sky130_036:7 4.072544642857142
12 sky130_036:8 sky130_036:18 4.299107142857142
13 sky130_036:18 sky130_036:19 4.299107142857142
14 sky130_036:19 sky130_036:9 4.299107142857142
15 sky130_036:1 sky130_036:20 3.9587053571428568
16 sky130_036:20 sky130_036:21 3.9587053571428568
17 sky130_036:21 sky130_036:22 3.9587053571428568
18 sky130_036:22 sky130_036:10 3.9587053571428568
19 sky130_036:11 sky130_036:23 3.901041666666666
20 sky130_036:23 sky130_036:24 3.901041666666666
21 sky130_036:24 sky130_036:25 3.901041666666666
22 sky130_036:25 sky130_036:26 3.901041666666666
23 sky130_036:26 sky130_036:27 3.901041666666666
24 sky130_036:27 ld3:B 3.901041666666666
25 drv:Y sky130_036:1 4.5
26 ld1:B sky130_036:6 4.5
27 ld4:A sky130_036:9 4.5
28 sky130_036:3 sky130_036:2 4.5
29 sky130_036:4 sky130_036:5 4.5
30 sky130_036:7 sky130_036:8 4.5
31 sky130_036:11 sky130_036:10 4.5
*END
