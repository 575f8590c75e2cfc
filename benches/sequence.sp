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

* Auto-zero switch threshold at 100 nA a square
vsaz   saz    0  1.4
xvtaz  daz    daz  saz  vdd sky130_fd_pr__pfet_01v8     w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
iaz    daz    0  3.33u

.csparam half={vdd/2}
.csparam period={period}
.csparam samples={samples}
.save v(code4) v(code3) v(code2) v(code1) v(code0) v(range_full) v(vinpd) v(vinnd)
+ v(xadc.rclk) v(xadc.phf_b) v(xadc.phfb_b) v(xadc.phr_b) v(xadc.phrb_b) v(daz)
+ v(xadc.xc4.azb) v(xadc.xc4.gp) v(xadc.xc4.gn) v(xadc.xc4.outp) v(xadc.xc4.outn)
* 20 ps gave the same codes and ranges as 10 ps at tt, ss and ff
* (design notes, section 34)
.tran 20p {1n+(samples+5)*period}

.control
set xtrtol=7
run

* Slice 4's auto-zero switch is off where its gate crosses the higher of its
* terminals less the threshold of a copy of it, the sampling instant.
meas tran vt_az find v(daz) at=0.5n
let vtaz = 1.4 - vt_az
let gp4 = v(xadc.xc4.gp)
let gn4 = v(xadc.xc4.gn)
let outp4 = v(xadc.xc4.outp)
let outn4 = v(xadc.xc4.outn)
let az4_p = v(xadc.xc4.azb) - (gp4 gt outp4)*gp4 - (gp4 le outp4)*outp4 + vtaz
let az4_n = v(xadc.xc4.azb) - (gn4 gt outn4)*gn4 - (gn4 le outn4)*outn4 + vtaz

* sample k: taken at edge k + 1, out of the encoder after edge k + 5
echo "sample input_mv code full ladders" > sequence.rec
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

  * ladders closed at the far slice from the range latch clock to the next
  * sampling instant, either line of a pair past half supply
  let next_edge = taken + period
  let next_end = next_edge + 1.2n
  meas tran fire when v(xadc.rclk)=$&half rise=1 from=$&taken to=$&next_edge
  meas tran off_p when az4_p=0 rise=1 from=$&next_edge to=$&next_end
  meas tran off_n when az4_n=0 rise=1 from=$&next_edge to=$&next_end
  let next_sample = off_p
  if off_n > off_p
    let next_sample = off_n
  end
  meas tran full_high max v(xadc.phf_b) from=$&fire to=$&next_sample
  meas tran full_low min v(xadc.phfb_b) from=$&fire to=$&next_sample
  meas tran reduced_high max v(xadc.phr_b) from=$&fire to=$&next_sample
  meas tran reduced_low min v(xadc.phrb_b) from=$&fire to=$&next_sample
  let closed_full = (full_high gt half) | (full_low lt half)
  let closed_reduced = (reduced_high gt half) | (reduced_low lt half)
  let ladders = closed_full + closed_reduced
  echo "$&sample $&input $&code $&full $&ladders" >> sequence.rec
  let sample = sample + 1
end
.endc
.end
