whole converter with the encoder, range jumps around full scale

* ------------------------------------------------------------
* sequence.sp  range and code of samples jumping across ranges
* ------------------------------------------------------------

.param period=4n
.param samples=16

* Input, one level a clock, moved 1 ns after each rising edge
* sample   0     1      2      3      4     5      6     7
*        +12.5 +787.5 -12.5 -787.5 +62.5 +787.5 +12.5 -787.5  mV
* sample   8     9     10     11     12     13     14    15
*        -62.5 +787.5 -112.5 -787.5 +162.5 +512.5 -37.5 -787.5 mV
vinpd  vinpd  0  pwl(0n 0.90625 6n 0.90625 6.1n 1.29375 10n 1.29375 10.1n 0.89375 14n 0.89375
+ 14.1n 0.50625 18n 0.50625 18.1n 0.93125 22n 0.93125 22.1n 1.29375 26n 1.29375
+ 26.1n 0.90625 30n 0.90625 30.1n 0.50625 34n 0.50625 34.1n 0.86875 38n 0.86875
+ 38.1n 1.29375 42n 1.29375 42.1n 0.84375 46n 0.84375 46.1n 0.50625 50n 0.50625
+ 50.1n 0.98125 54n 0.98125 54.1n 1.15625 58n 1.15625 58.1n 0.88125 62n 0.88125
+ 62.1n 0.50625)
vinnd  vinnd  0  pwl(0n 0.89375 6n 0.89375 6.1n 0.50625 10n 0.50625 10.1n 0.90625 14n 0.90625
+ 14.1n 1.29375 18n 1.29375 18.1n 0.86875 22n 0.86875 22.1n 0.50625 26n 0.50625
+ 26.1n 0.89375 30n 0.89375 30.1n 1.29375 34n 1.29375 34.1n 0.93125 38n 0.93125
+ 38.1n 0.50625 42n 0.50625 42.1n 0.95625 46n 0.95625 46.1n 1.29375 50n 1.29375
+ 50.1n 0.81875 54n 0.81875 54.1n 0.64375 58n 0.64375 58.1n 0.91875 62n 0.91875
+ 62.1n 1.29375)
rinp   vinpd  vinp  50
rinn   vinnd  vinn  50

* Converter and encoder
.include benches/converter.inc

.csparam half={vdd/2}
.csparam period={period}
.csparam samples={samples}
.save v(code4) v(code3) v(code2) v(code1) v(code0) v(range_full) v(vinpd) v(vinnd)
* 20 ps gave the same codes and ranges as 10 ps at tt, ss and ff
* (design notes, section 34)
.tran 20p {1n+(samples+5)*period}

.control
set xtrtol=7
run

* sample k: taken at edge k + 1, out of the encoder after edge k + 5
echo "sample input_mv code full" > sequence.rec
let sample = 0
while sample < samples
  let taken = 1n + (sample + 1)*period
  let when = 1n + (sample + 5)*period + period/2
  meas tran inp find v(vinpd) at=$&taken
  meas tran inn find v(vinnd) at=$&taken
  meas tran bit4 find v(code4) at=$&when
  meas tran bit3 find v(code3) at=$&when
  meas tran bit2 find v(code2) at=$&when
  meas tran bit1 find v(code1) at=$&when
  meas tran bit0 find v(code0) at=$&when
  meas tran flag find v(range_full) at=$&when
  let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
  let full = flag gt half
  let input = (inp - inn)*1000
  echo "$&sample $&input $&code $&full" >> sequence.rec
  let sample = sample + 1
end
.endc
.end
