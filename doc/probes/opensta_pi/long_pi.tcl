# pi model and Elmore delay from: python3 pi_models.py long_detailed.spef --pin-cap 3.617
sta::set_pi_model u0/Y 0.0347559 0.147679 0.168861
sta::set_elmore u0/Y u1/A 0.0310851
