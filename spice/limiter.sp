* limiter: two limiter_stage in series

* limiter_stage is not included here because the deck supplies every leaf cell.
.subckt limiter in_p in_n out_p out_n vcc gnd vbn
xstage1 in_p in_n middle_p middle_n vcc gnd vbn limiter_stage
xstage2 middle_p middle_n out_p out_n vcc gnd vbn limiter_stage

* wire between the stages
xcw_middle_p middle_p gnd cparasitic c=10f                 $ 50 um
xcw_middle_n middle_n gnd cparasitic c=10f                 $ 50 um
.ends limiter
