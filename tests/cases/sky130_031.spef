*SPEF "IEEE 1481-1998"
*DESIGN "sky130_031"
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

*D_NET sky130_031 1.187143876675
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld3:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 sky130_031:2 0.045146583545
2 sky130_031:3 0.043629051325
3 sky130_031:5 0.015424176599999997
4 sky130_031:7 0.11182528034999997
5 sky130_031:8 0.014037173035
6 sky130_031:10 0.27335068529999995
7 sky130_031:12 0.194623507215
8 sky130_031:14 0.07112259209999999
9 sky130_031:15 0.269741352105
10 sky130_031:17 0.1482434751
*RES
1 sky130_031:1 sky130_031:2 0.09321666666666667
2 sky130_031:2 sky130_031:3 0.09008333333333333
3 sky130_031:4 sky130_031:5 0.0282
4 sky130_031:6 sky130_031:7 0.20445
5 sky130_031:3 sky130_031:8 0.028983333333333333
6 sky130_031:9 sky130_031:10 0.4997666666666667
7 sky130_031:11 sky130_031:12 0.40185000000000004
8 sky130_031:13 sky130_031:14 0.13003333333333333
9 sky130_031:11 sky130_031:15 0.5569500000000001
10 sky130_031:16 sky130_031:17 0.27103333333333335
11 drv:Y sky130_031:18 4.5
12 sky130_031:18 sky130_031:19 3.41
13 sky130_031:19 sky130_031:1 3.41
14 ld1:A1 sky130_031:20 4.5
15 sky130_031:20 sky130_031:5 3.41
16 ld2:A sky130_031:21 4.5
17 sky130_031:21 sky130_031:17 3.41
18 ld3:A2 sky130_031:22 4.5
19 sky130_031:22 sky130_031:14 3.41
20 ld4:B1 sky130_031:23 4.5
21 sky130_031:23 sky130_031:7 3.41
22 sky130_031:7 sky130_031:11 3.41
23 ld5:A sky130_031:24 4.5
24 sky130_031:24 sky130_031:10 3.41
25 sky130_031:4 sky130_031:3 3.41
26 sky130_031:6 sky130_031:2 3.41
27 sky130_031:9 sky130_031:8 3.41
28 sky130_031:13 sky130_031:12 3.41
29 sky130_031:16 sky130_031:15 3.41
*END
