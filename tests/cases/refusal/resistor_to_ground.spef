*SPEF "IEEE 1481-1998"
*DESIGN "resistor_to_ground"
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

*D_NET n1 3
*CONN
*I drv:Y O
*I ld:A I
*CAP
1 n1:1 2
2 ld:A 1
*RES
1 drv:Y n1:1 100
2 n1:1 ld:A 100
3 n1:1 0 5000
*END
