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

Outer local loop at 2 mA in the 2.8 V range
-------------------------------------------
The first cut rang near 8 MHz after a 1 uA kick at 2 mA in the 2.8 V range (next peak 0.27 of the first
at ff, -20 C, 3.6 V). With Cm2 at 1.6 pF the outer local loop crosses over at gm3 Cm1 / (Cm2 CL), about
9 MHz at full load, which is where the amplifier's mirror pole sat (W=4 L=8 devices, about 0.2 pF on d for
17 uS). Shortening the mirror and the second-stage units to L=4 (W=2, the same density as before) moved
that pole up and brought the ratio to 0.12. More injection conductance made it worse, not better: with the
common-gate devices in weak inversion (W=40 L=0.5) the ratio rose to 0.46, because the buffer's input
pole g_inj / Cm1 had been rolling the local loop off above its crossover. The buffer now has two units
(10 uA) instead of four, which lowers g_inj to about 0.17 mS and saves 10 uA. These runs were scratch
decks of the whole regulator with the load of benches/load.inc. Cm2 of 1.8 pF in the 2.8 V range still gave a
ratio of 0.207 at ff_hot, -20 C, 3.6 V in the first signoff run of the new core, and 2 pF brings the worst
to 0.156 (signoff run of the models configuration).

Light-load margin against PSRR
------------------------------
With a fixed tail, the kick ratio at 0.05 mA and PSRR at 10 kHz pull against each other. PSRR at 10 kHz
follows gm1 / Cm2, while the light-load damping needs the crossover beta gm1 / Cm1 well below
gm3 Cm1 / (Cm2 CL) at 0.05 mA. Tails of 4 to 6.5 uA gave either ratios of 0.2 to 0.21 or PSRR of 31 to 33 dB
at ss, 85 C, 3.3 V, never both. The tail now follows the load. A copy of the pass device on v2 (W=2 L=0.5,
about 1/76 of the pass current) adds to a fixed tail of about 1.5 uA, so gm1 is low at 0.05 mA and high at
2 mA, where the PSRR row sits. The same scratch runs then gave light-load ratios of 0.17 and 35.7 dB.

Load-following tail latches the loop
------------------------------------
With the copy wired straight into the tail, a downward range change at 2 mA collapsed VOUT to 0 V and
then drove it to 3.5 V (ss and ff, -20 C). While VOUT is low the pair is steered to the fb side, so more
tail current raises v1, lowers v2 and turns the copy on harder. That is positive feedback, and the pass
device ended up fully on. A pbias source of about 10 uA (W=24 L=4) now sits in series with the copy and
caps the added current, and the same case settles in 3 to 5 us with no overshoot. A filter on the copy's
gate (1 Mohm, 4 pF) was tried first. It fixed the range change but let a 1 us load step pull VOUT to 1.09 V,
because the tail then lags the load, so it was dropped.

The loop broken at fb starts at -180 degrees
--------------------------------------------
The same feedback leaves a slow pole in the right half plane when the loop is broken at fb. Through the
channel-length modulation of the mirror, more tail current always adds a little current into v1, and the
path v1, v2, copy, tail has enough gain to close around that. The return ratio then reads -180 degrees at
DC and rises to -90 degrees above about 100 Hz, with 61 to 79 dB of gain. Resizing the mirror against the
second stage did not change the sign. The closed loop is stable, because the plot encircles -1 once
counterclockwise, which the one unstable open-loop pole requires, and every kick decays. The margin
measurement therefore reads the sign of the loop at 20 dB of gain below the crossover instead of at the
lowest frequency, and the loop bench sweeps from 1 mHz.

