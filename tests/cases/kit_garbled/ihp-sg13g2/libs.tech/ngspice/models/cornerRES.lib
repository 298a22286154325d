* a corner file whose typical section lost its rppd sheet resistance
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rsil  = 7.0
.include resistors_mod.lib
.ENDL res_typ
