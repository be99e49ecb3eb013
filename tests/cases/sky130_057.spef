*SPEF "IEEE 1481-1998"
*DESIGN "sky130_057"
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

*D_NET sky130_057 11.821187548185
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:A1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_057:8 0.36506134467375
2 sky130_057:9 0.36506134467375
3 sky130_057:10 0.36506134467375
4 sky130_057:11 0.36506134467375
5 sky130_057:12 0.36506134467375
6 sky130_057:13 0.36506134467375
7 sky130_057:14 0.36506134467375
8 sky130_057:15 0.36506134467375
9 sky130_057:16 0.36506134467375
10 sky130_057:17 0.36506134467375
11 sky130_057:18 0.36506134467375
12 sky130_057:2 0.36506134467375
13 sky130_057:19 0.41335841178333327
14 sky130_057:20 0.41335841178333327
15 sky130_057:21 0.41335841178333327
16 sky130_057:22 0.41335841178333327
17 sky130_057:23 0.41335841178333327
18 sky130_057:24 0.41335841178333327
19 sky130_057:25 0.41335841178333327
20 sky130_057:26 0.41335841178333327
21 sky130_057:27 0.41335841178333327
22 sky130_057:28 0.41335841178333327
23 sky130_057:29 0.41335841178333327
24 sky130_057:30 0.41335841178333327
25 sky130_057:31 0.41335841178333327
26 sky130_057:32 0.41335841178333327
27 sky130_057:33 0.41335841178333327
28 sky130_057:34 0.41335841178333327
29 sky130_057:35 0.41335841178333327
30 sky130_057:4 0.41335841178333327
*RES
1 sky130_057:1 sky130_057:8 0.7537625
2 sky130_057:8 sky130_057:9 0.7537625
3 sky130_057:9 sky130_057:10 0.7537625
4 sky130_057:10 sky130_057:11 0.7537625
5 sky130_057:11 sky130_057:12 0.7537625
6 sky130_057:12 sky130_057:13 0.7537625
7 sky130_057:13 sky130_057:14 0.7537625
8 sky130_057:14 sky130_057:15 0.7537625
9 sky130_057:15 sky130_057:16 0.7537625
10 sky130_057:16 sky130_057:17 0.7537625
11 sky130_057:17 sky130_057:18 0.7537625
12 sky130_057:18 sky130_057:2 0.7537625
13 sky130_057:3 sky130_057:19 0.7557425925925927
14 sky130_057:19 sky130_057:20 0.7557425925925927
15 sky130_057:20 sky130_057:21 0.7557425925925927
16 sky130_057:21 sky130_057:22 0.7557425925925927
17 sky130_057:22 sky130_057:23 0.7557425925925927
18 sky130_057:23 sky130_057:24 0.7557425925925927
19 sky130_057:24 sky130_057:25 0.7557425925925927
20 sky130_057:25 sky130_057:26 0.7557425925925927
21 sky130_057:26 sky130_057:27 0.7557425925925927
22 sky130_057:27 sky130_057:28 0.7557425925925927
23 sky130_057:28 sky130_057:29 0.7557425925925927
24 sky130_057:29 sky130_057:30 0.7557425925925927
25 sky130_057:30 sky130_057:31 0.7557425925925927
26 sky130_057:31 sky130_057:32 0.7557425925925927
27 sky130_057:32 sky130_057:33 0.7557425925925927
28 sky130_057:33 sky130_057:34 0.7557425925925927
29 sky130_057:34 sky130_057:35 0.7557425925925927
30 sky130_057:35 sky130_057:4 0.7557425925925927
31 drv:Y sky130_057:5 4.5
32 sky130_057:5 sky130_057:6 3.41
33 sky130_057:6 sky130_057:1 3.41
34 ld1:A1 sky130_057:7 4.5
35 sky130_057:7 sky130_057:4 3.41
36 sky130_057:3 sky130_057:2 3.41
*END
