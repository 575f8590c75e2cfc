* ------------------------------------------------------------
* history_measure.inc  memory, ladder, range, cycle and gap figures
* ------------------------------------------------------------

.control

* ------------------------------------------------------------
* Auto-zero switch threshold
* ------------------------------------------------------------

* The auto-zero switch is off where its gate crosses the higher of its
* terminals less the threshold of a copy of it.
meas tran vt_az find v(daz) at=0.5n
let vtaz = 1.4 - vt_az

* ------------------------------------------------------------
* Sampling instants of slice 4
* ------------------------------------------------------------

* sample k is taken at the clock edge at 1 + 4k ns, and the instant after
* the last sample closes its cycle
let samples = 17
let clock_at = vector(samples + 1)
let sample_at = vector(samples + 1)
let gp4 = v(xadc.xc4.gp)
let gn4 = v(xadc.xc4.gn)
let outp4 = v(xadc.xc4.outp)
let outn4 = v(xadc.xc4.outn)
let az4_p = v(xadc.xc4.azb) - (gp4 gt outp4)*gp4 - (gp4 le outp4)*outp4 + vtaz
let az4_n = v(xadc.xc4.azb) - (gn4 gt outn4)*gn4 - (gn4 le outn4)*outn4 + vtaz
let k = 0
while k <= samples
  let nominal = 1n + k*period
  let early = nominal - 0.5n
  let late = nominal + 0.5n
  meas tran edge when v(clk)=$&half rise=1 from=$&early to=$&late
  let clock_at[k] = edge
  let edge_end = edge + 1.2n
  meas tran off_p when az4_p=0 rise=1 from=$&edge to=$&edge_end
  meas tran off_n when az4_n=0 rise=1 from=$&edge to=$&edge_end
  let sample_at[k] = off_p
  if off_n > off_p
    let sample_at[k] = off_n
  end
  let k = k + 1
end

* ------------------------------------------------------------
* Values at the latch edges and ladder selection
* ------------------------------------------------------------

let core = vector(samples)
let alone_a = vector(samples)
let alone_b = vector(samples)
let conv_a = vector(samples)
let conv_b = vector(samples)
let ladder_full = vector(samples)
let ladder_reduced = vector(samples)
let g25g8 = vector(samples)
let w20w12 = vector(samples)
let closed_full = vector(samples)
let closed_reduced = vector(samples)
let range_clock = vector(samples)
let deadline = vector(samples)
let select = vector(samples)
let latch = vector(samples)
let track = vector(samples)
let gd8 = v(xadc.xc8.gp) - v(xadc.xc8.gn)
let gdca = v(xadc.xrangep.gp) - v(xadc.xrangep.gn)
let gdcb = v(xadc.xrangen.gp) - v(xadc.xrangen.gn)
let gdaa = v(xrnga.gp) - v(xrnga.gn)
let gdab = v(xrngb.gp) - v(xrngb.gn)
let span = v(vrefp) - v(vrefn)
let k = 0
while k < samples
  let edge = clock_at[k]
  let next_edge = clock_at[k + 1]
  let next_sample = sample_at[k + 1]

  * core latch edge: slice 8 gates and the tap pairs of both strings
  meas tran fire when v(xadc.lclk_b)=$&half rise=1 from=$&edge to=$&next_edge
  let latch[k] = fire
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

  * range latch edges, in the converter and alone, and the deadline
  let after = edge + period/2
  meas tran fire_c when v(xadc.rclk)=$&half rise=1 from=$&edge to=$&after
  meas tran fire_a when v(rclka)=$&half rise=1 from=$&edge to=$&after
  meas tran fire_d when v(xadc.xphase.deadline)=$&half rise=1 from=$&edge to=$&after
  let range_clock[k] = fire_c
  let deadline[k] = fire_d
  meas tran value find gdca at=$&fire_c
  let conv_a[k] = value
  meas tran value find gdcb at=$&fire_c
  let conv_b[k] = value
  meas tran value find gdaa at=$&fire_a
  let alone_a[k] = value
  meas tran value find gdab at=$&fire_a
  let alone_b[k] = value

  * ladders closed at the far slice from the range latch clock to the next
  * sampling instant, either line of a pair past half supply
  meas tran full_high max v(xadc.phf_b) from=$&fire_c to=$&next_sample
  meas tran full_low min v(xadc.phfb_b) from=$&fire_c to=$&next_sample
  meas tran reduced_high max v(xadc.phr_b) from=$&fire_c to=$&next_sample
  meas tran reduced_low min v(xadc.phrb_b) from=$&fire_c to=$&next_sample
  let closed_full[k] = (full_high gt half) | (full_low lt half)
  let closed_reduced[k] = (reduced_high gt half) | (reduced_low lt half)

  * select at slice 4's switch gates, both gates of the ladder that closed
  * (the full one when the selection is not exclusive)
  if closed_reduced[k] & (closed_full[k] eq 0)
    meas tran gate_on when v(xadc.xc4.slr)=$&half rise=1 from=$&edge to=$&next_edge
    meas tran gate_b_on when v(xadc.xc4.slrb)=$&half fall=1 from=$&edge to=$&next_edge
  else
    meas tran gate_on when v(xadc.xc4.slf)=$&half rise=1 from=$&edge to=$&next_edge
    meas tran gate_b_on when v(xadc.xc4.slfb)=$&half fall=1 from=$&edge to=$&next_edge
  end
  let select[k] = gate_on
  if gate_b_on > gate_on
    let select[k] = gate_b_on
  end

  * track start, both input gates of slice 4 past half supply
  meas tran gate_on when v(xadc.xc4.en)=$&half rise=1 from=$&fire to=$&next_sample
  meas tran gate_b_on when v(xadc.xc4.enb)=$&half fall=1 from=$&fire to=$&next_sample
  let track[k] = gate_on
  if gate_b_on > gate_on
    let track[k] = gate_b_on
  end
  let k = k + 1
