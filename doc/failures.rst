Design failures
===============

Each entry is a failure met while the channel was built, with its cause and the fix that was made.
Figures name the run that showed them.

Fast integral path reversed the servo
-------------------------------------

The first channel run at tt (wake bench, schematic) railed ``dcout`` at 0.1 V as soon as the sequencer
entered fast mode. The fast-mode resistor fed the last attenuator's input, and a single stage inverts
the current once, so the fast integral path had the opposite sign to the four-stage path. The fast path
now enters the summing node of OP_h directly through two switches in series, which keeps its sign.

Reference clamp loaded vref
---------------------------

A switch that clamped the middle of the fast-path switches to ``vref`` gave an operating point with
vref at 0.3 V (dcop and stab benches at tt, schematic). vref is filtered through a pseudo-resistor of about 8 TOhm at tt, so the off leakage of
one switch moves it by volts. The clamp was removed, and vref drives MOS gates only.

Bypass junction leaked into the vref filter
-------------------------------------------

An nfet bypass switch across the vref filter leaked 0.24 pA from its junction at 70 C and pulled vref
42 to 59 mV low (bias block bench at 70 C). The bypass is a minimum pfet_01v8_lvt in the well of the filter's input node, so its
junctions sit at zero bias.

pfet_01v8 at L = 20 um does not simulate
----------------------------------------

W = 0.42 and W = 1 pfet_01v8 devices at L = 20 um stopped ngspice with "Pclm is not positive" at tt and ss.
Every pfet_01v8 in the bias is L = 10 um or shorter.

Pseudo-resistor probed with too much current
--------------------------------------------

A 1 pA probe saturates the vref filter's pseudo-resistor and read 0.13 TOhm instead of about 8 TOhm
(bias block bench at tt).
The bias bench probes it with 1 fA. The kit's model also gives the pseudo-resistor about 25 times less
channel noise than 4kT/R at zero drain bias, so the bias bench prints its own noise estimate from the
measured resistance and capacitance.

Offsets became error currents in the later attenuators
------------------------------------------------------

The dcop bench at ff (schematic) read 22 to 68 mV of integrator offset. An lvt unit conducts 43 nS at
zero current at ff and 70 C, so the difference between two op-amp offsets across the last stage's
output unit became an error current straight into OP_h's summing node, which is 70 GOhm from vint.
Stages 2 to 4 use standard-vt units (``attenuator_low``, 11 pS at ff and 70 C), and the same run reads 7 mV.
Stage 1 keeps lvt units for headroom at 80 nA, where its error is divided by 2,000 on the way.

Integrator loop margin in acquisition
-------------------------------------

The stab bench at tt (schematic) read 22 degrees on the integrator loop with Cacq across Ci. The two
minimum switches in series with the 2 pF added a pole near 5 MHz under the loop's 9.6 MHz crossover.
Each acquisition switch is now four minimum switches in parallel.

Lossy integrator below 5 Hz
---------------------------

The stab bench at tt read the servo's loop phase at -135 degrees a decade below the PI zero, where the
check allows 30 degrees from -180. OP_int had about 70 dB into the 3.5 MOhm of R0, and the
diode-connected T_spil puts about 9 nS on the summing node, so the integrator had a pole near 5 Hz.
R0 was doubled to 7 MOhm with the first stage's ratio halved, which keeps Ra at 70 GOhm, and that
alone moved the phase to -145 degrees. A single stage cannot reach the 82 dB needed into 7 MOhm,
because its gain is at most Gm R0 (81 dB at 1.67 mS), so OP_int gained a common-source second stage
with Miller compensation: 115 to 119 dB at the three corners (block bench), and the stab bench now reads
-152 to -173 degrees over the three corners (signoff run, schematic).

Fold poles of OP_int
--------------------

The 20 um long fold sinks put about 3.6 pF on each fold node, which placed a pole at 6 to 13 MHz. This
is what left the integrator 23 degrees in acquisition, where Cacq raises the loop's crossover. With the
second stage, a 34 pF Miller capacitor lowers the crossover below that pole, and a 1.7 kOhm
res_high_po in series keeps the left-half-plane zero above the crossover (2 kOhm or more flattened the
loop gain at high bias). The margin in acquisition is 70 to 90 degrees (stab bench, schematic).

