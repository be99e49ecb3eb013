*SPEF "IEEE 1481-1998"
*DESIGN "ihp_006"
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

*D_NET ihp_006 28.501130300000014
*CONN
*I drv:X O *D sg13g2_mux2_1
*I ld1:B I *D sg13g2_nand2b_1
*I ld2:A1 I *D sg13g2_mux2_1
*I ld3:B I *D sg13g2_nand2_1
*I ld4:B I *D sg13g2_nand2_1
*I ld5:A I *D sg13g2_nand2_1
*CAP
1 ihp_006:20 0.43184535000000007
2 ihp_006:21 0.43184535000000007
3 ihp_006:22 0.43184535000000007
4 ihp_006:2 0.43184535000000007
5 ihp_006:23 0.4338566666666666
6 ihp_006:24 0.4338566666666666
7 ihp_006:25 0.4338566666666666
8 ihp_006:26 0.4338566666666666
9 ihp_006:27 0.4338566666666666
10 ihp_006:4 0.4338566666666666
11 ihp_006:5 0.38777999999999996
12 ihp_006:28 0.44844096363636365
13 ihp_006:29 0.44844096363636365
14 ihp_006:30 0.44844096363636365
15 ihp_006:31 0.44844096363636365
16 ihp_006:32 0.44844096363636365
17 ihp_006:33 0.44844096363636365
18 ihp_006:34 0.44844096363636365
19 ihp_006:35 0.44844096363636365
20 ihp_006:36 0.44844096363636365
21 ihp_006:37 0.44844096363636365
22 ihp_006:7 0.44844096363636365
23 ihp_006:38 0.45793745999999996
24 ihp_006:39 0.45793745999999996
25 ihp_006:40 0.45793745999999996
26 ihp_006:41 0.45793745999999996
27 ihp_006:8 0.45793745999999996
28 ihp_006:42 0.3858779666666667
29 ihp_006:43 0.3858779666666667
30 ihp_006:9 0.3858779666666667
31 ihp_006:44 0.40042999999999995
32 ihp_006:45 0.40042999999999995
33 ihp_006:46 0.40042999999999995
34 ihp_006:47 0.40042999999999995
35 ihp_006:48 0.40042999999999995
36 ihp_006:11 0.40042999999999995
37 ihp_006:49 0.4309279999999999
38 ihp_006:50 0.4309279999999999
39 ihp_006:51 0.4309279999999999
40 ihp_006:52 0.4309279999999999
41 ihp_006:13 0.4309279999999999
42 ihp_006:53 0.44808181818181814
43 ihp_006:54 0.44808181818181814
44 ihp_006:55 0.44808181818181814
45 ihp_006:56 0.44808181818181814
46 ihp_006:57 0.44808181818181814
47 ihp_006:58 0.44808181818181814
48 ihp_006:59 0.44808181818181814
49 ihp_006:60 0.44808181818181814
50 ihp_006:61 0.44808181818181814
51 ihp_006:62 0.44808181818181814
52 ihp_006:14 0.44808181818181814
53 ihp_006:63 0.45511823846153854
54 ihp_006:64 0.45511823846153854
55 ihp_006:65 0.45511823846153854
56 ihp_006:66 0.45511823846153854
57 ihp_006:67 0.45511823846153854
58 ihp_006:68 0.45511823846153854
59 ihp_006:69 0.45511823846153854
60 ihp_006:70 0.45511823846153854
61 ihp_006:71 0.45511823846153854
62 ihp_006:72 0.45511823846153854
63 ihp_006:73 0.45511823846153854
64 ihp_006:74 0.45511823846153854
65 ihp_006:16 0.45511823846153854
*RES
1 ihp_006:1 ihp_006:20 2.3908874999999994
2 ihp_006:20 ihp_006:21 2.3908874999999994
3 ihp_006:21 ihp_006:22 2.3908874999999994
4 ihp_006:22 ihp_006:2 2.3908874999999994
5 ihp_006:3 ihp_006:23 2.4286541666666666
6 ihp_006:23 ihp_006:24 2.4286541666666666
7 ihp_006:24 ihp_006:25 2.4286541666666666
8 ihp_006:25 ihp_006:26 2.4286541666666666
9 ihp_006:26 ihp_006:27 2.4286541666666666
10 ihp_006:27 ihp_006:4 2.4286541666666666
11 ihp_006:4 ihp_006:5 2.1707249999999996
12 ihp_006:6 ihp_006:28 2.4827681818181815
13 ihp_006:28 ihp_006:29 2.4827681818181815
14 ihp_006:29 ihp_006:30 2.4827681818181815
15 ihp_006:30 ihp_006:31 2.4827681818181815
16 ihp_006:31 ihp_006:32 2.4827681818181815
17 ihp_006:32 ihp_006:33 2.4827681818181815
18 ihp_006:33 ihp_006:34 2.4827681818181815
19 ihp_006:34 ihp_006:35 2.4827681818181815
20 ihp_006:35 ihp_006:36 2.4827681818181815
21 ihp_006:36 ihp_006:37 2.4827681818181815
22 ihp_006:37 ihp_006:7 2.4827681818181815
23 ihp_006:7 ihp_006:38 2.5353449999999995
24 ihp_006:38 ihp_006:39 2.5353449999999995
25 ihp_006:39 ihp_006:40 2.5353449999999995
26 ihp_006:40 ihp_006:41 2.5353449999999995
27 ihp_006:41 ihp_006:8 2.5353449999999995
28 ihp_006:8 ihp_006:42 2.136391666666666
29 ihp_006:42 ihp_006:43 2.136391666666666
30 ihp_006:43 ihp_006:9 2.136391666666666
31 ihp_006:10 ihp_006:44 2.2415374999999993
32 ihp_006:44 ihp_006:45 2.2415374999999993
33 ihp_006:45 ihp_006:46 2.2415374999999993
34 ihp_006:46 ihp_006:47 2.2415374999999993
35 ihp_006:47 ihp_006:48 2.2415374999999993
36 ihp_006:48 ihp_006:11 2.2415374999999993
37 ihp_006:12 ihp_006:49 2.41226
38 ihp_006:49 ihp_006:50 2.41226
39 ihp_006:50 ihp_006:51 2.41226
40 ihp_006:51 ihp_006:52 2.41226
41 ihp_006:52 ihp_006:13 2.41226
42 ihp_006:3 ihp_006:53 2.50828409090909
43 ihp_006:53 ihp_006:54 2.50828409090909
44 ihp_006:54 ihp_006:55 2.50828409090909
45 ihp_006:55 ihp_006:56 2.50828409090909
46 ihp_006:56 ihp_006:57 2.50828409090909
47 ihp_006:57 ihp_006:58 2.50828409090909
48 ihp_006:58 ihp_006:59 2.50828409090909
49 ihp_006:59 ihp_006:60 2.50828409090909
50 ihp_006:60 ihp_006:61 2.50828409090909
51 ihp_006:61 ihp_006:62 2.50828409090909
52 ihp_006:62 ihp_006:14 2.50828409090909
53 ihp_006:15 ihp_006:63 2.5197365384615376
54 ihp_006:63 ihp_006:64 2.5197365384615376
55 ihp_006:64 ihp_006:65 2.5197365384615376
56 ihp_006:65 ihp_006:66 2.5197365384615376
57 ihp_006:66 ihp_006:67 2.5197365384615376
58 ihp_006:67 ihp_006:68 2.5197365384615376
59 ihp_006:68 ihp_006:69 2.5197365384615376
60 ihp_006:69 ihp_006:70 2.5197365384615376
61 ihp_006:70 ihp_006:71 2.5197365384615376
62 ihp_006:71 ihp_006:72 2.5197365384615376
63 ihp_006:72 ihp_006:73 2.5197365384615376
64 ihp_006:73 ihp_006:74 2.5197365384615376
65 ihp_006:74 ihp_006:16 2.5197365384615376
66 drv:X ihp_006:1 20.0
67 ld1:B ihp_006:17 20.0
68 ihp_006:17 ihp_006:13 20.0
69 ld2:A1 ihp_006:18 20.0
70 ihp_006:18 ihp_006:5 20.0
71 ld3:B ihp_006:7 20.0
72 ld4:B ihp_006:19 20.0
73 ihp_006:19 ihp_006:11 20.0
74 ld5:A ihp_006:16 20.0
75 ihp_006:2 ihp_006:3 20.0
76 ihp_006:6 ihp_006:4 20.0
77 ihp_006:9 ihp_006:10 20.0
78 ihp_006:8 ihp_006:12 20.0
79 ihp_006:15 ihp_006:14 20.0
*END
