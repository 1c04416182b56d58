# humrelaxpll

humrelaxpll is the transmit clock PLL of a multi-rate serial-link
transmitter on SKY130 at 1.8 V. From a 37.5 MHz reference it makes 300,
375, 450, 525 or 600 MHz (N = 8, 10, 12, 14 or 16). Its oscillator is a
relaxation CCO, a source-coupled multivibrator with PMOS active loads,
whose frequency is close to linear in its input current. A proportional
pump adds current pulses straight into the oscillator's input mirror, and
an integral pump on a 10 pF capacitor drives a degenerated transconductor,
so the loop is a dual-path type-II loop in the current domain whose
bandwidth follows the reference at every band and ratio. A two-bit MIM
bank sets four bands. Synthesisable control logic, clocked from the
reference, searches the band, detects lock and loss of lock, and runs the
standby state, whose exit relocks within a microsecond.

## Block diagram

```
ref --> detector --up/dn--> proportional pump --pulses--------------+
          ^          |                                               |
          |          +--> integral pump --> Ci --vctrl--> transconductor --iosc--+--> oscillator --> buffer --> clk_out
          |                    ^ hold_n, preset             | itrack --> proportional pump          |
          +-- fb <-- counter (4 to 8) <-- prescaler (2) <---------------------------------------------+
                       | gray[2:0] --> synchroniser --> control logic (rtl/) --> codes, enables
bias --> iref_osc, iref_pump, iref_buf, vpreset_*
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, and
`spice/pll_core.spice` connects them. The control logic is SystemVerilog in
`rtl/`, one module a file, with `pll_control` at the top. The loop model,
its characterisation decks and the measurement code that the benches share
are in `model/`; the benches are in `benches/`. The blocks, ports, register
map and loop equations are described in `doc/architecture.rst`.

## Results

The table below predates the drawn oscillator: every bench now simulates
its extraction, and `doc/oscillator_layout.rst` compares the two. Every
figure below is from one run: the sign-off run `signoff run
signoff/pll.toml` that `.ci/run` made on a clean clone of main at 20c7103
(its `build/signoff/pll/spec/table.md`), which ended SIGNOFF OPEN with 25 of
28 rows met and the three flow rows pending, and whose fault stage caught
all three planted faults. The corners are tt, ss_hot (ss, 1.71 V, 125 C,
high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C); the crossing
rows add ss_hot at -40 C and ff_cold at 125 C. "Schematic" means
transistors with junction areas and estimated wire loads, no layout yet;
"model" means the sampled loop model with its parameters characterised from
the schematic at that corner by the model bench's own ngspice decks; the
logic rows come from the RTL in Icarus around the model.

| Row | Limit | Worst | Where | Bench of the run | Made by | Status |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 | at most 300 MHz | 250.67 MHz | ff_cold | tuning | schematic | met |
| highest frequency, band 3 | at least 600 MHz | 797.12 MHz | ss_hot | tuning | schematic | met |
| least overlap of adjacent bands | at least 5 % | 26.85 % | ff_cold | tuning | schematic | met |
| highest frequency, band 3, slow at -40 C | at least 600 MHz | 705.43 MHz | ss_hot at -40 C | tuning | schematic | met |
| lowest frequency, band 0, fast at 125 C, both supplies | at most 300 MHz | 230.67 MHz | ff_cold at 125 C, 1.89 V | tuning | schematic | met |
| least band overlap at both crossings | at least 5 % | 12.65 % | ss_hot at -40 C | tuning | schematic | met |
| reference spur at 600 MHz, ten mismatch samples | at most -35 dBc | -48.43 dBc | ss_hot sample 6 | pump | schematic | met |
| static phase error before trim, ten mismatch samples | at most 200 ps | 35.9 ps | ss_hot sample 7 | pump | schematic | met |
| duty cycle at 600 MHz, ten mismatch samples | 45 to 55 % | 48.12 % (48.12 to 51.17) | ss_hot sample 7 | duty | schematic | met |
| least closed-loop bandwidth, every ratio and band | at least 1 MHz | 1.912 MHz | ss_hot | model | model | met |
| greatest closed-loop bandwidth, every ratio and band | at most 3 MHz | 2.779 MHz | ff_cold | model | model | met |
| least phase margin, every ratio and band | at least 55 deg | 58.25 deg | ff_cold | model | model | met |
| jitter 10 kHz to 15 MHz at 600 MHz, an estimate from .noise and the ISF | at most 15 ps | 11.86 ps | ss_hot | model | model | met |
| cold lock with band search, worst of five ratios | at most 40 us | 13.17 us | tt | model (RTL in Icarus around the model) | model | met |
| relock to 1 % after 50 us of standby | at most 1 us | 0.08 us | ss_hot | model | model | met, and the 0.5 us stretch |
| phase wander, last 10 cycles, tt | at most 50 ps | 5.04 ps | tt | loop | schematic | met |
| frequency error, last 10 cycles, tt | at most 500 ppm | 6.55 ppm | tt | loop | schematic | met |
| phase wander, last 10 cycles, every corner | at most 50 ps | 11.34 ps | ss_hot | loop | schematic | met |
| frequency error, last 10 cycles, every corner | at most 500 ppm | 44.93 ppm | ss_hot | loop | schematic | met |
| residual mean phase error after the step from 1 % off | at most 200 ps | 17.54 ps | tt | loop | schematic | met |
| supply power in lock at 600 MHz, tt | at most 20 mW | 12.19 mW | tt | loop | schematic | met |
| model against transistors on a phase step | at most 20 % | 11.71 % | ss_hot | loop | model and schematic | met |
| failed cases of the logic bench | at most 0 | 0 | tt | logic | RTL around the model | met |
| cases of the logic bench | at least 8 | 21 | tt | logic | RTL around the model | met |
| outputs unknown after reset | at most 0 | 0 | tt | logic | RTL in Icarus | met |
| worst setup slack, logic flow | at least 0 ns | | | | | not built: pending |
| worst hold slack, logic flow | at least 0 ns | | | | | not built: pending |
| routing and DRC violations, logic flow | at most 0 | | | | | not built: pending |

No row of the specification is missed. The three flow rows and the
datasheet are not built yet and stand in `signoff/pending`, which CI
prints. The loop bench
runs the whole transistor deck (350 MOSFETs) for 110 reference cycles: a
start 1 % off in frequency and 2 ns late, then a 2 ns step once settled.
Its lock transient at tt is `doc/lock_transient.png`, and the phase noise
by source at tt, from the model bench, is `doc/phase_noise.png`.

The same run's fault stage applied each planted fault to a copy: the band
choice reversed in the logic failed the logic bench (18 failed cases), the
tracking mirror at half its ratio failed the phase margin (34.8 deg at
ff_cold), and the integral pump's up source at a quarter of its finger
width failed the static phase error (508 ps at ss_hot sample 7).

## Tools

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Magic
(which draws the oscillator and, with Netgen, extracts and matches it for
the sign-off), KLayout for the layout plot, Icarus Verilog, Verilator, GNU
make, Python 3 with venv (numpy, scipy, control,
matplotlib, pytest and cocotb come from PyPI into `.venv`), and `signoff`,
the sign-off command installed on the design machine. `signoff` judges
every row of the specification. Only a run whose last line is SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

## Commands

```
make lock-plot      # closed loop at tt on transistors, writes doc/lock_transient.png
make test           # the test command: Verilator lint of rtl/, pytest, the layout, then signoff run on
                    # signoff/oscillator.toml and signoff/pll.toml