Transimpedance 5% low
---------------------

The tran bench at tt (schematic) read 95.1 MOhm. Rd was drawn at 2.0 MOhm, and the switch overlaps add
a few fF to Ci. Rd is now 2.1 MOhm.

Operating point of the released channel
---------------------------------------

At ss and at ff with 0 C, ngspice's operating point of the released channel ended with vref near 0.3 V
and vint at a rail (ac, noise, dcop and psrr benches, schematic), although the wake transient settled normally at both corners. At dc the servo
closes a loop of several open-loop gains with nodes at pA, and the signoff environment's HSPICE
compatibility mode makes Newton need hundreds of iterations. The benches now use ``itl1=1000`` and
``pivrel=0.1``, starting guesses, and a 100 MOhm path across Ci in series with 1e13 H, whose admittance is
2.5% of Ci's at 1 Hz and falls as 1/f^2 above. The dcop bench steps the leakage from zero out to 1 nA of either sign, each point starting
from the one before.

Sequencer counted twice as fast
-------------------------------

With the input bridge's window from 0.5 to 1.0 V, every clock edge passed through the unknown state,
which Icarus takes as an extra posedge, and the sequencer opened the reset after 10 clock cycles
instead of 20 (a d_cosim probe deck under signoff sim at tt). The window is 10 mV
wide at half of dvdd.

Op-amp flicker noise
--------------------

OP_diff first read 65 to 71 nV/rtHz at 100 kHz and the attenuator op-amp 75 uV rms in band, both from
nfet mirror flicker. The mirrors are W = 8 um L = 4 um (OP_diff) and W = 4 um L = 12 um (attenuator),
which give 24 to 26 nV/rtHz and 25 to 29 uV rms (ota_miller and ota_att block benches, five corners).

OP_int bias noise on the sensor node
------------------------------------

The tail of OP_int fed from vbn put 93 nV/rtHz at 10 kHz on the sensor node through the input
device's gate-source capacitance (ota_fc block bench at tt). The tail follows vbp through an RC, which brought it to 35 nV/rtHz.
A 500 kOhm and 25 pF low-pass on vbn and vbp was tried next and removed: the noise bench at tt and 70 C
moved from 12.24 to 12.21 pA only, because the bias diodes' noise reaches the input below 13 kHz as
offset noise of OP_int and OP_att, and the resistor added 2.4 pA of its own.

Noise over the budget at 70 C
-----------------------------

The noise bench read 13.34 pA at ff and 70 C and 12.23 pA at tt and 70 C (signoff run, schematic),
against 12 pA. At ff and 70 C the per-device summary put 9.5 pA on the pedestal and 7.2 pA on T_spil,
both carrying 1.74 nA, because the kit's nfet gives about 1.6 times 2qI in weak inversion and its pfet
about 0.96 times. The pedestal need not cover 1 nA of leakage, because above the pedestal G_DC passes
through zero and T_spil's drain-well junction drains the rest, at 1/50 of T_att's junctions as the
units are identical. That junction proved too weak over mismatch at ss, and nfet partners now carry
this current (see "G_DC lost its hold at +1 nA over mismatch at ss"). The pedestal sink is now
W = 0.84 um, L = 10 um, 0.37 nA at ss and 0 C to 0.70 nA at ff and 70 C (operating points of the noise deck at each corner). The noise bench reads
7.18 pA at ss and 0 C to 9.47 pA at ff and 70 C over the three corners at both temperature ends
(signoff sim, noise, schematic), and the dcop bench at ss reads -1.05 mV for both signs.

Bias noise through OP_int is the next largest term. The ota_fc block bench at tt reads 164 nV/rtHz at
10 kHz at OP_int's input, mostly the flicker of the bias's unit diode and sink (xn3, xn4), which reach
the tail and the fold sinks through OP_int's own mirrors. It is left as it is, because the row is met
with 21% margin at the worst point.

Fast-path tee floated in normal mode
------------------------------------

