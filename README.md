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

RESULTS_TABLE

## 3 Sign-off

The project needs the `signoff` command of the machine image (with ngspice, Verilator and the sky130A PDK under
`PDK_ROOT`). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on
the list in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make test` | builds the encoder model for ngspice from source and runs the unit tests |
| `signoff run signoff/cuarta_flash.toml` | runs every bench at its corners and judges each row |

`make` builds everything and runs the converter staircase at the typical corner. `.ci/run` installs what CI needs,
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
