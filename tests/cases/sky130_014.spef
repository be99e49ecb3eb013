*SPEF "IEEE 1481-1998"
*DESIGN "sky130_014"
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

*D_NET sky130_014 6.3910037840749965
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A2 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_014:12 0.26092565414999996
2 sky130_014:2 0.26092565414999996
3 sky130_014:13 0.33746122742249995
4 sky130_014:14 0.33746122742249995
5 sky130_014:15 0.33746122742249995
6 sky130_014:4 0.33746122742249995
7 sky130_014:16 0.28899504214625
8 sky130_014:17 0.28899504214625
9 sky130_014:18 0.28899504214625
10 sky130_014:5 0.28899504214625
11 sky130_014:19 0.4204159246875
12 sky130_014:20 0.4204159246875
13 sky130_014:21 0.4204159246875
14 sky130_014:22 0.4204159246875
15 sky130_014:23 0.4204159246875
16 sky130_014:24 0.4204159246875
17 sky130_014:25 0.4204159246875
18 sky130_014:7 0.4204159246875
*RES
1 sky130_014:1 sky130_014:12 0.47705000000000003
2 sky130_014:12 sky130_014:2 0.47705000000000003
3 sky130_014:3 sky130_014:13 0.696775
4 sky130_014:13 sky130_014:14 0.696775
5 sky130_014:14 sky130_014:15 0.696775
6 sky130_014:15 sky130_014:4 0.696775
7 sky130_014:4 sky130_014:16 0.5967041666666667
8 sky130_014:16 sky130_014:17 0.5967041666666667
9 sky130_014:17 sky130_014:18 0.5967041666666667
10 sky130_014:18 sky130_014:5 0.5967041666666667
11 sky130_014:6 sky130_014:19 0.7686458333333334
12 sky130_014:19 sky130_014:20 0.7686458333333334
13 sky130_014:20 sky130_014:21 0.7686458333333334
14 sky130_014:21 sky130_014:22 0.7686458333333334
15 sky130_014:22 sky130_014:23 0.7686458333333334
16 sky130_014:23 sky130_014:24 0.7686458333333334
17 sky130_014:24 sky130_014:25 0.7686458333333334
18 sky130_014:25 sky130_014:7 0.7686458333333334
19 drv:Y sky130_014:8 4.5
20 sky130_014:8 sky130_014:1 3.41
21 ld1:B1 sky130_014:9 4.5
22 sky130_014:9 sky130_014:7 3.41
23 ld2:A2 sky130_014:10 4.5
24 sky130_014:10 sky130_014:11 3.41
25 sky130_014:11 sky130_014:5 3.41
26 sky130_014:2 sky130_014:3 3.41
27 sky130_014:6 sky130_014:4 3.41
*END