With both fast-path switches open, the node between them floated down to 0.11 V at ff and 70 C, so
the inner switch held 0.6 V and leaked about 0.12 pA into OP_h's summing node, which is 70 GOhm from
vint. The dcop bench at ff read 7.0 mV (signoff run, schematic). A third minimum switch, closed in
normal mode, now holds the tee at stage 4's input, a virtual ground at vref, where a leak is divided
by 20 before it reaches the summing node. The dcop bench at ff reads 1.98 mV (signoff sim, dcop, ff,
schematic).

make wake failed with TEMP set
------------------------------

``make wake CORNER=ff TEMP=0`` stopped in iverilog with "Error opening temporary file 0/...",
because make exports command-line variables to its recipes and iverilog takes TEMP as its temporary
folder. The Makefile unexports TEMP and VDD, checks both against the specification's ranges with a
clear message, and ``.ci/run`` builds the sequencer with TEMP set.

Release step on vint
--------------------

At release the four acquisition switches on the input side put their channel charge and gate overlap
into ``in``, which stepped vint by 12.8 mV and dipped out by 105 mV for about 2 us (wake bench, 8 ms
record, tt, schematic). A dummy switch of half their size with both ends on ``in``, driven by fastb,
takes the charge back. vint's largest excursion after ready fell from 11.6 to 5.3 mV at tt (signoff
sim, wake, tt, schematic), and it is now a row of the project's own.

Sequencer never reset on a supply ramp
--------------------------------------

With avdd and dvdd ramped over 50 us, pd held low and the clock running, nothing reset the sequencer.
Its unknown outputs reached the bridge as 0 V, so rst never rose, the vref filter's bypass never
closed and vref sat at 50 mV, still falling by 1 mV/ms at 2 ms, and ready never rose (a supply-ramp
deck at tt and ff, schematic). A power-on reset on both supplies (``por``) now holds the sequencer and
the bias in reset, and the sequencer releases its reset through two flops on the clock. The powerup
bench reads ready 465 to 545 us after the later supply is up and vref at its value, for both supply
orders at tt, ss and ff (signoff sim, powerup, schematic).

Power-on reset detector balanced at mid-rail
--------------------------------------------

In the first power-on reset the hysteresis pull-up was one whole unit, so pull-up and sense currents
were equal at full supply, the detector output sat at 0.8 V and ``por_n`` never rose (por block bench,
tt). The pull-up is now two units plus one switched unit, against four times the stack current.

Power-on reset reference starved at low avdd
--------------------------------------------

With the degeneration chain's gates on the reference's own gate node, the reference current collapsed
near 1.1 V, the avdd threshold fell to 0.95 V at ff and a slow avdd fall to 0.8 V went unseen (por block
bench). The chain's gates are now on avss and the chain is sixteen devices long. A self-cascode
reference without a resistor was tried before and dropped, because it found only its leakage state,
3 pA at tt, even with a starting guess.

Power-on reset current
----------------------

The first working power-on reset drew 0.15 uA at ff and 70 C, a sixth of the power-down limit. A 3:2
mirror ratio and quarter-size detector mirrors brought it to 0.06 uA (por block bench, ff, 70 C), and
the power bench reads 0.124 uA for the whole macro in power-down at ff and 70 C (signoff sim, power,
schematic).

First attenuator passed little current into its input
-----------------------------------------------------

With vint at its upper rail after a -1 nA leakage step, current flows through R0 into the first
attenuator, and the stage passed it only through its units' drain-well junctions. Their forward bias
is at most vref, because the op-amp cannot take s below avss, so at ss and 0 C the stage gave 3.8 nA
out for 111 nA in, where 22 nA was due (attenuator block bench, schematic). The integral path slewed
at about a sixth of its rate, and the servo would have stayed at the rail for about 0.5 s. Each unit
now has a diode-connected nfet_01v8_lvt partner from its node to s, five on the input and one on the
output, which conducts only into the input. Partners see the same terminal voltages, so the ratio is
5.02 at full swing at ss, and s stays 0.19 V above avss. The step bench at ss (signoff sim, step,
schematic) reads 88 ms of recovery for -1 nA with dcout slewing at -1.35 mV/ms, and 134 ms for +1 nA.
The kit's pd2nw diode was tried first for the extra junction and dropped, because it gave currents
that were not physical for both area scalings tried.

G_DC lost its hold at +1 nA over mismatch at ss
-----------------------------------------------

