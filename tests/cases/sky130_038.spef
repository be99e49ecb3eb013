*SPEF "IEEE 1481-1998"
*DESIGN "sky130_038"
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

*D_NET sky130_038 3.4244214573300003
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_038:10 0.3518028143666667
2 sky130_038:11 0.3518028143666667
3 sky130_038:2 0.3518028143666667
4 sky130_038:3 0.30688629268
5 sky130_038:12 0.233290671075
6 sky130_038:5 0.233290671075
7 sky130_038:13 0.39888634485
8 sky130_038:14 0.39888634485
9 sky130_038:15 0.39888634485
10 sky130_038:7 0.39888634485
*RES
1 sky130_038:1 sky130_038:10 4.032738095238095
2 sky130_038:10 sky130_038:11 4.032738095238095
3 sky130_038:11 sky130_038:2 4.032738095238095
4 sky130_038:2 sky130_038:3 3.5178571428571423
5 sky130_038:4 sky130_038:12 0.42652500000000004
6 sky130_038:12 sky130_038:5 0.42652500000000004
7 sky130_038:6 sky130_038:13 0.7292833333333334
8 sky130_038:13 sky130_038:14 0.7292833333333334
9 sky130_038:14 sky130_038:15 0.7292833333333334
10 sky130_038:15 sky130_038:7 0.7292833333333334
11 drv:Y sky130_038:1 4.5
12 ld1:A2 sky130_038:8 4.5
13 sky130_038:8 sky130_038:5 3.41
14 ld2:A1 sky130_038:9 4.5
15 sky130_038:9 sky130_038:7 3.41
16 sky130_038:3 sky130_038:4 3.41
17 sky130_038:2 sky130_038:6 3.41
*END
