*SPEF "IEEE 1481-1998"
*DESIGN "sky130_044"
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

*D_NET sky130_044 3.53702391888
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld5:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld6:A1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_044:2 0.31545418410000003
2 sky130_044:4 0.17118081152
3 ld3:A2 0.14152076992
4 sky130_044:18 0.23230669236500004
5 sky130_044:6 0.23230669236500004
6 sky130_044:7 0.39617341279999996
7 sky130_044:9 0.026872023090000002
8 sky130_044:19 0.34469205488
9 sky130_044:10 0.34469205488
10 sky130_044:11 0.13431761696
11 sky130_044:13 0.06698533292
12 sky130_044:20 0.3044197784833334
13 sky130_044:21 0.3044197784833334
14 sky130_044:15 0.3044197784833334
15 sky130_044:16 0.0011683488300000002
16 ld1:B1 0.2160945888
*RES
1 sky130_044:1 sky130_044:2 3.616071428571428
2 sky130_044:3 sky130_044:4 1.8035714285714284
3 sky130_044:4 ld3:A2 1.4910714285714284
4 sky130_044:5 sky130_044:18 2.6629464285714284
5 sky130_044:18 sky130_044:6 2.6629464285714284
6 ld5:A2 sky130_044:7 4.174107142857142
7 sky130_044:8 sky130_044:9 0.30803571428571425
8 sky130_044:3 sky130_044:19 3.6316964285714284
9 sky130_044:19 sky130_044:10 3.6316964285714284
10 sky130_044:10 sky130_044:11 1.4151785714285714
11 sky130_044:12 sky130_044:13 0.7678571428571428
12 sky130_044:14 sky130_044:20 3.4895833333333326
13 sky130_044:20 sky130_044:21 3.4895833333333326
14 sky130_044:21 sky130_044:15 3.4895833333333326
15 sky130_044:15 sky130_044:16 0.013392857142857142
16 sky130_044:17 ld1:B1 2.276785714285714
17 drv:Y sky130_044:1 4.5
18 ld2:B1 sky130_044:15 4.5
19 ld4:A sky130_044:9 4.5
20 ld5:A2 sky130_044:6 4.5
21 ld6:A1 sky130_044:13 4.5
22 sky130_044:3 sky130_044:2 4.5
23 sky130_044:4 sky130_044:5 4.5
24 sky130_044:7 sky130_044:8 4.5
25 sky130_044:11 sky130_044:12 4.5
26 sky130_044:10 sky130_044:14 4.5
27 sky130_044:17 sky130_044:16 4.5
*END