With the 0.5 nA pedestal, T_spil must drain the rest of +1 nA through its drain-well junction, forward
biased by vref at most. At ss and 0 C the pedestal is 0.37 nA, and in 5 of 20 mismatch samples, where
vref fell as low as 0.53 V, OP_att's output reached avss, x left vref and the servo ran to a rail
(signoff run, dcop, ss, 20 samples, with the extracted core). The dcop bench's operating-point aid,
100 MOhm across Ci, then carried the missing current and read -27 to -61 mV instead of a rail, and
973 mV in one sample. G_DC now has a diode-connected nfet_01v8_lvt partner for each of its 102 pfet
units, as the first attenuator has, which conducts only into in and x. The same run on the schematic
reads -5.57 to 3.07 mV over the 20 samples (signoff sim, dcop, ss, 20 samples, schematic), and the
noise at ff and 70 C moved from 9.47 to 9.57 pA. The dcop bench now prints a failing offset when x or
OP_h's summing node is more than 10 mV off vref, so the aid can no longer hide a lost servo.

Planted servo fault crashed the stab bench
------------------------------------------

With the servo's last stage removed, the operating point of the stab bench has vint 1.07 V off vref,
and the loop-gain arithmetic divided by zero, so the planted fault gave no figure instead of a failing
one (``.ci/run``, faults). The stab bench now checks vint after each operating point and prints every
margin as -180 degrees without measuring when vint is more than 50 mV off vref; the fault then fails
``pm_servo_loop`` at -180 degrees (signoff sim on a patched copy, stab, tt).

CI over its 30 minutes
----------------------

The first clean-clone run with the extracted core took 2,826 s. Every AC analysis of the stab bench
and every point of the dcop bench's sweeps recomputes the operating point, and Newton from the
starting guesses spent up to 1,000 iterations before gmin stepping, which then found the solution.
The stab bench now stops Newton after 30 iterations, which gives the same operating points (three of
them at tt, compared to the last digit printed) in about half the time, and the dcop bench sweeps the
leakage in 0.5 nA steps instead of 0.1 nA, which read the same offsets at ss. The same 30 iterations
were tried in the dcop bench and taken out again: in one of the 20 mismatch samples at ss, gmin and
source stepping then failed, and ngspice's transient fallback found a state with vint 1.09 V off vref
(``.ci/run``, dcop, ss, sample 19), where the run before had read an ordinary offset.

Model's output limit was soft
-----------------------------

The first limit on vint in the model was a softplus clamp of 0.1 mS with a 2 mV knee, so at 1 nA it
held vint 11 mV inside its limit, and vint crept along the knee as the servo moved. In the step worked
out by hand (tests/model.test), vint then left its rail late and the case failed. The clamp is now
1 mS with a 0.1 mV knee, which holds vint within 0.5 mV of the limit, and the case leaves the rail
within 2% of the 150.5 ms that the equations give (tests/model.test).

Model's acquisition node had no dc level
----------------------------------------

With fast mode off, the model's acquisition capacitor hung on an open switch only, so its node had no
dc path. At ff the operating point failed, ngspice fell back to a transient one without an error,
and the model bench read a transimpedance of 0.0027 MOhm and a -1 nA recovery of 377 ms (signoff sim,
model, ff). The open switch now leaks 1 fS, and the model bench fails any of its decks whose operating
point falls back to a transient one.

Servo block run read C1 seven times too large
---------------------------------------------

The model bench first drove vint from a source returned to vref. The drive's current then flowed into
the bias cell's vref node, vref moved with vint, and OP_h followed it, so C1 / C2 read 0.0395 instead
of 0.0062 (model bench, servo deck, tt). vint now follows a buffered copy of vref, and the H(s) fit
reads C1 = 53 fF and Ra = 70.5 GOhm at tt, against 51 fF and 70 GOhm drawn. In fast mode the same
deck's dc aid of 10 GOhm across C2 let OP_h's offset take vh to avss through the fast path's gain,
so the aid is 1 MOhm for the fast-mode run.

CI over its 30 minutes with the model and the sequencer
--------------------------------------------------------

