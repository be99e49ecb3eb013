*SPEF "IEEE 1481-1998"
*DESIGN "ihp_020"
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

*D_NET ihp_020 4.737540599999999
*CONN
*I drv:Y O *D sg13g2_nand2_1
*I ld1:A I *D sg13g2_nand2_1
*I ld2:A I *D sg13g2_inv_1
*I ld3:A0 I *D sg13g2_mux2_1
*I ld4:B I *D sg13g2_nand2_1
*I ld5:A I *D sg13g2_buf_8
*I ld6:B I *D sg13g2_nand2_1
*I ld7:B I *D sg13g2_nand2b_1
*CAP
1 ihp_020:2 0.17416799999999996
2 ihp_020:4 0.02760492
3 ihp_020:36 0.26575584
4 ihp_020:6 0.26575584
5 ihp_020:8 0.114696
6 ihp_020:10 0.07298928
7 ihp_020:37 0.249688
8 ihp_020:12 0.249688
9 ihp_020:13 0.44963268000000006
10 ihp_020:15 0.26432
11 ihp_020:16 0.407808
12 ihp_020:18 0.30037896000000003
13 ihp_020:38 0.35933184000000007
14 ihp_020:39 0.35933184000000007
15 ihp_020:19 0.35933184000000007
16 ihp_020:40 0.273524
17 ihp_020:21 0.273524
18 ihp_020:22 0.11233599999999998
19 ihp_020:24 0.15767556000000005
*RES
1 ihp_020:1 ihp_020:2 0.4750874999999999
2 ihp_020:3 ihp_020:4 0.07596249999999999
3 ihp_020:5 ihp_020:36 0.7312999999999998
4 ihp_020:36 ihp_020:6 0.7312999999999998
5 ihp_020:7 ihp_020:8 0.3128625
6 ihp_020:9 ihp_020:10 0.20084999999999997
7 ihp_020:11 ihp_020:37 0.6810874999999998
8 ihp_020:37 ihp_020:12 0.6810874999999998
9 ihp_020:6 ihp_020:13 1.2372874999999997
10 ihp_020:14 ihp_020:15 0.7209999999999999
11 ihp_020:12 ihp_020:16 1.1123999999999998
12 ihp_020:17 ihp_020:18 0.8265749999999998
13 ihp_020:5 ihp_020:38 0.9887999999999998
14 ihp_020:38 ihp_020:39 0.9887999999999998
15 ihp_020:39 ihp_020:19 0.9887999999999998
16 ihp_020:20 ihp_020:40 0.7461062499999999
17 ihp_020:40 ihp_020:21 0.7461062499999999
18 ihp_020:21 ihp_020:22 0.30642499999999995
19 ihp_020:23 ihp_020:24 0.4338874999999999
20 drv:Y ihp_020:25 20.0
21 ihp_020:25 ihp_020:1 20.0
22 ihp_020:1 ihp_020:5 20.0
23 ld1:A ihp_020:26 20.0
24 ihp_020:26 ihp_020:21 20.0
25 ld2:A ihp_020:27 20.0
26 ihp_020:27 ihp_020:28 20.0
27 ihp_020:28 ihp_020:4 20.0
28 ld3:A0 ihp_020:29 20.0
29 ihp_020:29 ihp_020:8 20.0
30 ihp_020:8 ihp_020:9 20.0
31 ld4:B ihp_020:30 20.0
32 ihp_020:30 ihp_020:15 20.0
33 ld5:A ihp_020:31 20.0
34 ihp_020:31 ihp_020:32 20.0
35 ihp_020:32 ihp_020:24 20.0
36 ld6:B ihp_020:33 20.0
37 ihp_020:33 ihp_020:34 20.0
38 ihp_020:34 ihp_020:18 20.0
39 ld7:B ihp_020:35 20.0
40 ihp_020:35 ihp_020:12 20.0
41 ihp_020:2 ihp_020:3 20.0
42 ihp_020:7 ihp_020:6 20.0
43 ihp_020:11 ihp_020:10 20.0
44 ihp_020:14 ihp_020:13 20.0
45 ihp_020:16 ihp_020:17 20.0
46 ihp_020:20 ihp_020:19 20.0
47 ihp_020:22 ihp_020:23 20.0
*END