Slewing on 1 us load edges
--------------------------
A 0.05 to 2 mA step with a 1 us edge pulled the 1.8 V output to 0.02 V and then threw it to 2.93 V
(ss, -20 C). The pass gate can only fall as fast as the tail current moves v1 through Cm2, about 0.6 V/us,
and the first stage's mirror cannot add more than its own bias to v1. On the recovery the Cm1 path pulled
v1 to 0.2 V faster than the second stage could lift v2, so Cm2 dragged the pass gate fully on. A 1 us
release overshot 1.98 V at every corner for the same reason in the other direction. Cm2 in the 1.8 V range
is now 4 pF instead of 8 pF, the load-following tail speeds the turn-on, and a window comparator
(ldo_clamp) acts only when fb is well away from VREF. About 40 mV above VREF at fb it sinks VOUT with an
NMOS and pulls v1 down with it, and about 50 mV below (at light load) it pushes 3 to 6 uA into v1. These
thresholds come from a DC sweep of ldo_clamp alone, driven by ldo_bias, at tt, ss and ff, made for the
review of the change (R24).

Push of the window overshoots after power-up
--------------------------------------------
With the push free to act, a 10 us VIN ramp peaked at 2.61 V in the 1.8 V range and 3.26 V in the 2.8 V
range (tt, -20 C). After the VIN-ready hold lets go, VOUT is still well below its target, so the push
drives the pass device fully on just as the Cm1 slew brings VOUT up. The push is now held off during the
hold and by a copy of a tenth of the mirror diode current, which is high while VOUT rises fast. The peaks
dropped to 1.80 V and 2.96 V (signoff run of the models configuration, worst at tt, -20 C).

Wind-up on the downward range change
------------------------------------
From 2.8 to 1.8 V at 0.05 mA the output undershot to 1.17 to 1.29 V. The fb tap jumps to 1.86 V, v1
winds down and v2 up to VIN while the 54 uA of load and divider discharge 400 pF at 0.14 V/us. When fb
comes back through VREF, v1 needs about 3 us to climb back to the second stage's threshold and v2 another
2 us to come down, and VOUT falls meanwhile. Charge from the switched plates and the order of the tap and
capacitor switches were checked and are not the cause. The sink of the window comparator now discharges
VOUT at up to about 1 mA, so the loop never stays saturated for long and the undershoot is gone.

Ideal loads below ground
------------------------
Every bench used to load VOUT with an ideal current source, which kept drawing while the pass device was
held off at power-up and pulled VOUT to -1.84 V (startup, ss_cold, -20 C). The benches now use the sink of
benches/load.inc, which lets go of VOUT near 0 V as a transistor does, and every run fails when VOUT leaves
the range from -0.1 V to VIN.

False state of the VIN tap string in a transient
------------------------------------------------
One mismatch run of the yield bench (ss, -20 C, 5 us VIN ramp) ended with VOUT at 0 V. The VIN tap
string of the VIN-ready comparator, 19 xhigh_po units, had fallen into the model's false state during the
ramp, with the tap at -858 V, so the comparator never let go of the hold. The run depends on ngspice's
compatibility mode, which is why it passed in a plain ngspice session and failed under signoff. The string
is now 19 res_high_po units of 0.35 by 100 um (about 2 Mohm, 1.6 uA at 3.3 V, 1 uA more than before), the
same fix as the deglitch resistor's. The 80 runs of the yield set then regulate, worst 1.19% (signoff sim
of the yield bench, ss_cold).

Fixed tail too small for 1 us load edges
----------------------------------------
With a fixed tail of about 1.5 uA (W=3), the 1 us step from 0.05 to 2 mA in the 1.8 V range reached
1.6126 V at ss, 85 C, 3.1 V, and 6 of 12 mismatch samples went below 1.62 V in the review's scratch runs
(R24). At 50 uA the tail barely moves v1, so only the push of ldo_clamp catches the dip. A W=5 tail gave
1.642 V but lifted the 10 us power-up in the 2.8 V range to 3.03 V, because the larger tail slews harder
out of dropout. The tail was then W=4 (about 2 uA): 1.633 V and 2.96 V (signoff run of the models
configuration, ss_cold and tt). Once the core was drawn it went to W=5 (see the output window's push
below).

