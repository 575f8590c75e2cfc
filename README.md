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
   (trim_pos, trim_neg)         sampler, preamp with       full 32 × 62.5 Ω
             │                  full/reduced select,     reduced 32 × 125 Ω
             │ above/below      strongarm                  range 32 × 125 Ω
             ▼                          │ therm[14:0]      vrefp, vrefn
   phase_generator ── az smp rhold rclk lclk tmo phf phr ──► slices
     clk ─►  full ──────────────────────┐
   bias ── vbn to all 17 tails          ▼
                         cuarta_encoder (SystemVerilog) ── code[4:0], range_full
```

The range comparators hold on a string of their own, so the charge that the core plates draw from the full and
reduced strings never reaches their taps.

## 2 Results

The figures below come from the clean-clone CI run of commit 46e5e6f on 2026-12-23 (`signoff run` on both
configurations); a second CI run of commit cc13cc8 gave the same figures. The converter's rows simulate the schematic netlists of every block; the second decision row
simulates the extracted core slice. The verification record in doc/ gives every row, the runs behind it, the
crossings and the CPU time of each bench.

| Figure | Limit | Result | Corners | Source |
|---|---|---|---|---|
| Staircase steps in the wrong range, decreasing or outside their bound | 0 | 0 | tt, ss, ff | schematic, CI run |
| Largest code error, reduced range | 1.0 LSB | 0.75 LSB | ss (0.25 at tt and ff) | schematic, CI run |
| Largest code error, full range, in reduced LSBs | 1.5 LSB | 1.25 LSB | ff (0.75 at tt and ss) | schematic, CI run |
| Power at 250 MS/s, both ladders included | 20 mW | 10.75 mW | tt | schematic, CI run |
| Core decision time at 5 mV overdrive | 1.5 ns | 0.46 ns | ss at 1.71 V, -40 and 125 C | schematic, CI run |
| Core decision time at 5 mV overdrive, drawn slice | 1.5 ns | 0.82 ns | ss at 1.71 V, -40 and 125 C | extracted slice, CI run |
| Core input-referred offset sigma, untrimmed | 8 mV | 2.82 mV | tt, 30 samples | schematic, CI run |
| Range thresholds after trim | 355 to 395 mV | 366.3 to 383.9 mV | tt, ss, ff, 4 samples | schematic, CI run |
| Range decision at 15 mV against the deadline | -0.1 ns | -0.19 ns | tt, ss (-40, 125 C), ff | schematic, CI run |
| Wrong ladder selections, input on the range threshold | 0 | 0 | tt, ss, ff, 4 samples | schematic, CI run |
| Range-jump sequence, wrong range or code | 0 | 0 | tt, ss, ff | schematic, CI run |
| Stored sample memory, input-referred | 6.25 mV | 3.83 mV | ss (0.59 at tt, 0.18 at ff) | schematic, CI run |
| Range threshold in the converter against the range path alone | 2 mV | 8.24 mV, missed | ss (1.01 at tt, 1.09 at ff) | schematic, CI run |
| Auto-zero switch off to first input gate edge | 0.1 ns | 0.19 ns | ss (0.12 at tt, 0.08 at ff) | schematic, CI run |
| Reference span at the pins, 5 ohm sources | | 0.792 V | tt (0.793 ss, 0.791 ff) | schematic, CI run |
| Staircase at 400 MS/s (stretch) | 0 | 17 steps | tt | schematic, CI run |
| SNDR, model agreement, encoder bench, reset test and flow | | not built | | |

![Staircase at tt](doc/staircase_tt.png)

The core slice is drawn in Magic Tcl (layout/core_slice.tcl, 58.5 × 34.0 µm). It is DRC and LVS clean and meets the
decision row on its extracted netlist in signoff/core_slice.toml, but in the whole converter its extracted netlist does
not yet hold the rows (design note 21), so the converter configuration still simulates the slice's schematic.

![Core slice layout](doc/core_slice_layout.png)

## 3 Sign-off

The project needs the `signoff` command of the machine image (with ngspice, Verilator, Magic, Netgen, KLayout and the
sky130A PDK under `PDK_ROOT`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages in requirements.txt, builds the encoder model and the slice layout from source and runs the unit tests |
| `signoff run signoff/cuarta_flash.toml` | runs every converter bench at its corners and judges each row |
| `signoff run signoff/core_slice.toml` | checks the drawn slice (DRC, LVS, extraction) and its decision row |
| `make sweeps` | runs each block's shortest bench at the crossings between the corners, outside CI |

`make` builds everything, runs the converter staircase at the typical corner, prints its rows and writes the staircase
plot to build/staircase_tt.png. `.ci/run` installs the Debian packages CI needs, runs `make test` and then
`signoff run` on each configuration in `signoff/`.

## 4 Source tree

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level cuarta_flash |
| layout/ | the Magic Tcl script of the core slice |
| benches/ | ngspice decks, one a bench, and the history bench's measurement |
| rtl/ | the encoder and its d_cosim wrapper |
| tools/ | staircase figures, the trim procedure and the layout picture |
| tests/ | unit tests, test cases and planted faults |
| signoff/ | sign-off configurations, the locked limits copies, the pending list and the crossings configuration |
| doc/ | datasheet notes, design review, design notes and verification record |
