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

RESULTS_TABLE

## Using it

On a fresh machine with the tools listed below:

```
make typ     # netlists the schematics and runs the whole regulator at typical
make test    # unit tests of the measurements, then signoff run on every corner
```

`make corners` runs the specification rows at every corner and `make mc` the 40-run fixed-seed mismatch
set of the yield row. `make netlists` only netlists the xschem leaves into `build/netlist/`.

The project needs these tools, all on the SKY130 analog machine image: xschem, ngspice, Python 3 with
NumPy and pytest, GNU make, and `signoff`, the sign-off command. `signoff` judges every row of the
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
