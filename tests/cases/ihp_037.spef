*SPEF "IEEE 1481-1998"
*DESIGN "ihp_037"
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

*D_NET ihp_037 5.396476699999999
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:S I *D sg13g2_mux2_1
*I ld2:B I *D sg13g2_nand2_1
*I ld3:A I *D sg13g2_buf_8
*I ld4:A0 I *D sg13g2_mux2_1
*CAP
1 ihp_037:2 0.19411999999999996
2 ihp_037:4 0.34417400000000004
3 ihp_037:15 0.29256
4 ihp_037:5 0.29256
5 ihp_037:7 0.2748741
6 ihp_037:16 0.3658533333333333
7 ihp_037:17 0.3658533333333333
8 ihp_037:8 0.3658533333333333
9 ihp_037:9 0.39559999999999995
10 ihp_037:18 0.38649810000000007
11 ihp_037:11 0.38649810000000007
12 ihp_037:19 0.43300810000000006
13 ihp_037:20 0.43300810000000006
14 ihp_037:21 0.43300810000000006
15 ihp_037:13 0.43300810000000006
*RES
1 ihp_037:1 ihp_037:2 1.0866499999999997
2 ihp_037:3 ihp_037:4 1.9054999999999997
3 ihp_037:2 ihp_037:15 1.6376999999999997
4 ihp_037:15 ihp_037:5 1.6376999999999997
5 ihp_037:6 ihp_037:7 1.5218249999999998
6 ihp_037:1 ihp_037:16 2.047983333333333
7 ihp_037:16 ihp_037:17 2.047983333333333
8 ihp_037:17 ihp_037:8 2.047983333333333
9 ihp_037:8 ihp_037:9 2.2144999999999997
10 ihp_037:10 ihp_037:18 2.1398249999999996
11 ihp_037:18 ihp_037:11 2.1398249999999996
12 ihp_037:12 ihp_037:19 2.3973249999999995
13 ihp_037:19 ihp_037:20 2.3973249999999995
14 ihp_037:20 ihp_037:21 2.3973249999999995
15 ihp_037:21 ihp_037:13 2.3973249999999995
16 drv:X ihp_037:14 20.0
17 ihp_037:14 ihp_037:1 20.0
18 ld1:S ihp_037:4 20.0
19 ld2:B ihp_037:13 20.0
20 ld3:A ihp_037:11 20.0
21 ld4:A0 ihp_037:7 20.0
22 ihp_037:3 ihp_037:2 20.0
23 ihp_037:6 ihp_037:5 20.0
24 ihp_037:10 ihp_037:9 20.0
25 ihp_037:12 ihp_037:8 20.0
*END
