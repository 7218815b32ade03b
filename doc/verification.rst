Verification
============

The regulator is signed off on its schematic netlists in ngspice with the kit's models. Every leaf is
netlisted from xschem with junction areas and estimated wire loads, and the whole regulator is judged by
the specification's rows at tt, ss_cold and ff_hot. The outer leaves (bias, level shifter, divider, pass
device and output capacitor) also have block benches of their own, which hold the figures that the design
review relies on. Once before the corners are closed, the short benches also run at the crossings of the
specification's ranges, outside CI.

Estimated wire loads
--------------------

Until a leaf is drawn, each of its nets carries a capacitor named ``Cw`` plus the net name, labelled
"wire load" in the schematic. We estimate 0.1 fF per um of route (metal 1 to 3 over field), with the route
length taken from how far the net has to reach:

.. list-table::
   :header-rows: 1
   :widths: 40 15 10 35

   * - Net
     - Route
     - Load
     - Examples
   * - jumper inside one array or series stack
     - 10 um
     - 1 fF
     - divider and comparator string taps, stack midpoints
   * - inside one device group
     - 20 um
     - 2 fF
     - comparator tail
   * - between two or three groups of the block
     - 50 um
     - 5 fF
     - ``slow``, ``detect``, divider ``tap9`` and ``tap14``
   * - across the block
     - 100 um
     - 10 fF
     - ``start``, ``hold``, ``force``, ``schmitt``
   * - leaving the block
     - its own part plus 100 to 300 um to the next block
     - 10 to 30 fF
     - ``pbias``, ``range_h``, ``fb``

So every routed net gets at least 2 fF, and only the short jumpers inside an array get less. A route
between two blocks is counted once. It goes in the outer leaf that drives the net (``pbias``, ``nbias``,
``range_h``, ``range_hb``, ``fb``, ``VOUT``), and for a net driven by the core it goes in each outer leaf
that the net reaches (``v1`` and ``v2`` in ldo_bias, ``v2`` in ldo_pass). The core's leaves (ldo_ea, ldo_gain,
ldo_comp, ldo_clamp) carry estimates by the same rule until the core is drawn, when its extracted wiring
takes their place. Every load returns to VSS, except in ldo_pass. There the ``v2`` and ``VOUT``
routes run over the pass device's nwell and return to VIN, and VIN, being their return, carries none.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Loads
   * - ldo_bias
     - 1 fF: ``nres1`` to ``nres3``, ``leak``, ``nor_mid``, ``tap2`` to ``tap10``, ``tap12`` to
       ``tap18``. 2 fF: ``tail``. 5 fF: ``hyst``, ``tap``, ``mirror``, ``ready``. 10 fF: ``VREF``,
       ``ngate``, ``nsrc``, ``start``, ``start_b``, ``vin_low``, ``hold``. 20 fF: ``VIN``, ``v1``, ``v2``.
       30 fF: ``pbias``, ``nbias``.
   * - ldo_level_shifter
     - 1 fF: ``pulldown_1``, ``pulldown_2``, ``latch_p``, ``rc_1``, ``rc_2``, ``schmitt_p``,
       ``schmitt_n``, ``detect_1``, ``detect_2``. 5 fF: ``qb``, ``slow``, ``buffer``, ``detect``,
       ``detect_b``. 10 fF: ``VDDL``, ``RANGE``, ``q``, ``range_lb``, ``schmitt``, ``force``. 20 fF:
       ``VIN``. 30 fF: ``range_h``, ``range_hb``.
   * - ldo_divider
     - 1 fF: ``tap1`` to ``tap20`` except ``tap9`` and ``tap14``. 5 fF: ``VOUT``, ``range_h``,
       ``range_hb``, ``tap9``, ``tap14``. 10 fF: ``fb``.
   * - ldo_pass
     - 30 fF: ``v2`` (gate bus and the route from the core). 200 fF: ``VOUT`` (the strap across the pass
       array and the capacitor). Both return to VIN.
   * - ldo_cout
     - 2 fF: ``VOUT``. The strap across the array is counted in ldo_pass.

We compared the benches that use these blocks on the same core with and without the new loads, at tt.
The bias, defaults, glitch and startup figures did not move by more than 0.01%, which is expected, since
they are DC levels or peaks held by 400 pF. The loop and the fb pole did move:

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 20

   * - Figure (worst at tt, both VIN and temperature ends)
     - Without
     - With
     - Change
   * - gm_lo_light
     - 44.8 dB
     - 43.3 dB
     - -1.5 dB
   * - gm_hi_light
     - 23.5 dB
     - 22.9 dB
     - -0.7 dB
   * - gm_hi_full
     - 25.1 dB
     - 24.6 dB
     - -0.5 dB
   * - kick_hi_full
     - 0.245
     - 0.253
     - +3%
   * - local loop gain margin, 2.8 V range, 2 mA, -20 C, 3.6 V (printed, no row)
     - 9.8 dB
     - 8.3 dB
     - -1.4 dB
   * - fb pole, 2.8 V range, ss_cold, -20 C (ngspice, no temperature coefficient)
     - 8.63 MHz
     - 7.88 MHz
     - -9%

