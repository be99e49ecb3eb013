*SPEF "IEEE 1481-1998"
*DESIGN "no_driver"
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

*D_NET no_driver 3
*CONN
*I ld1:A I
*I ld2:A I
*CAP
1 ld1:A 1
2 ld2:A 2
*RES
1 ld1:A ld2:A 100
*END
