Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan, and the
plan carries their fixes (findings 1 to 10). Findings 11 to 15 were met later in the channel's own
simulations and were reviewed the same way. Findings 16 to 19 come from a second review of the plan,
worked by reading alone, and findings 20 to 26 from a review of the first channel that re-ran its
checks, read its netlists and benches, and ran benches kept apart from the project's own. Findings 27
and 28 were met in the channel's own runs after those repairs. Findings 29 to 34 come from a review of
the signed-off channel that re-ran ``.ci/run`` on a clean clone, read the netlists and ran benches
kept apart from the project's own, at supplies split across their range and with the mismatch of
each device's whole area. Severity is "cannot work", "fails" a binding row, or
"risks" one. A covering run is named by its bench and, where it matters, its corner.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - Three attenuator stages invert the integral current three times, so H(s) becomes
       (C1/C2)(1 - 1/(s Ra C1)). The loop has a root near +150 1/s, while its phase at crossover
       still reads about 110 degrees.
     - cannot work
     - Four stages keep the sign.
     - ``stab`` reads the servo's loop phase a decade below the PI zero (4.4 Hz, and 300 Hz in fast
       mode) and prints a negative margin outside 30 degrees of -180. The planted fault
       ``servo_three_stages`` must fail ``pm_servo_loop``.
   * - 2
     - Learning the leakage with Ci shorted by a resistive switch leaves (Vos_int - Vos_h) / R_sw of
       error, and vint rails soon after release.
     - fails
     - The integrator stays in the loop during acquisition, with 2 pF across Ci and H(s) in fast mode.
     - ``tran.zt_mohm`` at every corner; ``wake`` and ``tran`` print a failing figure if vint leaves
       vref +- 0.4 V after release.
   * - 3
     - The recovery time scales as R0 R_att C2 and exceeded 300 ms at ss and 0 C with the first
       crossover and zero.
     - fails
     - f_z = 45 Hz and f_c = 90 Hz.
     - ``model.recover_ms`` at every corner; the planted fault ``servo_stage3_ratio`` (Ra ten times
       larger) must fail it.
   * - 4
     - pfet_01v8 needs about 1.07 V of V_SG at ss and 0 C, so a pair at vref has no tail headroom.
     - cannot work
     - pfet_01v8_lvt for every PMOS input at vref and for the bias core's mirror.
     - ``ac``, ``dcop`` and ``startup`` at ss.
   * - 5
     - R0 of 0.5 MOhm drives up to 1.1 uA into the first stage, whose S node would leave the supply.
     - fails
     - R0 of 3.5 MOhm, lvt units in the first stage, ota_att output from 0.1 V to avdd - 0.1 V.
       R0 is now 7 MOhm (finding 13).
     - ``model.recover_ms`` at every corner, the worse of both signs. See finding 14.
   * - 6
     - ngspice's default gmin across a switch junction on OP_h's summing node puts 0.7 pA into 70 GOhm.
     - fails
     - ``gmin=1e-15`` in every simulation, through ``[spice] options``. The fast path's two switches
       sit in series, and in normal mode a third switch holds the node between them at stage 4's
       virtual ground, so the inner switch sees no drain-source voltage (finding 21).
     - ``dcop.offset_mv`` at every corner and over 20 mismatch samples.
   * - 7
     - The supply budget summed to exactly 100 pA at nominal conversions and exceeds it at ff and 70 C.
     - fails
     - Each path budgeted at its worst corner, R_att split with a midpoint capacitor, OP_att loop
       unity gain of at least 1 MHz at ss.
     - ``psrr.iin_pk_pa`` at every corner; extracted once the core is drawn (pending).
   * - 8
     - A strong-inversion bias moves the pedestal from 0.87 to 1.86 nA across corners.
     - fails
     - Weak-inversion bias, pedestal 1.3 nA nominal, noise budget at ff and 70 C.
     - ``noise.in_rms_pa`` at 0 and 70 C at every corner.
   * - 9
     - 20 um2 units give about 3% sigma of ratio, and op-amp offsets add more.
     - stretch row unmet
     - None within the binding budgets.
     - ``dcop.leak_read_na`` over 20 mismatch samples, printed.
   * - 10
     - Transients with a step tied to the 5 ns clock edges take 10 to 15 minutes each.
     - risks CI time
     - Transients of at most 3 ms with a maximum step of 0.5 or 1 us.
     - The run time printed by ``.ci/run``.
   * - 11
     - The plan's fast-mode resistor into the last attenuator's input passes one inversion, so the fast
       integral path has the wrong sign and vh rails as soon as fast mode starts (wake bench at tt).
     - cannot work
     - The fast path enters OP_h's summing node directly through two series switches.
     - ``stab`` fast-mode servo margin and its phase check at 300 Hz; ``wake`` at every corner.
   * - 12
     - lvt units conduct up to 43 nS at zero current (ff, 70 C). Across the last stage's output unit the
       difference of two op-amp offsets becomes an error current into 70 GOhm: 22 to 68 mV of vint
       offset in ``dcop`` at ff.
     - fails
     - Standard-vt units in stages 2 to 4 (``attenuator_low``).
     - ``dcop.offset_mv`` at ff and over mismatch.
   * - 13
     - The 30 degree window of finding 1 assumes ideal integrators. OP_int's finite gain into R0 and
       the diode-connected T_spil on the summing node make the integrator lossy near 5 Hz, and a
       correct loop read -135 degrees at 4.4 Hz.
     - risks
     - R0 doubled to 7 MOhm with the first ratio halved; OP_int gained a second stage, 115 to 119 dB.
     - ``stab.pm_servo_deg`` at every corner.
   * - 14
     - The first stage's drain-well junctions carry only about 0.3 nA a unit with S held at 0.1 V at ss
       and 0 C, so current into x1 saturates the stage long before R0's limit.
     - risks recover
     - Stage 1 has diode-connected nfet_01v8_lvt partners for the current into x1. The model takes
       the chain's current at each of vint's limits from a transistor sweep of the servo at the corner.
     - ``model.recover_ms`` at every corner, the worse of both signs.
   * - 15
     - vref is held through about 8 TOhm, so any dc path from it moves it by volts; a switch clamp on
       vref gave 0.3 V.
     - cannot work
     - vref drives MOS gates only; the filter bypass is a pfet in the filter's own well.
     - ``dcop`` and ``noise`` at every corner.
   * - 16
     - The plan's fast-mode resistor into the last attenuator's input is inverted once, so the fast
       loop is positive feedback and vh runs to a rail during acquisition.
     - cannot work
     - Already handled by finding 11: the fast path enters OP_h's summing node directly.
     - ``stab`` fast-mode servo loop and its phase a decade below the fast zero; ``wake`` at every
       corner.
   * - 17
     - A Cmid pole at 1.5 kHz inside the fast loop leaves no stable gain (a pole below the 3 kHz zero
       with two integrators).
     - cannot work
     - Already handled: Cmid is 2 pF on R_att's midpoint, whose two 1 MOhm halves put its pole near
       160 kHz, far above the fast crossover of 11 to 18 kHz.
     - ``stab.pm_servo_deg``, fast mode, every corner: 54.2 to 54.5 degrees (``.ci/run``, extracted
       core).
   * - 18
     - Bandwidth and supply rejection passed on the schematic, while the specification holds them on
       the extracted array; 1.5 fF from avdd metal to ``in`` alone costs about 9 pA of the psrr row.
     - fails psrr
     - gdc_core is drawn (``layout/gdc_core.tcl``), DRC clean and LVS matched, and its layout key in
       the channel's configuration puts its extracted netlist into every channel bench. A missing
       layout fails the run. The core has no avdd net, and its extraction puts 15.5 fF of wiring on
       ``in``.
     - ``ac.bw_khz`` and ``psrr.iin_pk_pa`` at every corner on the extracted core; the
       ``gdc_transconductance`` row of the core's own configuration.
   * - 19
     - Powered up with pd held low, nothing resets the sequencer, so rst never rises, the vref filter's
       bypass never closes, vref sits at 50 mV and ready never rises.
     - cannot work
     - A power-on reset on both supplies (``por``) holds the sequencer and the bias in reset, and the
       sequencer releases its reset through two flops on the clock.
     - ``powerup`` at every corner and both supply orders: ready, vref, settling and a restart by pd
       mid-sequence, each a row.
   * - 20
     - Noise missed 12 pA at ff and 70 C (13.34 pA) and at tt and 70 C (12.23 pA): the pedestal of
       1.74 nA and T_spil carrying it gave 9.5 and 7.2 pA, since the kit's nfet gives about 1.6 times
       2qI in weak inversion.
     - fails noise
     - The pedestal is 0.5 nA (0.37 to 0.70 nA over corners). Above it G_DC passes through zero and
       nfet partners of the pair drain the rest at the same ratio of 50 (finding 28).
     - ``noise.in_rms_pa`` at both temperature ends of every corner: 7.21 to 9.58 pA. The
       ``dc_offset_cold_mismatch`` row holds the offset at 1 nA over 20 samples at ss and 0 C, where
       the pedestal is smallest.
   * - 21
     - With both fast-path switches open their common node floated to 0.11 V at ff and 70 C, so the
       inner switch leaked 0.12 pA into the summing node: 7 mV of offset at ff. Finding 6 did not hold
       in normal mode.
     - risks dc_offset
     - A third switch, closed in normal mode, holds the node at stage 4's input.
     - ``dcop.offset_mv`` at ff: 1.98 mV.
   * - 22
     - Recovery from a 1 nA step is slew-limited by stage 1, whose junctions pass under 4 nA into x1 at
       ss and 0 C: about 0.55 s for -1 nA at ss, against 300 ms.
     - fails recover
     - Each unit of stage 1 has a diode-connected nfet_01v8_lvt partner from its node to S, which
       conducts only into the node and keeps the ratio of 5 in both directions.
     - ``step`` bench, outside CI: 88 and 134 ms at ss for -1 and +1 nA (signoff sim, extracted core),
       43 to 90 ms at tt and ff (schematic, before G_DC's partners). ``stab.pm_att_deg`` includes
       stage 1 at both ends of vint's swing.
   * - 23
     - ``make wake CORNER=ff TEMP=0`` failed, because iverilog takes an exported TEMP as its temporary
       folder.
     - risks the specification's commands
     - The Makefile unexports TEMP and VDD and checks CORNER, VDD and TEMP against the specification's
       ranges.
     - ``.ci/run`` builds the sequencer with TEMP set.
   * - 24
     - A block-bench runner repeated what signoff sim does and held a third copy of the corners.
     - risks drift of corners
     - Block benches are ``[[bench]]`` entries of the channel's configuration, run by ``make block``
       through ``signoff sim``; the runner and its tests are gone.
     - ``make block BLOCK=NAME`` and ``make crossings``.
   * - 25
     - The stab bench redrew the integrator, the differentiator and H(s) with values copied from the
       cells, and a block bench held a hand copy of the array that had already drifted (Cmid 31.47 um
       against 31 um).
     - risks every stability row
     - The integrator, differentiator, gdc, servo and attenuator cells have each amplifier's input as a
       port, tied by the level above. Every bench instantiates the product's cells and breaks a loop
       at such a port.
     - ``stab`` at every corner, including every attenuator stage at zero current and at both ends of
       vint's swing.
   * - 26
     - ``wake.settle_ms`` read the release glitch (0.497 ms at every corner) in a 1.5 ms window, and
       vint was not watched after it.
     - risks wake
     - The wake record is 6 ms, and vint's largest excursion after ready is a row of the project's
       own. A half-size dummy switch on ``in`` takes back the acquisition switches' charge at release.
     - ``wake.vint_peak_mv`` at every corner: 3.1 to 23.9 mV (``.ci/run``); at tt 11.6 mV before the
       dummy and 5.3 mV after it (signoff sim, wake, tt).
   * - 27
     - The drawn core puts 320 fF of wiring on x, most of it to S, against the 20 fF estimate, inside
       OP_att's loop.
     - risks pm_attenuator and psrr
     - None needed. The loop keeps its margin on the extracted core.
     - ``stab`` on the extracted core at tt: OP_att's loop reads 63.4 and 67.6 degrees at +1 and -1 nA.
       The row's worst, 57.6 degrees, is stage 1 at vint's lower rail.
   * - 28
     - With the 0.5 nA pedestal, +1 nA at ss and 0 C leaves T_spil's junction to drain 0.63 nA from a
       forward bias of vref at most. In 5 of 20 mismatch samples OP_att's output reached avss and the
       servo lost its hold; the operating-point aid across Ci hid it as -27 to -61 mV.
     - fails dc_offset_cold_mismatch
     - Each of G_DC's 102 units has a diode-connected nfet_01v8_lvt partner, drawn in the core, as in
       finding 22. The dcop bench fails when x or OP_h's summing node leaves vref by 10 mV.
     - ``dc_offset_cold_mismatch``, 20 samples at ss: -5.57 to 3.07 mV on the schematic.
   * - 29
     - At ff and 70 C with avdd at 1.98 V and dvdd at 1.62 V the power bench read 3.72 uA in
       power-down. The power-on reset's output inverter and the bias's settle inverter sat on avdd
       with inputs that swing only to dvdd, and their pfets drew about 1.8 uA each. The row was lost
       once dvdd sat about 0.24 V below avdd, a legal condition that no corner runs.
     - fails pd_current
     - Every gate on avdd is driven from avdd. pd, rst and fast pass through ``level_up``, a latch on
       avdd with nfet pull-downs from dvdd, whose output is held low while the bias is down. The
       power-on reset reaches avdd through an nfet on por_n against a nA current from its own
       reference, so it stays asserted with dvdd absent. The planted fault ``bias_settle_from_dvdd``
       takes the settle input ahead of its shifter again.
     - ``pd_current_split``: power-down current at 70 C with dvdd at 1.62 and 1.98 V at every corner.
       The four ``powerup_*_split`` rows run the supply ramps in both orders at both ends of dvdd.
   * - 30
     - In normal mode the dummy switch on ``in`` had its gate on fastb at dvdd, so a 10 mV, 100 kHz
       tone on dvdd appeared as 7.8 pA peak at the input at ff, and a digital supply can carry ten
       times that tone.
     - risks psrr beside the digital readout
     - Every switch gate is driven from avdd. The driver of fastb, which holds the dummy on through a
       record, runs from avdd filtered by 6 MOhm and 4 pF, because an unfiltered avdd on that gate
       raised the avdd tone at the input from 23.5 to 27.8 pA at ss.
     - ``psrr_dvdd``: a 100 mV, 100 kHz tone on dvdd at most 100 pA peak input-referred at every
       corner (``psrr.dvdd_pk_pa``); 77.7 pA at ff before the repair.
   * - 31
     - Every device written ``m=N`` carried the mismatch of a single unit, because the kit scales
       its mismatch by 1 / sqrt(l w mult) and ``m`` leaves mult at 1. OP_int's input pair was
       simulated with about 4.1 mV of threshold sigma a side, where its 350 um2 give 0.58 mV.
     - risks dc_offset_mismatch, and misread the leakage read's spread
     - Every multi-finger device is written ``m=N mult=N``, the switches through a ``fingers``
       parameter of ``switch_n``. The units of G_DC's ratio array stay separate instances.
     - ``dc_offset_mismatch``, ``dc_offset_cold_mismatch`` and ``leak_read_mismatch`` over 20 samples:
       -5.74 and -5.57 mV at worst, within 0.01 mV of the runs before, so devices that were never
       written with m set them, and a leakage read of 0.051 sigma over mean where 0.092 was read
       before (``.ci/run``).
   * - 32
     - ``make sim BENCH=noise CORNER=ss VDD=1.62 TEMP=70``, ``make wake CORNER=ff TEMP=0`` and
       ``make model`` stopped on a fresh clone with "there is no file build/layout/gdc_core.mag",
       because those targets did not build the layout that the configuration names.
     - fails the specification's commands
     - Every target that runs ``signoff sim`` builds the sequencer and the layout first, and
       ``make setup`` installs the Debian packages that the project uses.
     - Each command of the specification run once on a fresh clone as its first command (README,
       Use).
   * - 33
     - The hold phase, with the reset and the acquisition switches both closed, was in no stability
       run. OP_int's loop read 71.8 degrees at tt and 60.3 degrees at ss there, and at ss the
       operating point converged only with an aid across C2, because the fast path integrates
       OP_int's offset at dc while the reset shorts Ci.
     - risks pm_integrator
     - The stab bench runs the hold phase at every corner (OP_int, OP_h and OP_att's loops) in the
       state that the sequencer gives it: the reset, the acquisition switches and vref's bypass
       closed, and H(s) in normal mode (finding 34). 0.25 MOhm in series with 1e13 H across C2 holds
       vh near vref at dc, where the servo loop is open.
     - ``stab.pm_int_deg``, ``pm_h_deg`` and ``pm_att_deg`` at every corner include the hold phase:
       59.7, 68.2 and 65.5 degrees at ss (signoff sim, stab, ss).
   * - 34
     - With both supplies ramped together over 50 us, pd low, the clock running and 1 nA of
       leakage, vint left vref by up to 97 mV at ss in the 10 ms after ready (33 mV at tt, 14 mV at
       ff), where a release from a short power-down held 23.9 mV. The fast PI crossed at about twice
       its zero, so its closed-loop poles rang with a period of about 390 us, longer than the 300 us
       acquisition. After a power-up G_DC's common node had to cross from the pfets to the nfet
       partners during acquisition, C2 still carried 244 pA through Rs at release, and shorting Rs
       stepped vh by 1.48 mV, about 13 pA through G_DC.
     - fails wake after a power-up
     - Rs of 4.9 MOhm and Rf of 0.25 MOhm keep the proportional gain at 20 and put the zero at
       3.7 kHz, a quarter of the fast crossover, where the loop settles within acquisition. Cs of
       0.2 pF keeps its pole with Rs at 160 kHz, clear of the crossover. H(s) is fast in acquisition
       alone, because in the hold phase the reset shorts Ci and the fast path integrated OP_int's
       offset onto C2 with no loop around it.
     - ``powerup_vint`` and ``powerup_vint_split``: vint's largest excursion from ready to a power-down
       1.3 ms later, in both supply orders at every corner, at most 50 mV. The old circuit reads
       71.0 and 66.2 mV at ss in it (signoff sim, powerup, ss). The 10 ms record (``powerup_long``,
       outside CI) is given in the README.

