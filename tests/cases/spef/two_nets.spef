*SPEF "IEEE 1481-1998"
*DESIGN "pair"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "EXTERNAL_LOADS" "MISSING_NETS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 UH

*NAME_MAP
*1 mid\[0\]
*2 y
*3 u1
*4 u2
*5 a

*PORTS
*5 I *C 0.0 10.0 *S 12.0 15.0
*2 O *L 2.5 *C 20.0 10.0

*D_NET *1 1.5:1.65:1.8
*CONN
*I *3:Y O *D sky130_fd_sc_hd__inv_1
*I *4:A I *L 1.7:1.8:1.9
*N *1:1 *C 5.0 10.0
*CAP
1 *3:Y 0.4
2 *1:1 0.6:0.7:0.8
3 *4:A 0.3
4 *1:1 *2:1 0.25    // coupling to y
*RES
1 *3:Y *1:1 0.012
2 *1:1 *4:A 0.0155:0.016:0.0165
*END

*D_NET *2 2.85
*CONN
*P *2 O *L 2.5
*I *4:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 *4:Y 0.5
2 *2:1 0.9
3 *2 1.2
4 *2:1 *1:1 0.25
*RES
1 *4:Y *2:1 0.02
2 *2:1 *2 0.03
*END
