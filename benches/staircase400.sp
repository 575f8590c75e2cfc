whole converter with the encoder, 64-step staircase at 400 MS/s

* ------------------------------------------------------------
* staircase400.sp  converter staircase at 400 MS/s
* ------------------------------------------------------------

.param period=2.5n
.include benches/staircase.inc
.end
