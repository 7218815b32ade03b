Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix. Figures come
from scratch ngspice runs of the block named, at the corner named, unless a signoff run is named.

Current buffer offset from mismatched device widths
---------------------------------------------------
The first buffer sourced 20 uA into the mirror's diode node from one PMOS of W=40 and sank it through
one NMOS of W=20, both copied from bias diodes of other widths. VOUT sat 78 mV high in the 1.8 V range
(tt, no mismatch). The kit's models change with W, so a W=40 device is not four W=10 devices, and the
0.7 uA difference between source and sink went into the mirror. The source and sink are now four equal
units each, matched to one replica unit of the same geometry through a cascode that gives the source the
replica's VSD. The systematic error dropped to under 1 mV.

Buffer mismatch dominates the output spread
-------------------------------------------
With the replica in place, the yield row still missed: 20 of 80 runs over 2.5%, worst 4.7%, sigma 1.2%
(signoff run, ss_cold, 2.8 V range, VIN 3.1 V, 2 mA). The buffer's source and sink units (W=10 L=4 and
W=5 L=4, in moderate inversion) differed by about 1.6% of 20 uA each, and the difference goes straight
into the mirror against a pair gm of about 17 uS, so it read as 25 mV at the input. A try with
resistor-degenerated units cut the spread in half but needed a 0.6 V higher diode node, which slowed the
mirror and cost 7 dB of gain margin at full load, so it was backed out. The units are now in strong
inversion (PMOS W=5 L=10, NMOS W=3 L=10), the sinks take their gate from a diode of their own unit fed by
five pbias units, and pcas is lowered so the longer sources keep 1 V across them. The same run then gave
a worst error of 1.77% and a sigma of 0.41% (signoff sim of the yield bench, ss_cold, both temperature
ends, 80 runs). The extra diode costs 5 uA of quiescent current.

Full-load ring of the outer local loop
--------------------------------------
At ff, 85 C, 3.6 V in the 1.8 V range with Cm2 = 4 pF and Rz = 10 kohm, the output broke into a 2 V
oscillation about 2 us after the load reached 2 mA. The fb probe still showed 88 degrees and no
-180 degree crossing, as design review R2 predicts, because the outer local loop (VOUT, Cm1, buffer,
mirror, v1, Cm2, pass device) had crossed over at 4.6 MHz with no phase left. Cm2 in the 1.8 V range went
to 8 pF to bring that crossover down.

Rz trades the main loop against the local loop
----------------------------------------------
Rz of 40 kohm gave the main loop 20 dB or more of gain margin at every corner but pushed the local
loop's crossover to 14 MHz, where a 1 uA, 20 ns load kick rang for several cycles (next peak 0.34 of the
first, tt, 1.8 V range, 2 mA). With no Rz the main loop kept under 1 dB of gain margin at full load.
Rz = 20 kohm keeps both: kick ratios under 0.1 at full load and 35 dB of main-loop gain margin (scratch
core with ideal bias, tt, ff_hot, ss_cold).

PSRR at 10 kHz set by Cm2, not by the crossover
-----------------------------------------------
The first capacitor set (Cm1 4 pF and Cm2 3 pF in the 2.8 V range) gave 27 to 29 dB at 10 kHz against the
specification's 30 dB (signoff sim of the psrr bench, tt, both temperature ends). Changing Cm1 moved it by
under 0.1 dB. A smaller Cm2 lets the pass gate follow VIN, and 1.6 pF gives 34 dB in the scratch core and 31.1 dB
at worst in the signoff run (ss_cold, 85 C). The
2.8 V range now has Cm1 = 4.5 pF and Cm2 = 1.6 pF, and the 1.8 V range 7 pF and 8 pF, which is not the
square law of the plan: the light-load kick in the 2.8 V range needed the larger Cm1.

Operating point found in the bias's zero-current state
------------------------------------------------------
In the loop bench, the 2 mA operating point after a light-load transient sometimes came out with the loop
dead (fb gain of zero at 100 Hz, tt, 85 C, 3.6 V). ngspice started from the previous solution and found
the beta multiplier's zero-current state, with the hold asserted. Every bench that starts from a DC
supply now sets a nodeset on pbias and nbias; the benches that ramp VIN start from 0 V and need none.

Operating point of the xhigh_po strings
---------------------------------------
With mismatch on, 32 of 80 yield runs stopped in the operating point with an overflow inside the
xhigh_po body model of the divider and the VIN tap, after gmin stepping failed on singular nodes inside
the resistor models. A 1 Tohm shunt on every node (ngspice rshunt) removes the singular matrix, and the
yield bench starts from 0 V with uic, so it needs no operating point at all.

Bias core spread
----------------
A beta multiplier with its pair in moderate inversion (W=4, L=4) moved the bias 0.66 to 1.62 times over
the corners, outside 0.7 to 1.5. Mobility drift added to the resistor spread. With the pair in weak
inversion (W=20, L=2, 1:8) the current follows PTAT/R and spreads 0.77 to 1.34 times.

Start-up pull-up current
------------------------
A single W=0.42, L=20 PMOS with its gate at VSS, used as the start-up pull-up, drew 1.5 to 2.5 uA. Two in
series with their gates on nbias are strong while the bias is off and draw 0.25 uA once it runs.

VIN-ready comparator could start released
-----------------------------------------
With no tail current yet, the comparator output floats, so the hold could let go while the bias came up.
A PMOS driven by the start-up signal presets the output to hold until the bias is valid. This was found
by reading the circuit, not in a failing run.

Hold clamps too weak at ff_hot
------------------------------
During the hold at VIN 1.4 V, v1 rose to 0.2 V with a W=0.5 clamp. The clamp is now W=1, L=1 (13 pA of
leakage when released at ff, 85 C), and the v2 pull-up W=4, L=0.5.

Level shifter detector crossbar current
---------------------------------------
The first VDDL detector drove a plain inverter and drew 27 to 45 uA from VIN with VDDL parked near 1 V.
The pull-up stack is now gated by VDDL with L=20 devices, and a hysteresis PMOS snaps the detect node.
Near the trip the draw is at most 0.35 uA.

Latch against the force transistor
----------------------------------
With RANGE at 1.8 V from another supply and VDDL at 0, the force NMOS fought the latch pull-ups and drew
up to 58 uA. A series PMOS gated by the force signal opens the pull-ups while forced (60 pA).

False operating point of the deglitch RC
----------------------------------------
With VIN up at t = 0 and VDDL at 0 (ss, 85 C, 3.1 V), an xhigh_po resistor in the deglitch RC gave an
operating point with an internal node at 20.9 V and 10 mA from VIN. The RC resistor is now res_high_po
(0.72 Mohm with 3 pF, about 2.2 us).

Pass device gm
--------------
At 192 um the pass device reached 7.9 mS at 2 mA and tt, and 8.2 mS at ff, -20 C, 3.6 V when 160 um wide.
152 um (16 segments of 9.5 um) stays at or below 7.9 mS everywhere tried and still carries 2.77 mA at
the dropout point (ss, 85 C, VIN 3.1 V, VSD 0.24 V, VSG 2.4 V).

Divider noise and temperature coefficient in ngspice
----------------------------------------------------
The kit builds the res_xhigh_po body as a behavioural resistor, which ngspice gives no thermal noise
and no temperature coefficient. The noise bench adds the string's 4kT Rth at fb, taken to VOUT by
1/beta, and prints that estimate apart. With the coefficient put back by hand, the fb pole at ss_cold
falls from 8.5 to about 7.1 to 7.6 MHz in the 2.8 V range.