The loop figures come from signoff sim of the loop bench at tt, and the fb pole from the divider bench's
deck run in ngspice on both netlists. The phase margins moved by less than 0.2 degrees. Most of the fb
pole's drop comes from the taps' loads along the string, and most of the loop's from the extra 20 fF on
``v2`` and ``v1``.

Block benches
-------------

Each block bench holds one outer leaf with its next stage (or that stage's devices) as load, and prints
its figures itself, so it needs no script. The benches are listed in ``benches/blocks/blocks.toml``,
which the sign-off configuration includes, so their rows run in CI at every corner.

.. list-table::
   :header-rows: 1
   :widths: 12 20 36 32

   * - Bench
     - Block
     - Load and drive
     - Figures
   * - pass
     - ldo_pass
     - ldo_cout on VOUT. VSD and VSG are set from the VIN pin, the gate through 1 kohm.
     - current at the dropout point, gm at 2 mA in each range, gate capacitance at 1 MHz
   * - divider
     - ldo_divider
     - ldo_ea as next stage, biased from one 1 uA unit diode with ``v1`` held at 1.18 V. Range
       select through 1 kohm.
     - ratio error and string current in each range, fb pole in each range
   * - latch
     - ldo_level_shifter
     - RANGE from ``{vddl}`` through 1 kohm. The bench holds the latch nodes ``q`` and ``qb``.
     - NMOS and PMOS currents and their ratio, toward range 1 and toward range 0
   * - deglitch
     - ldo_level_shifter
     - ldo_divider and the four compensation switch gates of ldo_comp (two W=4 and two W=1, L=0.5) on
       ``range_h`` and ``range_hb``. RANGE steps with 1 ns edges through 1 kohm.
     - delay from RANGE to ``range_h`` each way, ``range_hb`` under a 1 us RANGE pulse

A few of the measurements need a word:

- The dropout point is the 2.8 V range at VIN 3.1 V with a 2% low output (VSD 0.24 V), and the second
  stage pulling the gate to 0.7 V (VSG 2.4 V). gm comes from the slope of a VSG sweep where the drain
  current passes 2 mA, with VOUT at 1.8 V or 2.8 V. The gate capacitance is taken at the dropout point,
  where the device is in triode and the gate is largest.
- The kit builds the res_xhigh_po body as a behavioural resistor, so ngspice drops its temperature
  coefficient (tc1 -2.47e-3 and tc2 2.7e-6 per K about 25 C at 2 kohm/sq). The string resistance is
  about 12% higher at -20 C than ngspice gives. The bench prints the fb pole as simulated
  (``pole_lo_mhz``, ``pole_hi_mhz``) and divided by the body's resistance factor at the run's
  temperature (``pole_lo_tc_mhz``, ``pole_hi_tc_mhz``). The rows hold the second, because every resistor
  in the fb path is xhigh_po body and the pole scales as 1/R.
- The latch ratio is taken with the switching node held at VIN/2 and the other node at 0, from two
  operating points: the PMOS current alone (input off) and the difference when the NMOS is on. Toward
  range 1 the fight is M6 (gate on RANGE at VDDL) against M3 and M4, toward range 0 it is M7 (gate on the
  VDDL inverter) against M3 and M5.
- The deglitch delay runs from RANGE crossing VDDL/2 to ``range_h`` crossing VIN/2.

These are the rows. Each row names its block in ``cell``.

.. list-table::
   :header-rows: 1
   :widths: 20 26 14 40

   * - Row
     - Figure
     - Limit
     - At, at every corner
   * - pass_dropout
     - pass.drop_ma
     - at least 2 mA
     - VIN 3.1 V, -20 and 85 C
   * - pass_gm_lo
     - pass.gm_lo_ms
     - at most 8 mS
     - VIN 3.1 and 3.6 V, -20 and 85 C
   * - pass_gm_hi
     - pass.gm_hi_ms
     - at most 8 mS
     - VIN 3.1 and 3.6 V, -20 and 85 C
   * - pass_gate
     - pass.cgate_pf
     - at most 1 pF
     - VIN 3.1 V, -20 and 85 C
   * - divider_pole_lo
     - divider.pole_lo_tc_mhz
     - at least 7 MHz
     - -20 and 85 C
   * - divider_pole_hi
     - divider.pole_hi_tc_mhz
     - at least 7 MHz
     - -20 and 85 C
   * - divider_sigma_lo
     - divider.ratio_lo_err_pct
     - sigma at most 0.15%
     - 40 mismatch runs
   * - divider_sigma_hi
     - divider.ratio_hi_err_pct
     - sigma at most 0.15%
     - 40 mismatch runs
   * - latch_ratio_set
     - latch.ratio_set
     - at least 5
     - VIN 3.1 and 3.6 V, VDDL 1.62 and 1.98 V, -20 and 85 C
   * - latch_ratio_clear
     - latch.ratio_clear
     - at least 5
     - VIN 3.1 and 3.6 V, VDDL 1.62 and 1.98 V, -20 and 85 C
   * - deglitch_rise
     - deglitch.rise_us
     - 1.5 to 4 us
     - VIN 3.1 and 3.6 V, -20 and 85 C
   * - deglitch_fall
     - deglitch.fall_us
     - 1.5 to 4 us
     - VIN 3.1 and 3.6 V, -20 and 85 C
   * - deglitch_pulse
     - deglitch.pulse_hb_min_v
     - at least 2.8 V
     - VIN 3.1 and 3.6 V, -20 and 85 C

The limits are the design's own needs. The pass device must carry the full 2 mA at dropout, and its gm
at full load must stay at or below the 8 mS for which the compensation was worked out, with a gate of at
most 1 pF. The fb pole must stay above 7 MHz so that it adds little phase to the main loop. A ratio
sigma of 0.15% is the share of the divider in the 2.5% yield budget. A latch ratio of 5 is the sizing
margin that design review R8 asks for. The deglitch must be longer than the 1 us RANGE pulses it
rejects, with margin for its RC spread, and short enough to leave most of the 20 us range-change budget
to the loop. The pulse row checks the rejection itself: a 1 us pulse must leave ``range_hb`` within 0.3 V
of VIN at its lowest VIN.

Results at the corners, from signoff sim of each bench at tt, ss_cold and ff_hot (all the conditions of
its rows), are below. Each cell gives the lowest and highest value over those conditions. Every row is
met.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - pass_dropout
     - 2.96 to 3.71 mA
     - 2.77 to 3.46 mA
     - 3.16 to 3.97 mA
   * - pass_gm_lo
     - 5.79 to 7.41 mS
     - 5.60 to 7.18 mS
     - 5.99 to 7.66 mS
   * - pass_gm_hi
     - 2.54 to 6.58 mS
     - 2.40 to 6.39 mS
     - 2.69 to 6.78 mS
   * - pass_gate
     - 0.269 pF
     - 0.266 pF
     - 0.272 pF
   * - divider_pole_lo
     - 10.2 to 13.3 MHz
     - 8.04 to 10.4 MHz
     - 13.3 to 17.3 MHz
   * - divider_pole_hi
     - 9.00 to 11.7 MHz
     - 7.06 to 9.15 MHz
     - 11.8 to 15.3 MHz
   * - divider_sigma_lo
     - 0.068%
     - 0.068%
     - 0.068%
   * - divider_sigma_hi
     - 0.098%
     - 0.098%
     - 0.098%
   * - latch_ratio_set
     - 10.8 to 26.1
     - 10.3 to 25.9
     - 11.3 to 26.3
   * - latch_ratio_clear
     - 18.3 to 43.9
     - 18.2 to 45.5
     - 18.5 to 42.7
   * - deglitch_rise
     - 2.30 to 2.54 us
     - 2.87 to 3.17 us
     - 1.78 to 1.97 us
   * - deglitch_fall
     - 2.10 to 2.16 us
     - 2.59 to 2.67 us
     - 1.65 to 1.69 us
   * - deglitch_pulse
     - 3.10 to 3.60 V
     - 3.10 to 3.60 V
     - 3.10 to 3.60 V

The lowest dropout current is at ss, 85 C, the highest gm at ff, -20 C, VIN 3.6 V in the 1.8 V range,
and the lowest latch ratio at VIN 3.6 V, VDDL 1.62 V, -20 C. The fb pole in the 2.8 V range at ss_cold,
-20 C is the tightest row: 7.06 MHz with the coefficient restored (7.88 MHz as ngspice gives it). The
40 mismatch runs draw the same seeds at every corner, so the sigma is the same at all three. Without the
restored coefficient the divider rows would read about 12% high at -20 C and 14% low at 85 C.

Mismatch sets
-------------

The specification holds one row over mismatch, the low-voltage yield in the 2.8 V range, and CI runs
its 40 fixed-seed runs at ss_cold. ``make mc`` runs that set and four more on the whole regulator,
where matching sets the margin. Their rows are kept in ``benches/mc.toml``, which includes the
sign-off configuration and adds the fs_cold and ss_low_passives corners of the crossings. It sits
outside ``signoff/`` for the same reason as the crossings configuration. Sample N always draws seed
N, so a seed is the same draw in every bench and at every corner. Every run is made even after a
failure, and the target exits non-zero at the end if any bench failed. The whole set takes about 80
minutes on two cores.

.. list-table::
   :header-rows: 1
   :widths: 16 12 30 14 28

   * - Set
     - Bench
     - Rows
     - Limit
     - Conditions, 40 seeds at each
   * - yield
     - yield
     - yield_low_vin
     - at most 2.5%
     - ss_cold, VIN 3.1 V, 2 mA, 2.8 V range, -20 and 85 C
   * - 1.8 V range accuracy
     - yield_lo
     - mc_vout_lo_error
     - at most 2%
     - ss_cold, VIN 3.1 V, 2 mA, -20 and 85 C
   * - VDDL absent
     - no_vddl
     - mc_vddl_absent_peak, mc_vddl_absent_error
     - at most 1.98 V, at most 2%
     - ss_cold, fs_cold and ss_low_passives, VIN 3.1 and 3.6 V, -20 and 85 C
   * - load kick
     - loop
     - mc_kick_lo_light, mc_kick_lo_full, mc_kick_hi_light, mc_kick_hi_full
     - at most 0.2
     - ff_hot and ss_cold, VIN 3.1 and 3.6 V, -20 and 85 C
   * - 1 us load step
     - fast_step
     - mc_fast_step_lo_up_min, mc_fast_step_lo_up_max, mc_fast_step_lo_down_min,
       mc_fast_step_lo_down_max
     - 1.62 to 1.98 V
     - ss_cold, VIN 3.1 V, -20 and 85 C

Two benches were added for these sets. yield_lo is the yield bench in the 1.8 V range. VIN ramps
from 0 V in 5 us into 2 mA of load, the run starts from 0 V with uic for the same reason, and the
error is that of the settled output over the last 2 us. no_vddl ramps VIN from 0 V in 10 us into
50 uA, as the defaults bench does, but holds VDDL and RANGE at 0 for the whole 60 us. It also starts
from 0 V with uic, because an operating point at VIN = 0 can land on a false state of the xhigh_po
strings and a nodeset would choose the latch's state. It gives the output peak and the error from
1.8 V over the last 5 us, and fails a run whose output is not within 3% of 1.8 V there, so a latch
that took range 1 fails. It also prints the highest ``range_h``, which has no row.

The corners of the VDDL-absent set come from signoff sim of no_vddl without mismatch at the three
corners and the seven crossings, at both VIN and temperature ends. The peak was at most 1.86 V
everywhere except at VIN 3.6 V and -20 C with slow NMOS devices: 2.008 V at ss_cold, 2.012 V at
ss_low_passives and 1.992 V at fs_cold. fs is also the hard corner for the range latch. The kick set
adds ss_cold to ff_hot because the full-load kick in the 2.8 V range is within 1% at the two corners at
VIN 3.6 V and -20 C (0.156).

CI runs 5 seeds of each set at one or two points, which adds about 270 CPU seconds to a CI run, or
about 40 seconds on its 8 cores. These rows are in the sign-off configuration:

.. list-table::
   :header-rows: 1
   :widths: 34 28 38

   * - Row
     - Figure
     - At
   * - vout_lo_mismatch
     - yield_lo.err_lo_pct
     - ss_cold, VIN 3.1 V, -20 C
   * - vddl_absent_mismatch_peak, vddl_absent_mismatch_error
     - no_vddl.peak_v, no_vddl.err_pct
     - ss_cold, VIN 3.6 V, -20 C
   * - kick_lo_light_mismatch, kick_hi_light_mismatch
     - loop.kick_lo_light_ratio, loop.kick_hi_light_ratio
     - ff_hot, VIN 3.1 V, 85 C
   * - kick_hi_full_mismatch
     - loop.kick_hi_full_ratio
     - ss_cold, VIN 3.6 V, -20 C
   * - fast_step_lo_up_mismatch, fast_step_lo_down_mismatch
     - fast_step.min_lo_up_v, fast_step.max_lo_down_v
     - ss_cold, 85 C

In ``signoff run signoff/orr_dual_range_ldo.toml -j 2`` of 2026-12-23 every one of these rows was met
except vddl_absent_mismatch_peak, whose seed 4 peaked at 2.659 V and seed 3 at 1.990 V. That row
stands on the pending list. The whole run took 19 minutes on two cores.

Results
~~~~~~~

The figures below come from ``make mc`` of 2026-12-23 on this revision's netlists, except the
fast_step set. That set was run again the same day by the command that ``make mc`` gives it
(``signoff sim benches/mc.toml fast_step --corner ss_cold -j 2 --out build/mc/fast_step``), after
the bench was changed to leave out a settling time that never comes instead of dropping the whole
run. "Outside" counts the runs past the limit.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 32 10 10

   * - Row
     - Limit
     - Worst
     - Where
     - Outside
     - Status
   * - yield_low_vin
     - at most 2.5%
     - 1.195%
     - ss_cold, -20 C, VIN 3.1 V, seed 28
     - 0 of 80
     - met
   * - mc_vout_lo_error
     - at most 2%
     - 1.037%
     - ss_cold, -20 C, VIN 3.1 V, seed 28
     - 0 of 80
     - met
   * - mc_vddl_absent_peak
     - at most 1.98 V
     - 2.978 V
     - fs_cold, -20 C, VIN 3.6 V, seed 7
     - 58 of 480
     - *missed*
   * - mc_vddl_absent_error
     - at most 2%
     - 1.392%
     - ss_low_passives, 85 C, VIN 3.6 V, seed 34
     - 0 of 480
     - met
   * - mc_kick_lo_light
     - at most 0.2
     - 0.190
     - ff_hot, 85 C, VIN 3.6 V, seed 32
     - 0 of 318
     - *not measured*
   * - mc_kick_lo_full
     - at most 0.2
     - 0.059
     - ff_hot, 85 C, VIN 3.1 V, seed 22
     - 0 of 318
     - *not measured*
   * - mc_kick_hi_light
     - at most 0.2
     - 0.212
     - ff_hot, -20 C, VIN 3.1 V, seed 15
     - 21 of 318
     - *missed*
   * - mc_kick_hi_full
     - at most 0.2
     - 0.170
     - ss_cold, -20 C, VIN 3.6 V, seed 29
     - 0 of 318
     - *not measured*
   * - mc_fast_step_lo_up_min
     - at least 1.62 V
     - 1.5987 V
     - ss_cold, -20 C, seed 31
     - 13 of 80
     - *missed*
   * - mc_fast_step_lo_up_max
     - at most 1.98 V
     - 1.8241 V
     - ss_cold, -20 C, seed 24
     - 0 of 80
     - met
   * - mc_fast_step_lo_down_min
     - at least 1.62 V
     - 1.7746 V
     - ss_cold, 85 C, seed 34
     - 0 of 80
     - met
   * - mc_fast_step_lo_down_max
     - at most 1.98 V
     - 1.9545 V
     - ss_cold, 85 C, seed 31
     - 0 of 80
     - met

The output error in the 1.8 V range follows the yield row seed by seed (a correlation of 0.91 at each
temperature end). Seed 28 is the worst of both, at 1.04% against 1.19% in the 2.8 V range.

The range latch takes range 0 without VDDL in every run. ``range_h`` never rises above 0.25 V, and every
run ends within 1.4% of 1.8 V. The output peak misses only at VIN 3.6 V and -20 C (17 of 40 runs at
fs_cold, 18 at ss_cold and 23 at ss_low_passives), where the power-up itself overshoots. In seed 7 at
fs_cold the VIN-ready hold lets go at 8.2 us, with VIN at 2.94 V and still rising, and the push of
ldo_clamp turns on. VOUT leaves 0.1 V at 9.4 us and reaches 2.88 V by 10.0 us, with ``fb`` at 1.9 V and
``v2`` near 2.2 V, and it is back at 1.85 V by 11 us. The same 10 us ramp with VDDL present and no
mismatch peaks at 2.003 V in the 1.8 V range and 3.077 V in the 2.8 V range at ss_cold, -20 C, VIN 3.6 V
(signoff sim of the powerup bench with ``--at vdd=3.6 --at temp=-20``). The powerup rows run at VIN 3.1
V only at that corner, which is why they do not show it.

Two of the 320 loop runs gave no figures. At ss_cold, 85 C, in the 2.8 V range, the operating point of
seed 7 (VIN 3.1 V, 2 mA) and of seed 23 (VIN 3.6 V, 0.05 mA) settled in the false state of the
xhigh_po strings with VOUT above VIN, so the four kick rows are not measured. The yield bench regulates
with seed 7 under the same conditions from its VIN ramp. The worst figures above are taken from the
other 318 runs. The light-load kick in the 2.8 V range exceeds 0.2 at every point of both corners, and
the samples whose output sits low ring most (a correlation of -0.65 between the ratio and VOUT at
ff_hot, VIN 3.1 V). Seed 15 is the worst at all four points of ff_hot.

The 1 us load step in the 1.8 V range dips below 1.62 V in 13 of 80 runs, spread over both temperature
ends. The dip ends when the push of ldo_clamp opens. Its floor follows the resting level of the
comparator node ``lo`` before the step (a correlation of 0.69 over the 40 seeds at -20 C) rather than
the static output error, so the offset of the window's low side sets how far ``fb`` falls before the
push acts. In seed 31 the push opens with ``fb`` at 1.082 V, against 1.107 V without mismatch. These
internal levels come from ngspice runs of the signoff decks with the kit's ngspice initialization and
more nodes saved, and the floor of seed 31 does not move by more than 0.5 mV with a 1 ns step limit.
In the same runs the 2.8 V range reaches 2.9926 V on the release (85 C, seed 39). Its 3 V row is
judged without mismatch only.

In 11 of the 80 runs the output never comes within 1% of 1.8 V after a step, because the static error
of that sample alone is over 1% (1.8241 V at 0.05 mA in seed 24, 1.7813 V at 2 mA in seed 28). The
fast_step bench then leaves that settling time out and notes it, so its extremes still count. The
settling rows hold no mismatch set.

Crossings
---------

The specification's ranges allow the corner sets to cross in ways that the three corners never run. They
are kept in ``benches/crossings.toml``, which includes the sign-off configuration and adds one corner for
each crossing. It sits outside ``signoff/`` because CI runs every configuration there whole.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 12 12 12 16

   * - Corner
     - Process
     - Passives
     - VIN
     - Temperature
     - VDDL
     - Crosses
   * - ss_hot
     - ss
     - high
     - 3.1 V
     - 85 C
     - 1.62 V
     - slow and hot at low VIN
   * - ff_cold
     - ff
     - low
     - 3.6 V
     - -20 C
     - 1.98 V
     - fast and cold at high VIN
   * - ff_hot_low_vin
     - ff
     - low
     - 3.1 V
     - 85 C
     - 1.98 V
     - fast and hot at low VIN
   * - sf_cold
     - sf
     - typical
     - 3.6 V
     - -20 C
     - 1.62 V
     - VDDL low against VIN high
   * - fs_cold
     - fs
     - typical
     - 3.6 V
     - -20 C
     - 1.62 V
     - VDDL low against VIN high
   * - ss_low_passives
     - ss
     - low
     - 3.1 V
     - -20 C
     - 1.62 V
     - passives against transistors
   * - ff_high_passives
     - ff
     - high
     - 3.6 V
     - 85 C
     - 1.98 V
     - passives against transistors

``make crossings`` runs ``signoff sim benches/crossings.toml BENCH --corner C`` for the four block
benches and the short whole-regulator benches (bias, dc, range_step, glitch, startup, loop, psrr) at each
crossing, with no mismatch runs, and leaves each log in ``build/crossings/BENCH.C.log``. A row keeps its
own sweep of VIN, VDDL and temperature, so at each crossing it runs at every end its row names, and the
crossing's own point is one of those runs. A row with no sweep runs at the crossing's values. The
target makes every run even after a failure and exits non-zero at the end if any failed. The whole set
takes about 17 minutes on two cores.

Note that in the kit's naming fs is the corner with slow NMOS and fast PMOS devices (its parameters raise
the nfet_g5v0d10v5 threshold by 45 mV and speed up the pfet_g5v0d10v5), so fs is the hard corner for the
range latch.

