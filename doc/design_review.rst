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
     - Cm1 returns through an inverting common-gate buffer into the mirror's diode node. The first cut
       used four 5 uA units (about 0.3 mS), and its local loop crossed over at 4.5 to 5 MHz in the 2.8 V
       range at 2 mA, not at the 2 to 3 MHz this record first gave. The buffer now has two units (about
       0.17 mS), the mirror and second stage are L=4, and Cm2 is 2 pF in the 2.8 V range, which brought
       the kick at 2 mA down from 0.27 to 0.14 (see R16).
     - kick_lo_full and kick_hi_full at every corner, both VIN ends and both temperature ends.
   * - R2
     - A probe at fb alone shows 90 degrees on a regulator that oscillates through its local loop.
     - serious
     - pm and gm are printed only when a 1 uA, 20 ns load kick at the same point decays to 0.3 of its
       first peak or less, and the kick rows themselves hold it to 0.2. No margin is read on the local
       loop (see R16).
     - pm_* and gm_* rows, kick_* rows; planted fault ``tests/faults/cm1_to_v1.patch``.
   * - R3
     - A pass device of 1 to 2 mm raises gm3 to 13 to 20 mS and the gate to 3 pF.
     - serious
     - 16 segments of 9.5 um at L 0.5 um (152 um). Alone, with its wire loads, it carries 2.77 mA at the
       dropout point (VSD 0.24 V, VSG 2.4 V) at ss and 85 C, the lowest of the three corners, and
       2.76 mA at the sf crossing at 85 C. gm at 2 mA is at most 7.66 mS (ff, -20 C, VIN 3.6 V, VOUT 1.8 V), and the gate is
       0.27 pF at dropout (signoff sim of the pass bench at tt, ss_cold and ff_hot, and make crossings).
     - pass bench: rows pass_dropout, pass_gm_lo, pass_gm_hi and pass_gate at every corner and both
       temperature ends; yield_low_vin and vout_hi_error at VIN 3.1 V; kick_lo_full.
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
     - 21 units of res_xhigh_po 2.85 um by 28 um. With the wire loads and the error amplifier as load, the
       fb pole is lowest at ss_cold, -20 C in the 2.8 V range: 7.88 MHz as ngspice gives it and 7.06 MHz
       with the body temperature coefficient that ngspice drops put back (8.97 and 8.04 MHz in the 1.8 V
       range). The ratio error sigma is 0.068% in the 1.8 V range and 0.098% in the 2.8 V range over 40
       mismatch runs (signoff sim of the divider bench at tt, ss_cold and ff_hot).
     - divider bench: rows divider_pole_lo and divider_pole_hi (coefficient restored) at both temperature
       ends, divider_sigma_lo and divider_sigma_hi over 40 runs, at every corner; yield_low_vin; loop
       bench at ss_cold.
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
     - The latch's NMOS to PMOS current ratio, with the switching node held at VIN/2, is lowest at that
       point: 10.3 toward range 1 at ss_cold and 8.1 at fs (slow NMOS and fast PMOS in the kit's naming),
       and at least 13.8 toward range 0 (signoff sim of the latch bench at tt, ss_cold and ff_hot, and
       make crossings).
     - latch bench: rows latch_ratio_set and latch_ratio_clear at every combination of VIN 3.1 and 3.6 V,
       VDDL 1.62 and 1.98 V, -20 and 85 C, at every corner and at the sf and fs crossings; range_settle
       and range_peak at the same combinations.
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
     - An RC and Schmitt deglitch in the VIN domain (0.72 Mohm with 3 pF). With the divider gates and the
       compensation switches as load, the delay from RANGE to range_h is 1.78 to 3.17 us rising and 1.65
       to 2.67 us falling over the three corners, and 1.74 to 3.23 us and 1.53 to 2.86 us at the
       crossings. A 1 us RANGE pulse leaves range_hb at VIN everywhere (signoff sim of the deglitch bench
       at tt, ss_cold and ff_hot, and make crossings).
     - deglitch bench: rows deglitch_rise, deglitch_fall (1.5 to 4 us) and deglitch_pulse at every
       corner, both VIN ends and both temperature ends; glitch bench: row range_glitch (50 ns, 100 ns,
       300 ns and 1 us pulses).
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
     - The first cut set gm1 to 17 uS with Cm1 at 7 pF and reached 55.8 degrees and a kick ratio of 0.27.
       The tail now follows the load, so gm1 is about 9 uS at 0.05 mA and the crossover near 170 kHz.
       The signoff run of the models configuration gives at least 70.5 degrees and a kick ratio of 0.18
       at worst in the 1.8 V range at 0.05 mA.
     - pm_lo_light and gm_lo_light at every corner; kick_lo_light.
   * - R14
     - A model defined only by small-signal parameters pulls VOUT from 2.8 to 1.8 V in about 1 us, where
       the transistors take about 7 us (no sink in the pass device, deglitch, tail limit).
     - serious
     - The model takes the first stage with its load-following tail and output window, the second
       stage and the pass device, which only sources, as tables from block runs. It carries the
       buffer's current limits, the deglitch time, the VIN-ready hold and the VDDL default, and its
       range changes in both directions are compared with the transistors.
     - rows model_range_up_light, model_range_up_full, model_range_down_light,
       model_range_down_full and model_release (model bench, every corner).

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, and its benches were re-run at the corners with a few
more cases. These findings continue the numbering above. Figures after a fix come from the signoff run of
the models configuration on the schematic netlists with estimated wire loads, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Ideal current-source loads drag VOUT below ground during power-up: startup_hi at ss_cold, -20 C
       reached -1.84 V, a yield sample -2.42 V.
     - serious
     - Every bench loads VOUT through the sink of benches/load.inc, which lets go near 0 V. Every
       transient fails when VOUT leaves -0.1 V to VIN, and every AC or noise run when its operating point
       does.
     - every bench; measurement tests of the range check.
   * - R16
     - The outer local loop is nearly unstable in the 2.8 V range at 2 mA (kick 0.27 at ff_hot, -20 C,
       3.6 V, ringing near 8 MHz), and the local margins that the loop bench printed were not margins.
     - serious
     - Mirror and second stage at L=4, buffer of two units, Cm2 2 pF and Rz 33 kohm in the 2.8 V range
       (see the design notes). Every kick is now at most 0.19 (2.8 V range, 0.05 mA, ff_hot, 85 C,
       3.1 V). The local margins are no longer printed, and the kick rows judge the local loop in closed
       loop, with a known-answer test on a loop whose open loop has an unstable pair.
     - kick_* rows at 0.2, every corner, both VIN and both temperature ends.
   * - R17
     - PSRR at 10 kHz had 1 dB of margin (31.05 dB at ss_cold, 85 C).
     - serious
     - The load-following tail raises gm1 at 2 mA, where the row sits. 35.0 dB at worst (ss_cold, 85 C,
       3.3 V). The extracted core will take part of that margin.
     - psrr_10k at every corner; the extracted re-simulation once the core is drawn.
   * - R18
     - Load steps with 1 us edges break the 1.8 V range: 0.05 to 2 mA at ss_cold, -20 C went to 1.05 V,
       2.93 V and 0.04 V, and a 1 us release peaked at 2.04 to 2.16 V at every corner.
     - serious
     - Cm2 is 4 pF in the 1.8 V range, the tail follows the load, and ldo_clamp sinks VOUT and pushes v1
       outside a window around VREF. The lowest output is 1.633 V (ss_cold, 85 C), 13 mV inside the row,
       and the highest 1.91 V. See also R24.
     - fast_step rows, both ranges, both directions, every corner and both temperature ends.
   * - R19
     - A downward range change at 0.05 mA undershot to 1.17 to 1.29 V and settled in 13 to 19 us.
     - serious
     - The cause is wind-up of v1 and v2 while the load discharges 400 pF (see the design notes). The
       sink of ldo_clamp keeps the loop out of saturation. The lowest output is 1.71 V and the settling
       time at most 7.9 us at 0.05 mA. At 2 mA the lowest output is 1.75 V.
     - range_down_* and range_up_full_* rows, every corner and both temperature ends.
   * - R20
     - Most nets had no estimated wire load (only fb, q, qb, v2 and VOUT had one).
     - serious
     - Every net of every leaf now carries one, by the rule in doc/verification.rst. The core's estimates
       go once it is drawn.
     - every row.
   * - R21
     - Operating points could land above VIN (4.31 V at ff_hot, -20 C from the nodeset include), and
       bias nodesets could hide a dead start.
     - serious
     - Every figure is taken from a run that regulates within 3% before its event, and a state above VIN
       fails the run. The bias_start bench switches VIN on from an all-zero state with no nodesets.
     - every bench; bias_start rows at every corner and both temperature ends.
   * - R22
     - margins() accepted a loop of the wrong sign (223.3 degrees for a loop of 43.3).
     - minor
     - A loop of the wrong sign fails, read at 20 dB of gain below the crossover because the loop
       broken at fb now starts at -180 degrees (see the design notes). The crossover is interpolated.
     - measurement tests, both signs, and a loop with a slow right-half-plane pole.
   * - R23
     - R1 gave a local crossover of 2 to 3 MHz against the 4.5 to 5 MHz of the runs. R3, R5, R8 and R11
       cited block runs that no bench held, and R8 named the wrong corner.
     - minor
     - R1 is corrected. R3, R5, R8 and R11 now cite the block benches of benches/blocks, which run in CI.
       At the kit's fs corner the latch's ratio is 8.1 against 13.9 at sf, so fs is the hard corner and
       R8 keeps it.
     - pass, divider, latch and deglitch rows.

Review of the core change
-------------------------

The repair of R16 to R19 changed the core: a load-following tail, a buffer of two units, new Cm1, Cm2 and
Rz values, and the window comparator ldo_clamp. One reviewer who had no part in it got the specification
and a description of the change, worked cases by hand and in scratch decks of the schematic netlists, and
reported the two findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - With a fixed tail of 1.5 uA, a 0.05 to 2 mA step with a 1 us edge in the 1.8 V range at ss, 85 C,
       3.1 V dipped to 1.6126 V in the fast_step bench, and 6 of 12 mismatch samples went below 1.62 V
       (lowest 1.596 V) with a 0.5 ns time step. The pass gate moved 87 mV in the first 250 ns, and only
       the push of ldo_clamp, which opens about 50 mV below VREF at fb rather than 12 mV, caught it.
     - serious
     - The fixed tail is now W=4 (about 2 uA). The lowest output is 1.633 V at ss_cold, 85 C, and the
       kick in the 2.8 V range at 0.05 mA rises to 0.186 against 0.2. W=5 gave 1.642 V but lifted the
       10 us power-up in the 2.8 V range to 3.03 V. The step has 13 mV of margin at the nominal corner,
       and over 40 mismatch seeds at ss_cold it still dips to 1.599 V (seed 31, -20 C), which stays on
       the pending list.
     - fast_step_lo_up_min at every corner and both temperature ends; mc_fast_step_lo_up_min over 40
       seeds (make mc) and fast_step_lo_up_mismatch over 5 in CI.
   * - R25
     - PSRR at 10 kHz at 2 mA in the 2.8 V range falls to 27.6 dB at ss, 85 C and 29.5 dB at tt, 85 C
       when VIN is 3.1 V, with 0.3 V across the pass device.
     - minor
     - None. The specification holds PSRR at VIN 3.3 V, where the worst case is 35.0 dB.
     - psrr_10k at VIN 3.3 V.


Extraction of the drawn core
----------------------------

The first runs of every row on the extracted core found the four cases below. Each was worked in scratch
runs of the extracted netlist (caps removed by group, devices resized in place) before the schematic and
the layout were changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The 1 uA kick in the 2.8 V range at 2 mA rang with a ratio of 0.24 at tt, -20 C, 3.6 V and 0.23
       at ff_hot (limit 0.2). The wiring on ``d`` (58 fF) and ``v1`` moved their poles into the outer
       local loop.
     - serious
     - Nets near their terminals with ``d``, ``v1`` and ``fb`` on the lowest tracks and spaced from
       their neighbours, and C20 2.4 pF with C23, C24 0.8 pF each, so Cm2 is 2.4 pF in the 2.8 V range
       and still 4 pF in the 1.8 V range. Smaller mirror units (W=1 L=2) also helped, but were backed out
       for their noise and offset (R30). The kick at 2 mA is now 0.166 at worst.
     - kick_hi_full and the other kick rows at every corner, both VIN ends and both temperature ends;
       psrr_10k.
   * - R27
     - The 1 us step from 0.05 to 2 mA in the 1.8 V range fell to 1.55 V at ss_cold, 85 C. The wiring
       on the output window's ``lo`` and ``pu`` delayed its push by about 0.3 us.
     - serious
     - The low-side devices sit together, M11 and M12 are L=1 and M12 is three times M11, and the fixed
       tail is W=5 (about 2.5 uA). The lowest output is now 1.627 V (ss_cold, 85 C), but one of the
       five mismatch runs of CI reaches 1.6115 V, which stays open. The light-load kick in the 2.8 V
       range rises to 0.192, and one of its five mismatch runs to 0.206, also open.
     - fast_step_lo_up_min at every corner and both temperature ends; fast_step_lo_up_mismatch and
       kick_hi_light_mismatch (both open); kick_hi_light.
   * - R28
     - With the faster low side, the 10 us VIN ramp in the 1.8 V range peaked at 2.83 V (ss, -20 C),
       because the push acted freely from 0 V after the VIN-ready hold.
     - serious
     - M20, with its gate on fb, holds the push off until fb is above an NMOS threshold. The peaks are
       now 1.81 V and 2.81 V at worst.
     - powerup_lo_10u, powerup_lo_100u, powerup_hi_10u, powerup_hi_100u, vddl_absent, range_open.
   * - R29
     - With the whole extracted core as the divider's load, the fb pole in the 2.8 V range fell to
       5.1 MHz at ss_cold, -20 C (limit 7 MHz).
     - serious
     - The divider units are res_xhigh_po_5p73 at the same length, so the string has half the
       resistance and the same ratio spread. The pole is now 7.33 MHz, and the string costs 4 to 7 uA more.
     - divider_pole_lo, divider_pole_hi, divider_sigma_lo, divider_sigma_hi, iq.

Review of the drawn core
------------------------

A reviewer who had no part in the layout got the specification and a description of the change (the
drawn core, W=1 L=2 mirror units, the window's faster low side with M20, the turned MIM plates and the
wider divider units), read the diff and the layout script, and ran the benches and scratch decks of the
extracted netlist. The findings below are those that led to changes or stay open; the reviewer found
no fault in the main loop's margins, the range changes, power-up, start-up, PSRR or quiescent current,
and the push stayed off at all 48 nominal and 160 mismatch operating points tried, also with a 60 mV
amplifier offset forced at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - W=1 L=2 mirror units raised the offset sigma at fb from 7.9 to 10.3 mV (ff, 85 C, 3.6 V, 1.8 V
       range, 50 uA), put 2 of 40 mismatch runs outside 2% in the 1.8 V range (worst -2.51%), and took
       the 1.8 V range's noise to 156 uVrms at tt. The core's offset rows were nominal only.
     - serious
     - The units are W=2 L=4 again (R26 has what now holds the kick), and noise_lo is back to 89.8 uVrms.
       ldo_core.toml gained core_offset_sigma_lo over 40 mismatch runs (5.93 mV against 8 mV).
     - core_offset_sigma_lo; noise_lo; the 1.8 V range's 40-seed error set of make mc.
   * - R31
     - The 2.8 V range's kick at 2 mA passed only at nominal: 0.196 at ff, -20 C, 3.6 V, and 11 of 20
       mismatch seeds above 0.2 (worst 0.209), with C20 at 2 pF.
     - serious
     - C20 is 2.4 pF (R26). The nominal worst is 0.166.
     - kick_hi_full at every corner; the kick set of make mc.
   * - R32
     - The cm1_to_v1 fault rebuilt only the netlists, so its Cm1 in the layout was never drawn, and its
       layout hunk no longer applied.
     - serious
     - The fault patches the schematic and the layout script alike and builds both.
     - the faults check.
   * - R33
     - Runs with --schematic stop on the nodesets, which name the extracted core's flat nets
       (``xcore.xea_tail``, ``xcore.xcomp_x``).
     - minor
     - None yet. CI and every row run on the extracted core, where the names hold.
     - none; written down here.
   * - R34
     - The 42 um VOUT sink shares 0.32 um met2 tracks and a 0.4 um met3 VSS spine with the mirror's and
       the bias's sources. At about 1 mA that is an estimated 7 to 8 mV between rows, by hand from sheet
       resistance; the extraction is capacitance only.
     - minor
     - None yet.
     - none; written down here.
   * - R35
     - The guard rings were li only, tied to their rail at one corner, about 4 kohm to the far end of a
       190 um row.
     - minor
     - Met1 with contacts along the bottom and both sides of every ring, and rail straps at both top
       corners.
     - LVS and DRC of ldo_core.

Margins inside the drawn core
-----------------------------

A review of the drawn core read the netlists, the extracted core, waveforms and the model, and ran cases
of its own at the corners. It found the margins thinner than the rows showed. The findings continue the
numbering above. Figures after a fix come from runs of the extracted core of the commit that made the fix
(signoff run of the regulator configuration, or signoff sim of the bench named).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - The kick rows read VOUT, where the 400 pF charge step hides the local loop's ring. At ff_hot,
       -20 C, 3.6 V, 2 mA, v2 rang near 12.5 MHz with a damping near 0.3 in the 2.8 V range while the
       VOUT kick read 0.15.
     - serious
     - The loop bench saves v1 and v2 and fits the least damped ring (matrix pencil, then a least-squares
       damped sinusoid on the other modes). A smaller Cm2 met 0.4 on the schematic but rang on the drawn
       core, whose wiring adds about 100 fF on v1 and v2. The kept set: Cm2 2.4 pF in the 2.8 V range,
       Rz at L=22, weak park switches on the parked Cm2 and Cm1 plates, seven second-stage units at
       21 uA and a sixth fixed Cm1 plate (design notes). At the worst points the damping is at least
       0.53 and every kick at most 0.195 (signoff sim of the loop bench at ff_hot, -20 C, 3.6 V and
       85 C, 3.1 V).
     - damp_{lo,hi}_{light,full}_{v2,v1} at 0.4, every corner, both VIN and temperature ends; the
       known-answer tests of the fit; the kick rows.
   * - R37
     - The noise rows ran at 2 mA only, their best load. At 0.05 mA the output noise was 107.7 and
       160.3 uVrms at tt.
     - serious
     - The noise bench runs both loads and prints each and the worst (noise.vn_lo_worst_uvrms and
       noise.vn_hi_worst_uvrms). The buffer's units are W=10 L=20 and W=8 L=20. Degenerated units left
       saturation when hot and were not kept. The worst of both loads is now 92.9 uVrms in the 1.8 V
       range and 140.5 uVrms in the 2.8 V range (ff_hot, extracted core).
     - noise_lo and noise_hi, stretch rows, printed as they stand; noise_hi in signoff/pending.
   * - R38
     - Offset sigma at fb of 5.36 and 5.26 mV at 0.05 mA (40 seeds, tt) against the plan's 4 mV, a
       mirror of single fingers 17 um apart, the buffer's replica off its units' centroid.
     - moderate
     - Longer buffer units, the mirror drawn common-centroid (M3 M4 M4 M3 in one diffusion with dummies
       beside it) and the replicas between their units. The four sigma rows read 3.28 and 3.27 mV at
       1 mA and 3.68 and 3.60 mV at 0.05 mA on the extracted core. A 40-seed draw moves by about 0.3 mV
       when the order of the devices in the extracted netlist changes.
     - core_offset_sigma_{lo,hi}{,_light} at 4 mV and the nominal offset rows at 0.05 mA in the ldo_core
       configuration.
   * - R41
     - With 100 ns load edges the window reacted in about 300 ns, so 400 pF alone carried the edge: 1.259
       and 2.032 V in the 1.8 V range and 2.28 and 3.036 V in the 2.8 V range at tt, 1.058 V at ss_cold,
       -20 C.
     - serious
     - ldo_fast, a capacitively coupled path from VOUT to the pass gate and v1, reviewed before it was
       drawn (below). Its pulls on v2 act within tens of ns and its pushes on v1 are capped. The worst
       figures are 1.644 V and 1.928 V in the 1.8 V range and 2.655 V and 2.941 V in the 2.8 V range,
       settled within 2.88 us.
     - fast_edge_{lo,hi}_{up,down}_{min,max,settle} at every corner and both temperature ends.
   * - R42
     - PSRR at 10 kHz at VIN 3.1 V in the 2.8 V range at 2 mA: 25.9 dB at ss_cold, 85 C.
     - moderate
     - Not met. PSRR at 10 kHz goes as 1/Cm2 there, and the Cm2 that gives 30 dB (1.4 pF, 30.4 dB) lets
       the drawn core ring at 2 mA (kick 0.285). Three attempts are in the design notes. The best figure
       that keeps every kick row is 25.8 dB.
     - psrr_10k_low_rail at every corner, pending with its attempts.

Review of the fast path
-----------------------

One reviewer who saw only the specification and the change (ldo_fast, its instance in the core, the new
hi and lo ports of ldo_clamp and the 100 ns edge bench) read the diff and the schematics around the nets
it touches, and ran ten runs of the schematic core: fast_edge at ss_cold and ff_hot, -20 C, scratch decks
with 20 ns edges, pulses, bursts, overload, VIN steps and 40 mismatch copies of ldo_fast, the range change
at -20 C and the quiescent current. It did not run power-up, start-up, loop, PSRR or noise with the path,
nor the layout. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The quiescent current rose to 81.3 uA at tt against 80 uA. The path added 7.3 uA.
     - serious
     - Detectors at half a unit (0.5 uA common-gate bias, three half-unit threshold sinks), 4 uA in all.
       78.2 uA on the extracted core.
     - iq at tt.
   * - F2
     - The core netlist held the path but the layout did not, so LVS and the extracted runs would have
       lost it.
     - serious
     - The path is drawn in rows 1 to 3 of ldo_core with its plates in the MIM rows.
     - LVS and DRC of ldo_core; every row on the extracted core.
   * - F3
     - The rise detector's gate bias hung from VIN, so a fast VIN dip looked like a rising VOUT: a 100 mV
       dip in 50 ns took the 2.8 V output down 82 mV at 2 mA, against 23 mV without the path.
     - moderate
     - C3, 2 pF from gp to VSS. With it a 100 mV step of VIN in 50 ns moves the output no more than the
       core without the path does: 44.2 against 44.4 mV (1.8 V range, ff_hot) and 72.7 against 75.9 mV
       (2.8 V range, ss_cold), both at 85 C, VIN 3.3 V, 2 mA (signoff sim of supply_edge with and without
       xfast, schematic core).
     - supply_edge_lo and supply_edge_hi at 40 mV, every corner and both temperature ends. Both are open
       (43.8 and 75.6 mV on the extracted core): 40 mV is below the loop's own line response, which
       nothing has addressed yet.
   * - F4
     - MN40 adds about 60% to the gate area on the window's lo node, which ldo_clamp keeps light.
     - minor
     - None yet. The 1 us step rows are met, their mismatch runs included.
     - fast_step rows; in signoff/pending as fast_path_lo_load.
   * - F5
     - No row covers 20 ns edges, pulses or overload. After a 2 us, 30 mA overload the 2.8 V output
       peaks at 3.017 V with the path and 3.291 V without.
     - minor
     - None yet.
     - none; in signoff/pending as fast_path_cases.
   * - F6
     - The 1.8 V output rebounds to about 2.13 V within 0.3 us after the 2.8 to 1.8 V change at 0.05 mA
       (ss_cold and ff, -20 C), with or without the path. The range rows judge its minimum and
       settling only.
     - minor
     - None yet.
     - none; in signoff/pending as range_down_light_rebound.
