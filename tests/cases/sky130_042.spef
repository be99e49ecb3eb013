*SPEF "IEEE 1481-1998"
*DESIGN "sky130_042"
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

*D_NET sky130_042 9.666500073180003
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_042:8 0.4283957938312499
2 sky130_042:9 0.4283957938312499
3 sky130_042:10 0.4283957938312499
4 sky130_042:11 0.4283957938312499
5 sky130_042:12 0.4283957938312499
6 sky130_042:13 0.4283957938312499
7 sky130_042:14 0.4283957938312499
8 sky130_042:2 0.4283957938312499
9 sky130_042:15 0.36701963073705884
10 sky130_042:16 0.36701963073705884
11 sky130_042:17 0.36701963073705884
12 sky130_042:18 0.36701963073705884
13 sky130_042:19 0.36701963073705884
14 sky130_042:20 0.36701963073705884
15 sky130_042:21 0.36701963073705884
16 sky130_042:22 0.36701963073705884
17 sky130_042:23 0.36701963073705884
18 sky130_042:24 0.36701963073705884
19 sky130_042:25 0.36701963073705884
20 sky130_042:26 0.36701963073705884
21 sky130_042:27 0.36701963073705884
22 sky130_042:28 0.36701963073705884
23 sky130_042:29 0.36701963073705884
24 sky130_042:30 0.36701963073705884
25 sky130_042:4 0.36701963073705884
*RES
1 sky130_042:1 sky130_042:8 0.7832354166666666
2 sky130_042:8 sky130_042:9 0.7832354166666666
3 sky130_042:9 sky130_042:10 0.7832354166666666
4 sky130_042:10 sky130_042:11 0.7832354166666666
5 sky130_042:11 sky130_042:12 0.7832354166666666
6 sky130_042:12 sky130_042:13 0.7832354166666666
7 sky130_042:13 sky130_042:14 0.7832354166666666
8 sky130_042:14 sky130_042:2 0.7832354166666666
9 sky130_042:3 sky130_042:15 0.7578058823529412
10 sky130_042:15 sky130_042:16 0.7578058823529412
11 sky130_042:16 sky130_042:17 0.7578058823529412
12 sky130_042:17 sky130_042:18 0.7578058823529412
13 sky130_042:18 sky130_042:19 0.7578058823529412
14 sky130_042:19 sky130_042:20 0.7578058823529412
15 sky130_042:20 sky130_042:21 0.7578058823529412
16 sky130_042:21 sky130_042:22 0.7578058823529412
17 sky130_042:22 sky130_042:23 0.7578058823529412
18 sky130_042:23 sky130_042:24 0.7578058823529412
19 sky130_042:24 sky130_042:25 0.7578058823529412
20 sky130_042:25 sky130_042:26 0.7578058823529412
21 sky130_042:26 sky130_042:27 0.7578058823529412
22 sky130_042:27 sky130_042:28 0.7578058823529412
23 sky130_042:28 sky130_042:29 0.7578058823529412
24 sky130_042:29 sky130_042:30 0.7578058823529412
25 sky130_042:30 sky130_042:4 0.7578058823529412
26 drv:Y sky130_042:5 4.5
27 sky130_042:5 sky130_042:1 3.41
28 ld1:B1 sky130_042:6 4.5
29 sky130_042:6 sky130_042:7 3.41
30 sky130_042:7 sky130_042:4 3.41
31 sky130_042:2 sky130_042:3 3.41
*END