The tables below come from one ``make crossings`` on this revision's netlists, with the wire loads above.
Each cell gives the lowest and highest value over the runs of that corner.

Block benches
~~~~~~~~~~~~~

Every block row is met at every crossing.

.. list-table:: pass bench
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Row
     - ss_hot
     - ff_cold
     - ff_hot_low_vin
     - sf_cold
     - fs_cold
     - ss_low_passives
     - ff_high_passives
   * - pass_dropout (mA)
     - 2.77 to 3.46
     - 3.16 to 3.97
     - 3.16 to 3.97
     - 2.76 to 3.43
     - 3.16 to 3.99
     - 2.77 to 3.46
     - 3.16 to 3.97
   * - pass_gm_lo (mS)
     - 5.60 to 7.18
     - 5.99 to 7.66
     - 5.99 to 7.66
     - 5.72 to 7.32
     - 5.87 to 7.50
     - 5.60 to 7.18
     - 5.99 to 7.66
   * - pass_gm_hi (mS)
     - 2.40 to 6.39
     - 2.69 to 6.78
     - 2.69 to 6.78
     - 2.47 to 6.49
     - 2.61 to 6.67
     - 2.40 to 6.39
     - 2.69 to 6.78
   * - pass_gate (pF)
     - 0.266
     - 0.272
     - 0.272
     - 0.268
     - 0.270
     - 0.266
     - 0.272

