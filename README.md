# cuarta-flash

Cuarta-flash is a 250 MS/s adaptive-range 5-bit flash ADC hard macro on SKY130 for the baseband of an automotive
pulse-radar receiver. Two range comparators compare every sample with about ±375 mV differential. Inside that window
the fifteen core comparators of a 4-bit switched-capacitor flash compare the held sample with a reduced reference
ladder of 50 mV steps (0.8 Vpp), and outside it with a full ladder of 100 mV steps (1.6 Vpp). A SystemVerilog encoder
counts the thermometer code and merges it with the range flag into a 5-bit code in reduced LSBs, so small echoes keep
twice the resolution of large ones.

## 1 Block diagram

```
vinp, vinn ──┬──────────────────────────┬──────────────────────┐
             │                          │                      │
   range_comparator ×2          core_slice ×15               ladder
   (trim_pos, trim_neg)         sampler, preamp with       full 32 × 125 Ω
             │                  full/reduced select,     reduced 32 × 125 Ω
             │ above/below      strongarm                 vrefp, vrefn
             ▼                          │ therm[14:0]
   phase_generator ── az smp rhold rclk lclk tmo phf phr ──► slices
     clk ─►  full ──────────────────────┐
   bias ── vbn to all 17 tails          ▼
                         cuarta_encoder (SystemVerilog) ── code[4:0], range_full
```

## 2 Results

The figures below come from the schematic netlists of every block (the core slice is not drawn yet), in the clean-clone
CI run of commit 284d79e on 2026-12-22 (`signoff run signoff/cuarta_flash.toml`), except where the last column says
otherwise. The verification record in doc/ gives every row, the runs behind it and the CPU time of each bench.

| Figure | Limit | Result | Corners | Source |
|---|---|---|---|---|
| Staircase steps in the wrong range, decreasing or outside their bound | 0 | 0 | tt, ss, ff | schematic, CI run |
| Largest code error, reduced range | 1.0 LSB | 0.75 LSB | ss (0.25 at tt and ff) | schematic, CI run |
| Largest code error, full range, in reduced LSBs | 1.5 LSB | 1.25 LSB | tt, ss, ff | schematic, CI run |
| Power at 250 MS/s, both ladders included | 20 mW | 9.83 mW | tt | schematic, CI run |
| Core decision time at 5 mV overdrive | 1.5 ns | 0.46 ns | ss at 1.71 V, -40 and 125 C | schematic, CI run |
| Core input-referred offset sigma, untrimmed | 8 mV | 2.74 mV | tt, 30 samples | schematic, CI run |
| Range thresholds after trim | 355 to 395 mV | 369.9 to 383.9 mV | tt, ss, ff, 4 samples | schematic, CI run |
| Range decision at 15 mV against the deadline | -0.1 ns | -0.19 ns | tt, ss (-40, 125 C), ff | schematic, CI run |
| Wrong ladder selections, input on the range threshold | 0 | 0 | tt, ss, ff, 4 samples | schematic, CI run |
| Range-jump sequence, wrong range or code | 0 | 0 | tt, ss, ff | schematic, CI run |
| Reference span at the pins, 5 ohm sources | | 0.796 V | tt, ss, ff | schematic, CI run |
| Staircase at 400 MS/s (stretch) | 0 | 7 steps | tt | schematic, CI run |
| SNDR, model agreement, encoder bench, reset test and flow | | not built | | |

![Staircase at tt](doc/staircase_tt.png)


## 3 Sign-off

The project needs the `signoff` command of the machine image (with ngspice, Verilator and the sky130A PDK under
`PDK_ROOT`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make test` | builds the encoder model for ngspice from source and runs the unit tests |
| `signoff run signoff/cuarta_flash.toml` | runs every bench at its corners and judges each row |

`make` builds everything, runs the converter staircase at the typical corner, prints its rows and writes the staircase
plot to build/staircase_tt.png (with matplotlib from PyPI). `.ci/run` installs what CI needs,
runs `make test` and then `signoff run` on each configuration in `signoff/`.

## 4 Source tree

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level cuarta_flash |
| benches/ | ngspice decks, one a bench |
| rtl/ | the encoder and its d_cosim wrapper |
| tools/ | staircase figures and the trim procedure |
| tests/ | unit tests, test cases and planted faults |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| doc/ | datasheet, design review and design notes |