Drawn wiring on the mirror node
-------------------------------
The first extraction of the drawn core put 58 fF on d and 23 fF to ground on v1, against the 10 fF
and 15 fF of the wire loads, and the 1 uA kick in the 2.8 V range at 2 mA rang with a ratio of 0.24 at
tt, -20 C, 3.6 V (limit 0.2). Scratch runs of that extracted netlist showed the kick going back to 0.17
with the caps on d removed and to 0.12 with all wiring removed, so the pole at d and the v1 pole had
moved into the outer local loop. Mirror and second-stage units of W=1 L=2 (same current density, a
quarter of the gate) brought it to 0.18, but the mirror's flicker noise took the 1.8 V range from 89 to
162 uVrms, and a review run saw the offset spread grow by a third. The units are W=2 L=4 again. What
holds the kick now is the layout and Cm2. Every net gets a met3 spine near its own terminals instead of
at the left edge, d, v1 and fb take the lowest tracks of each channel with an empty track on each side,
and the buffer's gates and the window's pair sit beside the mirror and the first-stage pair. Cm2 in the
2.8 V range is 2.4 pF (C20) instead of 2 pF, and the switched units are 0.8 pF, so the 1.8 V range keeps
4 pF. In a scratch run the larger C20 alone took the kick from 0.196 to 0.119 (ff, -20 C, 3.6 V). PSRR at
10 kHz went from 34.7 to 33.0 dB.

Wiring on the output window's push
----------------------------------
With the core drawn, the 1 us step from 0.05 to 2 mA in the 1.8 V range fell to 1.55 V at ss, 85 C
(limit 1.62 V). The window's low side rests with lo near 0.2 V and must charge it to an NMOS threshold
before M12 pulls pu down, and the wiring on lo and pu (about 30 fF each) made that take 0.3 us, by which
time the output had fallen 200 mV. We tried three things. A stronger push (M14 two and four times wider)
did not move the lowest point at all and overshot to 2.02 V, because the dip is over before the push
comes on. A direct pull-down of v2 from pu latched the output at 2.75 V. Moving the low-side devices next
to each other, with M11 and M12 at L=1 and M12 three times M11, brought it to 1.60 V, and that change is
kept. The row was met only once the fixed tail went from W=4 to W=5 (about 2.5 uA): 1.627 V at ss_cold,
85 C, though one of the five mismatch runs of CI still reaches 1.6115 V. The larger tail had lifted the 10 us power-up in the 2.8 V range to 3.03 V before (see the fixed
tail note above), but with M20 it now peaks at 2.83 V. The light-load kick in the 2.8 V range rises to
0.192 against 0.2, and one of its five mismatch runs in CI to 0.206. Rz and C20 were tried
against it and each broke another kick row (see the pending list).

Faster push overshoots start-up
-------------------------------
With M12 three times M11 and L=1, the 10 us VIN ramp in the 1.8 V range peaked at 2.83 V (ss, -20 C).
After the VIN-ready hold lets go, fb is near 0 V and d is low, so the push ran freely and drove the pass
device fully on. M20, in series with M12 and with its gate on fb, keeps the push off until fb is above
an NMOS threshold, which a start-up from 0 V reaches only near its end and a load step never leaves. On
VOUT instead of fb the gate let go too early in the 2.8 V range (3.17 V peak at ff, 85 C).

Divider pole with the drawn core as load
----------------------------------------
The divider bench now loads fb with the whole extracted core, whose output window pair, M20 and wiring
add to the first-stage pair. The fb pole in the 2.8 V range fell to 5.1 MHz at ss_cold, -20 C (limit
7 MHz). The 21 units are now res_xhigh_po_5p73 instead of 2p85 at the same length, which halves the
string's resistance, doubles its current and keeps its area-limited ratio spread.

