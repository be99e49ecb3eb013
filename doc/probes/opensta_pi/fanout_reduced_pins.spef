*SPEF "IEEE 1481-1998"
*DESIGN "probe_fanout"
*DATE ""
*VENDOR ""
*PROGRAM "pi values from pi_models.py fanout_detailed.spef --pin-cap 3.617"
*VERSION ""
*DESIGN_FLOW "PIN_CAP INPUT_ONLY"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*R_NET n1 30.936
*DRIVER u0:Y
*CELL sky130_fd_sc_hd__nor2_2
*C2_R1_C1 3.58853 3.12915 27.3475
*LOADS
*RC u1:A 2.50105e-05
*RC u2:A 4.53123e-05
*RC u3:A 6.27138e-05
*RC u4:A 7.7215e-05
*RC u5:A 8.8816e-05
*RC u6:A 9.75167e-05
*RC u7:A 0.000103317
*RC u8:A 0.000106217
*END
