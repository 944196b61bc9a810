* a corner library with its section lines taken out: parameters only
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_pmos_vfbo   = 1.0
  .include sg13g2_moslv_mod.lib
