*SPEF "ieee 1481-1999"
*DESIGN "coupled"
*DATE "21 December 2026"
*VENDOR "PARE"
*PROGRAM "hand case"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a I
b I
y O
z O

*D_NET a 14
*CONN
*P a I
*P y O
*CAP
1 a 1
2 a:1 2
3 y 3
4 a:1 b:1 5
5 y b 3
*RES
1 a a:1 100
2 a:1 y 200
*END

*D_NET b 13
*CONN
*P b I
*P z O
*CAP
1 b 4
2 b:1 1
3 z 0
4 b:1 a:1 5
5 b y 3
*RES
1 b b:1 50
2 b:1 z 50
*END
