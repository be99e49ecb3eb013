*SPEF "IEEE 1481-1998"
*DESIGN "sky130_029"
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

*D_NET sky130_029 14.49673183749
*CONN
*I drv:Y O *D sky130_fd_sc_hd__inv_1
*I ld1:A I *D sky130_fd_sc_hd__clkbuf_4
*I ld2:A2 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A1 I *D sky130_fd_sc_hd__o21ai_1
*I ld4:A I *D sky130_fd_sc_hd__nor2_2
*I ld5:A I *D sky130_fd_sc_hd__nor2_2
*I ld6:A I *D sky130_fd_sc_hd__nor2_2
*I ld7:A I *D sky130_fd_sc_hd__inv_1
*I ld8:B I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_029:22 0.34045490608
2 sky130_029:1 0.34045490608
3 sky130_029:23 0.35253078016
4 sky130_029:24 0.35253078016
5 sky130_029:25 0.35253078016
6 sky130_029:2 0.35253078016
7 sky130_029:26 0.34972574978000004
8 sky130_029:4 0.34972574978000004
9 sky130_029:27 0.22795860544000002
10 sky130_029:5 0.22795860544000002
11 sky130_029:28 0.3532369716266667
12 sky130_029:29 0.3532369716266667
13 sky130_029:6 0.3532369716266667
14 sky130_029:30 0.3833157786425
15 sky130_029:31 0.3833157786425
16 sky130_029:32 0.3833157786425
17 sky130_029:8 0.3833157786425
18 sky130_029:33 0.328890195645
19 sky130_029:34 0.328890195645
20 sky130_029:35 0.328890195645
21 sky130_029:36 0.328890195645
22 sky130_029:37 0.328890195645
23 sky130_029:10 0.328890195645
24 sky130_029:38 0.26833078129
25 sky130_029:11 0.26833078129
26 sky130_029:39 0.282545692055
27 sky130_029:12 0.282545692055
28 sky130_029:40 0.4197602077866666
29 sky130_029:41 0.4197602077866666
30 ld2:A2 0.4197602077866666
31 sky130_029:14 0.026093123870000005
32 ld3:A1 0.23770404768000003
33 sky130_029:42 0.3670840752542858
34 sky130_029:43 0.3670840752542858
35 sky130_029:44 0.3670840752542858
36 sky130_029:45 0.3670840752542858
37 sky130_029:46 0.3670840752542858
38 sky130_029:47 0.3670840752542858
39 sky130_029:17 0.3670840752542858
40 sky130_029:48 0.30126127967999994
41 sky130_029:49 0.30126127967999994
42 ld1:A 0.30126127967999994
43 sky130_029:19 0.29956642016
44 sky130_029:21 0.28624546335000006
*RES
1 drv:Y sky130_029:22 3.587053571428571
2 sky130_029:22 sky130_029:1 3.587053571428571
3 sky130_029:1 sky130_029:23 3.714285714285714
4 sky130_029:23 sky130_029:24 3.714285714285714
5 sky130_029:24 sky130_029:25 3.714285714285714
6 sky130_029:25 sky130_029:2 3.714285714285714
7 sky130_029:3 sky130_029:26 4.008928571428571
8 sky130_029:26 sky130_029:4 4.008928571428571
9 drv:Y sky130_029:27 2.401785714285714
10 sky130_029:27 sky130_029:5 2.401785714285714
11 sky130_029:5 sky130_029:28 3.7217261904761902
12 sky130_029:28 sky130_029:29 3.7217261904761902
13 sky130_029:29 sky130_029:6 3.7217261904761902
14 sky130_029:7 sky130_029:30 4.3939732142857135
15 sky130_029:30 sky130_029:31 4.3939732142857135
16 sky130_029:31 sky130_029:32 4.3939732142857135
17 sky130_029:32 sky130_029:8 4.3939732142857135
18 sky130_029:9 sky130_029:33 3.770089285714285
19 sky130_029:33 sky130_029:34 3.770089285714285
20 sky130_029:34 sky130_029:35 3.770089285714285
21 sky130_029:35 sky130_029:36 3.770089285714285
22 sky130_029:36 sky130_029:37 3.770089285714285
23 sky130_029:37 sky130_029:10 3.770089285714285
24 sky130_029:10 sky130_029:38 3.0758928571428568
25 sky130_029:38 sky130_029:11 3.0758928571428568
26 sky130_029:7 sky130_029:39 3.2388392857142856
27 sky130_029:39 sky130_029:12 3.2388392857142856
28 sky130_029:13 sky130_029:40 4.422619047619047
29 sky130_029:40 sky130_029:41 4.422619047619047
30 sky130_029:41 ld2:A2 4.422619047619047
31 sky130_029:11 sky130_029:14 0.29910714285714285
32 sky130_029:15 ld3:A1 2.5044642857142856
33 sky130_029:16 sky130_029:42 4.207908163265306
34 sky130_029:42 sky130_029:43 4.207908163265306
35 sky130_029:43 sky130_029:44 4.207908163265306
36 sky130_029:44 sky130_029:45 4.207908163265306
37 sky130_029:45 sky130_029:46 4.207908163265306
38 sky130_029:46 sky130_029:47 4.207908163265306
39 sky130_029:47 sky130_029:17 4.207908163265306
40 sky130_029:18 sky130_029:48 3.1741071428571423
41 sky130_029:48 sky130_029:49 3.1741071428571423
42 sky130_029:49 ld1:A 3.1741071428571423
43 ld4:A sky130_029:19 3.15625
44 sky130_029:20 sky130_029:21 3.2812499999999996
45 ld4:A sky130_029:8 4.5
46 ld5:A sky130_029:17 4.5
47 ld6:A sky130_029:4 4.5
48 ld7:A sky130_029:21 4.5
49 ld8:B sky130_029:11 4.5
50 sky130_029:2 sky130_029:3 4.5
51 sky130_029:6 sky130_029:7 4.5
52 sky130_029:5 sky130_029:9 4.5
53 sky130_029:13 sky130_029:12 4.5
54 sky130_029:15 sky130_029:14 4.5
55 sky130_029:1 sky130_029:16 4.5
56 sky130_029:18 sky130_029:10 4.5
57 sky130_029:19 sky130_029:20 4.5
*END
