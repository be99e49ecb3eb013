*SPEF "IEEE 1481-1998"
*DESIGN "sky130_049"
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

*D_NET sky130_049 23.976297625580013
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:A1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_049:6 0.3878328040433334
2 sky130_049:7 0.3878328040433334
3 sky130_049:8 0.3878328040433334
4 sky130_049:9 0.3878328040433334
5 sky130_049:10 0.3878328040433334
6 sky130_049:11 0.3878328040433334
7 sky130_049:12 0.3878328040433334
8 sky130_049:13 0.3878328040433334
9 sky130_049:14 0.3878328040433334
10 sky130_049:15 0.3878328040433334
11 sky130_049:16 0.3878328040433334
12 sky130_049:17 0.3878328040433334
13 sky130_049:18 0.3878328040433334
14 sky130_049:19 0.3878328040433334
15 sky130_049:20 0.3878328040433334
16 sky130_049:21 0.3878328040433334
17 sky130_049:22 0.3878328040433334
18 sky130_049:23 0.3878328040433334
19 sky130_049:24 0.3878328040433334
20 sky130_049:25 0.3878328040433334
21 sky130_049:26 0.3878328040433334
22 sky130_049:27 0.3878328040433334
23 sky130_049:28 0.3878328040433334
24 sky130_049:29 0.3878328040433334
25 sky130_049:30 0.3878328040433334
26 sky130_049:31 0.3878328040433334
27 sky130_049:32 0.3878328040433334
28 sky130_049:33 0.3878328040433334
29 sky130_049:34 0.3878328040433334
30 sky130_049:35 0.3878328040433334
31 sky130_049:36 0.3878328040433334
32 sky130_049:37 0.3878328040433334
33 sky130_049:2 0.3878328040433334
34 sky130_049:38 0.41399315156111105
35 sky130_049:39 0.41399315156111105
36 sky130_049:40 0.41399315156111105
37 sky130_049:41 0.41399315156111105
38 sky130_049:42 0.41399315156111105
39 sky130_049:43 0.41399315156111105
40 sky130_049:44 0.41399315156111105
41 sky130_049:45 0.41399315156111105
42 sky130_049:46 0.41399315156111105
43 sky130_049:47 0.41399315156111105
44 sky130_049:48 0.41399315156111105
45 sky130_049:49 0.41399315156111105
46 sky130_049:50 0.41399315156111105
47 sky130_049:51 0.41399315156111105
48 sky130_049:52 0.41399315156111105
49 sky130_049:53 0.41399315156111105
50 sky130_049:54 0.41399315156111105
51 sky130_049:55 0.41399315156111105
52 sky130_049:56 0.41399315156111105
53 sky130_049:57 0.41399315156111105
54 sky130_049:58 0.41399315156111105
55 sky130_049:59 0.41399315156111105
56 sky130_049:60 0.41399315156111105
57 sky130_049:61 0.41399315156111105
58 sky130_049:62 0.41399315156111105
59 sky130_049:63 0.41399315156111105
60 sky130_049:4 0.41399315156111105
*RES
1 sky130_049:1 sky130_049:6 4.4457521645021645
2 sky130_049:6 sky130_049:7 4.4457521645021645
3 sky130_049:7 sky130_049:8 4.4457521645021645
4 sky130_049:8 sky130_049:9 4.4457521645021645
5 sky130_049:9 sky130_049:10 4.4457521645021645
6 sky130_049:10 sky130_049:11 4.4457521645021645
7 sky130_049:11 sky130_049:12 4.4457521645021645
8 sky130_049:12 sky130_049:13 4.4457521645021645
9 sky130_049:13 sky130_049:14 4.4457521645021645
10 sky130_049:14 sky130_049:15 4.4457521645021645
11 sky130_049:15 sky130_049:16 4.4457521645021645
12 sky130_049:16 sky130_049:17 4.4457521645021645
13 sky130_049:17 sky130_049:18 4.4457521645021645
14 sky130_049:18 sky130_049:19 4.4457521645021645
15 sky130_049:19 sky130_049:20 4.4457521645021645
16 sky130_049:20 sky130_049:21 4.4457521645021645
17 sky130_049:21 sky130_049:22 4.4457521645021645
18 sky130_049:22 sky130_049:23 4.4457521645021645
19 sky130_049:23 sky130_049:24 4.4457521645021645
20 sky130_049:24 sky130_049:25 4.4457521645021645
21 sky130_049:25 sky130_049:26 4.4457521645021645
22 sky130_049:26 sky130_049:27 4.4457521645021645
23 sky130_049:27 sky130_049:28 4.4457521645021645
24 sky130_049:28 sky130_049:29 4.4457521645021645
25 sky130_049:29 sky130_049:30 4.4457521645021645
26 sky130_049:30 sky130_049:31 4.4457521645021645
27 sky130_049:31 sky130_049:32 4.4457521645021645
28 sky130_049:32 sky130_049:33 4.4457521645021645
29 sky130_049:33 sky130_049:34 4.4457521645021645
30 sky130_049:34 sky130_049:35 4.4457521645021645
31 sky130_049:35 sky130_049:36 4.4457521645021645
32 sky130_049:36 sky130_049:37 4.4457521645021645
33 sky130_049:37 sky130_049:2 4.4457521645021645
34 sky130_049:3 sky130_049:38 0.756903086419753
35 sky130_049:38 sky130_049:39 0.756903086419753
36 sky130_049:39 sky130_049:40 0.756903086419753
37 sky130_049:40 sky130_049:41 0.756903086419753
38 sky130_049:41 sky130_049:42 0.756903086419753
39 sky130_049:42 sky130_049:43 0.756903086419753
40 sky130_049:43 sky130_049:44 0.756903086419753
41 sky130_049:44 sky130_049:45 0.756903086419753
42 sky130_049:45 sky130_049:46 0.756903086419753
43 sky130_049:46 sky130_049:47 0.756903086419753
44 sky130_049:47 sky130_049:48 0.756903086419753
45 sky130_049:48 sky130_049:49 0.756903086419753
46 sky130_049:49 sky130_049:50 0.756903086419753
47 sky130_049:50 sky130_049:51 0.756903086419753
48 sky130_049:51 sky130_049:52 0.756903086419753
49 sky130_049:52 sky130_049:53 0.756903086419753
50 sky130_049:53 sky130_049:54 0.756903086419753
51 sky130_049:54 sky130_049:55 0.756903086419753
52 sky130_049:55 sky130_049:56 0.756903086419753
53 sky130_049:56 sky130_049:57 0.756903086419753
54 sky130_049:57 sky130_049:58 0.756903086419753
55 sky130_049:58 sky130_049:59 0.756903086419753
56 sky130_049:59 sky130_049:60 0.756903086419753
57 sky130_049:60 sky130_049:61 0.756903086419753
58 sky130_049:61 sky130_049:62 0.756903086419753
59 sky130_049:62 sky130_049:63 0.756903086419753
60 sky130_049:63 sky130_049:4 0.756903086419753
61 drv:Y sky130_049:1 4.5
62 ld1:A1 sky130_049:5 4.5
63 sky130_049:5 sky130_049:4 3.41
64 sky130_049:2 sky130_049:3 3.41
*END
