# orr_dual_range_ldo

orr_dual_range_ldo is a hard LDO regulator for a small CMOS image sensor, in SKY130. It turns the 3.1 to
3.6 V pad rail (VIN) into a quiet 1.8 V supply for the column readout or a 2.8 V supply for the pixel
array, chosen by one logic pin, and carries 0.05 to 2 mA into its own 400 pF MIM capacitor with no
external part, from -20 to 85 C. The 1.2 V reference comes from outside. Output figures are untrimmed.

The loop has three stages: a PMOS-input error amplifier, an NMOS common-source second stage and a PMOS
pass device. It is compensated by reverse nested Miller capacitors. The inner capacitor Cm2 (with Rz)
sits across the second stage. The outer capacitor Cm1 runs from VOUT through an inverting common-gate
current buffer into the amplifier's mirror, because the path from v1 to VOUT is non-inverting. Both
capacitors have a fixed part and a part that the range bit switches in for the 1.8 V range. The
amplifier's tail follows the load through a small copy of the pass device, so gm1 is low at light load,
where the loop margin is tight, and high at 2 mA, where PSRR is wanted. A window comparator (ldo_clamp)
sinks VOUT when fb is well above VREF and pushes v1 when it is well below, which carries the loop through
load edges of 1 us and range changes without wind-up. For faster edges a fast path (ldo_fast) sees VOUT
through two small capacitors and, once VOUT moves faster than about 0.125 V/us, pulls the pass gate and
pushes v1 within tens of nanoseconds, so a 100 ns edge from 0.05 to 2 mA stays within 10% of the output.

```
 VREF ──►(+) ldo_ea ──v1──► ldo_gain ──v2──► ldo_pass ──┬──► VOUT ── ldo_cout (400 pF)
 fb ─────(−)    ▲   ▲  ▲      │  inner Cm2 + Rz   │     │
                │   │  └── tail follows v2 ◄──────┘     │
                │   └─ mirror ◄── current buffer ◄── outer Cm1 (ldo_comp, switched)
                ├─ ldo_clamp: sink on VOUT, push and pull on v1 outside a window around VREF
                ├─ ldo_fast: VOUT slew detectors, pull on v2 and push on v1 for fast edges
                └────────── fb ◄── ldo_divider (taps by range) ◄──┘
 ldo_bias ──► pbias, nbias; start-up; VIN-ready hold of v1 and the pass gate
 RANGE (VDDL logic) ──► ldo_level_shifter ──► range_h, range_hb ──► divider taps, Cm1 and Cm2 switches
```

## Results

Figures from `signoff run signoff/orr_dual_range_ldo.toml` (kind models) at tt, ss_cold and ff_hot and at the VIN, VDDL and temperature ends each row names. The core (ldo_ea, ldo_gain, ldo_comp, ldo_clamp, ldo_fast) runs as its capacitance-extracted layout, and the outer leaves as schematic netlists with estimated wire loads on every net, so every figure below is on the extracted core. "Worst" is the worst value over those conditions, and "Where" the condition that gave it. The table is copied from the `spec/table.md` of that run of the `.ci/run` of a clean clone of commit f3ce488 (2026-12-24, 8 cores), where signoff's status reads "on the schematic" for rows that also involve the schematic leaves. The rows that begin "model" and the load-step row of the SystemVerilog model compare the model with the transistors at each corner. The drawn core itself is judged by `signoff run signoff/ldo_core.toml` (kind analog): DRC and LVS clean, 51,537 um2 and 3,454 fF of wiring, as the Verification document records in its section Drawn core.

