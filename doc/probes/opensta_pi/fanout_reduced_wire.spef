*SPEF "IEEE 1481-1998"
*DESIGN "probe_fanout"
*DATE ""
*VENDOR ""
*PROGRAM "pi values from pi_models.py fanout_detailed.spef"
*VERSION ""
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*R_NET n1 2.0
*DRIVER u0:Y
*CELL sky130_fd_sc_hd__nor2_2
*C2_R1_C1 0.241379 3.09191 1.75862
*LOADS
*RC u1:A 1.5e-06
*RC u2:A 2.8125e-06
*RC u3:A 3.9375e-06
*RC u4:A 4.875e-06
*RC u5:A 5.625e-06
*RC u6:A 6.1875e-06
*RC u7:A 6.5625e-06
*RC u8:A 6.75e-06
*END
