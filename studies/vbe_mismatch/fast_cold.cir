npn13G2 pair V_BE mismatch, fast HBT card, -40 C
.option seed=1
.lib cornerHBT.lib hbt_bcs_mismatch
.temp -40
.include samples.inc
.end
