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

Every figure below is from one run: the sign-off run `signoff run
signoff/pll.toml` that `.ci/run` made on a clean clone of main at a59a31b
(its `build/signoff/pll/spec/table.md`), in which every row was met (35 of
35 spec items, 3703 s) and every planted fault was caught (1703 s), so it
ended SIGNOFF PASS. That run signed three corners, tt, ss_hot (ss, 1.71 V,
125 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C), and the
crossing rows added ss_hot at -40 C and ff_cold at 125 C. The limits now
hold five corners. fs_cold (fs, 1.71 V, -40 C, high R and C) and sf_hot
(sf, 1.89 V, 125 C, low R and C) join the range, pump, duty and model rows
and the oscillator's own row, while the loop and ratio rows stay at tt,
ss_hot and ff_cold. The preset ladder, the oscillator's reference, the
register defaults and the lock count have also changed since that run, and
no whole run of `signoff run signoff/pll.toml` at five corners is recorded
yet. "Drawn" means transistors with the oscillator simulated from the
extraction of its layout (Magic, capacitance only) and every other block
from its schematic with junction areas; signoff's table calls all of these
"met on the schematic", and its notes list the blocks that have no layout.
"Model" means the sampled loop model with its parameters characterised in
that way at that corner by the model bench's own ngspice decks; the logic
rows come from the RTL in Icarus around the model. The same run's `signoff
run signoff/oscillator.toml` gave SIGNOFF PASS: no DRC error, an LVS match,
and the oscillator alone reaching 709.49 MHz at the top of band 3 at
ss_hot. At e0177d9 the same configuration at five corners gave SIGNOFF PASS
with 725.83 MHz at ss_hot as its least (`doc/oscillator_layout.rst`). The
datasheet (`doc/datasheet.rst`) was generated from this run and gives every
ratio at each corner.

| Row | Limit | Worst | Where | Bench of the run | Made by | Status |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 | at most 300 MHz | 229.28 MHz | ff_cold | tuning | drawn | met |
| highest frequency, band 3 | at least 600 MHz | 709.49 MHz | ss_hot | tuning | drawn | met |
| least overlap of adjacent bands | at least 5 % | 29.74 % | ss_hot | tuning | drawn | met |
| highest frequency, band 3, slow at -40 C | at least 600 MHz | 624.57 MHz | ss_hot at -40 C | tuning | drawn | met |
| lowest frequency, band 0, fast at 125 C, both supplies | at most 300 MHz | 214.95 MHz | ff_cold at 125 C, 1.89 V | tuning | drawn | met |
| least band overlap at both crossings | at least 5 % | 15.18 % | ss_hot at -40 C | tuning | drawn | met |
| reference spur at 600 MHz, ten mismatch samples | at most -35 dBc | -43.98 dBc | ss_hot sample 6 | pump | drawn | met |
| static phase error before trim, ten mismatch samples | at most 200 ps | 33.14 ps | ss_hot sample 7 | pump | drawn | met |
| duty cycle at 600 MHz, ten mismatch samples | 45 to 55 % | 51.59 % (48.97 to 51.59) | ff_cold sample 8 | duty | drawn | met |
| least closed-loop bandwidth, every ratio and band | at least 1 MHz | 2.000 MHz | ss_hot | model | model | met |
| greatest closed-loop bandwidth, every ratio and band | at most 3 MHz | 2.759 MHz | ff_cold | model | model | met |
| least phase margin, every ratio and band | at least 55 deg | 59.34 deg | ff_cold | model | model | met |
| jitter 10 kHz to 15 MHz at 600 MHz, an estimate from .noise and the ISF | at most 15 ps | 11.88 ps | ss_hot | model | model | met |
| cold lock with band search, worst of five ratios | at most 40 us | 13.15 us | ss_hot | model (RTL in Icarus around the model) | model | met |
| relock to 1 % after 50 us of standby | at most 1 us | 0.08 us | ss_hot | model | model | met, and the 0.5 us stretch |
| phase wander, last 10 cycles, tt | at most 50 ps | 4.27 ps | tt | loop | drawn | met |
| frequency error, last 10 cycles, tt | at most 500 ppm | 10.78 ppm | tt | loop | drawn | met |
| phase wander, last 10 cycles, every corner | at most 50 ps | 14.47 ps | ss_hot | loop | drawn | met |
| frequency error, last 10 cycles, every corner | at most 500 ppm | 55.06 ppm | ss_hot | loop | drawn | met |
| residual mean phase error after the step from 1 % off | at most 200 ps | 14.47 ps | ss_hot | loop | drawn | met |
| supply power in lock at 600 MHz, tt | at most 20 mW | 13.94 mW | tt | loop | drawn | met |
| model against transistors on a phase step | at most 20 % | 11.96 % | ss_hot | loop | model and drawn | met |
| failed cases of the logic bench | at most 0 | 0 | tt | logic | RTL around the model | met |
| cases of the logic bench | at least 8 | 21 | tt | logic | RTL around the model | met |
| outputs unknown after reset | at most 0 | 0 | tt | logic | RTL in Icarus | met |
| worst setup slack, slow and fast, 5 % derate | at least 0 ns | 1.387 ns | flow's slow corner | flow | routed logic | met |
| worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.116 ns | flow's fast corner | flow | routed logic | met |
| routing and DRC violations after detailed routing | at most 0 | 0 | | flow | routed logic | met |
| failed logic bench cases on the routed netlist (own row) | at most 0 | 0 of 21 | | flow | routed netlist, kit cell models in Icarus | met |
| unknown outputs after reset on the routed netlist (own row) | at most 0 | 0 | | flow | routed netlist, kit cell models in Icarus | met |
| reference spur, worst of five ratios (own row) | at most -35 dBc | -48.96 dBc | tt, N = 14 | ratios | drawn, nominal devices | met |
| static phase error, worst of five ratios (own row) | at most 200 ps | 17.07 ps | tt, N = 10 | ratios | drawn, nominal devices | met |
| duty cycle, five ratios in the closed loop (own rows) | 45 to 55 % | 50.03 to 50.96 % | ss_hot N = 16, ff_cold N = 16 | ratios | drawn, nominal devices | met |
| supply power in lock, worst of five ratios, tt (own row) | at most 20 mW | 18.02 mW | tt, N = 14 | ratios | drawn | met |
| oscillator alone, band 3 at the top of the window | at least 600 MHz | 709.49 MHz | ss_hot | oscillator (signoff/oscillator.toml) | drawn | met |

No row of the specification is missed, and `signoff/pending` is empty. The
tightest rows are band 3 at ss and -40 C, 4 % above its limit with the
drawn oscillator, the greatest bandwidth (2.76 MHz at N = 14 at ff_cold, 8
% under 3 MHz) and the power at N = 14 at tt (18.02 mW, 10 % under 20 mW).
Power depends on where the target lies in its band rather than on N: at tt
it is 15.17, 12.80, 15.28, 18.02 and 13.94 mW at N = 8 to 16, and at
ff_cold it reaches 21.32 mW at N = 12, which no row judges because the
specification states power at the typical corner. Standby takes 2.42 mW at
tt (2.26 at ss_hot, 3.37 at ff_cold), because the bias stays on and the
transconductor steers its current into a dump, so that the loop restarts at
once. The jitter estimate was 13.27 ps at worst over the five ratios
(N = 14 at ss_hot), and the jitter row judges 600 MHz only. The sign-off
now makes the estimate at N = 16 alone, and `make noise-ratios` gives the
other ratios. In that run the loop bench ran the whole transistor deck
(581 MOSFETs, the drawn oscillator's fingers counted one by one) for 110
reference cycles: a start 1 % off in frequency and 2 ns late, then a 2 ns
step once settled (`doc/lock_transient.png`, drawn from this run). It now
runs 125 cycles, with the reference delayed by 2 ns once settled and
advanced again 40 cycles later.

The same run's fault stages applied each planted fault to a copy: the band
choice reversed in the logic failed the logic bench (18 failed cases), the
tracking mirror at half its ratio failed the phase margin (36.5 deg at
ff_cold), the integral pump's up source at the width of one of its four
fingers failed the static phase error (524 ps at ss_hot sample 7), and the
metal3 strip that shorts the band 0 switch in the layout failed LVS of
signoff/oscillator.toml. Two faults have since been aimed at short block
rows, which the fault stage reruns at every corner. The halved tracking
mirror names pulse_ratio_low of the proportional pump deck, and read 0.496
of alpha at tt and 0.515 at ss_hot on a patched copy at c824d84 (at least
0.64). The up source at one finger's width names integral_mismatch of the
integral pump deck, and read 94.9 to 108.3 % at the five corners on a
patched copy at e138156 (at most 5 %). Both are recorded in
`doc/block_records.rst`.

## Tools

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Magic
(which draws the oscillator and, with Netgen, extracts and matches it for
the sign-off), KLayout for the layout plot, OpenROAD with
OpenROAD-flow-scripts and Yosys (read_slang built in) for the logic's flow,
Icarus Verilog, Verilator, GNU make, Python 3 with venv (numpy, scipy, control,
matplotlib, pytest and cocotb come from PyPI into `.venv`), and `signoff`,
the project's sign-off command, installed on the design machine. `signoff`
judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Set-up

The kit and the flow scripts are found through two variables, and the
Python packages go into `.venv`:

```
export PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow   # sky130A and OpenROAD-flow-scripts
make venv                                           # numpy, scipy, control, matplotlib, pytest, cocotb
```

## Commands

```
make lock-plot      # closed loop at tt on transistors, writes doc/lock_transient.png
make test           # the test command: Verilator lint of rtl/, pytest, the layout, then signoff run on
                    # signoff/oscillator.toml and signoff/pll.toml
