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
bank sets four bands.

## Block diagram

```
ref --> detector --up/dn--> proportional pump --pulses--------------+
          ^          |                                               |
          |          +--> integral pump --> Ci --vctrl--> transconductor --iosc--+--> oscillator --> buffer --> clk_out
          |                    ^ hold_n, preset             | itrack --> proportional pump          |
          +-- fb <-- counter (4 to 8) <-- prescaler (2) <---------------------------------------------+
                       | gray[2:0]
bias --> iref_osc, iref_pump, iref_buf, vpreset_*
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, and
`spice/pll_core.spice` connects them. The blocks, ports and the changes
from the plan are described in `doc/architecture.rst`.

## Results

Taken from `build/signoff/pll/spec/table.md` of the sign-off run `signoff run
signoff/pll.toml`, which ended SIGNOFF OPEN. Every figure comes from the
schematic (transistors with junction areas and estimated wire loads, no
layout yet), at the corners tt, ss_hot (ss, 1.71 V, 125 C, high R and C)
and ff_cold (ff, 1.89 V, -40 C, low R and C). The bench that makes each
figure is named in the row.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| lowest frequency, band 0 | at most 300 MHz | 247.6 MHz | ff_cold | tuning bench | met, schematic |
| highest frequency, band 3 | at least 600 MHz | 767.6 MHz | ss_hot | tuning bench | met, schematic |
| band overlap | at least 5 % | 29.6 % | ff_cold | tuning bench | met, schematic |
| highest frequency, band 3, slow at -40 C | at least 600 MHz | 714.2 MHz | ss_hot at -40 C | tuning bench | met, schematic |
| lowest frequency, band 0, fast at 125 C | at most 300 MHz | 227.2 MHz | ff_cold at 125 C, 1.89 V | tuning bench | met, schematic |
| band overlap at both crossings | at least 5 % | 14.5 % | ss_hot at -40 C | tuning bench | met, schematic |
| lock, phase wander, tt | at most 50 ps | 5.6 ps | tt | loop bench | met, schematic |
| lock, frequency error, tt | at most 500 ppm | 13.5 ppm | tt | loop bench | met, schematic |
| lock, phase wander, every corner | at most 50 ps | 7.7 ps | ff_cold | loop bench | met, schematic |
| lock, frequency error, every corner | at most 500 ppm | 24.2 ppm | ff_cold | loop bench | met, schematic |
| power at 600 MHz, tt | at most 20 mW | 10.6 mW | tt | loop bench | met, schematic |
| reference spur, static phase error, duty cycle | | | | | not built yet |
| bandwidth, phase margin, jitter, cold lock, relock, model agreement | | | | | not built yet (model) |
| logic bench, reset test, flow slack and routing | | | | | not built yet (logic) |

The loop bench runs the whole transistor deck (335 MOSFETs) from the
locked control voltage with the reference 2 ns late for 1.5 us. Its lock
transient at tt is `doc/lock_transient.png`. Everything still unmet or not
built is listed in `signoff/pending`, which CI prints.

## Tools

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, GNU make,
Python 3 with venv, and `signoff`, the sign-off command installed on the
design machine. `signoff` judges every row of the specification. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

## Commands

Two commands do all the set-up on a fresh machine:

```
make lock-plot   # closed loop at tt on transistors, writes doc/lock_transient.png
make test        # the test command: pytest, then signoff run on each configuration in signoff/
```

`make deck BENCH=detector CORNER=ss_hot` runs one of the block benches
that carry no row (detector, integral_pump, proportional_pump, bias,
transconductor, standby_exit, buffer, divider). CI runs `.ci/run`, which
installs what it needs, runs `make test` and prints `signoff/pending`.

## Documents

`doc/architecture.rst` (blocks, ports, frequency plan), `doc/loop_bench.rst`
(the closed-loop bench and its CPU time), `doc/block_records.rst` (detector,
integral pump and standby exit at tt), `doc/design_review.rst` (review
findings and what covers them), and `doc/failures/` (one note for each
design failure met, with its cause and fix).
