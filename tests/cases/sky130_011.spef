*SPEF "IEEE 1481-1998"
*DESIGN "sky130_011"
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

*D_NET sky130_011 14.235681884619995
*CONN
*I drv:Y O *D sky130_fd_sc_hd__inv_1
*I ld1:A I *D sky130_fd_sc_hd__inv_1
*I ld2:A2 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_011:7 0.35591799857900003
2 sky130_011:8 0.35591799857900003
3 sky130_011:9 0.35591799857900003
4 sky130_011:10 0.35591799857900003
5 sky130_011:11 0.35591799857900003
6 sky130_011:12 0.35591799857900003
7 sky130_011:13 0.35591799857900003
8 sky130_011:14 0.35591799857900003
9 sky130_011:15 0.35591799857900003
10 sky130_011:2 0.35591799857900003
11 sky130_011:16 0.3987482955323077
12 sky130_011:17 0.3987482955323077
13 sky130_011:18 0.3987482955323077
14 sky130_011:19 0.3987482955323077
15 sky130_011:20 0.3987482955323077
16 sky130_011:21 0.3987482955323077
17 sky130_011:22 0.3987482955323077
18 sky130_011:23 0.3987482955323077
19 sky130_011:24 0.3987482955323077
20 sky130_011:25 0.3987482955323077
21 sky130_011:26 0.3987482955323077
22 sky130_011:27 0.3987482955323077
23 ld1:A 0.3987482955323077
24 sky130_011:28 0.3924659076
25 sky130_011:29 0.3924659076
26 sky130_011:30 0.3924659076
27 sky130_011:31 0.3924659076
28 sky130_011:32 0.3924659076
29 sky130_011:33 0.3924659076
30 sky130_011:34 0.3924659076
31 sky130_011:35 0.3924659076
32 sky130_011:36 0.3924659076
33 sky130_011:37 0.3924659076
34 sky130_011:38 0.3924659076
35 sky130_011:4 0.3924659076
36 sky130_011:39 0.26106105523666673
37 sky130_011:40 0.26106105523666673
38 sky130_011:6 0.26106105523666673
*RES
1 sky130_011:1 sky130_011:7 4.079910714285714
2 sky130_011:7 sky130_011:8 4.079910714285714
3 sky130_011:8 sky130_011:9 4.079910714285714
4 sky130_011:9 sky130_011:10 4.079910714285714
5 sky130_011:10 sky130_011:11 4.079910714285714
6 sky130_011:11 sky130_011:12 4.079910714285714
7 sky130_011:12 sky130_011:13 4.079910714285714
8 sky130_011:13 sky130_011:14 4.079910714285714
9 sky130_011:14 sky130_011:15 4.079910714285714
10 sky130_011:15 sky130_011:2 4.079910714285714
11 sky130_011:3 sky130_011:16 4.201236263736264
12 sky130_011:16 sky130_011:17 4.201236263736264
13 sky130_011:17 sky130_011:18 4.201236263736264
14 sky130_011:18 sky130_011:19 4.201236263736264
15 sky130_011:19 sky130_011:20 4.201236263736264
16 sky130_011:20 sky130_011:21 4.201236263736264
17 sky130_011:21 sky130_011:22 4.201236263736264
18 sky130_011:22 sky130_011:23 4.201236263736264
19 sky130_011:23 sky130_011:24 4.201236263736264
20 sky130_011:24 sky130_011:25 4.201236263736264
21 sky130_011:25 sky130_011:26 4.201236263736264
22 sky130_011:26 sky130_011:27 4.201236263736264
23 sky130_011:27 ld1:A 4.201236263736264
24 sky130_011:3 sky130_011:28 4.135044642857143
25 sky130_011:28 sky130_011:29 4.135044642857143
26 sky130_011:29 sky130_011:30 4.135044642857143
27 sky130_011:30 sky130_011:31 4.135044642857143
28 sky130_011:31 sky130_011:32 4.135044642857143
29 sky130_011:32 sky130_011:33 4.135044642857143
30 sky130_011:33 sky130_011:34 4.135044642857143
31 sky130_011:34 sky130_011:35 4.135044642857143
32 sky130_011:35 sky130_011:36 4.135044642857143
33 sky130_011:36 sky130_011:37 4.135044642857143
34 sky130_011:37 sky130_011:38 4.135044642857143
35 sky130_011:38 sky130_011:4 4.135044642857143
36 sky130_011:5 sky130_011:39 2.9925595238095237
37 sky130_011:39 sky130_011:40 2.9925595238095237
38 sky130_011:40 sky130_011:6 2.9925595238095237
39 drv:Y sky130_011:1 4.5
40 ld2:A2 sky130_011:6 4.5
41 sky130_011:3 sky130_011:2 4.5
42 sky130_011:4 sky130_011:5 4.5
*END
