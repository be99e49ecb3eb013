*SPEF "IEEE 1481-1998"
*DESIGN "via_junction"
*DATE ""
*VENDOR "PARE"
*PROGRAM "PARE test cases"
*VERSION "0.1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET via_junction 12.6
*CONN
*I drv:Y O
*I ld1:A I
*I ld2:A I
*I ld3:A I
*CAP
1 drv:Y 1.5
2 via_junction:1 3.0
3 via_junction:3 2.5
4 ld1:A 1.8
5 ld2:A 2.2
6 ld3:A 1.6
*RES
1 drv:Y via_junction:1 120
2 via_junction:1 via_junction:2 4.5
3 via_junction:2 via_junction:3 80
4 via_junction:3 ld1:A 60
5 via_junction:2 via_junction:4 95
6 via_junction:4 via_junction:5 4.5
7 via_junction:5 ld2:A 40
8 via_junction:4 ld3:A 70
*END
