*SPEF "IEEE 1481-1998"
*DESIGN "ladder3"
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

*NAME_MAP
*1 ladder3
*2 drv
*3 ld

*D_NET *1 3
*CONN
*I *2:Y O
*I *3:A I
*CAP
1 *2:Y 1
2 *1:1 1
3 *3:A 1
*RES
1 *2:Y *1:1 1000
2 *1:1 *3:A 1000
*END
