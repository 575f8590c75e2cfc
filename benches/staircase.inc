* ------------------------------------------------------------
* staircase.inc  64-step staircase through the converter
* ------------------------------------------------------------

.param steps=64
.param first=-0.7875
.param stepsize=0.025
.param tstart={1n+period/2}
.param tstop={tstart+(steps+5)*period}

* Staircase input, a ramp less a sawtooth
* Each step holds for a period less 0.1 ns and moves up in 0.1 ns, half
* a period after the rising clock edge.
vrampp rampp  0  pwl(0 {0.9+first/2} {tstart} {0.9+first/2} {tstop} {0.9+first/2+stepsize/2*(tstop-tstart)/period})
vrampn rampn  0  pwl(0 {0.9-first/2} {tstart} {0.9-first/2} {tstop} {0.9-first/2-stepsize/2*(tstop-tstart)/period})
vsawp  rampp  vinpd pulse(0 {stepsize/2*(period-0.1n)/period} {tstart} {period-0.1n} 0.1n 0 {period})
vsawn  vinnd  rampn pulse(0 {stepsize/2*(period-0.1n)/period} {tstart} {period-0.1n} 0.1n 0 {period})
rinp   vinpd  vinp  50
rinn   vinnd  vinn  50

* Converter and encoder
.include benches/converter.inc

.csparam half={vdd/2}
.csparam period={period}
.csparam steps={steps}
.csparam first={first}
.csparam stepsize={stepsize}
.csparam supply={vdd}
.save v(code4) v(code3) v(code2) v(code1) v(code0) v(range_full) v(vrefp) v(vrefn) i(vdd) i(vrp) i(vrn)
.tran {tstep} {tstop}

.control
set xtrtol=7
run

* supply and reference currents over the converted steps
let from = 1n + period
let to = from + steps*period
meas tran supply_out avg i(vdd) from=$&from to=$&to
meas tran vrefp_out avg i(vrp) from=$&from to=$&to
meas tran vrefn_out avg i(vrn) from=$&from to=$&to
meas tran vrefp_v avg v(vrefp) from=$&from to=$&to
meas tran vrefn_v avg v(vrefn) from=$&from to=$&to
let supply_in = -supply_out
let vrefp_in = -vrefp_out
let vrefn_in = -vrefn_out
echo "supply_a = $&supply_in"
echo "vrefp_a = $&vrefp_in"
echo "vrefn_a = $&vrefn_in"
echo "supply_v = $&supply"

* code of step k, out of the encoder half a period after the edge at which
* it appears: sampled at edge k + 1, registered at k + 2, out after k + 5
echo "step input_mv code full" > staircase.rec
let step = 0
while step < steps
  let when = 1n + (step + 5)*period + period/2
  meas tran bit4 find v(code4) at=$&when
  meas tran bit3 find v(code3) at=$&when
  meas tran bit2 find v(code2) at=$&when
  meas tran bit1 find v(code1) at=$&when
  meas tran bit0 find v(code0) at=$&when
  meas tran flag find v(range_full) at=$&when
  let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
  let full = flag gt half
  let input = (first + step*stepsize)*1000
  echo "$&step $&input $&code $&full" >> staircase.rec
  let step = step + 1
end
.endc
