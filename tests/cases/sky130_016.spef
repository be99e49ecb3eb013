*SPEF "IEEE 1481-1998"
*DESIGN "sky130_016"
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

*D_NET sky130_016 9.889444889879998
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:A I *D sky130_fd_sc_hd__inv_1
*I ld2:B I *D sky130_fd_sc_hd__nor2_2
*I ld3:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:A I *D sky130_fd_sc_hd__clkbuf_4
*CAP
1 sky130_016:20 0.31216107549999994
2 sky130_016:21 0.31216107549999994
3 sky130_016:2 0.31216107549999994
4 sky130_016:22 0.33609647175
5 sky130_016:4 0.33609647175
6 sky130_016:23 0.40186082129999995
7 sky130_016:24 0.40186082129999995
8 sky130_016:5 0.40186082129999995
9 sky130_016:25 0.348817974024
10 sky130_016:26 0.348817974024
11 sky130_016:27 0.348817974024
12 sky130_016:28 0.348817974024
13 sky130_016:7 0.348817974024
14 sky130_016:8 0.16493808942000002
15 sky130_016:29 0.32922190754999997
16 sky130_016:10 0.32922190754999997
17 sky130_016:11 0.3182701944
18 sky130_016:30 0.38866797957000004
19 sky130_016:13 0.38866797957000004
20 sky130_016:31 0.35014229445
21 sky130_016:32 0.35014229445
22 sky130_016:33 0.35014229445
23 sky130_016:14 0.35014229445
24 sky130_016:34 0.4023078299999999
25 sky130_016:35 0.4023078299999999
26 sky130_016:36 0.4023078299999999
27 sky130_016:37 0.4023078299999999
28 sky130_016:16 0.4023078299999999
*RES
1 sky130_016:1 sky130_016:20 0.2735138888888889
2 sky130_016:20 sky130_016:21 0.2735138888888889
3 sky130_016:21 sky130_016:2 0.2735138888888889
4 sky130_016:3 sky130_016:22 1.8694196428571428
5 sky130_016:22 sky130_016:4 1.8694196428571428
6 sky130_016:1 sky130_016:23 0.3521083333333333
7 sky130_016:23 sky130_016:24 0.3521083333333333
8 sky130_016:24 sky130_016:5 0.3521083333333333
9 sky130_016:6 sky130_016:25 1.940178571428571
10 sky130_016:25 sky130_016:26 1.940178571428571
11 sky130_016:26 sky130_016:27 1.940178571428571
12 sky130_016:27 sky130_016:28 1.940178571428571
13 sky130_016:28 sky130_016:7 1.940178571428571
14 sky130_016:7 sky130_016:8 0.9174107142857143
15 sky130_016:9 sky130_016:29 0.2884625
16 sky130_016:29 sky130_016:10 0.2884625
17 sky130_016:10 sky130_016:11 0.2788666666666667
18 sky130_016:12 sky130_016:30 2.161830357142857
19 sky130_016:30 sky130_016:13 2.161830357142857
20 sky130_016:4 sky130_016:31 1.9475446428571426
21 sky130_016:31 sky130_016:32 1.9475446428571426
22 sky130_016:32 sky130_016:33 1.9475446428571426
23 sky130_016:33 sky130_016:14 1.9475446428571426
24 sky130_016:15 sky130_016:34 0.35250000000000004
25 sky130_016:34 sky130_016:35 0.35250000000000004
26 sky130_016:35 sky130_016:36 0.35250000000000004
27 sky130_016:36 sky130_016:37 0.35250000000000004
28 sky130_016:37 sky130_016:16 0.35250000000000004
29 drv:Y sky130_016:17 4.5
30 sky130_016:17 sky130_016:1 3.41
31 ld1:A sky130_016:4 4.5
32 ld2:B sky130_016:18 4.5
33 sky130_016:18 sky130_016:16 3.41
34 ld3:B1 sky130_016:13 4.5
35 ld4:A sky130_016:19 4.5
36 sky130_016:19 sky130_016:10 3.41
37 ld5:A sky130_016:8 4.5
38 sky130_016:3 sky130_016:2 3.41
39 sky130_016:6 sky130_016:5 3.41
40 sky130_016:7 sky130_016:9 3.41
41 sky130_016:12 sky130_016:11 3.41
42 sky130_016:14 sky130_016:15 3.41
*END
