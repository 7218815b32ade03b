Verification
============

The regulator is signed off in ngspice with the kit's models. The core (ldo_ea, ldo_gain, ldo_comp,
ldo_clamp and ldo_fast) is drawn, and every row runs on its capacitance-extracted netlist. The outer leaves (bias,
level shifter, divider, pass device and output capacitor) run on their schematic netlists, netlisted from
xschem with junction areas and estimated wire loads. The whole regulator is judged by the specification's
rows at tt, ss_cold and ff_hot. The outer leaves also have block benches of their own, which hold the
figures that the design review relies on. Once before the corners are closed, the short benches also run
at the crossings of the specification's ranges, and a longer power-up set runs on VIN ramps of 3 us to
1 ms, both outside CI.

Run time
--------

A clean clone's ``.ci/run`` with an empty HOME (unit tests, the drawn core's run, the regulator's run with
its faults, then the model's own testbenches) took 32.3 minutes on 8 cores at commit f3ce488, 215 CPU
minutes: 21.5 minutes in the regulator's rows and 8.5 in its faults. In that run every bench took about a
fifth longer than in two runs of the same benches earlier the same day (the loop bench 45.6 CPU minutes
against 41.0 and 39.4), on a shared machine. The spec rows are bound by CPU: the loop bench takes about 40
CPU minutes (27 runs of four 25 us transients at a 2 ns step) and the model fit about 25. The fit's sweeps
of the held core need gmin stepping at most points with the kit's models, so they run split by pass gate
drive, four decks at a time, which brought the model's fault run from 557 to 425 s. The miswired-Cm1
fault is judged on the kick's 5 mismatch runs at ff_hot rather than the 12 points of kick_lo_light,
which brought its run from 885 to 503 s.

The same run of the next commit, cd943d5, whose change from f3ce488 is in documents only, took 28.8
minutes on 8 cores (188 CPU minutes): 18.5 minutes in the regulator's rows and 8.0 in its faults, with
the same table of figures.

Drawn core
----------

``layout/ldo_core.tcl`` draws the core in Magic from the kit's layers (``make layout``). Devices sit in
four rows, nmos, pmos, pmos, nmos from the bottom, each in a guard ring (p taps to VSS, n taps to VIN
inside the nwell). Every finger, strip and gate has its own met1 strap up to a met2 track of its net in
the channel above the row, and nets that reach more than one channel run on met3 spines placed near their
own terminals. Two rows of MIM units sit above the devices, with met3 tabs from both plates down into the
channel below them. The matching the circuit needs is drawn as follows:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Arrangement
   * - first-stage pair M1, M2
     - one diffusion, four fingers of W=4.5 in the order ABBA, with a dummy on each side
   * - mirror M3, M4 and second-stage units
     - the mirror as one diffusion of W=1 L=4 fingers, M3 M4 M4 M3 with a dummy finger at each end
       (common-centroid), between three second-stage units on one side and four on the other, with a
       dummy at each end of the group
   * - buffer sources M1, M2 and replica M17
     - one row, M1 M17 M2, dummies at both ends, so the replica sits at its units' centroid; the sinks
       M13, M20, M14 and their diode M45 likewise
   * - Cm1, Cm2 and their switches
     - Cm1's eight units in the top row, Cm2 and the bias decoupling units in the row below, the four
       switches in the nmos row directly under them
   * - fast path (ldo_fast)
     - its pulls on v1 and v2 beside the other v1 and v2 terminals of rows 1 and 3, its detectors and
       mirrors in rows 2 and 3, C1 and C2 at the end of the top MIM row (bottom plates on VOUT) and C3
       in the row below

Each channel gives ``d``, ``v1`` and ``fb`` its lowest tracks, for the shortest straps, with an empty
track on each side, and their spines keep 2 um from any other. The rings carry met1 with contacts along
their bottom and sides, and tie to their rail at both top corners.

