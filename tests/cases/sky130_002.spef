*SPEF "IEEE 1481-1998"
*DESIGN "sky130_002"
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

*D_NET sky130_002 4.422042376169999
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:A I *D sky130_fd_sc_hd__inv_1
*I ld2:B I *D sky130_fd_sc_hd__nor2_2
*I ld3:A I *D sky130_fd_sc_hd__inv_1
*I ld4:A I *D sky130_fd_sc_hd__inv_1
*I ld5:A I *D sky130_fd_sc_hd__nor2_2
*I ld6:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld7:A1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_002:1 0.37964853248
2 sky130_002:3 0.13825461155000002
3 sky130_002:4 0.17135782840000002
4 ld6:A1 0.028812611840000002
5 sky130_002:7 0.14954865024000003
6 sky130_002:21 0.42202002048000004
7 ld5:A 0.42202002048000004
8 sky130_002:10 0.37153492794000004
9 ld1:A 0.14024962527999998
10 sky130_002:12 0.14279191456
11 sky130_002:22 0.260347064285
12 sky130_002:14 0.260347064285
13 sky130_002:15 0.058472653439999994
14 sky130_002:23 0.29935693355333337
15 sky130_002:24 0.29935693355333337
16 sky130_002:17 0.29935693355333337
17 sky130_002:18 0.22922975008
18 sky130_002:20 0.34933630017000006
*RES
1 drv:Y sky130_002:1 4.0
2 sky130_002:2 sky130_002:3 1.5848214285714284
3 sky130_002:2 sky130_002:4 1.9642857142857144
4 sky130_002:5 ld6:A1 0.30357142857142855
5 sky130_002:6 sky130_002:7 1.7142857142857142
6 sky130_002:8 sky130_002:21 4.446428571428571
7 sky130_002:21 ld5:A 4.446428571428571
8 sky130_002:9 sky130_002:10 4.258928571428571
9 sky130_002:11 ld1:A 1.4776785714285714
10 ld6:A1 sky130_002:12 1.5044642857142856
11 sky130_002:13 sky130_002:22 2.9843749999999996
12 sky130_002:22 sky130_002:14 2.9843749999999996
13 ld4:A sky130_002:15 0.6160714285714285
14 sky130_002:16 sky130_002:23 3.4315476190476186
15 sky130_002:23 sky130_002:24 3.4315476190476186
16 sky130_002:24 sky130_002:17 3.4315476190476186
17 ld5:A sky130_002:18 2.415178571428571
18 sky130_002:19 sky130_002:20 4.004464285714286
19 drv:Y sky130_002:6 4.5
20 ld2:B sky130_002:14 4.5
21 ld3:A sky130_002:20 4.5
22 ld4:A sky130_002:3 4.5
23 ld5:A sky130_002:9 4.5
24 ld7:A1 sky130_002:17 4.5
25 sky130_002:1 sky130_002:2 4.5
26 sky130_002:5 sky130_002:4 4.5
27 sky130_002:8 sky130_002:7 4.5
28 sky130_002:11 sky130_002:10 4.5
29 sky130_002:12 sky130_002:13 4.5
30 sky130_002:15 sky130_002:16 4.5
31 sky130_002:18 sky130_002:19 4.5
*END
