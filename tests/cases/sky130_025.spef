*SPEF "IEEE 1481-1998"
*DESIGN "sky130_025"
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

*D_NET sky130_025 0.8083364165800001
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B I *D sky130_fd_sc_hd__nor2_2
*I ld2:A I *D sky130_fd_sc_hd__nor2_2
*I ld3:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:B I *D sky130_fd_sc_hd__nor2_2
*I ld5:B I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_025:1 0.1122844432
2 sky130_025:3 0.10008854977000001
3 sky130_025:5 0.054912395010000004
4 sky130_025:7 0.11736902176000001
5 ld5:B 0.05296436
6 sky130_025:8 0.05381178976
7 sky130_025:10 0.13202341779000004
8 sky130_025:12 0.08723671264000002
9 sky130_025:13 0.01313516128
10 sky130_025:15 0.08451056537000001
*RES
1 drv:Y sky130_025:1 1.1830357142857142
2 sky130_025:2 sky130_025:3 1.1473214285714284
3 sky130_025:4 sky130_025:5 0.6294642857142856
4 sky130_025:6 sky130_025:7 1.2366071428571428
5 sky130_025:7 ld5:B 0.5580357142857142
6 sky130_025:6 sky130_025:8 0.5669642857142857
7 sky130_025:9 sky130_025:10 1.513392857142857
8 sky130_025:11 sky130_025:12 1.0
9 ld4:B sky130_025:13 0.13839285714285712
10 sky130_025:14 sky130_025:15 0.9687499999999999
11 drv:Y sky130_025:4 4.5
12 ld1:B sky130_025:10 4.5
13 ld2:A sky130_025:15 4.5
14 ld3:B1 sky130_025:12 4.5
15 ld4:B sky130_025:3 4.5
16 sky130_025:1 sky130_025:2 4.5
17 sky130_025:6 sky130_025:5 4.5
18 sky130_025:8 sky130_025:9 4.5
19 sky130_025:7 sky130_025:11 4.5
20 sky130_025:13 sky130_025:14 4.5
*END
