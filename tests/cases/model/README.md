# Model test inputs

`params_tt.json` is a parameter file for the model's tests. Its block values were chosen to
look typical at tt (r_mn 1.5 ohm, r_mp 0.8 ohm, t_on 1.9 ns, t_off 2.4 ns, q_gate 2.5 pC at
2.2 V, i_static 250 uA), and it is not a result of the block simulations. The parameter files
that the model is judged on are written by `skorect/characterise.py` at each corner.
