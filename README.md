# orr_dual_range_ldo

orr_dual_range_ldo is a hard LDO regulator for a small CMOS image sensor, in SKY130. It turns the 3.1 to
3.6 V pad rail (VIN) into a quiet 1.8 V supply for the column readout or a 2.8 V supply for the pixel
array, chosen by one logic pin, and carries 0.05 to 2 mA into its own 400 pF MIM capacitor with no
external part, from -20 to 85 C. The 1.2 V reference comes from outside. Output figures are untrimmed.

The loop has three stages: a PMOS-input error amplifier, an NMOS common-source second stage and a PMOS
pass device. It is compensated by reverse nested Miller capacitors. The inner capacitor Cm2 (with Rz)
sits across the second stage. The outer capacitor Cm1 runs from VOUT through an inverting common-gate
current buffer into the amplifier's mirror, because the path from v1 to VOUT is non-inverting. Both
capacitors have a fixed part and a part that the range bit switches in for the 1.8 V range.

```
 VREF ──►(+) ldo_ea ──v1──► ldo_gain ──v2──► ldo_pass ──┬──► VOUT ── ldo_cout (400 pF)
 fb ─────(−)    ▲   ▲         │  inner Cm2 + Rz         │
                │   └─ mirror ◄── current buffer ◄── outer Cm1 (ldo_comp, switched)
                └────────── fb ◄── ldo_divider (taps by range) ◄──┘
 ldo_bias ──► pbias, nbias; start-up; VIN-ready hold of v1 and the pass gate
 RANGE (VDDL logic) ──► ldo_level_shifter ──► range_h, range_hb ──► divider taps, Cm1 and Cm2 switches
```

## Results

