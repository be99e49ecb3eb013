*SPEF "IEEE 1481-1998"
*DESIGN "ihp_027"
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

*D_NET ihp_027 20.047713019999993
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:A I *D sg13g2_nand2_1
*I ld2:B I *D sg13g2_nand2_1
*I ld3:S I *D sg13g2_mux2_1
*I ld4:B I *D sg13g2_nand2_1
*I ld5:B I *D sg13g2_nand2_1
*CAP
1 ihp_027:15 0.29460187200000004
2 ihp_027:16 0.29460187200000004
3 ihp_027:17 0.29460187200000004
4 ihp_027:18 0.29460187200000004
5 ihp_027:1 0.29460187200000004
6 ihp_027:3 0.10232200000000001
7 ihp_027:4 0.08511330000000002
8 ihp_027:19 0.29061240000000005
9 ihp_027:20 0.29061240000000005
10 ihp_027:21 0.29061240000000005
11 ihp_027:22 0.29061240000000005
12 ld4:B 0.29061240000000005
13 ihp_027:23 0.30712056000000004
14 ihp_027:24 0.30712056000000004
15 ihp_027:25 0.30712056000000004
16 ihp_027:6 0.30712056000000004
17 ihp_027:26 0.427310625
18 ihp_027:27 0.427310625
19 ihp_027:28 0.427310625
20 ihp_027:8 0.427310625
21 ihp_027:29 0.32882191200000005
22 ihp_027:30 0.32882191200000005
23 ihp_027:31 0.32882191200000005
24 ihp_027:32 0.32882191200000005
25 ihp_027:33 0.32882191200000005
26 ihp_027:34 0.32882191200000005
27 ihp_027:35 0.32882191200000005
28 ihp_027:36 0.32882191200000005
29 ihp_027:37 0.32882191200000005
30 ihp_027:9 0.32882191200000005
31 ihp_027:38 0.4363025583333333
32 ihp_027:39 0.4363025583333333
33 ihp_027:40 0.4363025583333333
34 ihp_027:41 0.4363025583333333
35 ihp_027:42 0.4363025583333333
36 ihp_027:43 0.4363025583333333
37 ihp_027:44 0.4363025583333333
38 ihp_027:45 0.4363025583333333
39 ihp_027:46 0.4363025583333333
40 ihp_027:47 0.4363025583333333
41 ihp_027:48 0.4363025583333333
42 ihp_027:11 0.4363025583333333
43 ihp_027:49 0.2791484000000001
44 ihp_027:50 0.2791484000000001
45 ihp_027:12 0.2791484000000001
46 ihp_027:51 0.46351866
47 ihp_027:52 0.46351866
48 ihp_027:53 0.46351866
49 ihp_027:54 0.46351866
50 ihp_027:55 0.46351866
51 ihp_027:56 0.46351866
52 ihp_027:57 0.46351866
53 ihp_027:58 0.46351866
54 ihp_027:59 0.46351866
55 ihp_027:14 0.46351866
*RES
1 drv:X ihp_027:15 3.6137812499999997
2 ihp_027:15 ihp_027:16 3.6137812499999997
3 ihp_027:16 ihp_027:17 3.6137812499999997
4 ihp_027:17 ihp_027:18 3.6137812499999997
5 ihp_027:18 ihp_027:1 3.6137812499999997
6 ihp_027:2 ihp_027:3 0.5664999999999999
7 ihp_027:3 ihp_027:4 0.47122499999999995
8 ihp_027:5 ihp_027:19 3.56484375
9 ihp_027:19 ihp_027:20 3.56484375
10 ihp_027:20 ihp_027:21 3.56484375
11 ihp_027:21 ihp_027:22 3.56484375
12 ihp_027:22 ld4:B 3.56484375
13 ld4:B ihp_027:23 3.7673437499999998
14 ihp_027:23 ihp_027:24 3.7673437499999998
15 ihp_027:24 ihp_027:25 3.7673437499999998
16 ihp_027:25 ihp_027:6 3.7673437499999998
17 ihp_027:7 ihp_027:26 2.3657812499999995
18 ihp_027:26 ihp_027:27 2.3657812499999995
19 ihp_027:27 ihp_027:28 2.3657812499999995
20 ihp_027:28 ihp_027:8 2.3657812499999995
21 drv:X ihp_027:29 4.033546875
22 ihp_027:29 ihp_027:30 4.033546875
23 ihp_027:30 ihp_027:31 4.033546875
24 ihp_027:31 ihp_027:32 4.033546875
25 ihp_027:32 ihp_027:33 4.033546875
26 ihp_027:33 ihp_027:34 4.033546875
27 ihp_027:34 ihp_027:35 4.033546875
28 ihp_027:35 ihp_027:36 4.033546875
29 ihp_027:36 ihp_027:37 4.033546875
30 ihp_027:37 ihp_027:9 4.033546875
31 ihp_027:10 ihp_027:38 2.415564583333333
32 ihp_027:38 ihp_027:39 2.415564583333333
33 ihp_027:39 ihp_027:40 2.415564583333333
34 ihp_027:40 ihp_027:41 2.415564583333333
35 ihp_027:41 ihp_027:42 2.415564583333333
36 ihp_027:42 ihp_027:43 2.415564583333333
37 ihp_027:43 ihp_027:44 2.415564583333333
38 ihp_027:44 ihp_027:45 2.415564583333333
39 ihp_027:45 ihp_027:46 2.415564583333333
40 ihp_027:46 ihp_027:47 2.415564583333333
41 ihp_027:47 ihp_027:48 2.415564583333333
42 ihp_027:48 ihp_027:11 2.415564583333333
43 ihp_027:9 ihp_027:49 3.42421875
44 ihp_027:49 ihp_027:50 3.42421875
45 ihp_027:50 ihp_027:12 3.42421875
46 ihp_027:13 ihp_027:51 2.5662449999999994
47 ihp_027:51 ihp_027:52 2.5662449999999994
48 ihp_027:52 ihp_027:53 2.5662449999999994
49 ihp_027:53 ihp_027:54 2.5662449999999994
50 ihp_027:54 ihp_027:55 2.5662449999999994
51 ihp_027:55 ihp_027:56 2.5662449999999994
52 ihp_027:56 ihp_027:57 2.5662449999999994
53 ihp_027:57 ihp_027:58 2.5662449999999994
54 ihp_027:58 ihp_027:59 2.5662449999999994
55 ihp_027:59 ihp_027:14 2.5662449999999994
56 ld1:A ihp_027:14 20.0
57 ld2:B ihp_027:8 20.0
58 ld3:S ihp_027:11 20.0
59 ld5:B ihp_027:4 20.0
60 ihp_027:1 ihp_027:2 20.0
61 ihp_027:5 ihp_027:3 20.0
62 ihp_027:6 ihp_027:7 20.0
63 ihp_027:9 ihp_027:10 20.0
64 ihp_027:12 ihp_027:13 20.0
*END