``make extract`` runs ``signoff run signoff/ldo_core.toml``: the kit's KLayout deck and Magic's full
rules, LVS by netgen against the four leaves, capacitance extraction, and the core's own rows, its input
offset with an ideal divider, nominal and over 40 mismatch runs, at 0.05 and 1 mA. The run of the core
as redrawn with the fast path (2026-12-23) gave:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - DRC (KLayout and Magic)
     - no error
   * - LVS
     - match
   * - area
     - 51,537 um2 (281 by 184 um)
   * - wiring capacitance, all nets
     - 3,454 fF
   * - core_offset_lo, core_offset_hi, 1 mA (limit 5 mV either way)
     - -0.60 mV, 0.50 mV at worst
   * - core_offset_lo_light, core_offset_hi_light, 0.05 mA (limit 5 mV either way)
     - -1.18 mV, -1.11 mV at worst
   * - core_offset_sigma_lo, core_offset_sigma_hi, 1 mA (limit 4 mV)
     - 3.28 mV, 3.27 mV at tt
   * - core_offset_sigma_lo_light, core_offset_sigma_hi_light, 0.05 mA (limit 4 mV)
     - 3.68 mV, 3.60 mV at tt
   * - planted layout fault (the two M4 fingers' drain strip on ``d``)
     - caught by LVS

The extraction gives the nets that set the loop the following wiring, from the same run. Couplings to
other nets are included. Most of ``x`` and ``z`` is the edge capacitance of the MIM arrays, which adds to
Cm1 and Cm2.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Net
     - Extracted
     - Of it to VSS or VIN
     - Estimate it replaced
   * - ``d``
     - 63 fF
     - 33 fF
     - 10 fF
   * - ``v1``
     - 164 fF
     - 35 fF
     - 15 fF (104 fF of the 164 is to ``z``)
   * - ``v2``
     - 119 fF
     - 36 fF
     - 5 fF
   * - ``x``
     - 381 fF
     - 47 fF
     - 10 fF
   * - ``fb``
     - 20 fF
     - 10 fF
     - 10 fF (in ldo_divider)

The first extraction broke four rows that the schematic met: the 2.8 V range's kick at 2 mA, the fast
1.8 V load step, the power-up once the output window was made faster, and the fb pole. The design notes
and the design review (R26 to R29) give each cause and fix.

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
that the net reaches (``v1`` and ``v2`` in ldo_bias, ``v2`` in ldo_pass). The core's leaves (ldo_ea,
ldo_gain, ldo_comp, ldo_clamp, ldo_fast) carried estimates by the same rule until the core was drawn.
Their extracted wiring has now taken their place. Every load returns to VSS, except in ldo_pass. There
the ``v2`` and ``VOUT`` routes run over the pass device's nwell and return to VIN, and VIN, being their
return, carries none.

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

Before the core was drawn, we compared the benches that use these blocks on the same core with and without the new loads, at tt.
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

On the schematic core before it was drawn, ``signoff run signoff/orr_dual_range_ldo.toml -j 2`` of
2026-12-23 met every one of these rows except vddl_absent_mismatch_peak, whose seed 4 peaked at 2.659 V
and seed 3 at 1.990 V. On the extracted core, in the clean-clone CI run of the same day, that row is met
(1.820 V), and two others miss, which stand on the pending list: kick_hi_light_mismatch with 0.206 at
sample 4 and fast_step_lo_up_mismatch with 1.6115 V at sample 3. The other rows are met.

Results
~~~~~~~

The figures below come from ``make mc`` of 2026-12-23 on the core as it stood just before it was drawn
(schematic netlists with wire loads), and have not been re-run on the extracted core, except where the
short CI set below says so. The fast_step set is the exception in another way. That set was run again the same day with the bench and corner that ``make mc`` gives it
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

The specification's ranges allow the corner sets to cross in ways that the three corners never run. The
crossings are kept as corners in ``benches/crossing_corners.toml``, and ``benches/crossings.toml`` adds
them to the sign-off configuration. Both sit outside ``signoff/`` because CI runs every configuration
there whole.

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
crossing's own point is one of those runs. A row with no sweep runs at the crossing's values. For that
reason ff_cold and ff_hot_low_vin, which differ only in the values that the rows sweep, give the same
figures wherever a row sweeps them. The target makes every run even after a failure and exits non-zero
at the end if any failed. The whole set takes about 25 minutes on two cores.