end

* ------------------------------------------------------------
* Sample memory of slice 8
* ------------------------------------------------------------

* +725 mV after -787.5 against after +725, and -787.5 mV after +725, after
* -375 and after the deadline case against after -787.5, over the gain of
* the steady pair
let gain = (core[6] - core[15])/1.5125
let memory = abs(core[8] - core[6])
if abs(core[7] - core[15]) > memory
  let memory = abs(core[7] - core[15])
end
if abs(core[14] - core[15]) > memory
  let memory = abs(core[14] - core[15])
end
if abs(core[1] - core[15]) > memory
  let memory = abs(core[1] - core[15])
end
let memory_mv = 1000*memory/abs(gain)
let plus_mv = 1000*(core[8] - core[6])/gain
let minus_mv = 1000*(core[7] - core[15])/gain
let after_deadline_mv = 1000*(core[1] - core[15])/gain
let gain_abs = abs(gain)
echo "gain_core = $&gain_abs"
echo "memory_plus_mv = $&plus_mv"
echo "memory_minus_mv = $&minus_mv"
echo "memory_deadline_mv = $&after_deadline_mv"
echo "memory_mv = $&memory_mv"

* ------------------------------------------------------------
* Both core strings at the core latch edge
* ------------------------------------------------------------

* Pair error against the pin span, the full string over the full-range
* samples and the reduced one over the reduced-range samples. The samples
* at 375 mV can take either ladder and are left out. The deadline case
* counts in the string that closed, or in both when the selection is not
* exclusive. Slice 4's pairs are printed for the first samples of each kind.
let k = 1
while k < 4
  let tap_mv = 1000*g25g8[k]
  echo "tap_error_mv_sample$&k = $&tap_mv"
  let k = k + 1
end
foreach k 10 12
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
foreach k 10 12
  if ladder_reduced[$k] > worst_reduced
    let worst_reduced = ladder_reduced[$k]
  end
end
let either = closed_full[0] eq closed_reduced[0]
let worst_deadline = 0
if closed_full[0] | either
  let worst_deadline = ladder_full[0]
end
if (closed_reduced[0] | either) & (ladder_reduced[0] > worst_deadline)
  let worst_deadline = ladder_reduced[0]
end
let full_mv = 1000*worst_full
let reduced_mv = 1000*worst_reduced
let deadline_mv = 1000*worst_deadline
let ladder_mv = full_mv
if reduced_mv > ladder_mv
  let ladder_mv = reduced_mv
end
if deadline_mv > ladder_mv
  let ladder_mv = deadline_mv
end
echo "ladder_error_full_mv = $&full_mv"
echo "ladder_error_reduced_mv = $&reduced_mv"
echo "ladder_error_deadline_mv = $&deadline_mv"
echo "ladder_error_mv = $&ladder_mv"

* ------------------------------------------------------------
* Ladder overlap
* ------------------------------------------------------------

* A sample is counted when both ladders or neither closed in its window
let overlaps = 0
let k = 0
while k < samples
  let ladders = closed_full[k] + closed_reduced[k]
  if ladders ne 1
    let overlaps = overlaps + 1
    echo "ladders_closed_sample$&k = $&ladders"
  end
  let k = k + 1
