# pi model and Elmore delays from: python3 pi_models.py fanout_detailed.spef
sta::set_pi_model u0/Y 0.000241379 0.00309191 0.00175862
sta::set_elmore u0/Y u1/A 1.5e-06
sta::set_elmore u0/Y u2/A 2.8125e-06
sta::set_elmore u0/Y u3/A 3.9375e-06
sta::set_elmore u0/Y u4/A 4.875e-06
sta::set_elmore u0/Y u5/A 5.625e-06
sta::set_elmore u0/Y u6/A 6.1875e-06
sta::set_elmore u0/Y u7/A 6.5625e-06
sta::set_elmore u0/Y u8/A 6.75e-06
