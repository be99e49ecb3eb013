*SPEF "IEEE 1481-1998"
*DESIGN "sky130_060"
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

*D_NET sky130_060 0.8410028062799998
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B I *D sky130_fd_sc_hd__nor2_2
*I ld2:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A I *D sky130_fd_sc_hd__inv_1
*I ld4:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld5:A I *D sky130_fd_sc_hd__inv_1
*I ld6:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld7:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld8:B1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_060:2 0.021670697880000003
2 sky130_060:4 0.022087988
3 ld7:A1 0.01148575376
4 sky130_060:5 0.05377543548
5 ld4:B1 0.03489902104
6 sky130_060:7 0.03250604682
7 ld8:B1 0.007951675679999999
8 sky130_060:10 0.06140031066
9 sky130_060:12 0.00682225674
10 ld2:A2 0.08525963367999999
11 sky130_060:14 0.05080237239999999
12 sky130_060:16 0.0561832908
13 sky130_060:17 0.16786870879999996
14 sky130_060:19 0.06260423832
15 sky130_060:20 0.03445726128
16 sky130_060:22 0.13122811494
*RES
1 sky130_060:1 sky130_060:2 0.12053571428571429
2 sky130_060:3 sky130_060:4 0.11160714285714285
3 sky130_060:4 ld7:A1 0.05803571428571428
4 sky130_060:1 sky130_060:5 0.29910714285714285
5 sky130_060:6 ld4:B1 0.1763392857142857
6 sky130_060:5 sky130_060:7 0.18080357142857142
7 sky130_060:8 ld8:B1 0.040178571428571425
8 sky130_060:9 sky130_060:10 0.34151785714285715
9 sky130_060:11 sky130_060:12 0.03794642857142857
10 sky130_060:13 ld2:A2 0.4308035714285714
11 ld8:B1 sky130_060:14 0.25669642857142855
12 sky130_060:15 sky130_060:16 0.31249999999999994
13 ld6:A2 sky130_060:17 0.8482142857142856
14 sky130_060:18 sky130_060:19 0.3482142857142857
15 ld2:A2 sky130_060:20 0.17410714285714285
16 sky130_060:21 sky130_060:22 0.7299107142857142
17 drv:Y sky130_060:1 4.5
18 ld1:B sky130_060:19 4.5
19 ld3:A sky130_060:22 4.5
20 ld5:A sky130_060:16 4.5
21 ld6:A2 sky130_060:10 4.5
22 ld7:A1 sky130_060:11 4.5
23 sky130_060:3 sky130_060:2 4.5
24 sky130_060:6 sky130_060:5 4.5
25 sky130_060:8 sky130_060:7 4.5
26 sky130_060:4 sky130_060:9 4.5
27 sky130_060:13 sky130_060:12 4.5
28 sky130_060:14 sky130_060:15 4.5
29 sky130_060:17 sky130_060:18 4.5
30 sky130_060:20 sky130_060:21 4.5
*END
