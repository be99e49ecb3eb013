*SPEF "IEEE 1481-1998"
*DESIGN "coupling"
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

*D_NET victim 3.5
*CONN
*I drv1:Y O
*I ld1:A I
*CAP
1 victim:1 2
2 ld1:A 1
3 victim:1 aggressor:1 0.5
*RES
1 drv1:Y victim:1 100
2 victim:1 ld1:A 100
*END

*D_NET aggressor 3.5
*CONN
*I drv2:Y O
*I ld2:A I
*CAP
1 aggressor:1 2
2 ld2:A 1
3 aggressor:1 victim:1 0.5
*RES
1 drv2:Y aggressor:1 100
2 aggressor:1 ld2:A 100
*END
