npn13G2 pair V_BE mismatch, slow HBT card, 120 C
.option seed=1
.lib cornerHBT.lib hbt_wcs_mismatch
.temp 120
.include samples.inc
.end
