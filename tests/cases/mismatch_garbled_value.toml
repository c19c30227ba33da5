[nmos]
kit_factor = true
a_vt_mv_um = "5 mV um"
a_beta_pct_um = 1.0

[pmos]
kit_factor = false
a_vt_mv_um = 8.0
a_beta_pct_um = 0.5