Note that in the kit's naming fs is the corner with slow NMOS and fast PMOS devices (its parameters raise
the nfet_g5v0d10v5 threshold by 45 mV and speed up the pfet_g5v0d10v5), so fs is the hard corner for the
range latch.

Results on the schematic core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below were made on 2026-12-23 on the core as it stood just before it was drawn (load-following
tail, two-unit buffer, ldo_clamp, schematic netlists with the wire loads above). They have not been re-run
on the extracted core. The block benches and the bias, dc, range_step, glitch and startup
benches come from ``make crossings SIM_CORES=2``. The loop and psrr benches come from
``make crossings SIM_CORES=2 CROSSING_BENCHES="loop psrr"``, run after their operating-point start was
changed as described below. Every binding and project row is met at every crossing except kick_hi_full
at ff_high_passives. The PSRR rows at 1 MHz are stretch rows and miss at every crossing, as they do at
the three corners.

.. list-table:: binding and project rows at each crossing (stretch rows apart)
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Bench
     - ss_hot
     - ff_cold
     - ff_hot_low_vin
     - sf_cold
     - fs_cold
     - ss_low_passives
     - ff_high_passives
   * - pass
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - divider
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - latch
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - deglitch
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - bias
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - dc
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - range_step
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - glitch
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - startup
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - loop
     - met
     - met
     - met
     - met
     - met
     - met
     - *missed*: kick_hi_full 0.229
   * - psrr
     - met
     - met
     - met
     - met
     - met
     - met
     - met

Each cell of the tables that follow gives the lowest and highest value over the runs of that corner.

Operating point of the loop and psrr benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first run the loop bench reached no real operating point at fs_cold (1.8 V range, 2 mA) and at
ss_low_passives (2.8 V range, 2 mA), both at -20 C and VIN 3.1 V. Newton failed from the nodesets, gmin
stepping failed, and source stepping ended in the xhigh_po divider's false state, with VOUT at 3.34 V and
3.42 V against 3.11 V of VIN (at fs_cold the divider taps sat near 5e9 V). The psrr bench at
ss_low_passives, -20 C read 0.61 dB at 10 kHz with an operating point that passed its check. op had found
the real point, but ac works its operating point out again, starting from op's solution, and that second
one was the false state. The startup bench, which powers up from 0 V, regulates at the same crossings, so
this is the benches' start and not the circuit.

Both benches then took every analysis's operating point from ngspice's transient op (optran), which starts
every node at 0 V with the sources at their values and runs for 100 us. The same transient with the
sources ramped over 20 us let the divider fall into the false state at fs_cold. At -20 C at
ss_low_passives the PSRR at 10 kHz was then 40.1 dB. At tt, ss_cold and ff_hot the change moved no loop
or PSRR figure by more than 0.05 degrees or 0.01 dB (pm_lo_light 70.46 degrees against 70.51, from
``signoff sim signoff/orr_dual_range_ldo.toml loop --corner tt,ss_cold,ff_hot`` and the same for psrr,
on 2026-12-23).

On the extracted core this transient op ended with VOUT at 0 V at ff_hot, -20 C, 3.6 V in the 2.8 V
range at 2 mA (``signoff run signoff/orr_dual_range_ldo.toml``, 2026-12-23), so every loop row failed to
run at a corner that CI covers. Both benches went back to the nodesets, with which every run at tt,
ss_cold and ff_hot regulates on the extracted core. The false state at fs_cold and ss_low_passives is
therefore back for the crossings, and stands on the pending list.

Kick ratio at ff with high passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

kick_hi_full misses at ff_high_passives, -20 C, VIN 3.6 V, with 0.229 against 0.2. The output dips by
41.8 uV at the end of the 20 ns kick and overshoots by 9.6 uV 50 ns later, which is a ring near 10 MHz.
The main loop there crosses over at 334 kHz with 95 degrees and 23.8 dB, so the ring is that of a fast
local loop and not of the main loop. Rz, in series with Cm2, sets its damping. With only Rz's length
changed from 30 um to 20 um and to 45 um, the same case gives 0.121 and 0.543 (the loop bench's deck for
that case, run in ngspice on 2026-12-23). The high resistor corner raises Rz, and with ff devices, -20 C
and the highest VIN this is the least damped case. It is a circuit case and stands in
``signoff/pending``.

