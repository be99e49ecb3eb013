# pi model and Elmore delays from: python3 pi_models.py fanout_detailed.spef --pin-cap 3.617
sta::set_pi_model u0/Y 0.00358853 0.00312915 0.0273475
sta::set_elmore u0/Y u1/A 2.50105e-05
sta::set_elmore u0/Y u2/A 4.53123e-05
sta::set_elmore u0/Y u3/A 6.27138e-05
sta::set_elmore u0/Y u4/A 7.7215e-05
sta::set_elmore u0/Y u5/A 8.8816e-05
sta::set_elmore u0/Y u6/A 9.75167e-05
sta::set_elmore u0/Y u7/A 0.000103317
sta::set_elmore u0/Y u8/A 0.000106217
