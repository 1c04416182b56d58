Receiver trip point moved with the corner
=========================================

The first receiver was two plain inverters, with an nfet_01v8 of 0.42/0.15
against a pfet_01v8 of 1.0/0.15 in the first stage. A scratch deck drove it
with reference ramps of 0.1 to 2 ns (10 to 90 %) through 50 ohm, and drove
an identical receiver from an inverter for fb. For a 1 ns edge the skew at
the receiver outputs was 69 ps at tt, 123 ps at ss_hot and 24 ps at
ff_cold. A DC sweep put the first-stage trip point 7 mV below, 68 mV above
and 60 mV below mid-supply at the same corners. An NMOS differential pair
compared against a mid-supply divider was tried next. Its trip point held
still, but its slower output raised the 1 ns skew to 85 ps at tt and 106 ps
at ss_hot.

Cause: two effects add. The output lags a slow input by an amount that grows
with the edge time, and the trip point of an nfet_01v8 against a pfet_01v8
moves by more than 100 mV between ss_hot and ff_cold because the two
thresholds do not track over temperature and supply.

Fix: the first stage is an nfet_01v8 of 2/0.3 against a pfet_01v8_lvt of
0.42/0.35. Its trip point sits 121 to 128 mV below mid-supply at all three
corners, and that offset cancels most of the lag on rising edges. With the
flip-flops as its load, benches/detector.sp gives a worst skew of 8 ps at
tt, 13 ps at ss_hot and 15 ps at ff_cold for edges up to 1 ns (signoff sim
at each corner).

The offset still follows the supply, by about 0.32 mV per mV, so the
crossings are worse than the corners. The 1 ns skew is 40 ps at ss, 1.71 V,
-40 C (signoff sim --corner ss_hot --at temp=-40) and -41 ps at ff, 1.89 V,
125 C (signoff sim --corner ff_cold --at temp=125). Both are inside the
60 ps limit.