On the extracted core (``signoff sim benches/crossings.toml loop --corner
ff_high_passives,ss_low_passives,fs_cold --samples 0``, 2026-12-23) the same case gives 0.232. A shorter
Rz helps there (0.143 at 25 um) but lifts the light-load kick in the 2.8 V range at ff_hot, 85 C, 3.1 V
from 0.192 to 0.215 (0.205 at 27 um), in scratch runs of the extracted netlist, so Rz stays at 30 um. In
the same run at ss_low_passives, -20 C, 3.6 V, the transient operating point of the 2.8 V range at 2 mA
ended with VOUT at 0 V, so that run gave no figure. The other runs of the three crossings met every loop
row.

Block benches
~~~~~~~~~~~~~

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
     - 0.269 to 0.270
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
     - 8.49 to 11.0
     - 14.2 to 18.4
     - 14.0 to 18.2
     - 10.9 to 14.1
     - 10.8 to 14.1
     - 14.0 to 18.1
     - 8.59 to 11.2
   * - divider_pole_hi (MHz)
     - 7.41 to 9.61
     - 12.5 to 16.2
     - 12.4 to 16.0
     - 9.51 to 12.3
     - 9.50 to 12.3
     - 12.3 to 15.9
     - 7.50 to 9.73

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
     - 11.3 to 26.3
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
res_high_po of the RC is lower still at -20 C. The 1 us pulse is rejected there too. The lowest fb pole
is 7.41 MHz in the 2.8 V range at ss_hot, -20 C.