end
let deadline_full = closed_full[0]
echo "deadline_full = $&deadline_full"
echo "ladder_overlaps = $&overlaps"

* ------------------------------------------------------------
* Range comparators in the converter against alone
* ------------------------------------------------------------

* Comparator A at +375 mV after full range (sample 4) and after reduced
* range (11), comparator B at -375 mV likewise (9 and 13), and both at
* -787.5 mV after the deadline case (1), each over its gain between +375
* and -375 mV
let gain_a = abs(alone_a[4] - alone_a[9])/0.75
let gain_b = abs(alone_b[4] - alone_b[9])/0.75
let full_a = 1000*abs(conv_a[4] - alone_a[4])/gain_a
let reduced_a = 1000*abs(conv_a[11] - alone_a[11])/gain_a
let deadline_a = 1000*abs(conv_a[1] - alone_a[1])/gain_a
let full_b = 1000*abs(conv_b[9] - alone_b[9])/gain_b
let reduced_b = 1000*abs(conv_b[13] - alone_b[13])/gain_b
let deadline_b = 1000*abs(conv_b[1] - alone_b[1])/gain_b
echo "range_shift_positive_full_mv = $&full_a"
echo "range_shift_positive_reduced_mv = $&reduced_a"
echo "range_shift_positive_deadline_mv = $&deadline_a"
echo "range_shift_negative_full_mv = $&full_b"
echo "range_shift_negative_reduced_mv = $&reduced_b"
echo "range_shift_negative_deadline_mv = $&deadline_b"
let shifts = vector(6)
let shifts[0] = full_a
let shifts[1] = reduced_a
let shifts[2] = deadline_a
let shifts[3] = full_b
let shifts[4] = reduced_b
let shifts[5] = deadline_b
let shift_mv = vecmax(shifts)
echo "range_shift_mv = $&shift_mv"

* ------------------------------------------------------------
* Cycle times
* ------------------------------------------------------------

* Events of the deadline case, a full-range sample (+725 mV after +725) and
* a reduced-range sample (0 after +375), from the rising clk edge
foreach case 0 6 12
  let k = $case
  set name = deadline
  if k = 6
    set name = full
  end
  if k = 12
    set name = reduced
  end
  let edge = clock_at[k]
  let time_ns = (sample_at[k] - edge)*1e9
  echo "cycle_{$name}_sampling_ns = $&time_ns"
  let time_ns = (range_clock[k] - edge)*1e9
  echo "cycle_{$name}_range_clock_ns = $&time_ns"
  let time_ns = (deadline[k] - edge)*1e9
  echo "cycle_{$name}_deadline_ns = $&time_ns"
  let time_ns = (select[k] - edge)*1e9
  echo "cycle_{$name}_select_ns = $&time_ns"
  let time_ns = (latch[k] - edge)*1e9
  echo "cycle_{$name}_latch_ns = $&time_ns"
  let time_ns = (track[k] - edge)*1e9
  echo "cycle_{$name}_track_start_ns = $&time_ns"
  let time_ns = (sample_at[k + 1] - edge)*1e9
  echo "cycle_{$name}_next_sampling_ns = $&time_ns"
  let time_ns = (latch[k] - select[k])*1e9
  echo "cycle_{$name}_ladder_window_ns = $&time_ns"
  let time_ns = (sample_at[k + 1] - track[k])*1e9
  echo "cycle_{$name}_track_ns = $&time_ns"
end

* shortest ladder window and track phase over every sample
let window_ns = 1e9*(latch - select)
let track_ns = 1e9*(sample_at[1,samples] - track)
let shortest_window = vecmin(window_ns)
let shortest_track = vecmin(track_ns)
echo "ladder_window_ns = $&shortest_window"
echo "track_ns = $&shortest_track"

* ------------------------------------------------------------
* Auto-zero to input switch gap of slice 8
* ------------------------------------------------------------

* The input gates count from the first tenth of their swing, where the kick
* starts.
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
  let edge = clock_at[$k] - 0.2n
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
* -787.5 mV (3 to 14 ns) and at +725 mV (19 to 26 ns)
let kick_p = abs(v(vinp) - v(vinpd))
let kick_n = abs(v(vinn) - v(vinnd))
meas tran kick_p1 max kick_p from=3n to=14n
meas tran kick_n1 max kick_n from=3n to=14n
meas tran kick_p2 max kick_p from=19n to=26n
meas tran kick_n2 max kick_n from=19n to=26n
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