Plates of the MIM capacitors
----------------------------
The bottom plate of a MIM unit carries about 40 fF to the substrate. The schematic had Cm1's bottom
plates on x and Cm2's on v1, the high-impedance first-stage output. The pins are now turned so the
bottom plates sit on VOUT, z and VSS.

False operating point of the AC benches at the crossings
--------------------------------------------------------
At fs and at ss with low passives, -20 C, VIN 3.1 V, 2 mA, the loop bench's operating point ended in the
divider's false state (VOUT 3.34 and 3.42 V against 3.11 V of VIN) after Newton from the nodesets, gmin
stepping and source stepping. The psrr bench read 0.61 dB at 10 kHz at ss with low passives, -20 C,
because ac worked out its own operating point after op and landed in the same state. The loop and psrr
benches then took every operating point from ngspice's transient op, from 0 V with the sources at their
values, for 100 us. Every loop and PSRR row had a real operating point at every crossing, and the figures
at the three corners moved by at most 0.05 degrees (make crossings and signoff sim of both benches, on
the schematic core). On the extracted core the same transient op ended with VOUT at 0 V at ff_hot,
-20 C, 3.6 V in the 2.8 V range at 2 mA, a corner that CI runs, so both benches are back on the nodesets.
The false state at fs_cold and ss_low_passives stands on the pending list with the crossings.

Model: Cm1's return taken as linear
-----------------------------------
The first cut of the SystemVerilog model returned Cm1's current to v1 through a linear buffer with one
pole. Its load steps agreed with the transistors within 6%, but the 2.8 to 1.8 V range change at 0.05 mA
settled in 4.9 us against 6.3 us (22%, limit 20%) and showed none of the transistors' dip to 1.71 V. While
VOUT falls fast, the transistors' mirror can only give up the current of the VREF-side input device, and
while it rises the buffer can only pass its bias, so the buffer's input node moves and holds the rest of
the charge back. The model now clips the returned current to both limits and keeps the held charge, which
the buffer bench measures (10 uA up, 1.5 uA down at tt, 0.05 mA).

Model: held charge without a limit
----------------------------------
With every bit of held charge kept, the model returned it at 1.5 uA for 2 to 3 us after the change, and
the 2 mA change settled in 7.3 us against 3.9 us. In the transistors the buffer's input stops near 0.1 V,
so it holds at most about 3.7 pC. The model now caps the held charge at what the buffer bench returns after
a 1.5 V fall of VOUT. The fall limit is also no longer the resting current alone: it follows the VREF-side
device, which carries half the tail at balance and all of it with fb high, and the tail follows the load.
With the resting current as a fixed limit, the 2 mA change dipped to 1.59 V in the model, where the
transistors stay at 1.80 V.

Model: run time in Icarus Verilog
---------------------------------
With a 0.25 ns step and tables searched by bisection, one 440 us case took 200 s in Icarus Verilog and 2 s
in Verilator. The fit now resamples every table onto a uniform grid, so a lookup is one division, and the
step is 1 ns. On the first cut, at tt, steps of 0.25 to 2 ns moved no figure by more than 0.5%, and the
model_time_step row holds every corner's figures at half the step.

