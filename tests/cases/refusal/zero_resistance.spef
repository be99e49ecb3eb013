*SPEF "IEEE 1481-1998"
*DESIGN "zero_resistance"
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

*D_NET zero_resistance 3
*CONN
*I drv:Y O
*I ld:A I
*CAP
1 zero_resistance:1 1
2 ld:A 2
*RES
1 drv:Y zero_resistance:1 100
2 zero_resistance:1 ld:A 0
*END
