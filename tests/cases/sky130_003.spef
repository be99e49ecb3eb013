*SPEF "IEEE 1481-1998"
*DESIGN "sky130_003"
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

*D_NET sky130_003 3.1446400273000004
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld2:A I *D sky130_fd_sc_hd__inv_1
*I ld3:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld5:A I *D sky130_fd_sc_hd__nor2_2
*I ld6:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld7:A I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_003:1 0.02669403744
2 sky130_003:3 0.030377069580000006
3 sky130_003:4 0.07049037941000001
4 ld2:A 0.13262275744
5 sky130_003:6 0.3462207032900001
6 ld6:A1 0.11058958367999999
7 sky130_003:8 0.05763854228000001
8 sky130_003:9 0.15577984400000003
9 sky130_003:10 0.27650922310000003
10 ld1:A 0.10338643071999999
11 sky130_003:17 0.2828296824
12 sky130_003:13 0.2828296824
13 ld4:A2 0.07287895936
14 sky130_003:18 0.25002664962000004
15 sky130_003:15 0.25002664962000004
16 sky130_003:19 0.34786991648000004
17 ld7:A 0.34786991648000004
*RES
1 drv:Y sky130_003:1 0.28125
2 sky130_003:2 sky130_003:3 0.3482142857142857
3 sky130_003:3 sky130_003:4 0.8080357142857143
4 sky130_003:5 ld2:A 1.3973214285714284
5 sky130_003:2 sky130_003:6 3.96875
6 sky130_003:7 ld6:A1 1.1651785714285714
7 sky130_003:4 sky130_003:8 0.6607142857142857
8 sky130_003:8 sky130_003:9 1.7857142857142856
9 sky130_003:9 sky130_003:10 3.1696428571428568
10 sky130_003:11 ld1:A 1.0892857142857142
11 sky130_003:12 sky130_003:17 2.979910714285714
12 sky130_003:17 sky130_003:13 2.979910714285714
13 sky130_003:13 ld4:A2 0.7678571428571428
14 sky130_003:14 sky130_003:18 2.8660714285714284
15 sky130_003:18 sky130_003:15 2.8660714285714284
16 sky130_003:16 sky130_003:19 3.6651785714285716
17 sky130_003:19 ld7:A 3.6651785714285716
18 ld3:A2 sky130_003:15 4.5
19 ld5:A sky130_003:4 4.5
20 sky130_003:1 sky130_003:2 4.5
21 sky130_003:5 sky130_003:3 4.5
22 sky130_003:7 sky130_003:6 4.5
23 sky130_003:11 sky130_003:10 4.5
24 sky130_003:12 sky130_003:8 4.5
25 sky130_003:13 sky130_003:14 4.5
26 sky130_003:16 sky130_003:9 4.5
*END
