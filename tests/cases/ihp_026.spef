*SPEF "IEEE 1481-1998"
*DESIGN "ihp_026"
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

*D_NET ihp_026 25.861560319999985
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A0 I *D sg13g2_mux2_1
*I ld2:A1 I *D sg13g2_mux2_1
*I ld3:A_N I *D sg13g2_nand2b_1
*I ld4:B I *D sg13g2_nand2b_1
*I ld5:A_N I *D sg13g2_nand2b_1
*CAP
1 ihp_026:14 0.424612
2 ihp_026:15 0.424612
3 ihp_026:16 0.424612
4 ihp_026:2 0.424612
5 ld2:A1 0.17216192
6 ihp_026:17 0.339638656
7 ihp_026:18 0.339638656
8 ihp_026:19 0.339638656
9 ihp_026:20 0.339638656
10 ihp_026:4 0.339638656
11 ihp_026:21 0.45135272727272735
12 ihp_026:22 0.45135272727272735
13 ihp_026:23 0.45135272727272735
14 ihp_026:24 0.45135272727272735
15 ihp_026:25 0.45135272727272735
16 ihp_026:26 0.45135272727272735
17 ihp_026:27 0.45135272727272735
18 ihp_026:28 0.45135272727272735
19 ihp_026:29 0.45135272727272735
20 ihp_026:30 0.45135272727272735
21 ihp_026:6 0.45135272727272735
22 ihp_026:31 0.4508256
23 ihp_026:32 0.4508256
24 ihp_026:33 0.4508256
25 ihp_026:7 0.4508256
26 ihp_026:34 0.4423212800000001
27 ihp_026:35 0.4423212800000001
28 ihp_026:36 0.4423212800000001
29 ihp_026:37 0.4423212800000001
30 ihp_026:38 0.4423212800000001
31 ihp_026:39 0.4423212800000001
32 ihp_026:40 0.4423212800000001
33 ihp_026:41 0.4423212800000001
34 ihp_026:42 0.4423212800000001
35 ihp_026:8 0.4423212800000001
36 ihp_026:43 0.24002272
37 ld5:A_N 0.24002272
38 ihp_026:44 0.36531849846153847
39 ihp_026:45 0.36531849846153847
40 ihp_026:46 0.36531849846153847
41 ihp_026:47 0.36531849846153847
42 ihp_026:48 0.36531849846153847
43 ihp_026:49 0.36531849846153847
44 ihp_026:50 0.36531849846153847
45 ihp_026:51 0.36531849846153847
46 ihp_026:52 0.36531849846153847
47 ihp_026:53 0.36531849846153847
48 ihp_026:54 0.36531849846153847
49 ihp_026:55 0.36531849846153847
50 ld3:A_N 0.36531849846153847
51 ihp_026:56 0.33767720000000007
52 ihp_026:57 0.33767720000000007
53 ihp_026:58 0.33767720000000007
54 ihp_026:59 0.33767720000000007
55 ihp_026:60 0.33767720000000007
56 ihp_026:61 0.33767720000000007
57 ihp_026:62 0.33767720000000007
58 ihp_026:11 0.33767720000000007
59 ihp_026:63 0.4529654857142857
60 ihp_026:64 0.4529654857142857
61 ihp_026:65 0.4529654857142857
62 ihp_026:66 0.4529654857142857
63 ihp_026:67 0.4529654857142857
64 ihp_026:68 0.4529654857142857
65 ihp_026:13 0.4529654857142857
*RES
1 ihp_026:1 ihp_026:14 1.1313906249999997
2 ihp_026:14 ihp_026:15 1.1313906249999997
3 ihp_026:15 ihp_026:16 1.1313906249999997
4 ihp_026:16 ihp_026:2 1.1313906249999997
5 ihp_026:3 ld2:A1 0.9766406249999999
6 drv:X ihp_026:17 1.9267031250000002
7 ihp_026:17 ihp_026:18 1.9267031250000002
8 ihp_026:18 ihp_026:19 1.9267031250000002
9 ihp_026:19 ihp_026:20 1.9267031250000002
10 ihp_026:20 ihp_026:4 1.9267031250000002
11 ihp_026:5 ihp_026:21 1.2026420454545452
12 ihp_026:21 ihp_026:22 1.2026420454545452
13 ihp_026:22 ihp_026:23 1.2026420454545452
14 ihp_026:23 ihp_026:24 1.2026420454545452
15 ihp_026:24 ihp_026:25 1.2026420454545452
16 ihp_026:25 ihp_026:26 1.2026420454545452
17 ihp_026:26 ihp_026:27 1.2026420454545452
18 ihp_026:27 ihp_026:28 1.2026420454545452
19 ihp_026:28 ihp_026:29 1.2026420454545452
20 ihp_026:29 ihp_026:30 1.2026420454545452
21 ihp_026:30 ihp_026:6 1.2026420454545452
22 ihp_026:6 ihp_026:31 1.2012374999999997
23 ihp_026:31 ihp_026:32 1.2012374999999997
24 ihp_026:32 ihp_026:33 1.2012374999999997
25 ihp_026:33 ihp_026:7 1.2012374999999997
26 ihp_026:7 ihp_026:34 1.1785774999999998
27 ihp_026:34 ihp_026:35 1.1785774999999998
28 ihp_026:35 ihp_026:36 1.1785774999999998
29 ihp_026:36 ihp_026:37 1.1785774999999998
30 ihp_026:37 ihp_026:38 1.1785774999999998
31 ihp_026:38 ihp_026:39 1.1785774999999998
32 ihp_026:39 ihp_026:40 1.1785774999999998
33 ihp_026:40 ihp_026:41 1.1785774999999998
34 ihp_026:41 ihp_026:42 1.1785774999999998
35 ihp_026:42 ihp_026:8 1.1785774999999998
36 ihp_026:9 ihp_026:43 1.3616015625
37 ihp_026:43 ld5:A_N 1.3616015625
38 ihp_026:10 ihp_026:44 2.072379807692308
39 ihp_026:44 ihp_026:45 2.072379807692308
40 ihp_026:45 ihp_026:46 2.072379807692308
41 ihp_026:46 ihp_026:47 2.072379807692308
42 ihp_026:47 ihp_026:48 2.072379807692308
43 ihp_026:48 ihp_026:49 2.072379807692308
44 ihp_026:49 ihp_026:50 2.072379807692308
45 ihp_026:50 ihp_026:51 2.072379807692308
46 ihp_026:51 ihp_026:52 2.072379807692308
47 ihp_026:52 ihp_026:53 2.072379807692308
48 ihp_026:53 ihp_026:54 2.072379807692308
49 ihp_026:54 ihp_026:55 2.072379807692308
50 ihp_026:55 ld3:A_N 2.072379807692308
51 ld3:A_N ihp_026:56 1.9155761718750002
52 ihp_026:56 ihp_026:57 1.9155761718750002
53 ihp_026:57 ihp_026:58 1.9155761718750002
54 ihp_026:58 ihp_026:59 1.9155761718750002
55 ihp_026:59 ihp_026:60 1.9155761718750002
56 ihp_026:60 ihp_026:61 1.9155761718750002
57 ihp_026:61 ihp_026:62 1.9155761718750002
58 ihp_026:62 ihp_026:11 1.9155761718750002
59 ihp_026:12 ihp_026:63 1.2069392857142855
60 ihp_026:63 ihp_026:64 1.2069392857142855
61 ihp_026:64 ihp_026:65 1.2069392857142855
62 ihp_026:65 ihp_026:66 1.2069392857142855
63 ihp_026:66 ihp_026:67 1.2069392857142855
64 ihp_026:67 ihp_026:68 1.2069392857142855
65 ihp_026:68 ihp_026:13 1.2069392857142855
66 drv:X ihp_026:1 20.0
67 ld1:A0 ihp_026:13 20.0
68 ld4:B ihp_026:7 20.0
69 ihp_026:3 ihp_026:2 20.0
70 ihp_026:4 ihp_026:5 20.0
71 ihp_026:9 ihp_026:8 20.0
72 ihp_026:10 ihp_026:6 20.0
73 ihp_026:11 ihp_026:12 20.0
*END