Whole regulator
~~~~~~~~~~~~~~~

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
     - 0.857 to 1.15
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
     - 0.279 to 0.416
     - 0.221 to 0.380
     - 0.221 to 0.380
     - 0.259 to 0.427
     - 0.238 to 0.366
     - 0.227 to 0.368
     - 0.271 to 0.417
   * - vout_hi_error (%)
     - 0.172 to 0.261
     - 0.151 to 0.271
     - 0.151 to 0.271
     - 0.167 to 0.289
     - 0.154 to 0.240
     - 0.156 to 0.259
     - 0.166 to 0.264
   * - range_settle (us)
     - 5.53 to 5.87
     - 3.60 to 3.84
     - 3.60 to 3.84
     - 4.63 to 4.81
     - 4.44 to 4.82
     - 3.41 to 3.66
     - 5.86 to 6.12
   * - range_peak (V)
     - 2.796 to 2.798
     - 2.795 to 2.798
     - 2.795 to 2.798
     - 2.795 to 2.798
     - 2.796 to 2.798
     - 2.795 to 2.798
     - 2.796 to 2.798
   * - range_glitch (V)
     - 1.798 to 1.799
     - 1.797 to 1.799
     - 1.798 to 1.799
     - 1.797 to 1.799
     - 1.798 to 1.799
     - 1.798 to 1.799
     - 1.798 to 1.799
   * - startup_lo (%)
     - 0.0498 to 0.0953
     - 0.0623 to 0.162
     - 0.0585 to 0.128
     - 0.0592 to 0.158
     - 0.0543 to 0.112
     - 0.0603 to 0.111
     - 0.0513 to 0.120
   * - startup_hi (%)
     - 0.0726 to 0.116
     - 0.0849 to 0.179
     - 0.0807 to 0.145
     - 0.0822 to 0.175
     - 0.0771 to 0.133
     - 0.0834 to 0.132
     - 0.0737 to 0.138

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
     - 73.0 to 76.2
     - 70.5 to 74.1
     - 70.5 to 74.1
     - 72.0 to 75.7
     - 71.7 to 74.9
     - 70.4 to 74.1
     - 73.0 to 76.1
   * - pm_lo_full (deg)
     - 87.6 to 88.1
     - 87.1 to 87.6
     - 87.1 to 87.6
     - 87.4 to 87.8
     - 87.4 to 87.9
     - 86.7 to 87.2
     - 88.0 to 88.5
   * - pm_hi_light (deg)
     - 81.3 to 83.7
     - 79.0 to 81.9
     - 79.0 to 81.9
     - 80.4 to 83.1
     - 80.1 to 82.7
     - 79.1 to 81.9
     - 81.2 to 83.7
   * - pm_hi_full (deg)
     - 90.6 to 94.6
     - 89.8 to 93.5
     - 89.8 to 93.5
     - 90.2 to 94.0
     - 90.3 to 94.2
     - 89.2 to 92.9
     - 91.3 to 95.1
   * - gm_lo_light (dB)
     - 47.8 to 49.1
     - 47.2 to 48.2
     - 47.2 to 48.2
     - 47.8 to 48.8
     - 47.2 to 48.5
     - 47.4 to 48.3
     - 47.0 to 48.3
   * - gm_lo_full (dB)
     - 28.3 to 29.4
     - 27.5 to 28.9
     - 27.5 to 28.9
     - 28.0 to 29.3
     - 27.5 to 28.7
     - 28.8 to 30.0
     - 27.0 to 28.1
   * - gm_hi_light (dB)
     - 34.9 to 35.5
     - 33.7 to 33.8
     - 33.7 to 33.8
     - 35.0 to 35.4
     - 33.9 to 34.4
     - 32.0 to 32.4
     - 35.4 to 36.2
   * - gm_hi_full (dB)
     - 24.8 to 30.9
     - 24.3 to 30.2
     - 24.3 to 30.2
     - 24.6 to 30.8
     - 24.3 to 30.3
     - 24.9 to 31.2
     - 23.8 to 29.6
   * - kick_lo_light
     - 0.134 to 0.158
     - 0.152 to 0.179
     - 0.152 to 0.179
     - 0.139 to 0.167
     - 0.145 to 0.169
     - 0.156 to 0.183
     - 0.131 to 0.154
   * - kick_lo_full
     - 0.0417 to 0.0475
     - 0.0518 to 0.0574
     - 0.0518 to 0.0574
     - 0.0458 to 0.0515
     - 0.0458 to 0.0514
     - 0.0569 to 0.0625
     - 0.0416 to 0.0776
   * - kick_hi_light
     - 0.160 to 0.175
     - 0.167 to 0.186
     - 0.167 to 0.186
     - 0.159 to 0.177
     - 0.167 to 0.182
     - 0.171 to 0.188
     - 0.155 to 0.172
   * - kick_hi_full
     - 0.0657 to 0.156
     - 0.0832 to 0.156
     - 0.0832 to 0.156
     - 0.0714 to 0.142
     - 0.0743 to 0.151
     - 0.0816 to 0.139
     - *missed*: 0.0646 to 0.229
   * - psrr_10k (dB)
     - 35.0 to 36.8
     - 38.2 to 40.1
     - 38.2 to 40.1
     - 36.4 to 38.2
     - 36.8 to 38.6
     - 37.9 to 40.1
     - 35.4 to 36.8
   * - psrr_1m_lo (dB, stretch)
     - *missed*: 6.14
     - *missed*: 5.95
     - *missed*: 5.52
     - *missed*: 6.02
     - *missed*: 6.11
     - *missed*: 5.74
     - *missed*: 6.45
   * - psrr_1m_hi (dB, stretch)
     - *missed*: 2.45
     - *missed*: 7.80
     - *missed*: 3.04
     - *missed*: 7.11
     - *missed*: 7.19
     - *missed*: 4.31
     - *missed*: 6.21

The psrr_1m rows run once at the corner's own temperature and VIN. Where a row was met, the smallest
margins are the kick ratios at ss_low_passives (0.188 in the 2.8 V range and 0.183 in the 1.8 V range,
both at light load, against 0.2) and the PSRR at 10 kHz at ss_hot (35.0 dB against 30 dB).

Power-up on VIN ramps
---------------------

