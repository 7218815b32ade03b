Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked concrete cases by
hand and with small nodal models. A second reading of the plan and the specification added R13 and R14.
Each finding below is stated as the failing case, its severity, what the design does about it, and the
row or run that covers it. Rows are named as in ``signoff/orr_dual_range_ldo.toml`` and the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cm1 returned through the amplifier's own mirror node (60 to 100 uS) lets the outer local loop ring
       or oscillate near 6 MHz at 2 mA in the 1.8 V range.
     - serious
     - Cm1 returns through an inverting common-gate buffer of 20 uA (about 0.3 mS) into the mirror's diode
       node. Cm2 is 8 pF in the 1.8 V range and Rz 20 kohm, so the local loop crosses over near 2 to 3 MHz.
     - loop bench: local loop margin printed at each point, rows kick_lo_full and kick_hi_full at every
       corner, both VIN ends and both temperature ends.
   * - R2
     - A probe at fb alone shows 90 degrees on a regulator that oscillates through its local loop.
     - serious
     - pm and gm are printed only when a 1 uA, 20 ns load kick at the same point decays to 0.3 of its
       first peak or less. The local loop's own margin is printed beside them.
     - pm_* and gm_* rows, kick_* rows; planted fault ``tests/faults/cm1_to_v1.patch``.
   * - R3
     - A pass device of 1 to 2 mm raises gm3 to 13 to 20 mS and the gate to 3 pF.
     - serious
     - 16 segments of 9.5 um at L 0.5 um (152 um). It carries 2.77 mA at the dropout point (ss, 85 C,
       VIN 3.1 V, VSD 0.24 V, VSG 2.4 V), and gm3 stays at or below 7.9 mS (block simulations of the
       ldo_pass schematic at tt, ss and ff).
     - yield_low_vin and vout_hi_error at VIN 3.1 V; kick_lo_full.
   * - R4
     - An xhigh_po beta multiplier moves the bias 0.5 to 2.3 times over the corners.
     - serious
     - res_high_po in the beta multiplier with its pair in weak inversion: the unit current stays within
       0.76 to 1.37 uA against 1.0 uA at typical over the three corners, both VIN ends and both
       temperature ends.
     - bias bench: rows bias_unit_p and bias_unit_n at every corner, both VIN ends and both temperature ends.
   * - R5
     - Wide divider units for a 0.1% ratio budget pull the fb pole down to 3.8 MHz.
     - serious
     - 21 units of res_xhigh_po 2.85 um by 28 um. The fb pole is 8.5 to 9.7 MHz at ss_cold (7.1 to 7.6 MHz
       with the temperature coefficient ngspice drops put back by hand); ratio sigma 0.07 to 0.11% (block
       simulations of the ldo_divider schematic, 40 seeds at tt).
     - yield_low_vin; loop bench at ss_cold.
   * - R6
     - In the 2.8 V range, v1 winds up while the loop is in dropout during power-up and VOUT overshoots
       3.0 V.
     - serious
     - A VIN-ready comparator (rising trip 2.85 V, falling 2.71 V, block simulations of the ldo_bias
       schematic) holds the pass gate at VIN and clamps v1
       until VIN can regulate.
     - powerup bench: rows powerup_lo_10u, powerup_lo_100u, powerup_hi_10u, powerup_hi_100u.
   * - R7
     - With VDDL absent, the range latch settles by mismatch; with VDDL removed at range 1 it keeps 2.8 V.
     - serious
     - A VDDL detector on VIN forces range 0 below about 1 V, the latch is skewed toward range 0 and RANGE
       has a weak pull-down.
     - defaults bench: rows vddl_absent, vddl_falling, range_open.
   * - R8
     - The corners never run the level shifter at VIN 3.6 V with VDDL 1.62 V at -20 C.
     - serious
     - The latch's NMOS to PMOS current ratio is 10 or more there (block simulations of the
       ldo_level_shifter schematic at ss, and 8.1 at fs).
     - range_settle and range_peak at every combination of VIN 3.1 and 3.6 V, VDDL 1.62 and 1.98 V,
       -20 and 85 C.
   * - R9
     - Benches that drive RANGE from a fixed 1.8 V overstate the latch's pull-down current.
     - minor
     - Every bench drives RANGE and VDDL from {vddl} through a source impedance, with 1 ns edges.
     - every bench that drives RANGE.
   * - R10
     - Load steps were never judged at the hardest point (2.8 V range, VIN 3.1 V, ss, 85 C).
     - minor
     - Load-step rows run at both temperature ends at every corner.
     - load_step_* rows.
   * - R11
     - A 200 ns RANGE pulse lifts the 1.8 V output to 2.16 V for 1.3 us.
     - minor
     - An RC and Schmitt deglitch of 2.1 to 3.1 us in the VIN domain rejects pulses of 1 us and shorter
       (block simulations of the ldo_level_shifter schematic at the three corners and the crossings).
     - glitch bench: row range_glitch (50 ns, 100 ns, 300 ns and 1 us pulses).
   * - R12
     - Fully-on nfet_g5v0d10v5 switches get negative thermal noise from the kit, so .noise reads low or
       NaN.
     - minor
     - The noise bench counts each device whose contribution is negative or NaN and fails row
       noise_devices. The xhigh_po divider, which the kit leaves noiseless, is added as 4kT Rth at fb and
       printed apart.
     - noise bench: rows noise_devices, noise_lo, noise_hi.
   * - R13
     - With the plan's gm1 of 25 uS and g_inj of 0.4 mS the main loop has about 51 degrees at typical in
       the 1.8 V range at 0.05 mA, and about 45 degrees with a 1.5 times higher crossover.
     - serious
     - gm1 is 17 uS and Cm1 7 pF in the 1.8 V range, so the crossover is near 160 to 180 kHz. The
       signoff run gives 55.8 degrees at worst (ff_hot, 85 C, 3.6 V) and a kick ratio of 0.27.
     - pm_lo_light and gm_lo_light at every corner; kick_lo_light.
   * - R14
     - A model defined only by small-signal parameters pulls VOUT from 2.8 to 1.8 V in about 1 us, where
       the transistors take about 7 us (no sink in the pass device, deglitch, tail limit).
     - serious
     - The model is not built yet. Its description carries the tail-current limit, the source-only pass
       current, the deglitch time, the VIN-ready hold and the VDDL default, and its range-change times in
       both directions are to be compared with the transistors.
     - listed on the pending list until the model exists.
