*SPEF "IEEE 1481-1998"
*DESIGN "sky130_051"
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

*D_NET sky130_051 4.6622435622
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B I *D sky130_fd_sc_hd__nor2_2
*I ld2:A I *D sky130_fd_sc_hd__inv_1
*I ld3:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_051:22 0.37160840289999997
2 sky130_051:23 0.37160840289999997
3 sky130_051:2 0.37160840289999997
4 sky130_051:4 0.331960173125
5 sky130_051:24 0.30360128976374995
6 sky130_051:25 0.30360128976374995
7 sky130_051:26 0.30360128976374995
8 sky130_051:6 0.30360128976374995
9 sky130_051:27 0.26101554184
10 sky130_051:7 0.26101554184
11 sky130_051:9 0.03898889085
12 sky130_051:28 0.33226247092499994
13 sky130_051:29 0.33226247092499994
14 sky130_051:30 0.33226247092499994
15 sky130_051:11 0.33226247092499994
16 sky130_051:13 0.08270550599000001
17 sky130_051:15 0.028277657100000003
*RES
1 sky130_051:1 sky130_051:22 0.6794111111111111
2 sky130_051:22 sky130_051:23 0.6794111111111111
3 sky130_051:23 sky130_051:2 0.6794111111111111
4 sky130_051:3 sky130_051:4 0.6854166666666667
5 sky130_051:5 sky130_051:24 0.6268625
6 sky130_051:24 sky130_051:25 0.6268625
7 sky130_051:25 sky130_051:26 0.6268625
8 sky130_051:26 sky130_051:6 0.6268625
9 sky130_051:6 sky130_051:27 0.5389333333333334
10 sky130_051:27 sky130_051:7 0.5389333333333334
11 sky130_051:8 sky130_051:9 0.07128333333333334
12 sky130_051:10 sky130_051:28 0.607475
13 sky130_051:28 sky130_051:29 0.607475
14 sky130_051:29 sky130_051:30 0.607475
15 sky130_051:30 sky130_051:11 0.607475
16 sky130_051:12 sky130_051:13 0.17076666666666668
17 sky130_051:14 sky130_051:15 0.0517
18 drv:Y sky130_051:16 4.5
19 sky130_051:16 sky130_051:1 3.41
20 sky130_051:1 sky130_051:5 3.41
21 ld1:B sky130_051:17 4.5
22 sky130_051:17 sky130_051:11 3.41
23 sky130_051:11 sky130_051:12 3.41
24 ld2:A sky130_051:18 4.5
25 sky130_051:18 sky130_051:15 3.41
26 ld3:A1 sky130_051:19 4.5
27 sky130_051:19 sky130_051:20 3.41
28 sky130_051:20 sky130_051:4 3.41
29 ld4:A sky130_051:21 4.5
30 sky130_051:21 sky130_051:9 3.41
31 sky130_051:2 sky130_051:3 3.41
32 sky130_051:8 sky130_051:7 3.41
33 sky130_051:10 sky130_051:6 3.41
34 sky130_051:14 sky130_051:13 3.41
*END
