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
signoff/pll.toml` that `.ci/run` made on a clean clone of main at 6d4aac8,
with an empty HOME (its `build/signoff/pll/spec/table.md`). It ended
SIGNOFF OPEN: 38 of 40 spec items met in 4016 s, every planted fault caught
in 156 s, and rows model_agreement (ss_hot) and ripple_jitter (every
corner) missed, both on the pending list. Every row that the run before it
(4c3f492) judged gave the same figure to the last digit. The range, pump,
duty, model and ripple rows and the oscillator's own row
hold five corners: tt, ss_hot (ss, 1.71 V, 125 C, high R and C), ff_cold
(ff, 1.89 V, -40 C, low R and C), fs_cold (fs, 1.71 V, -40 C, high R and
C) and sf_hot (sf, 1.89 V, 125 C, low R and C). The loop and ratio rows
hold tt, ss_hot and ff_cold, and the crossing rows add ss_hot at -40 C and
ff_cold at 125 C. "Drawn" means transistors with the oscillator simulated
from the extraction of its layout (Magic, capacitance only) and every other
block from its schematic with junction areas; signoff's table calls all of
these "met on the schematic". "Model" means the sampled loop model with its
parameters characterised at that corner by the model bench's own ngspice
decks; the logic rows come from the RTL in Icarus around the model. The
same run's `signoff run signoff/oscillator.toml` gave SIGNOFF PASS: no DRC
error, an LVS match, and the oscillator alone meeting its row at five
corners. The datasheet (`doc/datasheet.rst`) was generated from this run
and gives every ratio at each corner.

| Row | Limit | Worst | Where | Bench of the run | Made by | Status |
|---|---|---|---|---|---|---|
| lowest frequency, band 0, at the window's bottom tap | at most 300 MHz | 243.46 MHz | ff_cold | tuning | drawn | met |
| highest frequency, band 3, at the window's top tap | at least 600 MHz | 725.83 MHz | ss_hot | tuning | drawn | met |
| least overlap of adjacent bands | at least 5 % | 10.10 % | fs_cold | tuning | drawn | met |
| highest frequency, band 3, slow at -40 C | at least 600 MHz | 657.67 MHz | ss_hot at -40 C | tuning | drawn | met |
| lowest frequency, band 0, fast at 125 C, both supplies | at most 300 MHz | 201.84 MHz | ff_cold at 125 C, 1.89 V | tuning | drawn | met |
| least band overlap at both crossings | at least 5 % | 9.23 % | ss_hot at -40 C | tuning | drawn | met |
| reference spur at 600 MHz, ten mismatch samples | at most -35 dBc | -40.46 dBc | fs_cold sample 9 | pump | drawn | met |
| static phase error before trim, ten mismatch samples | at most 200 ps | 95.15 ps | fs_cold sample 10 | pump | drawn | met |
| duty cycle at 600 MHz, ten mismatch samples | 45 to 55 % | 48.31 % (48.31 to 51.51) | fs_cold sample 2 | duty | drawn | met |
| least closed-loop bandwidth, every ratio and band | at least 1 MHz | 1.784 MHz | fs_cold | model | model | met |
| greatest closed-loop bandwidth, every ratio and band | at most 3 MHz | 2.645 MHz | sf_hot | model | model | met |
| least phase margin, every ratio and band | at least 55 deg | 60.22 deg | sf_hot | model | model | met |
| jitter 10 kHz to 15 MHz at 600 MHz, an estimate from .noise and the ISF | at most 15 ps | 12.38 ps | ss_hot | model | model | met |
| cold lock with band search, worst of five ratios | at most 40 us | 14.88 us | ss_hot | model (RTL in Icarus around the model) | model | met |
| relock to 1 % after 50 us of standby | at most 1 us | 0.24 us | tt | model | model | met, and the 0.5 us stretch |
| phase wander, last 10 cycles, tt | at most 50 ps | 17.96 ps | tt | loop | drawn | met |
| frequency error, last 10 cycles, tt | at most 500 ppm | 79.73 ppm | tt | loop | drawn | met |
| phase wander, last 10 cycles, every loop corner | at most 50 ps | 32.72 ps | ss_hot | loop | drawn | met |
| frequency error, last 10 cycles, every loop corner | at most 500 ppm | 156.58 ppm | ss_hot | loop | drawn | met |
| residual mean phase error after the step from 1 % off | at most 200 ps | 83.28 ps | ss_hot | loop | drawn | met |
| supply power in lock at 600 MHz, tt | at most 20 mW | 13.86 mW | tt | loop | drawn | met |
| model against transistors on a phase step | at most 20 % | 24.84 % (15.93 at ff_cold, 19.94 at tt) | ss_hot | loop | model and drawn | missed, pending |
| failed cases of the logic bench | at most 0 | 0 | tt | logic | RTL around the model | met |
| cases of the logic bench | at least 8 | 28 | tt | logic | RTL around the model | met |
| outputs unknown after reset | at most 0 | 0 | tt | logic | RTL in Icarus | met |
| worst setup slack, slow and fast, 5 % derate | at least 0 ns | 0.278 ns | flow's corners | flow | routed logic | met |
| worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.112 ns | flow's corners | flow | routed logic | met |
| routing and DRC violations after detailed routing | at most 0 | 0 | | flow | routed logic | met |
| failed logic bench cases on the routed netlist (own row) | at most 0 | 0 | | flow | routed netlist, kit cell models in Icarus | met |
| unknown outputs after reset on the routed netlist (own row) | at most 0 | 0 | | flow | routed netlist, kit cell models in Icarus | met |
| proportional pulse ratio over alpha, least (own row) | at least 0.64 | 0.962 | ff_cold | proportional_pump | drawn oscillator's mirror | met |
| proportional pulse ratio over alpha, greatest (own row) | at most 1.10 | 1.065 | ss_hot | proportional_pump | drawn oscillator's mirror | met |
| integral pump up to down mismatch (own row) | at most 5 % | 2.76 % | ff_cold | integral_pump | schematic | met |
| reference spur, worst of five ratios (own row) | at most -35 dBc | -46.75 dBc | ff_cold | ratios | drawn, nominal devices | met |
| static phase error, worst of five ratios (own row) | at most 200 ps | 24.40 ps | tt | ratios | drawn, nominal devices | met |
| duty cycle, five ratios in the closed loop (own rows) | 45 to 55 % | 50.01 to 50.95 % | ss_hot, ff_cold | ratios | drawn, nominal devices | met |
| supply power in lock, worst of five ratios, tt (own row) | at most 20 mW | 18.83 mW | tt, N = 10 | ratios | drawn | met |
| periodic jitter at 600 MHz under 20 mV pk-pk on vdd, worst of 1 to 50 MHz (own row) | at most 20 ps | 395.17 ps (99.30 at sf_hot) | fs_cold, 1 MHz | model | model from drawn supply transfers | missed, pending |
| model against the closed loop on transistors under 1 MHz ripple, tt (own row) | at most 25 % | 10.91 % | tt | ripple_loop | model and drawn | met |

Two rows are missed. model_agreement is missed at ss_hot, 24.8 % against 20 %, after
three recorded attempts (note Model proportional gain above the
transistors'). Its cause is measured: the proportional pump delivers 5 to
16 % less charge than Ip w on lone pulses of 0.3 to 2 ns, because its dummy
follower cannot hold the dummy node against a whole pump current, and the
model takes the small-signal pulse ratio. At tt the row reads 19.94 %, with
no margin. The tightest met rows are the greatest bandwidth (2.64 MHz at
sf_hot), the power at N = 10 at tt (18.83 mW, band 1 near the top of its
window) and the phase wander at ss_hot (32.7 of 50 ps, with icode 1 the
loop is still settling its start at the first step). Power depends on
where the target lies in its band: at ff_cold it reaches 25.05 mW at
N = 14, which no row judges because the specification states power at the
typical corner. Standby takes 2.35 mW at tt. The oscillator's supply gain
at its 600 MHz lock point, from a step of vdd of +-50 mV with vctrl held, is
88.6, 41.3, 74.8, 114.2 and 35.4 MHz/V at tt, ss_hot, ff_cold, fs_cold and
sf_hot (tuning bench).

Row ripple_jitter is missed by 5 to 20 times after three recorded
attempts. Under the specification's stated ripple (20 mV peak-to-peak on
vdd) the supply gain at the 600 MHz lock point is 32 to 131 MHz/V at 1 MHz,
and the loop turns 1 MHz/V into up to 3 ps, so the periodic jitter is 277,
216, 164, 395 and 99 ps at tt, ss_hot, ff_cold, fs_cold and sf_hot, worst
at 1 MHz at each. make ripple-low (outside CI) adds 0.1 and 0.3 MHz, where
fs_cold reaches 416 ps at 0.3 MHz, and make ripple-ratios the lock points
of N = 8 to 14, 215 to 287 ps at tt and 219 to 349 ps at fs_cold (the
model bench's --ripple-low and --ripple-ratios on copies of the model runs
of make corner-cases at 72fb25f, ripple code at b0ff0b1 and e388ee2). The closed loop on transistors at tt
with the sine at 1 MHz gave 257.9 ps against the model's 229.8 ps for the
same run (ripple_loop). The oscillator runs out of headroom at 1.71 V: a
regulator for it and the transconductor, designed and run in three forms,
either leaves the rail within 5 dB of vdd (at the 55 mV of dropout that
keeps band 3 at 600 MHz) or costs band 3 its range (note Supply rejection
short of headroom). The IP has no regulator, and the next design step is a
core with about 0.25 V more headroom (Architecture, Supply). The datasheet
gives the ripple that keeps 20 ps at each corner, 1.0 to 4.0 mV
peak-to-peak.

The same run's fault stage applied each planted fault to a copy and reran
its row's bench at every corner of that row: the band choice reversed in
the logic failed the logic bench (25 failed cases), the tracking mirror at
half its ratio failed pulse_ratio_low (0.479 to 0.516 of alpha at the five
corners), and the integral pump's up source at the width of one of its
four fingers failed integral_mismatch (95.0 to 108.5 %). The metal3 strip
that shorts the band 0 switch in the layout failed LVS of
signoff/oscillator.toml.

## Sign-off

`.ci/run` runs `make test` and prints its wall time and the CPU minutes of
everything that it ran (the children's user plus system time). These runs
were made on a clean clone with an empty HOME on the 8-core design machine:

| Run | Wall time | CPU | pll spec stage | pll fault stage |
|---|---|---|---|---|
| 4c3f492 | 47.5 min | 285.8 min | 2500 s | 149 s |
| 881ab35 (sources that write the same decks) | 51.6 min | 317.0 min | 2702 s | 141 s |
| 6d4aac8 (with the supply ripple decks and the ripple loop bench) | 73.6 min | 471.8 min | 4016 s | 156 s |
| f9b50fa (KLU on the transient decks but the pump deck and the .noise decks) | 66.6 min | 415.9 min | 3517 s | 164 s |
| 42a90f4 (the same benches as f9b50fa) | 50.7 min | 307.7 min | 2752 s | 107 s |

The budget of 300 CPU-minutes is missed by the last run (42a90f4) by 8
CPU-minutes, by the run at f9b50fa by 116 and by the run at 6d4aac8 by 172.
The supply ripple added two parts at 6d4aac8: the model bench's ripple
decks, 13 to 14 CPU-minutes a corner at five corners, and the ripple loop
bench at tt, 18 CPU-minutes. The rest came from the machine's load: with
those decks running beside them, the same decks of the other benches took
25 to 45 % more CPU than in the run at 4c3f492 (loop bench 30 to 32
CPU-minutes a corner against 21 to 23, ratio bench 21 to 26 against 17
to 20, the model bench's characterisation 13 to 15 against 9). The runs at
f9b50fa and 42a90f4 ran the same benches and decks, and their 108
CPU-minutes apart are the machine's load too, so the budget is not met
with margin in either.

In the run at f9b50fa the model bench took 23 to 24 min of wall time a
corner, the loop bench up to 37, the ratio bench up to 26 and the ripple
loop bench 17. The run at 42a90f4 kept no wall time of each bench. Every
command bench's `minutes` in signoff/pll.toml is at least twice the longest
wall time measured at f9b50fa (loop 80, ratios 75, model 50, ripple_loop
80, flow 20). The ripple decks below 4 MHz could run the quasi-static way,
which agreed with the fitted edges within 5 % at 1 MHz at every corner in
the run at f9b50fa, for about 5 CPU-minutes a corner less; that change was
not made or run. The budget also asks that CI end within 120 minutes on a machine
of 2 cores, which these runs do not show: 307.7 CPU-minutes on 2 cores
take at least 154 minutes of wall time. No run on 2 cores was made. The
loop deck also holds 591 MOSFETs against the budget's 350 (each finger of
the drawn oscillator counted).

Only a sign-off whose last line is SIGNOFF PASS is signed off. The last
run ended SIGNOFF OPEN, because `signoff/pending` lists model_agreement,
ripple_jitter, the supply rejection, the ripple at 0.1 and 0.3 MHz and at
the other ratios, and the top level.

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
make ripple-low CORNER=fs_cold    # model bench at one corner, then the supply ripple at 0.1 and 0.3 MHz
                    # and the worst of all nine frequencies into build/ripple_low/
make ripple-ratios CORNER=tt      # model bench at one corner, then the supply ripple from 1 to 50 MHz
                    # at the lock points of N = 8 to 14 into build/ripple_low/
make datasheet RUN="in .ci/run on a clean clone at 1a2b3c4"   # doc/datasheet.rst and plots from
                    # build/signoff/pll after signoff run signoff/pll.toml
make deck BENCH=standby_exit CORNER=ff_cold   # one block bench that carries no row
```

`make deck` runs any of detector, integral_pump, proportional_pump, bias,
transconductor, standby_exit, buffer and divider. CI runs `.ci/run`, which
installs the apt packages it uses, runs `make test`, prints its wall time
and the CPU minutes of everything that it ran, and prints
`signoff/pending`.

The wall time and CPU of the last whole run are in Sign-off.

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
  every ratio at each corner, standby power, the supply ripple and the plots.
- `doc/architecture.rst`: blocks, ports, frequency plan, supply, register map, loop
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