For the figures a user of the IP looks for (line and load regulation, dropout, drift, supply current against load, PSRR and noise against frequency, start-up) with their minimum, typical and maximum, the source and run of each, the area and the curves, see the orr_dual_range_ldo datasheet, section Electrical characteristics, which `make datasheet` writes from the latest signoff run.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| 1.8 V range: worst output error from 1.8 V, 0.05 to 2 mA | at most 2 | 0.39881 | % | ss_cold temp=85 vdd=3.6 | met on the schematic |
| 2.8 V range: worst output error from 2.8 V, 0.05 to 2 mA | at most 2 | 0.24281 | % | ff_hot temp=85 vdd=3.6 | met on the schematic |
| 2.8 V range at VIN 3.1 V and 2 mA: output error of every mismatch run | at most 2.5 | 0.91979 | % | ss_cold temp=85 vdd=3.1 sample 21 | met on the schematic |
| phase margin, 1.8 V range, 0.05 mA | at least 50 | 74.233 | deg | ff_hot temp=85 vdd=3.6 | met on the schematic |
| phase margin, 1.8 V range, 2 mA | at least 50 | 89.259 | deg | ff_hot temp=85 vdd=3.1 | met on the schematic |
| phase margin, 2.8 V range, 0.05 mA | at least 50 | 83.411 | deg | ff_hot temp=85 vdd=3.1 | met on the schematic |
| phase margin, 2.8 V range, 2 mA | at least 50 | 90.843 | deg | ff_hot temp=85 vdd=3.1 | met on the schematic |
| gain margin, 1.8 V range, 0.05 mA | at least 10 | 47.572 | dB | tt temp=-20 vdd=3.1 | met on the schematic |
| gain margin, 1.8 V range, 2 mA | at least 10 | 25.249 | dB | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| gain margin, 2.8 V range, 0.05 mA | at least 10 | 37.532 | dB | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| gain margin, 2.8 V range, 2 mA | at least 10 | 27.045 | dB | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| 1.8 V range: output deviation, 0.05 to 2 mA in 10 us | at most 200 | 42.458 | mV | ss_cold temp=85 | met on the schematic |
| 1.8 V range: output deviation, 2 to 0.05 mA in 10 us | at most 200 | 51.088 | mV | ss_cold temp=85 | met on the schematic |
| 2.8 V range: output deviation, 0.05 to 2 mA in 10 us | at most 200 | 30.801 | mV | ss_cold temp=85 | met on the schematic |
| 2.8 V range: output deviation, 2 to 0.05 mA in 10 us | at most 200 | 39.769 | mV | ss_cold temp=85 | met on the schematic |
| PSRR at 10 kHz, 2 mA, VIN 3.3 V, 2.8 V range | at least 30 | 33.145 | dB | ss_cold temp=85 vdd=3.3 | met on the schematic |
| 1.8 V to 2.8 V range change at 0.05 mA: time to stay within 1% of 2.8 V | at most 20 | 6.1027 | us | ss_cold temp=-20 vdd=3.1 vddl=1.98 | met on the schematic |
| 1.8 V to 2.8 V range change at 0.05 mA: highest output | at most 3 | 2.7982 | V | ss_cold temp=-20 vdd=3.1 vddl=1.62 | met on the schematic |
| supply current at no load, taken from a transient | at most 80 | 78.177 | uA | tt | met on the schematic |
| whole regulator at typical: worst settled error through load steps in both ranges and a range change | at most 2 | 0.084044 | % | tt | met on the schematic |
| power-up from a VIN ramp with its self-biased bias: output error at the end, 1.8 V range | at most 2 | 0.13318 | % | ff_hot temp=85 | met on the schematic |
| power-up from a VIN ramp with its self-biased bias: output error at the end, 2.8 V range | at most 2 | 0.15102 | % | ff_hot temp=85 | met on the schematic |
| load-step deviation of the SystemVerilog model against the transistors, worst of the four steps | at most 20 | 11.127 | % | ff_hot | met on the schematic |
| PSRR at 1 MHz, 2 mA, 1.8 V range | at least 20 | 5.0275 | dB | ff_hot | missed on the schematic (stretch) |
| PSRR at 1 MHz, 2 mA, 2.8 V range | at least 20 | 2.85 | dB | ss_cold | missed on the schematic (stretch) |
| output noise from .noise, 10 Hz to 100 kHz, worst of 0.05 and 2 mA, 1.8 V range, noiseless reference | at most 100 | 92.941 | uVrms | ff_hot | met on the schematic (stretch) |
| output noise from .noise, 10 Hz to 100 kHz, worst of 0.05 and 2 mA, 2.8 V range, noiseless reference | at most 100 | 140.5 | uVrms | ff_hot | missed on the schematic (stretch) |
| pass device alone: current at VSD 0.24 V and VSG 2.4 V (dropout in the 2.8 V range at VIN 3.1 V) | at least 2 | 2.7667 | mA | ss_cold temp=85 vdd=3.1 | met on the schematic |
| pass device alone: gm at 2 mA with VOUT at 1.8 V | at most 8 | 7.6556 | mS | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| pass device alone: gm at 2 mA with VOUT at 2.8 V | at most 8 | 6.7835 | mS | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| pass device alone: gate capacitance at 1 MHz at the dropout point, with its wire load | at most 1 | 0.2723 | pF | ff_hot temp=-20 vdd=3.1 | met on the schematic |
| divider with the amplifier input as load: fb pole in the 1.8 V range, res_xhigh_po temperature coefficient restored | at least 7 | 9.8338 | MHz | ss_cold temp=-20 | met on the schematic |
| divider with the amplifier input as load: fb pole in the 2.8 V range, res_xhigh_po temperature coefficient restored | at least 7 | 7.8843 | MHz | ss_cold temp=-20 | met on the schematic |
| divider ratio error in the 1.8 V range, sigma over the mismatch runs | at most 0.15 | 0.051296 | % | tt, sigma of 40 samples | met on the schematic |
| divider ratio error in the 2.8 V range, sigma over the mismatch runs | at most 0.15 | 0.085717 | % | tt, sigma of 40 samples | met on the schematic |
| range latch toward range 1: NMOS over PMOS current with the node at VIN/2 | at least 5 | 10.301 |  | ss_cold temp=-20 vdd=3.6 vddl=1.62 | met on the schematic |
| range latch toward range 0: NMOS over PMOS current with the node at VIN/2 | at least 5 | 18.243 |  | ss_cold temp=-20 vdd=3.6 vddl=1.62 | met on the schematic |
| level shifter with its switch loads: delay from RANGE rising to range_h | at least 1.5, at most 4 | 1.7788 | us | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| level shifter with its switch loads: delay from RANGE falling to range_h | at least 1.5, at most 4 | 1.6491 | us | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| level shifter with its switch loads: lowest range_hb under a 1 us RANGE pulse | at least 2.8 | 3.1 | V | ff_hot temp=-20 vdd=3.1 | met on the schematic |
| 1.8 V range: output peak on a 10 us VIN ramp | at most 1.98 | 1.7995 | V | ss_cold temp=-20 | met on the schematic |
| 1.8 V range: output peak on a 100 us VIN ramp | at most 1.98 | 1.8159 | V | tt temp=85 | met on the schematic |
| 2.8 V range: output peak on a 10 us VIN ramp | at most 3 | 2.7983 | V | ss_cold temp=-20 | met on the schematic |
| 2.8 V range: output peak on a 100 us VIN ramp | at most 3 | 2.8103 | V | tt temp=85 | met on the schematic |
| power-up with VDDL held at 0: output peak | at most 1.98 | 1.7995 | V | ss_cold | met on the schematic |
| VDDL and RANGE fall from 1 while VIN stays: output afterwards | at most 1.98 | 1.7993 | V | ss_cold | met on the schematic |
| power-up with RANGE left open: output peak | at most 1.98 | 1.7995 | V | ss_cold | met on the schematic |
| 1.8 V range: output peak under RANGE pulses of 50 ns to 1 us | at most 1.98 | 1.7993 | V | ss_cold temp=-20 | met on the schematic |
| 1.8 V range, 0.05 mA: next peak over first peak after a 1 uA, 20 ns load kick | at most 0.2 | 0.1614 |  | ff_hot temp=85 vdd=3.6 | met on the schematic |
| 1.8 V range, 2 mA: next peak over first peak after a 1 uA, 20 ns load kick | at most 0.2 | 0.1089 |  | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| 2.8 V range, 0.05 mA: next peak over first peak after a 1 uA, 20 ns load kick | at most 0.2 | 0.19459 |  | ff_hot temp=85 vdd=3.1 | met on the schematic |
| 2.8 V range, 2 mA: next peak over first peak after a 1 uA, 20 ns load kick | at most 0.2 | 0.09164 |  | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| 1.8 V range, 0.05 mA: damping ratio of the least damped ring at v2 after the 1 uA kick, fitted | at least 0.4 | 0.68202 |  | ss_cold temp=85 vdd=3.1 | met on the schematic |
| 1.8 V range, 0.05 mA: damping ratio of the least damped ring at v1 after the 1 uA kick, fitted | at least 0.4 | 0.67349 |  | ss_cold temp=-20 vdd=3.6 | met on the schematic |
| 1.8 V range, 2 mA: damping ratio of the least damped ring at v2 after the 1 uA kick, fitted | at least 0.4 | 0.53695 |  | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| 1.8 V range, 2 mA: damping ratio of the least damped ring at v1 after the 1 uA kick, fitted | at least 0.4 | 0.54343 |  | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| 2.8 V range, 0.05 mA: damping ratio of the least damped ring at v2 after the 1 uA kick, fitted | at least 0.4 | 0.53328 |  | ff_hot temp=85 vdd=3.1 | met on the schematic |
| 2.8 V range, 0.05 mA: damping ratio of the least damped ring at v1 after the 1 uA kick, fitted | at least 0.4 | 0.53716 |  | ff_hot temp=85 vdd=3.1 | met on the schematic |
| 2.8 V range, 2 mA: damping ratio of the least damped ring at v2 after the 1 uA kick, fitted | at least 0.4 | 0.57198 |  | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| 2.8 V range, 2 mA: damping ratio of the least damped ring at v1 after the 1 uA kick, fitted | at least 0.4 | 0.57466 |  | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| PSRR at 10 kHz, 2 mA, VIN 3.1 V, 2.8 V range | at least 30 | 25.798 | dB | ss_cold temp=85 vdd=3.1 | missed on the schematic |
| PMOS bias unit current, 1.0 uA at typical | at least 0.7, at most 1.5 | 0.76396 | uA | ss_cold temp=-20 vdd=3.1 | met on the schematic |
| NMOS bias unit current, 1.0 uA at typical | at least 0.7, at most 1.5 | 0.77564 | uA | ss_cold temp=-20 vdd=3.1 | met on the schematic |
| 1.8 V range: lowest output, 0.05 to 2 mA in 1 us | at least 1.62 | 1.6973 | V | tt temp=85 | met on the schematic |
| 1.8 V range: highest output, 0.05 to 2 mA in 1 us | at most 1.98 | 1.8016 | V | ss_cold temp=85 | met on the schematic |
| 1.8 V range: time from the start of the edge to stay within 1% of 1.8 V, 0.05 to 2 mA in 1 us | at most 10 | 1.95 | us | ss_cold temp=85 | met on the schematic |
| 1.8 V range: lowest output, 2 to 0.05 mA in 1 us | at least 1.62 | 1.7974 | V | ff_hot temp=85 | met on the schematic |
| 1.8 V range: highest output, 2 to 0.05 mA in 1 us | at most 1.98 | 1.927 | V | ss_cold temp=85 | met on the schematic |
| 1.8 V range: time from the start of the edge to stay within 1% of 1.8 V, 2 to 0.05 mA in 1 us | at most 10 | 3.53 | us | ss_cold temp=85 | met on the schematic |
| 2.8 V range: lowest output, 0.05 to 2 mA in 1 us | at least 2.52 | 2.6925 | V | ss_cold temp=85 | met on the schematic |
| 2.8 V range: highest output, 0.05 to 2 mA in 1 us | at most 3 | 2.8028 | V | ss_cold temp=85 | met on the schematic |
| 2.8 V range: time from the start of the edge to stay within 1% of 2.8 V, 0.05 to 2 mA in 1 us | at most 10 | 2.21 | us | ss_cold temp=85 | met on the schematic |
| 2.8 V range: lowest output, 2 to 0.05 mA in 1 us | at least 2.52 | 2.7958 | V | ff_hot temp=85 | met on the schematic |
| 2.8 V range: highest output, 2 to 0.05 mA in 1 us | at most 3 | 2.9422 | V | ss_cold temp=85 | met on the schematic |
| 2.8 V range: time from the start of the edge to stay within 1% of 2.8 V, 2 to 0.05 mA in 1 us | at most 10 | 3.01 | us | ss_cold temp=85 | met on the schematic |
| 1.8 V range: lowest output, 0.05 to 2 mA in 100 ns | at least 1.62 | 1.6441 | V | ss_cold temp=85 | met on the schematic |
| 1.8 V range: highest output, 0.05 to 2 mA in 100 ns | at most 1.98 | 1.8016 | V | ss_cold temp=85 | met on the schematic |
| 1.8 V range: time from the start of the edge to stay within 1% of 1.8 V, 0.05 to 2 mA in 100 ns | at most 5 | 1.403 | us | ss_cold temp=85 | met on the schematic |
| 1.8 V range: lowest output, 2 to 0.05 mA in 100 ns | at least 1.62 | 1.797 | V | ff_hot temp=85 | met on the schematic |
| 1.8 V range: highest output, 2 to 0.05 mA in 100 ns | at most 1.98 | 1.9278 | V | ss_cold temp=85 | met on the schematic |
| 1.8 V range: time from the start of the edge to stay within 1% of 1.8 V, 2 to 0.05 mA in 100 ns | at most 5 | 2.881 | us | ss_cold temp=85 | met on the schematic |
| 2.8 V range: lowest output, 0.05 to 2 mA in 100 ns | at least 2.52 | 2.6552 | V | ss_cold temp=85 | met on the schematic |
| 2.8 V range: highest output, 0.05 to 2 mA in 100 ns | at most 3 | 2.8028 | V | ss_cold temp=85 | met on the schematic |
| 2.8 V range: time from the start of the edge to stay within 1% of 2.8 V, 0.05 to 2 mA in 100 ns | at most 5 | 1.559 | us | ss_cold temp=85 | met on the schematic |
| 2.8 V range: lowest output, 2 to 0.05 mA in 100 ns | at least 2.52 | 2.7956 | V | ff_hot temp=85 | met on the schematic |
| 2.8 V range: highest output, 2 to 0.05 mA in 100 ns | at most 3 | 2.9411 | V | ss_cold temp=85 | met on the schematic |
| 2.8 V range: time from the start of the edge to stay within 1% of 2.8 V, 2 to 0.05 mA in 100 ns | at most 5 | 2.301 | us | ss_cold temp=85 | met on the schematic |
| 1.8 V range, 2 mA: largest excursion of the output after VIN steps of 100 mV down and up in 50 ns | at most 40 | 43.77 | mV | ff_hot temp=85 | missed on the schematic |
| 2.8 V range, 2 mA: largest excursion of the output after VIN steps of 100 mV down and up in 50 ns | at most 40 | 75.618 | mV | ss_cold temp=85 | missed on the schematic |
| 2.8 V to 1.8 V range change at 0.05 mA: time to stay within 1% of 1.8 V | at most 20 | 8.632 | us | ss_cold temp=-20 | met on the schematic |
| 2.8 V to 1.8 V range change at 0.05 mA: lowest output | at least 1.62 | 1.7325 | V | ss_cold temp=-20 | met on the schematic |
| 2.8 V to 1.8 V range change at 2 mA: time to stay within 1% of 1.8 V | at most 20 | 5.2665 | us | ss_cold temp=-20 | met on the schematic |
| 2.8 V to 1.8 V range change at 2 mA: lowest output | at least 1.62 | 1.7517 | V | ff_hot temp=85 | met on the schematic |
| 1.8 V to 2.8 V range change at 2 mA: time to stay within 1% of 2.8 V | at most 20 | 5.7548 | us | ss_cold temp=85 | met on the schematic |
| 1.8 V to 2.8 V range change at 2 mA: highest output | at most 3 | 2.8027 | V | ss_cold temp=85 | met on the schematic |
| VIN up in 1 us from an all-zero state: time for the PMOS bias unit current to stay above 90% of its final value | at most 5 | 4.9572 | us | ss_cold temp=-20 | met on the schematic |
| VIN up in 1 us from an all-zero state: time for the NMOS bias unit current to stay above 90% of its final value | at most 5 | 1.064 | us | ss_cold temp=85 | met on the schematic |
| VIN up in 1 us from an all-zero state: output error at the end, 1.8 V range | at most 2 | 0.13322 | % | ff_hot temp=85 | met on the schematic |
| VIN up in 1 us from an all-zero state: output error at the end, 2.8 V range | at most 2 | 0.15113 | % | ff_hot temp=85 | met on the schematic |
| devices whose .noise contribution is negative or NaN, in either range | at most 0 | 7 |  | ss_cold | missed on the schematic |
| 1.8 V range at VIN 3.1 V and 2 mA: output error of 5 mismatch runs | at most 2 | 0.30009 | % | ss_cold temp=-20 vdd=3.1 sample 2 | met on the schematic |
| power-up with VDDL and RANGE held at 0: output peak of 5 mismatch runs | at most 1.98 | 1.8053 | V | ss_cold temp=-20 vdd=3.6 sample 2 | met on the schematic |
| power-up with VDDL and RANGE held at 0: output error from 1.8 V at the end of 5 mismatch runs | at most 2 | 0.41881 | % | ss_cold temp=-20 vdd=3.6 sample 5 | met on the schematic |
| 1.8 V range, 0.05 mA: kick ratio of 5 mismatch runs | at most 0.2 | 0.16191 |  | ff_hot temp=85 vdd=3.1 sample 1 | met on the schematic |
| 2.8 V range, 0.05 mA: kick ratio of 5 mismatch runs | at most 0.2 | 0.19651 |  | ff_hot temp=85 vdd=3.1 sample 5 | met on the schematic |
| 2.8 V range, 2 mA: kick ratio of 5 mismatch runs | at most 0.2 | 0.065804 |  | ss_cold temp=-20 vdd=3.6 sample 1 | met on the schematic |
| 1.8 V range: lowest output, 0.05 to 2 mA in 1 us, 5 mismatch runs | at least 1.62 | 1.6907 | V | ss_cold temp=85 sample 3 | met on the schematic |
| 1.8 V range: highest output, 2 to 0.05 mA in 1 us, 5 mismatch runs | at most 1.98 | 1.9303 | V | ss_cold temp=85 sample 4 | met on the schematic |
| model against the transistors: time to settle within 1% after a 1.8 to 2.8 V range change at 0.05 mA | at most 20 | 17.068 | % | ss_cold | met on the schematic |
| model against the transistors: time to settle within 1% after a 1.8 to 2.8 V range change at 2 mA | at most 20 | 10.044 | % | ss_cold | met on the schematic |
| model against the transistors: time to settle within 1% after a 2.8 to 1.8 V range change at 0.05 mA | at most 20 | 13.47 | % | ff_hot | met on the schematic |
| model against the transistors: time to settle within 1% after a 2.8 to 1.8 V range change at 2 mA | at most 20 | 4.8127 | % | ff_hot | met on the schematic |
| model against the transistors: VIN at which the VIN-ready hold lets go, VIN ramped up in 100 us | at most 2 | 0.31317 | % | ss_cold | met on the schematic |
| model in Verilator against the model in Icarus Verilog: worst difference of the figures above | at most 2 | 0 | % | tt | met on the schematic |
| model at half its time step against the model: worst difference of the figures above | at most 2 | 0.48309 | % | tt | met on the schematic |
| first-stage tail at 0.05 mA in the 1.8 V range as the model fits it: 2.5 bias units of 0.7 to 1.5 uA, and the load-following part | at least 2, at most 5 | 4.136 | uA | ff_hot | met on the schematic |

