*SPEF "IEEE 1481-1998"
*DESIGN "loop"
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

*D_NET loop 4
*CONN
*I drv:Y O
*I ld:A I
*CAP
1 loop:1 1
2 loop:3 1
3 ld:A 2
*RES
1 drv:Y loop:1 100
2 loop:1 ld:A 100
3 drv:Y loop:3 100
4 loop:3 ld:A 100
*END
