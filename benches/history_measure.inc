* ------------------------------------------------------------
* history_measure.inc  memory, ladder, range and gap figures
* ------------------------------------------------------------

.control
set xtrtol=7
run

* ------------------------------------------------------------
* Values at the latch edges
* ------------------------------------------------------------

* sample k is taken at the clock edge at 4k + 5 ns
let samples = 17
let core = vector(samples)
let alone_a = vector(samples)
let alone_b = vector(samples)
let conv_a = vector(samples)
let conv_b = vector(samples)
let ladder_full = vector(samples)
let ladder_reduced = vector(samples)
let g25g8 = vector(samples)
let w20w12 = vector(samples)
let gd8 = v(xadc.xc8.gp) - v(xadc.xc8.gn)
let gdca = v(xadc.xrangep.gp) - v(xadc.xrangep.gn)
let gdcb = v(xadc.xrangen.gp) - v(xadc.xrangen.gn)
let gdaa = v(xrnga.gp) - v(xrnga.gn)
let gdab = v(xrngb.gp) - v(xrngb.gn)
let span = v(vrefp) - v(vrefn)
let k = 0
while k < samples
  let edge = 1n + (k + 1)*period
  let after = edge + period/2
  let before = edge + period

  * core latch edge: slice 8 gates and the tap pairs of both strings
  meas tran fire when v(xadc.lclk)=$&half rise=1 from=$&after to=$&before
  meas tran value find gd8 at=$&fire
  let core[k] = value
  meas tran nominal find span at=$&fire
  let worst_full = 0
  let worst_reduced = 0
  let pair = 1
  while pair < 8
    let low_tap = 2*pair
    let high_tap = 33 - 2*pair
    meas tran low find v(xadc.g$&low_tap) at=$&fire
    meas tran high find v(xadc.g$&high_tap) at=$&fire
    let error = (high - low) - nominal*(high_tap - low_tap)/32
    if abs(error) > worst_full
      let worst_full = abs(error)
    end
    if pair = 4
      let g25g8[k] = error
    end
    let low_tap = 8 + pair
    let high_tap = 24 - pair
    meas tran low find v(xadc.w$&low_tap) at=$&fire
    meas tran high find v(xadc.w$&high_tap) at=$&fire
    let error = (high - low) - nominal*(high_tap - low_tap)/32
    if abs(error) > worst_reduced
      let worst_reduced = abs(error)
    end
    if pair = 4
      let w20w12[k] = error
    end
    let pair = pair + 1
  end
  let ladder_full[k] = worst_full
  let ladder_reduced[k] = worst_reduced

  * range latch edges, in the converter and alone
  meas tran fire_c when v(xadc.rclk)=$&half rise=1 from=$&edge to=$&after
  meas tran fire_a when v(rclka)=$&half rise=1 from=$&edge to=$&after
  meas tran value find gdca at=$&fire_c
  let conv_a[k] = value
  meas tran value find gdcb at=$&fire_c
  let conv_b[k] = value
  meas tran value find gdaa at=$&fire_a
  let alone_a[k] = value
  meas tran value find gdab at=$&fire_a
  let alone_b[k] = value
  let k = k + 1
end

* ------------------------------------------------------------
* Sample memory of slice 8
* ------------------------------------------------------------

* +725 mV after -787.5 against after +725, and -787.5 mV after +725 and
* after -375 against after -787.5, over the gain of the steady pair
let gain = (core[6] - core[15])/1.5125
let memory = abs(core[8] - core[6])
if abs(core[7] - core[15]) > memory
  let memory = abs(core[7] - core[15])
end
if abs(core[14] - core[15]) > memory
  let memory = abs(core[14] - core[15])
end
let memory_mv = 1000*memory/abs(gain)
let plus_mv = 1000*(core[8] - core[6])/gain
let minus_mv = 1000*(core[7] - core[15])/gain
let gain_abs = abs(gain)
echo "gain_core = $&gain_abs"
echo "memory_plus_mv = $&plus_mv"
echo "memory_minus_mv = $&minus_mv"
echo "memory_mv = $&memory_mv"

* ------------------------------------------------------------
* Both core strings at the core latch edge
* ------------------------------------------------------------

* Pair error against the pin span, the full string over the full-range
* samples and the reduced one over the reduced-range samples; the samples
* at 375 mV can take either ladder and are left out. Slice 4's pairs are
* printed for the first samples of each kind.
let k = 0
while k < 4
  let tap_mv = 1000*g25g8[k]
  echo "tap_error_mv_sample$&k = $&tap_mv"
  let k = k + 1
end
foreach k 0 10 12
  let tap_mv = 1000*w20w12[$k]
  echo "reduced_tap_error_mv_sample$k = $&tap_mv"
