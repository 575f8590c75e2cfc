whole converter with the encoder, 64-step staircase at 250 MS/s

* ------------------------------------------------------------
* staircase.sp  converter staircase at 250 MS/s
* ------------------------------------------------------------

.param period=4n
.param tstep=10p
.include benches/staircase.inc
.end
