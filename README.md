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
   (trim_pos, trim_neg)         sampler, preamp with       full 32 × 31.25 Ω
             │                  full/reduced select,     reduced 32 × 31.25 Ω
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

The figures below come from the clean-clone CI run of commit 65e98bd on 2026-12-24 (`signoff run` on both configurations:
SIGNOFF PASS for core_slice, SIGNOFF OPEN for cuarta_flash, whose only failing items are the three cycle rows in the
pending list; the three planted faults were each caught). Every converter row simulates the drawn core slice's
extracted netlist (Magic, capacitance only) in all fifteen places, with the schematics of the other blocks; signoff's
own tables call these rows "schematic" (a pending row starting with "tool:"). The model's parameters come from block
runs on the same netlists at the same corner and sample. Rows marked missed stand in `signoff/pending` with their
causes; the design notes record the attempts. The verification record in doc/ gives every row and the runs behind it,
and the datasheet describes the macro.

| Figure | Limit | Result | Corners | Source |
|---|---|---|---|---|
| Staircase steps in the wrong range, decreasing or outside their bound | 0 | 0 | tt, ss, ff | extracted slice |
| Staircase reversals | 0 | 0 | tt, ss, ff | extracted slice |
| Largest code error, reduced range | 1.0 LSB | 0.75 LSB | tt, ss, ff | extracted slice |
| Largest code error, full range, in reduced LSBs | 1.5 LSB | 1.25 LSB | tt, ss, ff | extracted slice |
| Power at 250 MS/s, both ladders included | 20 mW | 14.50 mW | tt | extracted slice |
| Core decision time at ±5 mV about zero on the decision bench (slice alone, after a full-scale sample of the other sign) | 1.5 ns | 0.93 ns | ss at 1.71 V, 125 C (0.85 ns at -40 C) | extracted slice (both configurations) |
| Core input-referred offset sigma, untrimmed | 8 mV | 4.74 mV | tt, 30 samples | extracted slice |
| Range thresholds after trim | 355 to 395 mV | 365.6 to 385.3 mV | tt, ss, ff, 4 samples | extracted slice |
| SNDR, 0.7 Vpp sine at 124.3 MHz | 22 dB | 23.64 dB | tt, ss, ff, 3 samples | model |
| Model against transistors, staircase transitions | 0.5 LSB | 0.25 LSB | tt | model and extracted slice |
| Range decision at 15 mV against the deadline | -0.1 ns | -0.17 ns | tt, ss (-40, 125 C), ff | extracted slice |
| Wrong ladder selections, input on the range threshold | 0 | 0 | tt, ss, ff, 4 samples | extracted slice |
| Range-jump sequence, wrong range or code | 0 | 0 | tt, ss, ff | extracted slice |
| Core string tap pairs at the core latch edge | 6.25 mV | 30.37 mV, missed | ss, sample on the range threshold (0.74 at tt, 1.35 at ff) | extracted slice |
| Samples in which both ladders or neither closed | 0 | 0 | tt, ss, ff | extracted slice |
| Stored sample memory, input-referred | 6.25 mV | 11.67 mV, missed | ss (3.35 at tt, 3.42 at ff) | extracted slice |
| Range threshold in the converter against the range path alone | 2 mV | 13.41 mV, missed | ss (7.13 at tt and 12.79 at ff, missed) | extracted slice |
| Auto-zero switch off to first input gate edge | 0.1 ns | 0.23 ns | ss (0.15 at tt, 0.10 at ff) | extracted slice |
| Encoder bench failures | 0 | 0 | no analog corner | encoder RTL with the model |
| Encoder unknown outputs after reset | 0 | 0 | no analog corner | encoder RTL in Icarus |
| Encoder routing and antenna violations | 0 | 0 | sky130hd flow | routed encoder |
| Encoder slack, slow corner, 5 % derate, 400 MHz | 0 ns | +0.10 ns | ss_100C_1v60 | routed encoder |
| Encoder slack, fast corner, 5 % derate | 0 ns | +0.098 ns | ff_n40C_1v95 | routed encoder |
| SNDR (stretch) | 24 dB | 23.64 dB, missed | tt, ss, ff, 3 samples | model |
| Staircase at 400 MS/s (stretch) | 0 | 8 steps, missed | tt | extracted slice |

The three cycle rows, sample memory, range threshold in the converter and ladder settling, are left to the redesign of
the conversion cycle. Its self-timed core latch clock (design notes, sections 37 and 38) met ladder settling at ss and ff
in the CI run of commit 304fd63, but broke the staircase at tt, the trimmed range thresholds at ff and the deadline row,
so it was reverted. Its merged state is commit 7a47505; its later changes did not land and are described in the
design notes, section 38.

![Staircase at tt](doc/staircase_tt.png)

The model's SNDR against amplitude, with the adaptive range and with the full ladder alone, shows what the technique
gains for small echoes (`make model-records`, model at tt with parameters from the extracted slice):

![SNDR against amplitude](doc/model_sndr_amplitude.png)

The core slice is drawn in Magic Tcl (layout/core_slice.tcl, 58.5 × 34.0 µm, DRC and LVS clean in
signoff/core_slice.toml) and its extracted netlist stands in all fifteen places of the converter.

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
| `make model-records` | runs the model bench at tt, then the model's SNDR sweep, spectrum, INL and DNL, and writes the two model plots in doc/ |
| `make reset`, `make flow` | the encoder's reset test in Icarus, and the encoder through the sky130hd flow |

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
| model/ | the real-number model and its testbench |
| tb/ | the encoder's self-checking bench and reset test |
| flow/ | the encoder's sky130hd flow script, configuration and constraints |
| tools/ | staircase figures, the trim procedure, the model's parameters, SNDR and agreement, and the plots |
| tests/ | unit tests, test cases and planted faults |
| signoff/ | sign-off configurations, the locked limits copies, the pending list and the crossings configuration |
| doc/ | datasheet notes, design review, design notes and verification record |