In CI the powerup rows ramp VIN in 10 and 100 us at 0.05 mA. ``make ramps`` widens this, outside CI, to
ramps of 3 us, 30 us, 300 us and 1 ms from 0 V to the corner's VIN, in both ranges, with the sink of
``benches/load.inc`` set to 0.05 and 2 mA, each at -20 and 85 C. It runs ``signoff sim benches/ramps.toml
ramps --corner C`` at tt, ss_cold, ff_hot and the seven crossings, and leaves each log in
``build/ramps/ramps.C.log``. ``benches/ramps.toml`` includes the sign-off configuration and the crossing
corners and adds the bench and its rows. Each run starts from 0 V with uic, because an operating point at
VIN = 0 can settle in a false state of the xhigh_po strings with VOUT above VIN, and it goes on for 60 us
after the ramp ends. The whole set takes about 50 minutes on three cores.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Figure (lo and hi for each range)
     - Meaning
     - Limit
   * - ``peak_lo_v``, ``peak_hi_v``
     - highest VOUT of the run
     - 1.98 V, 3.0 V
   * - ``settled_lo``, ``settled_hi``
     - 1 if VOUT ends the run within 1% of nominal, else 0
     - at least 1
   * - ``settle_lo_us``, ``settle_hi_us``
     - time from the end of the VIN ramp until VOUT stays within 1% of nominal
     - 20 us
   * - ``outside_lo_mv``, ``outside_hi_mv``
     - farthest that VOUT goes below -0.1 V or more than 1 mV above VIN
     - 0
   * - ``release_vin_*_v``, ``release_vout_*_v``, ``after_release_*_v``
     - VIN and VOUT when the VIN-ready hold lets go for the last time, and VOUT 10 us later
     - printed

The peak limits are those of the powerup rows, and the settling bound is the specification's 20 us for a
range change, counted here from the end of the ramp. The hold is read on ``ready``. Before the bias runs,
``ready`` can float up with VIN, so the release that counts is the last one.

The results below come from ``make ramps SIM_CORES=3`` on 2026-12-23 on the core as it stood just before
it was drawn (schematic netlists with wire loads), and have not been re-run on the extracted core. All 160
runs are met: every output settles within 1% of nominal and never leaves the range from -0.1 V to VIN. As at
the crossings, corners that differ only in the temperature and VIN that the rows sweep give the same
figures (ss_hot with ss_cold, ff_cold with ff_hot).

.. list-table:: worst of the 16 runs at each corner (4 ramps, 2 loads, -20 and 85 C)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Peak, 1.8 V range
     - Peak, 2.8 V range
     - Settling, 1.8 V range
     - Settling, 2.8 V range
   * - tt
     - 1.829 V (30 us, 0.05 mA, 85 C)
     - 2.824 V (300 us, 2 mA, 85 C)
     - 3.90 us (3 us, 0.05 mA, -20 C)
     - 4.61 us (3 us, 0.05 mA, -20 C)
   * - ss_cold
     - 1.805 V (300 us, 0.05 mA, -20 C)
     - 2.825 V (300 us, 2 mA, 85 C)
     - 5.33 us (3 us, 0.05 mA, -20 C)
     - 6.03 us (3 us, 0.05 mA, -20 C)
   * - ff_hot
     - 1.843 V (30 us, 0.05 mA, 85 C)
     - 2.828 V (30 us, 0.05 mA, 85 C)
     - 2.45 us (3 us, 0.05 mA, -20 C)
     - 3.17 us (3 us, 0.05 mA, -20 C)
   * - ss_hot
     - 1.805 V (300 us, 0.05 mA, -20 C)
     - 2.825 V (300 us, 2 mA, 85 C)
     - 5.33 us (3 us, 0.05 mA, -20 C)
     - 6.03 us (3 us, 0.05 mA, -20 C)
   * - ff_cold
     - 1.843 V (30 us, 0.05 mA, 85 C)
     - 2.828 V (30 us, 0.05 mA, 85 C)
     - 2.45 us (3 us, 0.05 mA, -20 C)
     - 3.17 us (3 us, 0.05 mA, -20 C)
   * - ff_hot_low_vin
     - 1.803 V (300 us, 0.05 mA, 85 C)
     - 2.824 V (300 us, 2 mA, 85 C)
     - 3.24 us (3 us, 0.05 mA, -20 C)
     - 3.61 us (3 us, 0.05 mA, -20 C)
   * - sf_cold
     - 1.854 V (30 us, 0.05 mA, 85 C)
     - 2.835 V (30 us, 0.05 mA, 85 C)
     - 3.42 us (3 us, 0.05 mA, -20 C)
     - 4.43 us (3 us, 0.05 mA, -20 C)
   * - fs_cold
     - 1.852 V (30 us, 0.05 mA, 85 C)
     - 2.835 V (30 us, 0.05 mA, 85 C)
     - 2.52 us (3 us, 0.05 mA, -20 C)
     - 3.59 us (3 us, 0.05 mA, -20 C)
   * - ss_low_passives
     - 1.935 V (3 us, 0.05 mA, -20 C)
     - 2.950 V (3 us, 0.05 mA, -20 C)
     - 3.22 us (3 us, 0.05 mA, -20 C)
     - 4.05 us (3 us, 0.05 mA, -20 C)
   * - ff_high_passives
     - 1.858 V (30 us, 0.05 mA, 85 C)
     - 2.833 V (30 us, 0.05 mA, 85 C)
     - 4.18 us (3 us, 0.05 mA, -20 C)
     - 5.42 us (3 us, 0.05 mA, -20 C)

