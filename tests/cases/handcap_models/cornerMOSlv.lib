* ------------------------------------------------------------------
* cornerMOSlv.lib    Made-up corner file for the handcap tests
* ------------------------------------------------------------------

.LIB mos_tt
  .param sg13g2_lv_nmos_toxo = 1.0
  .param sg13g2_lv_pmos_toxo = 2.0
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt
