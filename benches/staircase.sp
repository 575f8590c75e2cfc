whole converter with the encoder, 64-step staircase at 250 MS/s

* ------------------------------------------------------------
* staircase.sp  converter staircase at 250 MS/s
* ------------------------------------------------------------

.param period=4n
* 20 ps gave the same 64 codes and ranges as 10 ps at tt, ss and ff
* (design notes, section 34)
.param tstep=20p
.include benches/staircase.inc
.end
