*SPEF "IEEE 1481-1998"
*DESIGN "sky130_035"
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

*D_NET sky130_035 11.20762815133
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B I *D sky130_fd_sc_hd__nor2_2
*CAP
1 sky130_035:6 0.38849096480615397
2 sky130_035:7 0.38849096480615397
3 sky130_035:8 0.38849096480615397
4 sky130_035:9 0.38849096480615397
5 sky130_035:10 0.38849096480615397
6 sky130_035:11 0.38849096480615397
7 sky130_035:12 0.38849096480615397
8 sky130_035:13 0.38849096480615397
9 sky130_035:14 0.38849096480615397
10 sky130_035:15 0.38849096480615397
11 sky130_035:16 0.38849096480615397
12 sky130_035:17 0.38849096480615397
13 sky130_035:2 0.38849096480615397
14 sky130_035:18 0.41048304058999996
15 sky130_035:19 0.41048304058999996
16 sky130_035:20 0.41048304058999996
17 sky130_035:21 0.41048304058999996
18 sky130_035:22 0.41048304058999996
19 sky130_035:23 0.41048304058999996
20 sky130_035:24 0.41048304058999996
21 sky130_035:25 0.41048304058999996
22 sky130_035:26 0.41048304058999996
23 sky130_035:27 0.41048304058999996
24 sky130_035:28 0.41048304058999996
25 sky130_035:29 0.41048304058999996
26 sky130_035:30 0.41048304058999996
27 sky130_035:31 0.41048304058999996
28 sky130_035:4 0.41048304058999996
*RES
1 sky130_035:1 sky130_035:6 4.453296703296703
2 sky130_035:6 sky130_035:7 4.453296703296703
3 sky130_035:7 sky130_035:8 4.453296703296703
4 sky130_035:8 sky130_035:9 4.453296703296703
5 sky130_035:9 sky130_035:10 4.453296703296703
6 sky130_035:10 sky130_035:11 4.453296703296703
7 sky130_035:11 sky130_035:12 4.453296703296703
8 sky130_035:12 sky130_035:13 4.453296703296703
9 sky130_035:13 sky130_035:14 4.453296703296703
10 sky130_035:14 sky130_035:15 4.453296703296703
11 sky130_035:15 sky130_035:16 4.453296703296703
12 sky130_035:16 sky130_035:17 4.453296703296703
13 sky130_035:17 sky130_035:2 4.453296703296703
14 sky130_035:3 sky130_035:18 0.7504855555555557
15 sky130_035:18 sky130_035:19 0.7504855555555557
16 sky130_035:19 sky130_035:20 0.7504855555555557
17 sky130_035:20 sky130_035:21 0.7504855555555557
18 sky130_035:21 sky130_035:22 0.7504855555555557
19 sky130_035:22 sky130_035:23 0.7504855555555557
20 sky130_035:23 sky130_035:24 0.7504855555555557
21 sky130_035:24 sky130_035:25 0.7504855555555557
22 sky130_035:25 sky130_035:26 0.7504855555555557
23 sky130_035:26 sky130_035:27 0.7504855555555557
24 sky130_035:27 sky130_035:28 0.7504855555555557
25 sky130_035:28 sky130_035:29 0.7504855555555557
26 sky130_035:29 sky130_035:30 0.7504855555555557
27 sky130_035:30 sky130_035:31 0.7504855555555557
28 sky130_035:31 sky130_035:4 0.7504855555555557
29 drv:Y sky130_035:1 4.5
30 ld1:B sky130_035:5 4.5
31 sky130_035:5 sky130_035:4 3.41
32 sky130_035:2 sky130_035:3 3.41
*END
