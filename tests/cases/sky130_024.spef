*SPEF "IEEE 1481-1998"
*DESIGN "sky130_024"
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

*D_NET sky130_024 8.32679154471
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld2:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A I *D sky130_fd_sc_hd__clkbuf_4
*CAP
1 sky130_024:11 0.21419728550000003
2 sky130_024:2 0.21419728550000003
3 ld1:A 0.046608636800000006
4 sky130_024:12 0.22944160751999998
5 sky130_024:4 0.22944160751999998
6 sky130_024:13 0.3288252873766667
7 sky130_024:14 0.3288252873766667
8 sky130_024:6 0.3288252873766667
9 sky130_024:7 0.20251379720000004
10 sky130_024:15 0.2926064736466667
11 sky130_024:16 0.2926064736466667
12 sky130_024:8 0.2926064736466667
13 sky130_024:17 0.36388633894399997
14 sky130_024:18 0.36388633894399997
15 sky130_024:19 0.36388633894399997
16 sky130_024:20 0.36388633894399997
17 ld4:A 0.36388633894399997
18 sky130_024:21 0.3896293718755556
19 sky130_024:22 0.3896293718755556
20 sky130_024:23 0.3896293718755556
21 sky130_024:24 0.3896293718755556
22 sky130_024:25 0.3896293718755556
23 sky130_024:26 0.3896293718755556
24 sky130_024:27 0.3896293718755556
25 sky130_024:28 0.3896293718755556
26 ld3:B1 0.3896293718755556
*RES
1 sky130_024:1 sky130_024:11 2.455357142857143
2 sky130_024:11 sky130_024:2 2.455357142857143
3 sky130_024:3 ld1:A 0.4910714285714286
4 ld1:A sky130_024:12 2.417410714285714
5 sky130_024:12 sky130_024:4 2.417410714285714
6 sky130_024:5 sky130_024:13 3.7693452380952377
7 sky130_024:13 sky130_024:14 3.7693452380952377
8 sky130_024:14 sky130_024:6 3.7693452380952377
9 sky130_024:6 sky130_024:7 2.321428571428571
10 sky130_024:7 sky130_024:15 3.354166666666666
11 sky130_024:15 sky130_024:16 3.354166666666666
12 sky130_024:16 sky130_024:8 3.354166666666666
13 sky130_024:9 sky130_024:17 3.833928571428571
14 sky130_024:17 sky130_024:18 3.833928571428571
15 sky130_024:18 sky130_024:19 3.833928571428571
16 sky130_024:19 sky130_024:20 3.833928571428571
17 sky130_024:20 ld4:A 3.833928571428571
18 sky130_024:10 sky130_024:21 4.10515873015873
19 sky130_024:21 sky130_024:22 4.10515873015873
20 sky130_024:22 sky130_024:23 4.10515873015873
21 sky130_024:23 sky130_024:24 4.10515873015873
22 sky130_024:24 sky130_024:25 4.10515873015873
23 sky130_024:25 sky130_024:26 4.10515873015873
24 sky130_024:26 sky130_024:27 4.10515873015873
25 sky130_024:27 sky130_024:28 4.10515873015873
26 sky130_024:28 ld3:B1 4.10515873015873
27 drv:Y sky130_024:1 4.5
28 ld2:A2 sky130_024:8 4.5
29 sky130_024:3 sky130_024:2 4.5
30 sky130_024:4 sky130_024:5 4.5
31 sky130_024:9 sky130_024:6 4.5
32 sky130_024:10 sky130_024:7 4.5
*END
