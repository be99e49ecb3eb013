*SPEF "IEEE 1481-1998"
*DESIGN "sky130_020"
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

*D_NET sky130_020 11.782060902299998
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:B I *D sky130_fd_sc_hd__nor2_2
*I ld3:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A I *D sky130_fd_sc_hd__inv_1
*I ld5:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld6:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld7:A I *D sky130_fd_sc_hd__nor2_2
*I ld8:A I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_020:21 0.27409419726
2 sky130_020:2 0.27409419726
3 ld1:A1 0.15019831839999997
4 sky130_020:22 0.28198661191999996
5 sky130_020:23 0.28198661191999996
6 sky130_020:4 0.28198661191999996
7 ld4:A 0.34103853471999995
8 sky130_020:24 0.38112823294
9 sky130_020:25 0.38112823294
10 sky130_020:26 0.38112823294
11 sky130_020:6 0.38112823294
12 sky130_020:27 0.23857833129
13 sky130_020:8 0.23857833129
14 sky130_020:9 0.17015510928
15 sky130_020:28 0.40845107409599996
16 sky130_020:29 0.40845107409599996
17 sky130_020:30 0.40845107409599996
18 sky130_020:31 0.40845107409599996
19 sky130_020:10 0.40845107409599996
20 sky130_020:12 0.32506046819999995
21 sky130_020:32 0.35977371573
22 sky130_020:13 0.35977371573
23 sky130_020:33 0.44028722746666665
24 sky130_020:34 0.44028722746666665
25 sky130_020:15 0.44028722746666665
26 sky130_020:35 0.22154251963999996
27 ld8:A 0.22154251963999996
28 sky130_020:36 0.3959639982133333
29 sky130_020:37 0.3959639982133333
30 ld3:A2 0.3959639982133333
31 sky130_020:38 0.348637384875
32 sky130_020:39 0.348637384875
33 sky130_020:40 0.348637384875
34 sky130_020:18 0.348637384875
35 sky130_020:19 0.28011383556
36 ld6:A 0.01148575376
*RES
1 sky130_020:1 sky130_020:21 1.5245535714285714
2 sky130_020:21 sky130_020:2 1.5245535714285714
3 sky130_020:3 ld1:A1 0.7589285714285714
4 sky130_020:1 sky130_020:22 1.5684523809523807
5 sky130_020:22 sky130_020:23 1.5684523809523807
6 sky130_020:23 sky130_020:4 1.5684523809523807
7 sky130_020:5 ld4:A 1.7232142857142856
8 sky130_020:3 sky130_020:24 1.9257812499999998
9 sky130_020:24 sky130_020:25 1.9257812499999998
10 sky130_020:25 sky130_020:26 1.9257812499999998
11 sky130_020:26 sky130_020:6 1.9257812499999998
12 sky130_020:7 sky130_020:27 1.3270089285714286
13 sky130_020:27 sky130_020:8 1.3270089285714286
14 sky130_020:8 sky130_020:9 0.9464285714285714
15 sky130_020:5 sky130_020:28 2.0638392857142853
16 sky130_020:28 sky130_020:29 2.0638392857142853
17 sky130_020:29 sky130_020:30 2.0638392857142853
18 sky130_020:30 sky130_020:31 2.0638392857142853
19 sky130_020:31 sky130_020:10 2.0638392857142853
20 sky130_020:11 sky130_020:12 1.808035714285714
21 sky130_020:12 sky130_020:32 2.001116071428571
22 sky130_020:32 sky130_020:13 2.001116071428571
23 sky130_020:14 sky130_020:33 2.224702380952381
24 sky130_020:33 sky130_020:34 2.224702380952381
25 sky130_020:34 sky130_020:15 2.224702380952381
26 sky130_020:15 sky130_020:35 1.1194196428571428
27 sky130_020:35 ld8:A 1.1194196428571428
28 sky130_020:16 sky130_020:36 2.0007440476190474
29 sky130_020:36 sky130_020:37 2.0007440476190474
30 sky130_020:37 ld3:A2 2.0007440476190474
31 sky130_020:17 sky130_020:38 1.939174107142857
32 sky130_020:38 sky130_020:39 1.939174107142857
33 sky130_020:39 sky130_020:40 1.939174107142857
34 sky130_020:40 sky130_020:18 1.939174107142857
35 sky130_020:18 sky130_020:19 1.5580357142857142
36 sky130_020:20 ld6:A 0.05803571428571428
37 drv:Y sky130_020:1 4.5
38 ld2:B sky130_020:18 4.5
39 ld5:A sky130_020:9 4.5
40 ld7:A sky130_020:13 4.5
41 sky130_020:3 sky130_020:2 4.5
42 sky130_020:5 sky130_020:4 4.5
43 sky130_020:6 sky130_020:7 4.5
44 sky130_020:10 sky130_020:11 4.5
45 sky130_020:14 sky130_020:8 4.5
46 sky130_020:16 sky130_020:12 4.5
47 sky130_020:15 sky130_020:17 4.5
48 sky130_020:20 sky130_020:19 4.5
*END