The highest peaks come from the 3 us ramp at ss_low_passives, -20 C, 0.05 mA: 1.935 V and 2.950 V, 45 and
50 mV under the limits. On the 3 us ramps VIN outruns the VIN-ready comparator, and the hold lets go at
2.99 to 3.04 V, with VOUT already up to 0.22 V. The settling times are longest on the 3 us ramps, at most
6.03 us (ss, -20 C, 0.05 mA, 2.8 V range), and at most 3.50 us on the 30 us ramps. On the 300 us and 1 ms
ramps the output is within 1% of nominal before VIN stops rising.

On ramps of 300 us and 1 ms the hold lets go at VIN 2.855 to 2.864 V, with VOUT still below 1 mV. In the
2.8 V range that leaves the loop about 60 mV of headroom, which is less than the pass device needs at
2 mA, so the output comes up in a few microseconds and then follows VIN in dropout. When VIN reaches 2.91
to 2.97 V the loop takes over with a small overshoot and the output settles back toward 2.8 V. The peak
is at most 2.823 V, which is within 1% of 2.8 V, so releasing the 2.8 V range that close to its output
costs nothing but the time in dropout.

.. list-table:: 2.8 V range, 1 ms ramp, 2 mA, at -20 C and 85 C
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - VIN at release
     - VOUT 10 us after release
     - Peak
   * - tt
     - 2.856 V, 2.858 V
     - 2.786 V, 2.758 V
     - 2.815 V, 2.819 V
   * - ss_cold
     - 2.856 V, 2.857 V
     - 2.778 V, 2.747 V
     - 2.817 V, 2.821 V
   * - ff_hot
     - 2.856 V, 2.858 V
     - 2.795 V, 2.768 V
     - 2.813 V, 2.818 V
   * - ss_hot
     - 2.856 V, 2.857 V
     - 2.778 V, 2.747 V
     - 2.817 V, 2.821 V
   * - ff_cold
     - 2.856 V, 2.858 V
     - 2.795 V, 2.768 V
     - 2.813 V, 2.818 V
   * - ff_hot_low_vin
     - 2.856 V, 2.858 V
     - 2.790 V, 2.763 V
     - 2.814 V, 2.816 V
   * - sf_cold
     - 2.856 V, 2.858 V
     - 2.784 V, 2.754 V
     - 2.817 V, 2.822 V
   * - fs_cold
     - 2.856 V, 2.858 V
     - 2.793 V, 2.767 V
     - 2.813 V, 2.820 V
   * - ss_low_passives
     - 2.855 V, 2.856 V
     - 2.778 V, 2.745 V
     - 2.817 V, 2.815 V
   * - ff_high_passives
     - 2.857 V, 2.859 V
     - 2.791 V, 2.769 V
     - 2.812 V, 2.823 V

SystemVerilog model
-------------------