.. list-table:: divider bench (fb pole with the temperature coefficient restored)
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Row
     - ss_hot
     - ff_cold
     - ff_hot_low_vin
     - sf_cold
     - fs_cold
     - ss_low_passives
     - ff_high_passives
   * - divider_pole_lo (MHz)
     - 8.04 to 10.4
     - 13.3 to 17.3
     - 13.2 to 17.1
     - 10.3 to 13.4
     - 10.3 to 13.3
     - 13.0 to 16.8
     - 8.19 to 10.7
   * - divider_pole_hi (MHz)
     - 7.06 to 9.15
     - 11.8 to 15.3
     - 11.7 to 15.1
     - 9.06 to 11.8
     - 9.04 to 11.7
     - 11.5 to 14.9
     - 7.19 to 9.33

.. list-table:: latch bench
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Row
     - ss_hot
     - ff_cold
     - ff_hot_low_vin
     - sf_cold
     - fs_cold
     - ss_low_passives
     - ff_high_passives
   * - latch_ratio_set
     - 10.3 to 25.9
     - 11.3 to 26.3
     - 11.3 to 26.3
     - 13.9 to 31.6
     - 8.15 to 21.3
     - 10.3 to 25.9
     - 11.4 to 26.3
   * - latch_ratio_clear
     - 18.2 to 45.5
     - 18.5 to 42.7
     - 18.5 to 42.7
     - 23.5 to 53.2
     - 13.8 to 35.8
     - 18.2 to 45.5
     - 18.5 to 42.7

