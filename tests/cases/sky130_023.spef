*SPEF "IEEE 1481-1998"
*DESIGN "sky130_023"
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

*D_NET sky130_023 33.48580320727999
*CONN
*I drv:Y O *D sky130_fd_sc_hd__nor2_2
*I ld1:A1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_023:8 0.4435523648732142
2 sky130_023:9 0.4435523648732142
3 sky130_023:10 0.4435523648732142
4 sky130_023:11 0.4435523648732142
5 sky130_023:12 0.4435523648732142
6 sky130_023:13 0.4435523648732142
7 sky130_023:14 0.4435523648732142
8 sky130_023:15 0.4435523648732142
9 sky130_023:16 0.4435523648732142
10 sky130_023:17 0.4435523648732142
11 sky130_023:18 0.4435523648732142
12 sky130_023:19 0.4435523648732142
13 sky130_023:20 0.4435523648732142
14 sky130_023:21 0.4435523648732142
15 sky130_023:22 0.4435523648732142
16 sky130_023:23 0.4435523648732142
17 sky130_023:24 0.4435523648732142
18 sky130_023:25 0.4435523648732142
19 sky130_023:26 0.4435523648732142
20 sky130_023:27 0.4435523648732142
21 sky130_023:28 0.4435523648732142
22 sky130_023:29 0.4435523648732142
23 sky130_023:30 0.4435523648732142
24 sky130_023:31 0.4435523648732142
25 sky130_023:32 0.4435523648732142
26 sky130_023:33 0.4435523648732142
27 sky130_023:34 0.4435523648732142
28 sky130_023:35 0.4435523648732142
29 sky130_023:36 0.4435523648732142
30 sky130_023:37 0.4435523648732142
31 sky130_023:38 0.4435523648732142
32 sky130_023:39 0.4435523648732142
33 sky130_023:40 0.4435523648732142
34 sky130_023:41 0.4435523648732142
35 sky130_023:42 0.4435523648732142
36 sky130_023:43 0.4435523648732142
37 sky130_023:44 0.4435523648732142
38 sky130_023:45 0.4435523648732142
39 sky130_023:46 0.4435523648732142
40 sky130_023:47 0.4435523648732142
41 sky130_023:48 0.4435523648732142
42 sky130_023:49 0.4435523648732142
43 sky130_023:50 0.4435523648732142
44 sky130_023:51 0.4435523648732142
45 sky130_023:52 0.4435523648732142
46 sky130_023:53 0.4435523648732142
47 sky130_023:54 0.4435523648732142
48 sky130_023:55 0.4435523648732142
49 sky130_023:56 0.4435523648732142
50 sky130_023:57 0.4435523648732142
51 sky130_023:58 0.4435523648732142
52 sky130_023:59 0.4435523648732142
53 sky130_023:60 0.4435523648732142
54 sky130_023:61 0.4435523648732142
55 sky130_023:62 0.4435523648732142
56 sky130_023:2 0.4435523648732142
57 sky130_023:63 0.37595090323391306
58 sky130_023:64 0.37595090323391306
59 sky130_023:65 0.37595090323391306
60 sky130_023:66 0.37595090323391306
61 sky130_023:67 0.37595090323391306
62 sky130_023:68 0.37595090323391306
63 sky130_023:69 0.37595090323391306
64 sky130_023:70 0.37595090323391306
65 sky130_023:71 0.37595090323391306
66 sky130_023:72 0.37595090323391306
67 sky130_023:73 0.37595090323391306
68 sky130_023:74 0.37595090323391306
69 sky130_023:75 0.37595090323391306
70 sky130_023:76 0.37595090323391306
71 sky130_023:77 0.37595090323391306
72 sky130_023:78 0.37595090323391306
73 sky130_023:79 0.37595090323391306
74 sky130_023:80 0.37595090323391306
75 sky130_023:81 0.37595090323391306
76 sky130_023:82 0.37595090323391306
77 sky130_023:83 0.37595090323391306
78 sky130_023:84 0.37595090323391306
79 sky130_023:4 0.37595090323391306
*RES
1 sky130_023:1 sky130_023:8 0.3886382440476191
2 sky130_023:8 sky130_023:9 0.3886382440476191
3 sky130_023:9 sky130_023:10 0.3886382440476191
4 sky130_023:10 sky130_023:11 0.3886382440476191
5 sky130_023:11 sky130_023:12 0.3886382440476191
6 sky130_023:12 sky130_023:13 0.3886382440476191
7 sky130_023:13 sky130_023:14 0.3886382440476191
8 sky130_023:14 sky130_023:15 0.3886382440476191
9 sky130_023:15 sky130_023:16 0.3886382440476191
10 sky130_023:16 sky130_023:17 0.3886382440476191
11 sky130_023:17 sky130_023:18 0.3886382440476191
12 sky130_023:18 sky130_023:19 0.3886382440476191
13 sky130_023:19 sky130_023:20 0.3886382440476191
14 sky130_023:20 sky130_023:21 0.3886382440476191
15 sky130_023:21 sky130_023:22 0.3886382440476191
16 sky130_023:22 sky130_023:23 0.3886382440476191
17 sky130_023:23 sky130_023:24 0.3886382440476191
18 sky130_023:24 sky130_023:25 0.3886382440476191
19 sky130_023:25 sky130_023:26 0.3886382440476191
20 sky130_023:26 sky130_023:27 0.3886382440476191
21 sky130_023:27 sky130_023:28 0.3886382440476191
22 sky130_023:28 sky130_023:29 0.3886382440476191
23 sky130_023:29 sky130_023:30 0.3886382440476191
24 sky130_023:30 sky130_023:31 0.3886382440476191
25 sky130_023:31 sky130_023:32 0.3886382440476191
26 sky130_023:32 sky130_023:33 0.3886382440476191
27 sky130_023:33 sky130_023:34 0.3886382440476191
28 sky130_023:34 sky130_023:35 0.3886382440476191
29 sky130_023:35 sky130_023:36 0.3886382440476191
30 sky130_023:36 sky130_023:37 0.3886382440476191
31 sky130_023:37 sky130_023:38 0.3886382440476191
32 sky130_023:38 sky130_023:39 0.3886382440476191
33 sky130_023:39 sky130_023:40 0.3886382440476191
34 sky130_023:40 sky130_023:41 0.3886382440476191
35 sky130_023:41 sky130_023:42 0.3886382440476191
36 sky130_023:42 sky130_023:43 0.3886382440476191
37 sky130_023:43 sky130_023:44 0.3886382440476191
38 sky130_023:44 sky130_023:45 0.3886382440476191
39 sky130_023:45 sky130_023:46 0.3886382440476191
40 sky130_023:46 sky130_023:47 0.3886382440476191
41 sky130_023:47 sky130_023:48 0.3886382440476191
42 sky130_023:48 sky130_023:49 0.3886382440476191
43 sky130_023:49 sky130_023:50 0.3886382440476191
44 sky130_023:50 sky130_023:51 0.3886382440476191
45 sky130_023:51 sky130_023:52 0.3886382440476191
46 sky130_023:52 sky130_023:53 0.3886382440476191
47 sky130_023:53 sky130_023:54 0.3886382440476191
48 sky130_023:54 sky130_023:55 0.3886382440476191
49 sky130_023:55 sky130_023:56 0.3886382440476191
50 sky130_023:56 sky130_023:57 0.3886382440476191
51 sky130_023:57 sky130_023:58 0.3886382440476191
52 sky130_023:58 sky130_023:59 0.3886382440476191
53 sky130_023:59 sky130_023:60 0.3886382440476191
54 sky130_023:60 sky130_023:61 0.3886382440476191
55 sky130_023:61 sky130_023:62 0.3886382440476191
56 sky130_023:62 sky130_023:2 0.3886382440476191
57 sky130_023:3 sky130_023:63 0.37562536231884064
58 sky130_023:63 sky130_023:64 0.37562536231884064
59 sky130_023:64 sky130_023:65 0.37562536231884064
60 sky130_023:65 sky130_023:66 0.37562536231884064
61 sky130_023:66 sky130_023:67 0.37562536231884064
62 sky130_023:67 sky130_023:68 0.37562536231884064
63 sky130_023:68 sky130_023:69 0.37562536231884064
64 sky130_023:69 sky130_023:70 0.37562536231884064
65 sky130_023:70 sky130_023:71 0.37562536231884064
66 sky130_023:71 sky130_023:72 0.37562536231884064
67 sky130_023:72 sky130_023:73 0.37562536231884064
68 sky130_023:73 sky130_023:74 0.37562536231884064
69 sky130_023:74 sky130_023:75 0.37562536231884064
70 sky130_023:75 sky130_023:76 0.37562536231884064
71 sky130_023:76 sky130_023:77 0.37562536231884064
72 sky130_023:77 sky130_023:78 0.37562536231884064
73 sky130_023:78 sky130_023:79 0.37562536231884064
74 sky130_023:79 sky130_023:80 0.37562536231884064
75 sky130_023:80 sky130_023:81 0.37562536231884064
76 sky130_023:81 sky130_023:82 0.37562536231884064
77 sky130_023:82 sky130_023:83 0.37562536231884064
78 sky130_023:83 sky130_023:84 0.37562536231884064
79 sky130_023:84 sky130_023:4 0.37562536231884064
80 drv:Y sky130_023:5 4.5
81 sky130_023:5 sky130_023:1 3.41
82 ld1:A1 sky130_023:6 4.5
83 sky130_023:6 sky130_023:7 3.41
84 sky130_023:7 sky130_023:4 3.41
85 sky130_023:2 sky130_023:3 3.41
*END
