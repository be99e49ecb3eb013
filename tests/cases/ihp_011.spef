*SPEF "IEEE 1481-1998"
*DESIGN "ihp_011"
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

*D_NET ihp_011 22.99265770000001
*CONN
*I drv:X O *D sg13g2_buf_8
*I ld1:B I *D sg13g2_nand2_1
*I ld2:A1 I *D sg13g2_mux2_1
*I ld3:A I *D sg13g2_inv_1
*CAP
1 ihp_011:14 0.43715333333333334
2 ihp_011:15 0.43715333333333334
3 ihp_011:2 0.43715333333333334
4 ihp_011:16 0.3494451333333334
5 ihp_011:17 0.3494451333333334
6 ihp_011:4 0.3494451333333334
7 ihp_011:18 0.4553845777777778
8 ihp_011:19 0.4553845777777778
9 ihp_011:20 0.4553845777777778
10 ihp_011:21 0.4553845777777778
11 ihp_011:22 0.4553845777777778
12 ihp_011:23 0.4553845777777778
13 ihp_011:24 0.4553845777777778
14 ihp_011:25 0.4553845777777778
15 ihp_011:5 0.4553845777777778
16 ihp_011:26 0.44942
17 ihp_011:27 0.44942
18 ihp_011:28 0.44942
19 ihp_011:29 0.44942
20 ihp_011:30 0.44942
21 ihp_011:31 0.44942
22 ihp_011:32 0.44942
23 ihp_011:33 0.44942
24 ihp_011:7 0.44942
25 ihp_011:34 0.45051579285714294
26 ihp_011:35 0.45051579285714294
27 ihp_011:36 0.45051579285714294
28 ihp_011:37 0.45051579285714294
29 ihp_011:38 0.45051579285714294
30 ihp_011:39 0.45051579285714294
31 ihp_011:40 0.45051579285714294
32 ihp_011:41 0.45051579285714294
33 ihp_011:42 0.45051579285714294
34 ihp_011:43 0.45051579285714294
35 ihp_011:44 0.45051579285714294
36 ihp_011:45 0.45051579285714294
37 ihp_011:46 0.45051579285714294
38 ihp_011:9 0.45051579285714294
39 ihp_011:47 0.4416
40 ihp_011:48 0.4416
41 ihp_011:49 0.4416
42 ihp_011:50 0.4416
43 ihp_011:51 0.4416
44 ihp_011:52 0.4416
45 ihp_011:53 0.4416
46 ihp_011:54 0.4416
47 ihp_011:55 0.4416
48 ihp_011:56 0.4416
49 ihp_011:57 0.4416
50 ihp_011:58 0.4416
51 ihp_011:59 0.4416
52 ihp_011:11 0.4416
*RES
1 ihp_011:1 ihp_011:14 2.447108333333333
2 ihp_011:14 ihp_011:15 2.447108333333333
3 ihp_011:15 ihp_011:2 2.447108333333333
4 ihp_011:3 ihp_011:16 1.9346833333333329
5 ihp_011:16 ihp_011:17 1.9346833333333329
6 ihp_011:17 ihp_011:4 1.9346833333333329
7 ihp_011:4 ihp_011:18 2.5212111111111106
8 ihp_011:18 ihp_011:19 2.5212111111111106
9 ihp_011:19 ihp_011:20 2.5212111111111106
10 ihp_011:20 ihp_011:21 2.5212111111111106
11 ihp_011:21 ihp_011:22 2.5212111111111106
12 ihp_011:22 ihp_011:23 2.5212111111111106
13 ihp_011:23 ihp_011:24 2.5212111111111106
14 ihp_011:24 ihp_011:25 2.5212111111111106
15 ihp_011:25 ihp_011:5 2.5212111111111106
16 ihp_011:6 ihp_011:26 2.5157749999999997
17 ihp_011:26 ihp_011:27 2.5157749999999997
18 ihp_011:27 ihp_011:28 2.5157749999999997
19 ihp_011:28 ihp_011:29 2.5157749999999997
20 ihp_011:29 ihp_011:30 2.5157749999999997
21 ihp_011:30 ihp_011:31 2.5157749999999997
22 ihp_011:31 ihp_011:32 2.5157749999999997
23 ihp_011:32 ihp_011:33 2.5157749999999997
24 ihp_011:33 ihp_011:7 2.5157749999999997
25 ihp_011:8 ihp_011:34 2.494255357142857
26 ihp_011:34 ihp_011:35 2.494255357142857
27 ihp_011:35 ihp_011:36 2.494255357142857
28 ihp_011:36 ihp_011:37 2.494255357142857
29 ihp_011:37 ihp_011:38 2.494255357142857
30 ihp_011:38 ihp_011:39 2.494255357142857
31 ihp_011:39 ihp_011:40 2.494255357142857
32 ihp_011:40 ihp_011:41 2.494255357142857
33 ihp_011:41 ihp_011:42 2.494255357142857
34 ihp_011:42 ihp_011:43 2.494255357142857
35 ihp_011:43 ihp_011:44 2.494255357142857
36 ihp_011:44 ihp_011:45 2.494255357142857
37 ihp_011:45 ihp_011:46 2.494255357142857
38 ihp_011:46 ihp_011:9 2.494255357142857
39 ihp_011:10 ihp_011:47 2.472
40 ihp_011:47 ihp_011:48 2.472
41 ihp_011:48 ihp_011:49 2.472
42 ihp_011:49 ihp_011:50 2.472
43 ihp_011:50 ihp_011:51 2.472
44 ihp_011:51 ihp_011:52 2.472
45 ihp_011:52 ihp_011:53 2.472
46 ihp_011:53 ihp_011:54 2.472
47 ihp_011:54 ihp_011:55 2.472
48 ihp_011:55 ihp_011:56 2.472
49 ihp_011:56 ihp_011:57 2.472
50 ihp_011:57 ihp_011:58 2.472
51 ihp_011:58 ihp_011:59 2.472
52 ihp_011:59 ihp_011:11 2.472
53 drv:X ihp_011:8 20.0
54 ihp_011:8 ihp_011:1 20.0
55 ld1:B ihp_011:12 20.0
56 ihp_011:12 ihp_011:7 20.0
57 ld2:A1 ihp_011:4 20.0
58 ld3:A ihp_011:13 20.0
59 ihp_011:13 ihp_011:11 20.0
60 ihp_011:3 ihp_011:2 20.0
61 ihp_011:5 ihp_011:6 20.0
62 ihp_011:9 ihp_011:10 20.0
*END