With the model, seq and flow benches and two more planted faults, the clean-clone run took 2,472 s
(``.ci/run``). The spec stage alone took 1,967 s, with the stab bench at about 700 s a corner and the
forty mismatch samples of dcop at the end. Every bench but noise now uses the KLU solver. Over all 168
figures of two clean-clone runs, one with each solver, the largest change is 0.34%, on an offset of
0.066 mV, and the servo margin at tt moved from 54.21 to 54.16 degrees. The cold-mismatch row, forty
short runs, now comes last in the configuration, so that its samples fill the cores at the end. The
next clean-clone run took 1,799 s. The model bench's vh sweep was then coarsened to 50 mV and its integrator steps cut from 1 to
0.4 ms, which reads vint's lower limit 6 to 8 mV nearer vref and the ss recovery at 134.7 ms instead of
133.1 ms (model bench, tt, ss, ff).

Model's records stepped too coarsely
------------------------------------

The model's 1 nA records first ran with a largest time step of 200 us. After the -1 nA step at tt,
vint then overshot from its upper limit all the way to the lower one before it settled, and the
recovery read 76.5 ms, or 72.8 ms when the fast-mode Rs moved by 0.5%, which the record does not even
use (model bench, tt). With steps of 50 or 20 us the same parameters give 61.3 to 61.7 ms and an
overshoot of 40 mV. The records now step at 20 us at most, and the bench reads 61.7, 88.4 and 43.0 ms
for -1 nA at tt, ss and ff (model bench). The +1 nA figures, among them the worst one (134.7 ms at
ss), moved by less than 0.1 ms.

Dummy switch gate on avdd
-------------------------

With every switch gate moved from dvdd to avdd, the dummy switch on ``in`` held its gate at avdd
through a record, and the 10 mV avdd tone at the input rose from 23.46 to 27.82 pA at ss (signoff sim,
psrr, ss, schematic). The driver of fastb now runs from avdd filtered by 6 MOhm and 2 pF, which gave
24.08 pA, and with 4 pF 23.78 pA, where it stays.

Leakage of the level shifters
-----------------------------

The first level shifters had two outputs each, and their inverters were drawn at L = 0.15 um. Each
such inverter leaks 21 to 32 nA at ff and 70 C, and power-down current rose from 0.124 to 0.293 uA
with dvdd equal to avdd (signoff sim, power, ff). One output a shifter and L = 0.5 um for every logic
device on avdd brought it to 0.110 uA.

Shifter latch floating with dvdd absent
---------------------------------------

With dvdd absent neither of a shifter's pull-downs acts, and in a deck of the power-on reset, the pd
shifter and the or2 at ss and 70 C, the latch rested with its output node at 0.78 V and the output
inverter drew 201 nA from avdd. The output stage is now a NOR of the latch node and a hold input,
which the power-on reset or the bias power-down drives, and the same deck reads 8.9 nA. Every switch is
therefore open while the bias is down.

nfet_01v8 at L = 24 um does not simulate
----------------------------------------

An op-amp load drawn as nfet_01v8 at L = 24 um stopped ngspice, because the kit has no model bin
above L = 20.2 um for that device. The loads were drawn at L = 20 um.

Larger G_DC units shorted the core's avss to its common node
------------------------------------------------------------

With units of four times the area, the array grew wider than the R_att bank, and the x strap's
metal2 and the avss line from the nfet ring crossed the common node s (Magic DRC and Netgen LVS on
the drawn core). Both wires now route around an array of any width.

Stab bench without an operating point at ss with a larger G_DC
-------------------------------------------------------------

With OP_att in a cell of its own with a 800 or 1600 um2 input pair and G_DC's units at four times
the area, the stab bench at ss found no operating point in its normal, fast and hold cases, and every
margin read -180 degrees (signoff sim, stab, ss). At +1 nA the common node s sits near 0.33 V with the
nfet partners carrying the current, and neither starting guesses nor gmin stepping reached it.
ngspice's transient fallback then left vref at 0.16 V on its TOhm filter. A separate operating point
of the same circuit converged to vint 1 mV from vref, and a loop deck of G_DC alone on the extracted
core read 63 to 75 degrees at ss and ff, so the fault lies in convergence. The larger G_DC was not
kept (README, Leakage read), and the bench was left as it is.

