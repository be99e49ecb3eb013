*SPEF "IEEE 1481-1998"
*DESIGN "sky130_056"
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

*D_NET sky130_056 0.92368489912
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A I *D sky130_fd_sc_hd__inv_1
*I ld3:A1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_056:2 0.061839437965
2 sky130_056:3 0.06297758713
3 sky130_056:5 0.22279366199999998
4 sky130_056:7 0.3556129605
5 sky130_056:8 0.19580135294999998
6 sky130_056:10 0.024659898575000002
*RES
1 sky130_056:1 sky130_056:2 0.12768333333333334
2 sky130_056:2 sky130_056:3 0.13003333333333333
3 sky130_056:4 sky130_056:5 0.4073333333333334
4 sky130_056:6 sky130_056:7 0.6501666666666668
5 sky130_056:5 sky130_056:8 0.3579833333333334
6 sky130_056:9 sky130_056:10 0.05091666666666667
7 drv:Y sky130_056:11 4.5
8 sky130_056:11 sky130_056:12 3.41
9 sky130_056:12 sky130_056:1 3.41
10 ld1:A2 sky130_056:13 4.5
11 sky130_056:13 sky130_056:7 3.41
12 ld2:A sky130_056:14 4.5
13 sky130_056:14 sky130_056:15 3.41
14 sky130_056:15 sky130_056:10 3.41
15 ld3:A1 sky130_056:16 4.5
16 sky130_056:16 sky130_056:5 3.41
17 sky130_056:4 sky130_056:3 3.41
18 sky130_056:6 sky130_056:2 3.41
19 sky130_056:8 sky130_056:9 3.41
*END