.. list-table:: deglitch bench
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Row
     - ss_hot
     - ff_cold
     - ff_hot_low_vin
     - sf_cold
     - fs_cold
     - ss_low_passives
     - ff_high_passives
   * - deglitch_rise (us)
     - 2.87 to 3.17
     - 1.78 to 1.97
     - 1.78 to 1.97
     - 2.21 to 2.42
     - 2.39 to 2.66
     - 1.74 to 1.95
     - 2.95 to 3.23
   * - deglitch_fall (us)
     - 2.59 to 2.67
     - 1.65 to 1.69
     - 1.65 to 1.69
     - 2.23 to 2.31
     - 1.99 to 2.03
     - 1.53 to 1.58
     - 2.79 to 2.86
   * - deglitch_pulse (V)
     - 3.10 to 3.60
     - 3.10 to 3.60
     - 3.10 to 3.60
     - 3.10 to 3.60
     - 3.10 to 3.60
     - 3.10 to 3.60
     - 3.10 to 3.60

The lowest latch ratio is 8.15 at fs_cold (VIN 3.6 V, VDDL 1.62 V, -20 C). The shortest deglitch is the
falling edge at ss with low passives, 1.53 us against the 1.5 us bound, because the low-corner
res_high_po of the RC is lower still at -20 C. The 1 us pulse is rejected there too.

