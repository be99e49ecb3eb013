*SPEF "IEEE 1481-1998"
*DESIGN "ladder3_kohm"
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
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET ladder3_kohm 3000
*CONN
*I drv:Y O
*I ld:A I
*CAP
1 drv:Y 1000
2 ladder3_kohm:1 1000
3 ld:A 1000
*RES
1 drv:Y ladder3_kohm:1 1
2 ladder3_kohm:1 ld:A 1
*END