make layout         # Magic draws pll_oscillator from layout/pll_oscillator.tcl into build/layout/
make layout-plot    # writes doc/layout_oscillator.png from that GDS with KLayout
make flow           # rtl/ through the stock OpenROAD flow into build/flow/, then derated timing
make flow-plot      # writes doc/flow_routed.png from the flow's own picture of the routed block
make noise-plot     # model bench at tt, writes doc/phase_noise.png
make corner-cases   # model bench at all five corners in one signoff sim, writes tests/cases/corner_*.json
make noise-ratios CORNER=ss_hot   # model bench at one corner, then the noise estimate at N = 8 to 14
                    # into build/noise_ratios/
make datasheet RUN="in .ci/run on a clean clone at 1a2b3c4"   # doc/datasheet.rst and plots from
                    # build/signoff/pll after signoff run signoff/pll.toml
make deck BENCH=standby_exit CORNER=ff_cold   # one block bench that carries no row
```

`make deck` runs any of detector, integral_pump, proportional_pump, bias,
transconductor, standby_exit, buffer and divider. CI runs `.ci/run`, which
installs the apt packages it uses, runs `make test`, prints its wall time
and the CPU minutes of everything that it ran, and prints
`signoff/pending`.

CI time was aimed at 30 minutes on 8 cores and misses it: the whole
`.ci/run` of the Results took 92.5 min of wall time (445 min of CPU), of
which the sign-off of signoff/pll.toml took 3703 s in its spec stage and
1703 s in its fault stage, and that of signoff/oscillator.toml about two
minutes. The long parts are the ratio bench (every ratio on transistors,
28 to 32 min of CPU a corner, which started about 28 minutes into the
stage), the loop bench, and the model bench's characterisation decks and
its noise estimate at five ratios. The estimate at N = 8 to 14 has since
moved out of the sign-off into `make noise-ratios`, which CI does not run.

## Release

`signoff run --release` was tried on each configuration on a clean clone at
4ce6af6, after the datasheet was added and the pending list emptied, with
`make venv layout` run first. On signoff/oscillator.toml it printed
`SIGNOFF PASS oscillator: 6 passed; not applicable: lef, rebuilt, goals`
(about 2 min). On signoff/pll.toml it printed `PASS spec 35 of 35 items
passed, 4111 s`, `PASS faults 3 of 3 items passed, 2180 s` and last
`SIGNOFF PASS pll: 3 passed; not applicable: logic, liberty, arcs,
reference, rebuilt, goals`. The commit after it (9f04f92) moved the
command benches' option parsing and the reading of the loop's edges into
shared helpers; the release check was not run again on that commit.

## Documents

- `doc/datasheet.rst`: the product datasheet, generated by `make datasheet`
  from a sign-off run: pins, registers, operating conditions, the figures of
  every ratio at each corner, standby power and the plots.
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
- `doc/logic_flow.rst`: the logic through the stock OpenROAD flow, its
  constraints, derated timing and the gate-level run.
- `doc/ratio_bench.rst`: every ratio on transistors at each corner (power,
  duty cycle, spur, static phase error and standby power) and its CPU time.
- `doc/design_review.rst`: every finding of the design review with what
  covers it.
- `doc/failures/`: one note for each design failure met, with its cause and
  fix.