Buffer noise and offset at light load
-------------------------------------
At 0.05 mA the output noise was 107.9 uVrms in the 1.8 V range and 161.0 uVrms in the 2.8 V range, and
the offset sigma at fb was 5.41 and 5.30 mV (tt, signoff sim of the noise and offset benches with
--schematic). The load-following tail leaves gm1 near 15 uS there, and every current error that the
buffer puts into d reaches fb through 1/gm1. The replica counts twice, because it sets the gate of both
source units. At the old sizes (W=5 L=10 sources, W=3 L=10 sinks) the replica sink alone gave 65 uV, and
most of the buffer's share was the 1/f noise of the NMOS units. The source units and the replica source
are now W=10 L=20 and the sinks, the replica sink and the sink diode W=8 L=20, the longest the kit's model
takes. The sinks have W/L 0.4 instead of 0.3, because x sits near 0.65 V at ff, 85 C, VIN 3.1 V and the
old units had only 19 mV over VDSAT there (now 100 mV). The noise is 92.0 and 138.3 uVrms at tt (89.6 and
133.2 at ss_cold, 93.8 and 142.5 at ff_hot), and the offset sigma 4.36 and 4.30 mV at 0.05 mA, 4.09 and
4.09 mV at 1 mA. The rest of the noise at 0.05 mA is mostly the mirror (41 uV per device) and the thermal
noise of the buffer. The loop, PSRR at 10 kHz, the 1 us steps, power-up and the quiescent current moved
by no more than 0.005 in a kick ratio, 0.06 dB, 2 mV and 0.2 uA (signoff sim with --schematic, before
and after: loop at ff_hot, -20 C, 3.6 V and at ff_hot, 85 C, 3.1 V, psrr at tt, 3.1 and 3.3 V, fast_step
and powerup at ss_cold and ff_hot, iq at tt). PSRR at 1 MHz, a stretch row far from its limit, fell by
0.4 to 0.6 dB. Runs of the schematic core with the noise, loop,
psrr, fast_step and iq benches stop on the nodesets of the extracted core (design review R33), so their
decks were re-run with the schematic's net names.

Degenerated buffer units leave saturation when hot
--------------------------------------------------
We first put a res_high_po_0p69 resistor in series with the source of every buffer unit (216 um, about
100 kohm, on the PMOS units and 150 um, about 70 kohm, on the NMOS units, with wider devices). In scratch
runs of the extracted core it took the noise at 0.05 mA to 79.3 and 120.6 uVrms at tt, but the sinks left
saturation at ff, 85 C, VIN 3.1 V (0.23 V across the NMOS against a VDSAT of 0.32 V), because the bias of
the common-gate devices holds x near 0.65 V there and the resistor took 0.35 V of it. On the PMOS side the
resistor fits, but its own thermal noise replaced that of the device, and the offset was no better than
with plain long devices (4.56 mV at 0.05 mA over 200 seeds against 4.47 mV). The units are plain.

Offset at 4 mV
--------------
The core's offset sigma rows at 4 mV are still missed after three attempts, all on scratch runs of the
extracted core with the devices resized in place, 200 seeds unless named:

1. Buffer units at L=20, as kept: 4.47 mV at 0.05 mA and 4.28 mV at 1 mA (4.36 and 4.09 mV over the 40
   seeds of signoff sim with --schematic). A buffer fifty times larger still gave 4.34 and 4.37 mV.
2. Degenerated buffer units (above): 4.56 and 4.36 mV, and the sinks out of saturation when hot.
3. A larger mirror. W=3 L=6 (18 um2) took the 1 uA kick at 2 mA to 0.215 in the 1.8 V range and 0.207 in
   the 2.8 V range (ff, -20 C, VIN 3.6 V, limit 0.2), because the pole at d sits in the outer local loop.
   W=2.5 L=5 with the cascodes M5 and M6 halved to keep the load on d gave 4.23 and 3.94 mV but took the
   same kicks at tt, -20 C, 3.6 V from 0.161 and 0.170 to 0.181 and 0.184. It is not kept.

With the buffer out of the way the spread at 0.05 mA is about 2.9 mV from the mirror, 2.5 mV from the
input pair and 1.9 mV from the output window (1.0 mV at 1 mA). In some mismatch runs the window's push
passes 130 to 180 nA into v1 at 0.05 mA (seeds 14 and 22), and its v1 pull-down passes 230 nA at 1 mA
(seed 1), although fb is within 10 mV of VREF. The input pair stays at 36 um2, since 37 um2 raised the
2.8 V range's light-load kick at ff, 85 C, 3.1 V from 0.1946 to 0.1965 for about 1% less offset, and the
fb pole has 3% left. The rows need the mirror near the plan's 90 um2, which the outer local loop must
first have margin for, and an output window that stays off at DC.

