*SPEF "IEEE 1481-1998"
*DESIGN "sky130_054"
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

*D_NET sky130_054 15.998505491020001
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:A I *D sky130_fd_sc_hd__nor2_2
*I ld3:B I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_054:10 0.29509551968
2 sky130_054:1 0.29509551968
3 sky130_054:11 0.3350931987
4 sky130_054:12 0.3350931987
5 sky130_054:13 0.3350931987
6 sky130_054:14 0.3350931987
7 sky130_054:15 0.3350931987
8 sky130_054:3 0.3350931987
9 sky130_054:16 0.3817068081
10 sky130_054:17 0.3817068081
11 sky130_054:18 0.3817068081
12 sky130_054:19 0.3817068081
13 sky130_054:20 0.3817068081
14 sky130_054:21 0.3817068081
15 sky130_054:22 0.3817068081
16 sky130_054:23 0.3817068081
17 sky130_054:24 0.3817068081
18 sky130_054:25 0.3817068081
19 sky130_054:26 0.3817068081
20 sky130_054:27 0.3817068081
21 sky130_054:5 0.3817068081
22 sky130_054:28 0.34074402821333327
23 sky130_054:29 0.34074402821333327
24 ld1:B1 0.34074402821333327
25 sky130_054:30 0.431201701736
26 sky130_054:31 0.431201701736
27 sky130_054:32 0.431201701736
28 sky130_054:33 0.431201701736
29 sky130_054:34 0.431201701736
30 sky130_054:35 0.431201701736
31 sky130_054:36 0.431201701736
32 sky130_054:37 0.431201701736
33 sky130_054:38 0.431201701736
34 sky130_054:7 0.431201701736
35 sky130_054:39 0.38766470652
36 sky130_054:40 0.38766470652
37 sky130_054:41 0.38766470652
38 sky130_054:42 0.38766470652
39 sky130_054:43 0.38766470652
40 sky130_054:44 0.38766470652
41 sky130_054:45 0.38766470652
42 sky130_054:9 0.38766470652
*RES
1 drv:Y sky130_054:10 1.4910714285714284
2 sky130_054:10 sky130_054:1 1.4910714285714284
3 sky130_054:2 sky130_054:11 1.8638392857142856
4 sky130_054:11 sky130_054:12 1.8638392857142856
5 sky130_054:12 sky130_054:13 1.8638392857142856
6 sky130_054:13 sky130_054:14 1.8638392857142856
7 sky130_054:14 sky130_054:15 1.8638392857142856
8 sky130_054:15 sky130_054:3 1.8638392857142856
9 sky130_054:4 sky130_054:16 2.1231112637362637
10 sky130_054:16 sky130_054:17 2.1231112637362637
11 sky130_054:17 sky130_054:18 2.1231112637362637
12 sky130_054:18 sky130_054:19 2.1231112637362637
13 sky130_054:19 sky130_054:20 2.1231112637362637
14 sky130_054:20 sky130_054:21 2.1231112637362637
15 sky130_054:21 sky130_054:22 2.1231112637362637
16 sky130_054:22 sky130_054:23 2.1231112637362637
17 sky130_054:23 sky130_054:24 2.1231112637362637
18 sky130_054:24 sky130_054:25 2.1231112637362637
19 sky130_054:25 sky130_054:26 2.1231112637362637
20 sky130_054:26 sky130_054:27 2.1231112637362637
21 sky130_054:27 sky130_054:5 2.1231112637362637
22 sky130_054:6 sky130_054:28 1.7217261904761905
23 sky130_054:28 sky130_054:29 1.7217261904761905
24 sky130_054:29 ld1:B1 1.7217261904761905
25 ld2:A sky130_054:30 2.1787946428571425
26 sky130_054:30 sky130_054:31 2.1787946428571425
27 sky130_054:31 sky130_054:32 2.1787946428571425
28 sky130_054:32 sky130_054:33 2.1787946428571425
29 sky130_054:33 sky130_054:34 2.1787946428571425
30 sky130_054:34 sky130_054:35 2.1787946428571425
31 sky130_054:35 sky130_054:36 2.1787946428571425
32 sky130_054:36 sky130_054:37 2.1787946428571425
33 sky130_054:37 sky130_054:38 2.1787946428571425
34 sky130_054:38 sky130_054:7 2.1787946428571425
35 sky130_054:8 sky130_054:39 2.15625
36 sky130_054:39 sky130_054:40 2.15625
37 sky130_054:40 sky130_054:41 2.15625
38 sky130_054:41 sky130_054:42 2.15625
39 sky130_054:42 sky130_054:43 2.15625
40 sky130_054:43 sky130_054:44 2.15625
41 sky130_054:44 sky130_054:45 2.15625
42 sky130_054:45 sky130_054:9 2.15625
43 drv:Y sky130_054:4 4.5
44 ld2:A sky130_054:3 4.5
45 ld3:B sky130_054:9 4.5
46 sky130_054:1 sky130_054:2 4.5
47 sky130_054:6 sky130_054:5 4.5
48 sky130_054:7 sky130_054:8 4.5
*END
