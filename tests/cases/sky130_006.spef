*SPEF "IEEE 1481-1998"
*DESIGN "sky130_006"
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

*D_NET sky130_006 5.774963811730002
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld2:B1 I *D sky130_fd_sc_hd__o21ai_1
*I ld3:A I *D sky130_fd_sc_hd__nor2_2
*I ld4:A I *D sky130_fd_sc_hd__clkbuf_4
*CAP
1 sky130_006:16 0.23050575029999995
2 sky130_006:2 0.23050575029999995
3 sky130_006:17 0.27514614946500004
4 sky130_006:4 0.27514614946500004
5 sky130_006:5 0.01752523245
6 sky130_006:18 0.29891482984999995
7 sky130_006:19 0.29891482984999995
8 sky130_006:7 0.29891482984999995
9 sky130_006:8 0.15467021534999997
10 sky130_006:20 0.3235028093733334
11 sky130_006:21 0.3235028093733334
12 sky130_006:10 0.3235028093733334
13 sky130_006:22 0.32733530339999994
14 sky130_006:23 0.32733530339999994
15 sky130_006:24 0.32733530339999994
16 sky130_006:11 0.32733530339999994
17 sky130_006:25 0.35371760828250004
18 sky130_006:26 0.35371760828250004
19 sky130_006:27 0.35371760828250004
20 sky130_006:13 0.35371760828250004
*RES
1 sky130_006:1 sky130_006:16 0.4214333333333333
2 sky130_006:16 sky130_006:2 0.4214333333333333
3 sky130_006:3 sky130_006:17 3.154017857142857
4 sky130_006:17 sky130_006:4 3.154017857142857
5 sky130_006:4 sky130_006:5 0.20089285714285712
6 sky130_006:6 sky130_006:18 0.5465055555555556
7 sky130_006:18 sky130_006:19 0.5465055555555556
8 sky130_006:19 sky130_006:7 0.5465055555555556
9 sky130_006:7 sky130_006:8 0.28278333333333333
10 sky130_006:9 sky130_006:20 3.7083333333333335
11 sky130_006:20 sky130_006:21 3.7083333333333335
12 sky130_006:21 sky130_006:10 3.7083333333333335
13 sky130_006:1 sky130_006:22 0.5984666666666667
14 sky130_006:22 sky130_006:23 0.5984666666666667
15 sky130_006:23 sky130_006:24 0.5984666666666667
16 sky130_006:24 sky130_006:11 0.5984666666666667
17 sky130_006:12 sky130_006:25 4.054687499999999
18 sky130_006:25 sky130_006:26 4.054687499999999
19 sky130_006:26 sky130_006:27 4.054687499999999
20 sky130_006:27 sky130_006:13 4.054687499999999
21 drv:Y sky130_006:14 4.5
22 sky130_006:14 sky130_006:1 3.41
23 ld1:B1 sky130_006:10 4.5
24 ld2:B1 sky130_006:4 4.5
25 ld3:A sky130_006:15 4.5
26 sky130_006:15 sky130_006:8 3.41
27 ld4:A sky130_006:13 4.5
28 sky130_006:3 sky130_006:2 3.41
29 sky130_006:5 sky130_006:6 3.41
30 sky130_006:9 sky130_006:7 3.41
31 sky130_006:12 sky130_006:11 3.41
*END
