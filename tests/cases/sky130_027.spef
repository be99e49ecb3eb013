*SPEF "IEEE 1481-1998"
*DESIGN "sky130_027"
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

*D_NET sky130_027 4.886748193600001
*CONN
*I drv:Y O *D sky130_fd_sc_hd__o21ai_1
*I ld1:B1 I *D sky130_fd_sc_hd__o21ai_1
*CAP
1 sky130_027:8 0.38867406465
2 sky130_027:9 0.38867406465
3 sky130_027:10 0.38867406465
4 sky130_027:2 0.38867406465
5 sky130_027:11 0.37022799277777774
6 sky130_027:12 0.37022799277777774
7 sky130_027:13 0.37022799277777774
8 sky130_027:14 0.37022799277777774
9 sky130_027:15 0.37022799277777774
10 sky130_027:16 0.37022799277777774
11 sky130_027:17 0.37022799277777774
12 sky130_027:18 0.37022799277777774
13 sky130_027:4 0.37022799277777774
*RES
1 sky130_027:1 sky130_027:8 0.3405541666666667
2 sky130_027:8 sky130_027:9 0.3405541666666667
3 sky130_027:9 sky130_027:10 0.3405541666666667
4 sky130_027:10 sky130_027:2 0.3405541666666667
5 sky130_027:3 sky130_027:11 0.36990740740740746
6 sky130_027:11 sky130_027:12 0.36990740740740746
7 sky130_027:12 sky130_027:13 0.36990740740740746
8 sky130_027:13 sky130_027:14 0.36990740740740746
9 sky130_027:14 sky130_027:15 0.36990740740740746
10 sky130_027:15 sky130_027:16 0.36990740740740746
11 sky130_027:16 sky130_027:17 0.36990740740740746
12 sky130_027:17 sky130_027:18 0.36990740740740746
13 sky130_027:18 sky130_027:4 0.36990740740740746
14 drv:Y sky130_027:5 4.5
15 sky130_027:5 sky130_027:1 3.41
16 ld1:B1 sky130_027:6 4.5
17 sky130_027:6 sky130_027:7 3.41
18 sky130_027:7 sky130_027:4 3.41
19 sky130_027:2 sky130_027:3 3.41
*END