Whole regulator
~~~~~~~~~~~~~~~

These runs were made on the first-cut core (four buffer units, fixed tail, no ldo_clamp) with the
outer leaves' wire loads in place. They have not been repeated on the present core.
The PSRR rows at 1 MHz are stretch rows and miss at every crossing, as they do at the three corners.
Every other row marked *missed* or *not measured* failed for one cause. In the dc, loop and psrr benches
at -20 C with fs transistors, or with ss transistors and low passives, ngspice settles the operating
point in the xhigh_po divider's false solution, with VOUT above its range. In the dc run at fs_cold, VIN
3.6 V, 2.8 V range, ``tap20`` sits at 5e9 V and ``fb`` at -0.8 V, and the output starts at 3.27 V. In the
loop run at ss_low_passives, VIN 3.1 V, ``tap20`` sits at 92 V and VOUT at 4.46 V. These benches start
from a DC point with nodesets. The startup bench, which ramps VIN from 0 V, regulates at the same
crossings in both ranges. As far as these runs show, the failures are a bench start that needs a guard, not a state of
the circuit, but the rows stay unmet until the benches reach a real operating point there.

.. list-table:: bias, dc, range_step, glitch and startup benches
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Row
     - ss_hot
     - ff_cold
     - ff_hot_low_vin
     - sf_cold
     - fs_cold
     - ss_low_passives
     - ff_high_passives
   * - bias_unit_p (uA)
     - 0.764 to 1.03
     - 0.995 to 1.34
     - 0.995 to 1.34
     - 0.857 to 1.16
     - 0.860 to 1.16
     - 1.02 to 1.38
     - 0.743 to 0.999
   * - bias_unit_n (uA)
     - 0.776 to 1.05
     - 1.01 to 1.37
     - 1.01 to 1.37
     - 0.872 to 1.18
     - 0.872 to 1.18
     - 1.04 to 1.41
     - 0.756 to 1.02
   * - vout_lo_error (%)
     - 0.53 to 0.74
     - 0.38 to 0.58
     - 0.38 to 0.58
     - 0.46 to 0.69
     - 0.45 to 0.63
     - 0.39 to 0.55
     - 0.53 to 0.76
   * - vout_hi_error (%)
     - 0.14 to 0.19
     - 0.11 to 0.19
     - 0.11 to 0.19
     - 0.13 to 0.22
     - *missed*: 0.12 to 16.8 (16.8 at -20 C, 3.6 V)
     - 0.11 to 0.16
     - 0.14 to 0.22
   * - range_settle (us)
     - 6.09 to 6.48
     - 3.91 to 4.19
     - 3.91 to 4.19
     - 4.93 to 5.22
     - 5.03 to 5.39
     - 3.86 to 4.19
     - 6.23 to 6.59
   * - range_peak (V)
     - 2.798 to 2.799
     - 2.797 to 2.799
     - 2.797 to 2.799
     - 2.797 to 2.799
     - 2.798 to 2.799
     - 2.798 to 2.799
     - 2.797 to 2.799
   * - range_glitch (V)
     - 1.800
     - 1.798 to 1.800
     - 1.800
     - 1.798 to 1.800
     - 1.799 to 1.800
     - 1.800
     - 1.799
   * - startup_lo (%)
     - 0.020 to 0.024
     - 0.028 to 0.085
     - 0.021 to 0.024
     - 0.028 to 0.089
     - 0.026 to 0.047
     - 0.001 to 0.018
     - 0.029 to 0.074
   * - startup_hi (%)
     - 0.047 to 0.051
     - 0.055 to 0.112
     - 0.048 to 0.051
     - 0.054 to 0.116
     - 0.052 to 0.074
     - 0.026 to 0.045
     - 0.056 to 0.101