## Using it

On a fresh machine with the tools listed below:

```
make typ       # netlists the schematics, draws the core, runs the whole regulator at typical and plots it
make test      # unit tests, signoff run on both configurations, then the model's own testbenches
make layout    # draws the core with Magic into build/layout/
make extract   # DRC, LVS and extraction of the core, its own row, then the regulator at typical
make model     # fits the SystemVerilog model at CORNER (tt by default) and runs it against the transistors
make datasheet # the datasheet benches at three corners, then the datasheet from them and the last signoff run
```

`make typ` prints the worst settled error, the settled output of each range and the deviation of each
load step, and draws VOUT and the load against time into `build/typ/function_tt.png`. `make datasheet`
runs its benches (`benches/datasheet.toml`, about 3 minutes on 2 cores) and reads the sign-off figures
from `build/signoff/orr_dual_range_ldo`, or from another run's folder given as `SIGNOFF_OUT`.
`make model` runs the bench `model` of the sign-off configuration at one corner (`make model CORNER=ss_cold`):
block runs of the extracted core and the schematic leaves in ngspice, the fit, the model's load steps, range
changes and power-up in Icarus Verilog and in Verilator, and the same cases on the whole regulator in
ngspice. It prints the model's figures beside the transistors' and leaves the fit file in
`build/model/spec/model/CORNER/ldo_fit.txt`. It takes about 3 minutes on 3 cores.