On the core as redrawn with the fast path and the damping changes, the four sigma rows read 3.28 and
3.27 mV at 1 mA and 3.68 and 3.60 mV at 0.05 mA (signoff run of the ldo_core configuration, extracted
core). The same rows read 3.78 to 4.04 mV on the previous draw of the same devices, so a 40-seed figure
moves by a few tenths of a mV with the order of the devices in the extracted netlist, and the rows are
met with about that much to spare.

A fast path for 100 ns edges
----------------------------
With 100 ns load edges the output window (ldo_clamp) took about 300 ns to act, and the 400 pF carried the
edge alone. ldo_fast adds two detectors that see VOUT through 2 pF plates (C1, C2) into the sources of
common-gate devices (MN1, MP30) at 0.5 uA. A fast fall of VOUT pulls sn down, MN1's current rises, and a
1:2 mirror drives it into tn against three half-unit sinks, so the path stays off until VOUT moves faster
than about 0.125 V/us. Past that, MN21 pulls v2 down directly and a 1:4 copy pushes v1 up, capped at about
12 uA by MP21. The rise detector does the same the other way, with its pull on v1 capped at about 10 uA by
MN43, under the second stage's load current, because a larger pull on v1 drags v2 down through Cm2. An
MN21 four times wider pulled v2 past its level, and the output rang between the two detectors.

The window and the path must not fight. While the window sinks (hi), MN22 holds tn low, and while it pushes
(lo), MN40 takes the rise detector's current. Without them a downward range change was braked into a
relaxation oscillation, and power-up and an upward range change were slowed. On the extracted core the
100 ns edges stay within 1.644 to 1.928 V and 2.655 to 2.941 V, settled within 2.88 us (signoff run
of the regulator configuration on commit faf1b99, every corner and both temperature ends). The first
draw of the path, with the smaller Cm2 and Cm1 of the schematic set, gave 1.669 to 1.916 V and 2.669 to
2.917 V. The larger compensation capacitors kept for the loop's damping slow the path's effect on v2.

Quiescent current with the fast path
------------------------------------
The first cut of the path ran its common-gate devices at 1 uA and its threshold sinks at three whole units,
7.3 uA at rest, which took the quiescent current to 81.3 uA at tt against 80 uA. Half units throughout keep
the ratio of the dead zone, so the detectors trip at half the slew rate, and save 3.3 uA (77.95 uA,
signoff sim of iq with --schematic). The 100 ns edges moved by less than 5 mV at tt, ss_cold and ff_hot.
On the extracted core the figure is 78.2 uA.

Fast VIN dips through the rise detector
---------------------------------------
The gate bias gp of the rise detector hangs two PMOS diodes below VIN, while C2 holds its source to VOUT,
so a fast fall of VIN looked like a rise of VOUT. A 100 mV dip in 50 ns took the 2.8 V output down by
82 mV at 2 mA (VIN 3.6 V, tt), against 25 mV once C3 (2 pF) holds gp to VSS (scratch deck of the schematic
regulator). At VIN 3.3 V a 100 mV step either way moves the output by 38 to 76 mV with or without the
path (signoff sim of supply_edge with --schematic at tt, ss_cold and ff_hot, 85 C; 43.8 and 75.6 mV at worst
on the extracted core), which is the loop's own line response.
The supply_edge rows ask for 40 mV and stay open until the loop answers VIN faster.

