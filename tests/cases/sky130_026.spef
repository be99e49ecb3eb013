*SPEF "IEEE 1481-1998"
*DESIGN "sky130_026"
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

*D_NET sky130_026 3.17670773646
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld2:A I *D sky130_fd_sc_hd__inv_1
*I ld3:A I *D sky130_fd_sc_hd__nor2_2
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld6:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld7:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 sky130_026:2 0.0393367656
2 sky130_026:3 0.057217113599999994
3 sky130_026:5 0.0902945745
4 sky130_026:6 0.15008964828000002
5 sky130_026:8 0.4116950127
6 sky130_026:9 0.16896928859999996
7 sky130_026:27 0.26646932208
8 sky130_026:11 0.26646932208
9 sky130_026:13 0.07865660712000001
10 sky130_026:15 0.16271116679999997
11 sky130_026:16 0.012963252299999999
12 sky130_026:18 0.08547886386
13 sky130_026:20 0.32810438579999995
14 sky130_026:22 0.32024475756
15 sky130_026:28 0.36900382779
16 sky130_026:24 0.36900382779
*RES
1 sky130_026:1 sky130_026:2 0.034466666666666666
2 sky130_026:2 sky130_026:3 0.050133333333333335
3 sky130_026:4 sky130_026:5 0.5022321428571428
4 sky130_026:5 sky130_026:6 0.8348214285714286
5 sky130_026:7 sky130_026:8 0.3607250000000001
6 sky130_026:8 sky130_026:9 0.14805000000000001
7 sky130_026:10 sky130_026:27 1.482142857142857
8 sky130_026:27 sky130_026:11 1.482142857142857
9 sky130_026:12 sky130_026:13 0.43749999999999994
10 sky130_026:14 sky130_026:15 0.14256666666666667
11 sky130_026:15 sky130_026:16 0.011358333333333333
12 sky130_026:17 sky130_026:18 0.4754464285714285
13 sky130_026:19 sky130_026:20 0.28748333333333337
14 sky130_026:21 sky130_026:22 1.78125
15 sky130_026:23 sky130_026:28 2.052455357142857
16 sky130_026:28 sky130_026:24 2.052455357142857
17 drv:Y sky130_026:25 4.5
18 sky130_026:25 sky130_026:1 3.41
19 ld1:A sky130_026:22 4.5
20 ld2:A sky130_026:6 4.5
21 sky130_026:6 sky130_026:19 3.41
22 ld3:A sky130_026:18 4.5
23 ld4:A sky130_026:26 4.5
24 sky130_026:26 sky130_026:15 3.41
25 ld5:B1 sky130_026:24 4.5
26 ld6:A2 sky130_026:11 4.5
27 ld7:A sky130_026:12 4.5
28 sky130_026:12 sky130_026:9 3.41
29 sky130_026:4 sky130_026:3 3.41
30 sky130_026:5 sky130_026:7 3.41
31 sky130_026:10 sky130_026:2 3.41
32 sky130_026:13 sky130_026:14 3.41
33 sky130_026:17 sky130_026:16 3.41
34 sky130_026:21 sky130_026:20 3.41
35 sky130_026:23 sky130_026:8 3.41
*END