`make corners` runs the specification rows at every corner. `make mc` runs the 40-run fixed-seed
mismatch sets on the whole regulator (the yield row, the 1.8 V range under the yield conditions, the
power-up with VDDL absent, the load kicks and the 1 us load steps in the 1.8 V range) outside CI, in
about 80 minutes on 2 cores, and CI runs 5 seeds of each. `make crossings` runs the block benches and
the short whole-regulator benches at the crossings of the specification's ranges, outside CI (about 25
minutes on 2 cores). `make ramps` powers the regulator up on VIN ramps of 3 us to 1 ms in both ranges at
0.05 and 2 mA, at the three corners and the crossings, also outside CI (about 50 minutes on 3 cores).
Verification, in its sections Mismatch sets, Crossings and Power-up on VIN ramps, records what these targets
gave. `make netlists` only netlists the xschem leaves into `build/netlist/`. A transistor-level run of the
IP must start from VIN = 0 with uic, or from an operating point with the nodesets of
benches/nodeset_ip.inc, as the benches here do. Without them the operating point that ngspice finds can
settle in a false state of the kit's res_xhigh_po model, with VOUT above VIN, which the chip does not have.
`make doc/ldo_core_layout.png` redraws the committed picture of the layout with KLayout's Python module
($PYTHON_EXE).

