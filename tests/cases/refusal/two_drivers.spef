*SPEF "IEEE 1481-1998"
*DESIGN "two_drivers"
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

*D_NET two_drivers 3
*CONN
*I drv1:Y O
*I drv2:Y O
*I ld:A I
*CAP
1 two_drivers:1 1
2 ld:A 2
*RES
1 drv1:Y two_drivers:1 100
2 drv2:Y two_drivers:1 100
3 two_drivers:1 ld:A 100
*END