.. list-table:: loop and psrr benches
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Row
     - ss_hot
     - ff_cold
     - ff_hot_low_vin
     - sf_cold
     - fs_cold
     - ss_low_passives
     - ff_high_passives
   * - pm_lo_light (deg)
     - 58.6 to 63.0
     - 55.7 to 60.3
     - 55.7 to 60.3
     - 57.2 to 62.0
     - *not measured* at -20 C; 57.3 to 57.5 at 85 C
     - *not measured* at -20 C, 3.1 V; 55.1 to 59.4
     - 59.3 to 63.5
   * - pm_lo_full (deg)
     - 85.5 to 86.1
     - 85.0 to 85.7
     - 85.0 to 85.7
     - 85.2 to 86.0
     - *not measured* at -20 C; 85.3 to 85.4 at 85 C
     - *not measured* at -20 C, 3.1 V; 84.6 to 85.3
     - 85.9 to 86.5
   * - pm_hi_light (deg)
     - 81.5 to 84.1
     - 79.5 to 82.2
     - 79.5 to 82.2
     - 80.7 to 83.3
     - *not measured* at -20 C; 80.5 to 80.6 at 85 C
     - *not measured* at -20 C, 3.1 V; 79.1 to 81.8
     - 81.8 to 84.5
   * - pm_hi_full (deg)
     - 90.0 to 93.4
     - 89.7 to 92.8
     - 89.7 to 92.8
     - 89.9 to 93.1
     - *not measured* at -20 C; 89.9 to 92.8 at 85 C
     - *not measured* at -20 C, 3.1 V; 89.4 to 92.5
     - 90.4 to 93.7
   * - gm_lo_light (dB)
     - 46.5 to 47.6
     - 38.1 to 42.2
     - 38.1 to 42.2
     - 42.7 to 45.8
     - *not measured* at -20 C; 43.5 to 43.9 at 85 C
     - *not measured* at -20 C, 3.1 V; 34.8 to 38.6
     - 48.2 to 48.5
   * - gm_lo_full (dB)
     - 35.3 to 35.4
     - 32.0 to 33.2
     - 32.0 to 33.2
     - 33.8 to 34.6
     - *not measured* at -20 C; 33.8 to 33.9 at 85 C
     - *not measured* at -20 C, 3.1 V; 30.7 to 32.5
     - 34.6 to 35.0
   * - gm_hi_light (dB)
     - 23.7 to 24.3
     - 21.9 to 22.7
     - 21.9 to 22.7
     - 22.8 to 23.8
     - *not measured* at -20 C; 22.8 at 85 C
     - *not measured* at -20 C, 3.1 V; 21.7 to 22.3
     - 24.2 to 24.9
   * - gm_hi_full (dB)
     - 25.8 to 31.8
     - 23.0 to 29.4
     - 23.0 to 29.4
     - 24.7 to 31.0
     - *not measured* at -20 C; 24.5 to 30.5 at 85 C
     - *not measured* at -20 C, 3.1 V; 22.5 to 29.9
     - 26.3 to 31.5
   * - kick_lo_light
     - 0.218 to 0.250
     - 0.242 to 0.275
     - 0.242 to 0.275
     - 0.227 to 0.261
     - *not measured* at -20 C; 0.258 to 0.261 at 85 C
     - *not measured* at -20 C, 3.1 V; 0.250 to 0.281
     - 0.212 to 0.243
   * - kick_lo_full
     - 0.048 to 0.057
     - 0.056 to 0.066
     - 0.056 to 0.066
     - 0.051 to 0.061
     - *not measured* at -20 C; 0.060 at 85 C
     - *not measured* at -20 C, 3.1 V; 0.062 to 0.073
     - 0.044 to 0.052
   * - kick_hi_light
     - 0.231 to 0.243
     - 0.242 to 0.260
     - 0.242 to 0.260
     - 0.233 to 0.253
     - *not measured* at -20 C; 0.249 at 85 C
     - *not measured* at -20 C, 3.1 V; 0.245 to 0.258
     - 0.227 to 0.242
   * - kick_hi_full
     - 0.069 to 0.230
     - 0.094 to 0.282
     - 0.094 to 0.282
     - 0.079 to 0.242
     - *not measured* at -20 C; 0.079 to 0.214 at 85 C
     - *not measured* at -20 C, 3.1 V; 0.089 to 0.272
     - 0.072 to 0.258
   * - psrr_10k (dB)
     - 31.1 to 32.6
     - 34.5 to 36.1
     - 34.5 to 36.1
     - 32.5 to 34.0
     - 33.0 to 34.4
     - 34.3 to 36.0
     - 31.3 to 32.6
   * - psrr_1m_lo (dB, stretch)
     - *missed*: 0.03
     - *missed*: -0.98
     - *missed*: -1.11
     - *missed*: -0.60
     - *not measured*
     - *missed*: -1.08
     - *missed*: 0.12
   * - psrr_1m_hi (dB, stretch)
     - *missed*: 1.24
     - *missed*: 5.57
     - *missed*: 1.93
     - *missed*: 4.83
     - *not measured*
     - *missed*: 2.98
     - *missed*: 3.55

At fs_cold the loop bench reached no operating point at -20 C at either VIN, and at ss_low_passives at
-20 C, VIN 3.1 V. The psrr_1m rows run once at the corner's own temperature, which is -20 C for fs_cold.
Where a row was met, the worst margin against the specification is the kick ratio in the 2.8 V range at
full load at ff_cold (0.282 against 0.3) and at ss_low_passives in the 1.8 V range at light load (0.281),
and the PSRR at 10 kHz at ss_hot (31.1 dB against 30 dB).