The project needs the SKY130 kit (sky130A under PDK_ROOT) and these tools: xschem, ngspice, Magic, Python 3
with NumPy, Matplotlib and pytest, GNU make, and `signoff`, the sign-off command. `.ci/run` installs the
Python packages and make, and stops with a message when another one is missing. `signoff` judges every row of the
specification from the benches here. Only its verdict SIGNOFF PASS is signed off. Today the verdict is
SIGNOFF OPEN: what is not met or not built stands in `signoff/pending`, which `make test` prints.

## SystemVerilog model

`model/orr_dual_range_ldo.sv` is a timed real-number model for the sensor chip's top-level simulations,
in Icarus Verilog (`-g2012`) and Verilator (`--timing`). Its ports are those of the IP, with the load
current as one more input:

| Port | Type | Unit | Function |
|---|---|---|---|
| VIN, VDDL, VREF | input real | V | supplies and reference |
| RANGE | input logic | | 0, z or x selects 1.8 V, 1 selects 2.8 V |
| ILOAD | input real | A | current that the load draws from VOUT |
| VOUT | output real | V | output |

It reads a fit file made by `make model` at the corner wanted, named by the parameter FIT or by
`+ldo_fit=PATH`. Every state advances on a fixed 1 ns step (parameter STEP_NS, or `+ldo_step_ns=`), so
it is meant for runs of microseconds to milliseconds. The model starts with VOUT at 0 V and comes up
through its VIN-ready hold, like the regulator. Its rows in the results table hold it to the transistors
at every corner: load-step deviation, range-change settling in both directions at both load ends, and
the VIN at which the hold lets go. The Verification document, section SystemVerilog model, gives the
figures and the cases where the model departs from the transistors.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 3.1 to 3.6 V | pad rail, powers everything but the RANGE input inverter |
| VDDL | supply | 1.62 to 1.98 V | logic supply of the RANGE input |
| VSS | ground | 0 V | ground |
| VREF | input | 1.2 V | reference |
| RANGE | input | VDDL logic | 0 selects 1.8 V, 1 selects 2.8 V; reads 0 when open or when VDDL is absent |
| VOUT | output | 1.8 or 2.8 V | regulated output, 0.05 to 2 mA |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a file |
| `netlist/` | `ldo_core.spice` (amplifier, second stage, compensation, output window and fast path) and the whole IP |
| `layout/` | `ldo_core.tcl`, the Magic script that draws the core, and `plot.py`, which renders doc/ldo_core_layout.png |
| `benches/` | ngspice decks, one per group of rows, `measure.py`, which turns their output into figures, block benches in `blocks/`, the model's block and comparison decks in `model/`, the datasheet's in `datasheet/`, and the crossings, ramps and datasheet configurations |
| `signoff/` | the sign-off configurations (the regulator, and the drawn core alone), the locked limits and the pending list |
| `model/` | the SystemVerilog model, `fit.py`, which fits it and runs it against the transistors, and its comparison bench |
| `tests/` | unit tests of the measurements and of the fit, the model's testbenches in `model/`, and the planted faults |
| `doc/` | design review, design notes, verification records, the datasheet with its generator `datasheet.py` and its plots, and the picture of the core's layout |
