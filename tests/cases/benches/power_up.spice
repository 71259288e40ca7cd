* The mixer's internal nets as fixed shares of the supply, each with a step of its own 50 us into the
* transient, after the operating point; out_p also carries a Gaussian bump of 200 ns width during the ramp.
* The test gives supply_resistance, current_step (a share of the current), bump_volts, bump_us, and one
* <net>_share and <net>_step for each net below.

.subckt gilbert vcc vss rfp rfn lop lon ifp ifn
Bsupply vcc vss i = v(vcc) / {supply_resistance} * (1 + {current_step} * (time > 50u))
Rterm_rfp rfp vss 50
Rterm_rfn rfn vss 50
Rterm_lop lop vss 50
Rterm_lon lon vss 50

Bifp ifp vss v = {ifp_share} * v(vcc) + {ifp_step} * (time > 50u)
Bifn ifn vss v = {ifn_share} * v(vcc) + {ifn_step} * (time > 50u)
Bout_p out_p vss v = {out_p_share} * v(vcc) + {out_p_step} * (time > 50u) + {bump_volts} * exp(-((time - {bump_us} * 1u) / 200n) ^ 2)
Bout_n out_n vss v = {out_n_share} * v(vcc) + {out_n_step} * (time > 50u)
Bquad_emitter_p quad_emitter_p vss v = {quad_emitter_p_share} * v(vcc) + {quad_emitter_p_step} * (time > 50u)
Bquad_emitter_n quad_emitter_n vss v = {quad_emitter_n_share} * v(vcc) + {quad_emitter_n_step} * (time > 50u)
Brf_emitter_p rf_emitter_p vss v = {rf_emitter_p_share} * v(vcc) + {rf_emitter_p_step} * (time > 50u)
Brf_emitter_n rf_emitter_n vss v = {rf_emitter_n_share} * v(vcc) + {rf_emitter_n_step} * (time > 50u)
Blo_bias lo_bias vss v = {lo_bias_share} * v(vcc) + {lo_bias_step} * (time > 50u)
Bchain_lo chain_lo vss v = {chain_lo_share} * v(vcc) + {chain_lo_step} * (time > 50u)
Brf_bias rf_bias vss v = {rf_bias_share} * v(vcc) + {rf_bias_step} * (time > 50u)
Bchain_rf chain_rf vss v = {chain_rf_share} * v(vcc) + {chain_rf_step} * (time > 50u)
Btail tail vss v = {tail_share} * v(vcc) + {tail_step} * (time > 50u)
.ends gilbert