The model (model/orr_dual_range_ldo.sv) is fitted and judged by the command bench ``model``, which
``signoff run`` starts once per corner. In the corner's own folder it runs the block decks of
benches/model on the extracted core and the schematic leaves, writes ``ldo_fit.txt``, runs the model's
five cases in Icarus Verilog and in Verilator (and in Verilator again at half the time step), and runs
the same cases on the whole regulator in ngspice. The figures below are from ``signoff run
signoff/orr_dual_range_ldo.toml`` of 2026-12-23 on commit 3a6469f, in build/signoff/orr_dual_range_ldo.

.. list-table:: Model against the transistors
   :header-rows: 1

   * - Figure
     - tt model / transistors
     - ss_cold model / transistors
     - ff_hot model / transistors
   * - load step 0.05 to 2 mA, 1.8 V range (mV)
     - 30.58 / 30.70
     - 30.38 / 30.33
     - 31.13 / 31.44
   * - load step 2 to 0.05 mA, 1.8 V range (mV)
     - 36.09 / 36.15
     - 37.51 / 37.43
     - 34.11 / 34.34
   * - load step 0.05 to 2 mA, 2.8 V range (mV)
     - 25.13 / 25.97
     - 25.68 / 26.45
     - 24.78 / 25.94
   * - load step 2 to 0.05 mA, 2.8 V range (mV)
     - 29.42 / 31.34
     - 32.16 / 34.23
     - 26.06 / 27.87
   * - range change up, 0.05 mA (us to 1%)
     - 3.92 / 4.40
     - 4.80 / 5.42
     - 3.10 / 3.40
   * - range change up, 2 mA (us)
     - 3.86 / 3.99
     - 4.78 / 5.02
     - 3.14 / 3.18
   * - range change down, 0.05 mA (us)
     - 6.26 / 6.28
     - 7.96 / 8.63
     - 4.60 / 4.43
   * - range change down, 2 mA (us)
     - 3.86 / 3.89
     - 4.98 / 4.80
     - 3.04 / 3.10
   * - VIN at which the hold lets go (V)
     - 2.861 / 2.870
     - 2.861 / 2.870
     - 2.862 / 2.870

The worst load-step disagreement (model_agreement) is 6.5% at ff_hot, and the worst range change 11.4%
(the upward change at 0.05 mA, ss_cold), where the model settles sooner than the transistors at every
corner. Icarus Verilog and Verilator gave identical figures, and half the time step moved
none by more than 0.02%. The first-stage tail that the fit finds at 0.05 mA is 2.31, 2.97 and 3.92 uA at
ss_cold, tt and ff_hot (row model_tail, 2 to 5 uA). The planted fault ea_tail_width, a tail device of
W=1 in place of W=5, brings it to 1.45 uA at tt (signoff sim of the patched copy), and the same run's
fault check caught it. On that copy the model still agreed with the transistors (6.0% on the load steps),
so it is the fitted term, not the comparison, that shows the slip.

The testbenches of tests/model (``make model_test``, part of ``make test``) ran on the tt fit of the same
run: tb_model passed its 97 checks in Icarus Verilog and in Verilator, and tb_powerup_x found no unknown
state and no non-finite value in Icarus Verilog. Verilator reads x and z as 0, so the checks of an open or
unknown RANGE have force only in Icarus Verilog. tests/model/slips.sh applies four slips to a copy of the
model (deglitch bypassed, z on RANGE read as 1, the hold thresholds swapped, the divider ratios swapped),
and tb_model failed on each when it was run by hand. It is not part of CI.

Known differences
~~~~~~~~~~~~~~~~~

Cases outside the comparison show where the model departs from the transistors. These were run by hand
at tt with the tt fit:

- Power-up in the 2.8 V range at 2 mA on a 10 us VIN ramp peaks at 2.919 V in the model and at 2.801 V on
  the transistors. Both bounce once before they settle: after its first rise the transistors' VOUT falls
  back to 0.80 V and the model's to 0.95 V, and both settle by 15 us.
- The pass device only sources in the model, and the drain diode to VIN is not modelled, so VOUT above
  VIN decays only through the load and the divider.
- Below the hold's lower threshold (2.73 V at tt) the model, like the regulator, turns the output off, so a
  short VIN dip to 2 V empties VOUT at 2 mA in either range.