Fast loop rang through acquisition
----------------------------------

After a power-up vint wandered up to 97 mV from vref at ss within 10 ms of ready (powerup_long, ss,
schematic with the extracted core). The fast PI crossed at about twice its 2.6 kHz zero at ss, so its
closed-loop poles rang with a period of about 390 us, longer than the 300 us acquisition, and C2
still carried a current through Rs when release shorted it. Halving Rf alone moved the crossover
up, but Cs's pole with Rs at 50 to 60 kHz then cost the fast servo loop its margin (48.7 degrees at
ss and 47.1 at ff, stab bench), and with Cs at 0.2 pF the wake bench at ss read 62.7 mV, because the
overdamped loop settled through a real pole near its zero and left 132 pA in Rs. Rs and Rf were then
scaled down together, to 4.9 and 0.25 MOhm, which puts the zero at a quarter of the crossover. The
wake bench at ss reads 5.2 mV and the fast servo loop keeps 54.3 and 53.2 degrees at ss and ff
(signoff sim, schematic with the extracted core).

With the switch drivers on avdd added, the same power-up record still read 44.2 mV at ss (signoff
sim, powerup_long, ss). During the hold phase fast mode was on while the reset shorted Ci, so the
fast integral path integrated the offset between vint and the summing node with no loop around it,
about 0.35 V/ms at ss with the smaller Rf, and set vh at the start of acquisition far from where
acquisition left it. H(s) now takes the fast path only while fast is high and the reset is open (a
NOR of rst and fastb on the filtered avdd), so vh keeps its state through the hold phase. The powerup
bench at ss reads 3.7 mV in both supply orders and at both ends of dvdd, and the wake bench at ss
7.2 and 2.1 mV at +1 and -1 nA (signoff sim, schematic with the extracted core).

Stab bench without an operating point in the hold phase
-------------------------------------------------------

With the hold phase added, Newton, gmin and source stepping all failed in its case at tt once the
fast path had its new sizes, and ngspice's transient fallback left vref at 0.41 V and vint 1.17 V off
it, so the bench printed -180 degrees (signoff sim, stab, tt). With 0.25 or 10 MOhm across C2 in
place of 1 MOhm it converged, and with H(s) out of fast mode in the hold phase it failed again at ss.
The case now also closes vref's filter bypass, as rst does in the real hold phase, which ties vref to
its ladder, and it converges at tt, ss and ff.

CI over its 30 minutes with the split supplies
----------------------------------------------

With the power-up bench at both ends of dvdd in both supply orders, its record lengthened to 3 ms,
the hold phase in the stab bench and the wake bench at -1 nA, the spec stage of a clean-clone run
alone took 1,704 s, and the run was stopped at 1,865 s in its planted faults (``.ci/run``). The
simulations added up to about 13,500 s of one core, 5,200 s of it in the forty-three dcop runs,
where every point of the leakage sweep needs gmin stepping. The dcop bench now steps the leakage
from zero to 1 nA of either sign in one step, and its figures over 20 samples at tt and ss equal
those of 0.5 nA steps to the last digit printed (signoff sim, dcop, tt and ss, 20 samples), in about
60% of the time. At ss and ff the power-up rows with dvdd tied to avdd repeated runs of the rows at
both ends of dvdd, so they run at tt alone, and the wake bench at -1 nA runs at ss.

Model bench without the level shifter
-------------------------------------

The first clean-clone run after the switch drivers moved to avdd gave no model figures at any corner,
because the model bench's channel deck instantiates flutia_analog and the bench's cell list did not
name level_up, so ngspice stopped on an unknown subcircuit (``.ci/run``, model, tt). The bench now
lists level_up, and it reads 57.97 to 134.7 ms of recovery and 0.024 dB of agreement (``.ci/run``).

Planted settle fault no longer applied
--------------------------------------

After the channel gained its acquisition ports, the context of the planted fault
``bias_settle_from_dvdd`` no longer matched spice/flutia.spice, and the patch failed, which signoff
counts as an error of the faults check (``.ci/run``). The patch was written again from the current
netlist. On a patched copy the split power-down row reads 1.90 uA at ff with dvdd at 1.62 V (signoff
sim, power, ff), and the next clean-clone run caught the fault.