Figures from `signoff run signoff/orr_dual_range_ldo.toml` (kind models) on the schematic netlists with estimated wire loads, at tt, ss_cold and ff_hot and at the VIN, VDDL and temperature ends each row names. "Worst" is the worst value over those conditions, and "Where" the condition that gave it. The table is copied from that run's `spec/table.md`. No figure comes from an extracted layout or from the model yet.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| 1.8 V range: worst output error from 1.8 V, 0.05 to 2 mA | at most 2 | 0.74011 | % | ss_cold temp=85 vdd=3.6 | met on the schematic |
| 2.8 V range: worst output error from 2.8 V, 0.05 to 2 mA | at most 2 | 0.19464 | % | ff_hot temp=85 vdd=3.6 | met on the schematic |
| 2.8 V range at VIN 3.1 V and 2 mA: output error of every mismatch run | at most 2.5 | 1.7701 | % | ss_cold temp=-20 vdd=3.1 sample 31 | met on the schematic |
| phase margin, 1.8 V range, 0.05 mA | at least 50 | 55.842 | deg | ff_hot temp=85 vdd=3.6 | met on the schematic |
| phase margin, 1.8 V range, 2 mA | at least 50 | 85.122 | deg | ff_hot temp=85 vdd=3.6 | met on the schematic |
| phase margin, 2.8 V range, 0.05 mA | at least 50 | 79.707 | deg | ff_hot temp=85 vdd=3.1 | met on the schematic |
| phase margin, 2.8 V range, 2 mA | at least 50 | 89.84 | deg | ff_hot temp=85 vdd=3.1 | met on the schematic |
| gain margin, 1.8 V range, 0.05 mA | at least 10 | 39.625 | dB | ff_hot temp=85 vdd=3.6 | met on the schematic |
| gain margin, 1.8 V range, 2 mA | at least 10 | 32.563 | dB | ff_hot temp=85 vdd=3.6 | met on the schematic |
| gain margin, 2.8 V range, 0.05 mA | at least 10 | 22.548 | dB | ff_hot temp=85 vdd=3.6 | met on the schematic |
| gain margin, 2.8 V range, 2 mA | at least 10 | 23.614 | dB | ff_hot temp=85 vdd=3.6 | met on the schematic |
| 1.8 V range: output deviation, 0.05 to 2 mA in 10 us | at most 200 | 98.78 | mV | ss_cold temp=85 | met on the schematic |
| 1.8 V range: output deviation, 2 to 0.05 mA in 10 us | at most 200 | 107.9 | mV | ss_cold temp=85 | met on the schematic |
| 2.8 V range: output deviation, 0.05 to 2 mA in 10 us | at most 200 | 30.735 | mV | ss_cold temp=85 | met on the schematic |
| 2.8 V range: output deviation, 2 to 0.05 mA in 10 us | at most 200 | 41.765 | mV | ss_cold temp=85 | met on the schematic |
| PSRR at 10 kHz, 2 mA, VIN 3.3 V, 2.8 V range | at least 30 | 31.052 | dB | ss_cold temp=85 vdd=3.3 | met on the schematic |
| 1.8 V to 2.8 V range change at 0.05 mA: time to stay within 1% of 2.8 V | at most 20 | 6.4738 | us | ss_cold temp=85 vdd=3.1 vddl=1.62 | met on the schematic |
| 1.8 V to 2.8 V range change at 0.05 mA: highest output | at most 3 | 2.7987 | V | ss_cold temp=-20 vdd=3.1 vddl=1.62 | met on the schematic |
| supply current at no load, taken from a transient | at most 80 | 68.01 | uA | tt | met on the schematic |
| whole regulator at typical: worst settled error through load steps in both ranges and a range change | at most 2 | 0.054052 | % | tt | met on the schematic |
| power-up from a VIN ramp with its self-biased bias: output error at the end, 1.8 V range | at most 2 | 0.085075 | % | ff_hot temp=85 | met on the schematic |
| power-up from a VIN ramp with its self-biased bias: output error at the end, 2.8 V range | at most 2 | 0.11169 | % | ff_hot temp=85 | met on the schematic |
| load-step deviation of the SystemVerilog model against the transistors, worst of the four steps | at most 20 |  | % |  | not measured |
| PSRR at 1 MHz, 2 mA, 1.8 V range | at least 20 | -1.1241 | dB | ff_hot | missed on the schematic (stretch) |
| PSRR at 1 MHz, 2 mA, 2.8 V range | at least 20 | 2.2573 | dB | ss_cold | missed on the schematic (stretch) |
| output noise from .noise, 10 Hz to 100 kHz, 2 mA, 1.8 V range, noiseless reference | at most 100 | 176.65 | uVrms | tt | missed on the schematic (stretch) |
| output noise from .noise, 10 Hz to 100 kHz, 2 mA, 2.8 V range, noiseless reference | at most 100 | 273.3 | uVrms | tt | missed on the schematic (stretch) |
| 1.8 V range: output peak on a 10 us VIN ramp | at most 1.98 | 1.8154 | V | ff_hot temp=85 | met on the schematic |
| 1.8 V range: output peak on a 100 us VIN ramp | at most 1.98 | 1.8447 | V | tt temp=85 | met on the schematic |
| 2.8 V range: output peak on a 10 us VIN ramp | at most 3 | 2.7987 | V | ss_cold temp=-20 | met on the schematic |
| 2.8 V range: output peak on a 100 us VIN ramp | at most 3 | 2.8077 | V | tt temp=85 | met on the schematic |
| power-up with VDDL held at 0: output peak | at most 1.98 | 1.8154 | V | ff_hot | met on the schematic |
| VDDL and RANGE fall from 1 while VIN stays: output afterwards | at most 1.98 | 1.7996 | V | ss_cold | met on the schematic |
| power-up with RANGE left open: output peak | at most 1.98 | 1.8154 | V | ff_hot | met on the schematic |
| 1.8 V range: output peak under RANGE pulses of 50 ns to 1 us | at most 1.98 | 1.7996 | V | ss_cold temp=-20 | met on the schematic |
| 1.8 V range, 0.05 mA: next peak over first peak after a 1 uA, 20 ns load kick | at most 0.3 | 0.27357 |  | ff_hot temp=85 vdd=3.6 | met on the schematic |
| 1.8 V range, 2 mA: next peak over first peak after a 1 uA, 20 ns load kick | at most 0.3 | 0.065465 |  | ff_hot temp=85 vdd=3.6 | met on the schematic |
| 2.8 V range, 0.05 mA: next peak over first peak after a 1 uA, 20 ns load kick | at most 0.3 | 0.25665 |  | ff_hot temp=85 vdd=3.6 | met on the schematic |
| 2.8 V range, 2 mA: next peak over first peak after a 1 uA, 20 ns load kick | at most 0.3 | 0.27018 |  | ff_hot temp=-20 vdd=3.6 | met on the schematic |
| PMOS bias unit current, 1.0 uA at typical | at least 0.7, at most 1.5 | 0.76396 | uA | ss_cold temp=-20 vdd=3.1 | met on the schematic |
| NMOS bias unit current, 1.0 uA at typical | at least 0.7, at most 1.5 | 0.77564 | uA | ss_cold temp=-20 vdd=3.1 | met on the schematic |
| devices whose .noise contribution is negative or NaN, in either range | at most 0 | 7 |  | ss_cold | missed on the schematic |

## Using it

On a fresh machine with the tools listed below:

```
make typ     # netlists the schematics and runs the whole regulator at typical
make test    # unit tests of the measurements, then signoff run on every corner
```

`make corners` runs the specification rows at every corner and `make mc` the 40-run fixed-seed mismatch
set of the yield row. `make netlists` only netlists the xschem leaves into `build/netlist/`.

The project needs the SKY130 kit (sky130A under PDK_ROOT) and these tools: xschem, ngspice, Python 3 with
NumPy and pytest, GNU make, and `signoff`, the sign-off command. `.ci/run` installs the Python packages
and make, and stops with a message when another one is missing. `signoff` judges every row of the
specification from the benches here. Only its verdict SIGNOFF PASS is signed off. Today the verdict is
SIGNOFF OPEN: what is not met or not built stands in `signoff/pending`, which `make test` prints.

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
| `netlist/` | `ldo_core.spice` (amplifier, second stage and compensation) and the whole IP |
| `benches/` | ngspice decks, one per group of rows, and `measure.py`, which turns their output into figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements and the planted faults |
| `doc/` | design review and design notes |
