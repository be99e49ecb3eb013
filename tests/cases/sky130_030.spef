*SPEF "IEEE 1481-1998"
*DESIGN "sky130_030"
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

*D_NET sky130_030 9.509039497100005
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:A I *D sky130_fd_sc_hd__clkbuf_4
*CAP
1 sky130_030:4 0.4200399051333333
2 sky130_030:5 0.4200399051333333
3 sky130_030:6 0.4200399051333333
4 sky130_030:7 0.4200399051333333
5 sky130_030:8 0.4200399051333333
6 sky130_030:1 0.4200399051333333
7 sky130_030:9 0.38826667035
8 sky130_030:10 0.38826667035
9 sky130_030:11 0.38826667035
10 sky130_030:12 0.38826667035
11 sky130_030:13 0.38826667035
12 sky130_030:14 0.38826667035
13 sky130_030:15 0.38826667035
14 sky130_030:16 0.38826667035
15 sky130_030:17 0.38826667035
16 sky130_030:18 0.38826667035
17 sky130_030:19 0.38826667035
18 sky130_030:20 0.38826667035
19 sky130_030:21 0.38826667035
20 sky130_030:22 0.38826667035
21 sky130_030:23 0.38826667035
22 sky130_030:24 0.38826667035
23 sky130_030:25 0.38826667035
24 sky130_030:3 0.38826667035
*RES
1 drv:Y sky130_030:4 2.122395833333333
2 sky130_030:4 sky130_030:5 2.122395833333333
3 sky130_030:5 sky130_030:6 2.122395833333333
4 sky130_030:6 sky130_030:7 2.122395833333333
5 sky130_030:7 sky130_030:8 2.122395833333333
6 sky130_030:8 sky130_030:1 2.122395833333333
7 sky130_030:2 sky130_030:9 2.159598214285714
8 sky130_030:9 sky130_030:10 2.159598214285714
9 sky130_030:10 sky130_030:11 2.159598214285714
10 sky130_030:11 sky130_030:12 2.159598214285714
11 sky130_030:12 sky130_030:13 2.159598214285714
12 sky130_030:13 sky130_030:14 2.159598214285714
13 sky130_030:14 sky130_030:15 2.159598214285714
14 sky130_030:15 sky130_030:16 2.159598214285714
15 sky130_030:16 sky130_030:17 2.159598214285714
16 sky130_030:17 sky130_030:18 2.159598214285714
17 sky130_030:18 sky130_030:19 2.159598214285714
18 sky130_030:19 sky130_030:20 2.159598214285714
19 sky130_030:20 sky130_030:21 2.159598214285714
20 sky130_030:21 sky130_030:22 2.159598214285714
21 sky130_030:22 sky130_030:23 2.159598214285714
22 sky130_030:23 sky130_030:24 2.159598214285714
23 sky130_030:24 sky130_030:25 2.159598214285714
24 sky130_030:25 sky130_030:3 2.159598214285714
25 ld1:A sky130_030:3 4.5
26 sky130_030:1 sky130_030:2 4.5
*END
