npn13G2 pair V_BE mismatch, typical HBT card, 27 C
.option seed=1
.lib cornerHBT.lib hbt_typ_mismatch
.temp 27
.include samples.inc
.end