Damping of the fast pole pair on the drawn core
-----------------------------------------------
The fitted damping of the ring at v2 was 0.27 in the 2.8 V range at 2 mA (ff_hot, -20 C, 3.6 V). On the
schematic, a smaller Cm2 (1.4 pF in the 2.8 V range), weak park switches on the parked plates (M31 W=0.42
L=1, M33 W=0.42 L=4) and seven second-stage units at 23 uA raised every damping above 0.53. The drawn core
did not follow: 0.33 in the 1.8 V range and 0.36 in the 2.8 V range, with a kick of 0.285. Scratch runs of
the extracted netlist with the wiring capacitance removed by group traced it to v1 (about 100 fF besides
its coupling to z), v2 and z. With Rz about 29 kohm, 0.35 pF on v1 puts a pole near 16 MHz, where the
ring sat. The fast path's pulls on v1 and v2 had been placed at the far ends of their rows and stretched
both tracks across them. Moving them beside the other v1 and v2 terminals took v1 to about 60 fF besides
z (extraction of the ldo_core configuration) and raised the damping to 0.37.

Shorter Rz raises that pole but costs the light-load phase, and a larger Cm2 costs PSRR. These are the
scratch runs of the extracted netlist at ff_hot, -20 C, 3.6 V (2 mA) and 85 C, 3.1 V (0.05 mA, 2.8 V
range):

==========================================  =================  ================  =====================
Change from the schematic set                damping 1.8/2.8 V  kick 2 mA 2.8 V   kick 0.05 mA 2.8 V
==========================================  =================  ================  =====================
none (Cm2 1.4 pF, Rz L=26)                   0.37 / 0.38        0.289             0.211
Rz L=22                                      0.55 / 0.41        0.287             0.225
Cm2 2.4 pF                                   0.38 / 0.52        0.079             0.203
Cm2 2.4 pF, Rz L=22                          0.57 / 0.63        0.089             0.219
Cm2 2.4 pF, Rz L=22, a sixth Cm1 plate       0.56 / 0.59        0.095             0.193
the same with four units at 13 uA            0.57 / 0.46        0.245             0.230
==========================================  =================  ================  =====================

The kept set is the fifth line, with the second stage's load at W=52 (21 uA) for margin on the quiescent
current. The sixth fixed Cm1 plate lowers the outer crossover and raises the nested one, which holds the
light-load kick of the 2.8 V range. On the drawn core every damping is at least 0.53 and every kick at
most 0.195 at the two worst points (signoff sim of the loop bench at ff_hot, -20 C, 3.6 V and 85 C,
3.1 V).

PSRR at the low rail
--------------------
At VIN 3.1 V, 2 mA, in the 2.8 V range, PSRR at 10 kHz is 25.8 dB at ss_cold, 85 C on the drawn core,
against 30 dB. The pass device is near its dropout there, and PSRR at 10 kHz goes as 1/Cm2. Three
attempts, each on the extracted core at that point:

1. Cm2 1.4 pF in the 2.8 V range: 30.4 dB, but the drawn core rang at 2 mA (kick 0.285, damping 0.36,
   above).
2. A load-following tail copy of W=3 and W=4 instead of W=2, for more gm1 at 2 mA: 25.9 and 26.0 dB.
3. Cm2 2.0 pF with Rz at L=22: 27.4 dB, and the light-load kick of the 2.8 V range 0.220.

The row stays open at 25.8 dB. It needs a second stage that lets v2 follow VIN without leaning on a small
Cm2, or more pass device, whose own rows hold it where it is for the loop's sake.

Loop operating point with the KLU solver
----------------------------------------
Solving the loop bench with ngspice's KLU solver in place of its default one made the 2 ns transients
about a tenth faster and moved no figure by more than a few nanovolts at ff_hot, -20 C, 3.6 V. In the
clean-clone run of 8de42af, though, mismatch sample 5 at ff_hot, 85 C, VIN 3.1 V found its operating
point in the 1.8 V range at 2 mA with VOUT at 4.269 V, above VIN: the xhigh_po divider's false state,
which the nodesets hold off with the default solver (the same sample read a kick ratio of 0.161 there).
Cause: the operating point of the loop bench rests on nodesets, and the solver's pivoting decides which
of the two states it lands in. Fix: the loop bench keeps the default solver. A start that leaves the
false state by itself, with no nodesets, is the repair of R39.
