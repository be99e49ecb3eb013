*SPEF "IEEE 1481-1998"
*DESIGN "probe_long"
*DATE ""
*VENDOR ""
*PROGRAM "pi values from pi_models.py long_detailed.spef --pin-cap 3.617"
*VERSION ""
*DESIGN_FLOW "PIN_CAP INPUT_ONLY"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*R_NET n2 203.617
*DRIVER u0:Y
*CELL sky130_fd_sc_hd__nor2_2
*C2_R1_C1 34.7559 147.679 168.861
*LOADS
*RC u1:A 0.0310851
*END