end
let worst_full = 0
foreach k 1 2 3 5 6 7 8 14 15 16
  if ladder_full[$k] > worst_full
    let worst_full = ladder_full[$k]
  end
end
let worst_reduced = 0
foreach k 0 10 12
  if ladder_reduced[$k] > worst_reduced
    let worst_reduced = ladder_reduced[$k]
  end
end
let full_mv = 1000*worst_full
let reduced_mv = 1000*worst_reduced
let ladder_mv = full_mv
if reduced_mv > ladder_mv
  let ladder_mv = reduced_mv
end
echo "ladder_error_full_mv = $&full_mv"
echo "ladder_error_reduced_mv = $&reduced_mv"
echo "ladder_error_mv = $&ladder_mv"

* ------------------------------------------------------------
* Range comparators in the converter against alone
* ------------------------------------------------------------

* Comparator A at +375 mV after full range (sample 4) and after reduced
* range (11), comparator B at -375 mV likewise (9 and 13), each over its
* gain between +375 and -375 mV
let gain_a = abs(alone_a[4] - alone_a[9])/0.75
let gain_b = abs(alone_b[4] - alone_b[9])/0.75
let full_a = 1000*abs(conv_a[4] - alone_a[4])/gain_a
let reduced_a = 1000*abs(conv_a[11] - alone_a[11])/gain_a
let full_b = 1000*abs(conv_b[9] - alone_b[9])/gain_b
let reduced_b = 1000*abs(conv_b[13] - alone_b[13])/gain_b
echo "range_shift_positive_full_mv = $&full_a"
echo "range_shift_positive_reduced_mv = $&reduced_a"
echo "range_shift_negative_full_mv = $&full_b"
echo "range_shift_negative_reduced_mv = $&reduced_b"
let shift_mv = full_a
if reduced_a > shift_mv
  let shift_mv = reduced_a
end
if full_b > shift_mv
  let shift_mv = full_b
end
if reduced_b > shift_mv
  let shift_mv = reduced_b
end
echo "range_shift_mv = $&shift_mv"

* ------------------------------------------------------------
* Auto-zero to input switch gap of slice 8
* ------------------------------------------------------------

* The auto-zero switch is off where its gate crosses the higher of its
* terminals less the threshold of a copy of it. The input gates count
* from the first tenth of their swing, where the kick starts.
meas tran vt_az find v(daz) at=0.5n
let vtaz = 1.4 - vt_az
let gp = v(xadc.xc8.gp)
let gn = v(xadc.xc8.gn)
let outp = v(xadc.xc8.outp)
let outn = v(xadc.xc8.outn)
let az_p = v(xadc.xc8.azb) - (gp gt outp)*gp - (gp le outp)*outp + vtaz
let az_n = v(xadc.xc8.azb) - (gn gt outn)*gn - (gn le outn)*outn + vtaz
let enb_start = 0.1*supply
let en_start = 0.9*supply
let gap = 1
foreach k 3 16
  let edge = 1n + ($k + 1)*period - 0.2n
  let edge_end = edge + 1.5n
  meas tran off_azp when az_p=0 rise=1 from=$&edge to=$&edge_end
  meas tran off_azn when az_n=0 rise=1 from=$&edge to=$&edge_end
  meas tran off_p when v(xadc.xc8.enb)=$&enb_start rise=1 from=$&edge to=$&edge_end
  meas tran off_n when v(xadc.xc8.en)=$&en_start fall=1 from=$&edge to=$&edge_end
  let az_off = off_azp
  if off_azn > az_off
    let az_off = off_azn
  end
  let input_off = off_p
  if off_n < input_off
    let input_off = off_n
  end
  let this_gap = (input_off - az_off)*1e9
  echo "gap_ns_sample$k = $&this_gap"
  if this_gap < gap
    let gap = this_gap
  end
end
echo "gap_ns = $&gap"

* ------------------------------------------------------------
* Input pin kick
* ------------------------------------------------------------

* largest pin excursion from the source while the input is held at
* -787.5 mV (7 to 18 ns) and at +725 mV (23 to 30 ns)
let kick_p = abs(v(vinp) - v(vinpd))
let kick_n = abs(v(vinn) - v(vinnd))
meas tran kick_p1 max kick_p from=7n to=18n
meas tran kick_n1 max kick_n from=7n to=18n
meas tran kick_p2 max kick_p from=23n to=30n
meas tran kick_n2 max kick_n from=23n to=30n
let kick = kick_p1
if kick_n1 > kick
  let kick = kick_n1
end
if kick_p2 > kick
  let kick = kick_p2
end
if kick_n2 > kick
  let kick = kick_n2
end
let kick_mv = 1000*kick
echo "pin_kick_mv = $&kick_mv"
.endc