make layout         # Magic draws pll_oscillator from layout/pll_oscillator.tcl into build/layout/
make layout-plot    # writes doc/layout_oscillator.png from that GDS with KLayout
make noise-plot     # model bench at tt, writes doc/phase_noise.png
make corner-cases   # model bench at tt, ss_hot and ff_cold, writes tests/cases/corner_*.json
make deck BENCH=standby_exit CORNER=ff_cold   # one block bench that carries no row
```

`make deck` runs any of detector, integral_pump, proportional_pump, bias,
transconductor, standby_exit, buffer and divider. CI runs `.ci/run`, which
installs the apt packages it uses, runs `make test` and prints
`signoff/pending`.

CI time was aimed at 30 minutes on 8 cores and misses it: the whole
`.ci/run` of the Results took 48 min of wall time (256 min of CPU), of
which the sign-off's spec stage took 1937 s and its fault stage 895 s. The
long parts are the loop bench (19 to 20 min of ngspice CPU a corner for
its tuning and loop runs, the three corners side by side) and the model
bench's characterisation decks (the standby exit deck alone 352 to 437 s
of CPU a corner); the loop bench's breakdown is in `doc/loop_bench.rst`. No longer sweep is run outside CI yet.

## Documents

- `doc/architecture.rst`: blocks, ports, frequency plan, register map, loop
  equations and the logic's sequence.
- `doc/model.rst`: the loop model, its characterisation decks and how each
  model row is made.
- `doc/noise.rst`: the noise sources, the ISF and the jitter estimate.
- `doc/oscillator_layout.rst`: the drawn oscillator, its floorplan and its
  extracted frequency against the schematic.
- `doc/loop_bench.rst`: the closed-loop bench on transistors, its results
  and CPU time.
- `doc/block_records.rst`: the block benches' figures at the corners and
  crossings.
- `doc/design_review.rst`: every finding of the design review with what
  covers it.
- `doc/failures/`: one note for each design failure met, with its cause and
  fix.
