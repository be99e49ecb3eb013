*SPEF "IEEE 1481-1998"
*DESIGN "branch3"
*DATE ""
*VENDOR "PARE"
*PROGRAM "PARE test cases"
*VERSION "0.1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET branch3 6
*CONN
*I drv:Y O
*I ld2:A I
*I ld3:A I
*CAP
1 drv:Y 1
2 ld2:A 2
3 ld3:A 3
*RES
1 drv:Y ld2:A 2000
2 drv:Y ld3:A 3000
*END
