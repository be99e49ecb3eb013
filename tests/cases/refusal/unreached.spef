*SPEF "IEEE 1481-1998"
*DESIGN "unreached"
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

*D_NET unreached 4
*CONN
*I drv:Y O
*I ld:A I
*CAP
1 unreached:1 1
2 ld:A 2
3 unreached:7 1
*RES
1 drv:Y unreached:1 100
2 unreached:1 ld:A 100
*END
