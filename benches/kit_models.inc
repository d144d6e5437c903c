* ------------------------------------------------------------
* kit_models.inc  SG13G2 typical models for runs by hand
* ------------------------------------------------------------
* Found through the sourcepath that the run folder's .spiceinit sets.
* signoff drops these lines and loads each corner's own.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
