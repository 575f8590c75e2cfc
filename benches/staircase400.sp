whole converter with the encoder, 64-step staircase at 400 MS/s

* ------------------------------------------------------------
* staircase400.sp  converter staircase at 400 MS/s
* ------------------------------------------------------------

.param period=2.5n
.param tstep=10p
.include benches/staircase.inc
.end
