# flutia

flutia is the current front end of one nanopore channel, a hard macro on SkyWater SKY130. A sensor
current is integrated on 100 fF, and a differentiator restores a flat transimpedance of 100 MOhm from
100 Hz to beyond 200 kHz. A slow servo drains the sensor's DC leakage of either sign through a linear
transconductor, so the integrator never saturates and no switch opens during a record. The channel
runs from one 1.62 to 1.98 V analog supply over 0 to 70 C, has a power-down pin, and wakes up through
a small sequencer on its own supply.

The technique is the continuous DC reset of the integrator-differentiator amplifier described by
Ferrari, Gozzini and Sampietro in "A Current-Sensitive Front-End Amplifier for Nano-Biosensors with a
2MHz BW" (ISSCC 2008, paper 8.7), with the transconductor of "Linear Transconductor with Rail-to-Rail
Input Swing for Very Large Time Constant Applications" (Electronics Letters, 2006).

```
              +---- Ci 100 fF ----+                    +-- Rd || Cf --+
              |  reset   Cacq 2pF |                    |              |
  in --+------+-(-) OP_int -------+-- vint -- Cd ------+-(-) OP_diff -+----- out
       |    vref (+)              |                      vref (+)
       |                          +--> H(s): R0, four attenuators, C1, OP_h, C2 --+-- dcout (vh)
       +--> pedestal sink (nfet)                                                  |
       +--< T_spil --+ S  <-- OP_att (holds x at vref)                            |
            T_att  --+--> x --- R_att/2 --+-- R_att/2 -----------------------------+
                                          Cmid
```

The integrator gives vint = vref - Q/Ci and the differentiator gives out = vref + (Cd Rd / Ci) i_in in
the band, so the transimpedance needs no trim. H(s) is an inverting PI stage whose integral resistor
of 70 GOhm is R0 divided down by four current attenuators. It drives G_DC = 1 / (50 R_att), a matched
pfet pair of ratio 50 whose small device T_spil sources current into the input against a fixed
pedestal sink of 0.5 nA. The pedestal is kept small because its shot noise and T_spil's dominate the
input noise. Leakage above it is drained into the pair's common node through diode-connected nfet
partners of the 102 pfet units, which conduct only in that direction and keep the ratio of 50. The
first attenuator stage has such partners too, so that the servo slews at its full rate in both
directions after a step.

## Results

Every figure below is from one run of `.ci/run` on a clean clone, which runs `signoff run` on
`signoff/flutia.toml` and `signoff/gdc_core.toml` and then `make datasheet`. The source column says
where each figure comes from. In "extracted", gdc_core is its drawn layout, extracted with its
capacitances, and every other block is its schematic with estimated wire loads. "Model" rows are judged
on the Verilog-A model, whose parameters the same bench takes from transistor runs at the corner. The
sequencer's rows come from its RTL in Icarus and from its routed and extracted layout. The corners are
tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 70 C), each with dvdd tied to avdd; the noise row
also runs at 0 and 70 C at every corner, the split-supply rows run dvdd at 1.62 and 1.98 V at every
corner, and the mismatch rows take 20 fixed-seed samples, with every multi-finger device carrying the
mismatch of its whole area. The limits are the specification's. Both verdicts are SIGNOFF PASS, and
the five planted faults are caught: a servo with three attenuator stages fails the servo loop row, a
stage ratio of 100 in place of 10 fails the model's recovery row, the bias's settle input taken ahead
of its level shifter fails the split power-down row, a sequencer reset taken from the synchroniser's
first flop fails its testbench, and a T_spil drain wired to x fails LVS. The run, on commit 4b0c7b0,
took 1,777 s on 8 cores, within the 30 minutes that CI aims at.

| row | limit | result (worst) | where | range over the runs | source |
|---|---|---|---|---|---|
| bandwidth, 1 pF source | at least 200 kHz | 308.3 kHz | ss | 308.3 to 450.9 kHz | extracted |
| input-referred noise, 100 Hz to 100 kHz | at most 12 pA | 9.58 pA | ff, 70 C | 7.21 to 9.58 pA | extracted |
| integrator offset, 1 nA of either sign | within 50 mV | 1.99 mV | ff | -1.22 to 1.99 mV | extracted |
| the same over 20 mismatch samples | within 50 mV | -5.74 mV | tt, sample 11 | -5.74 to 2.79 mV | extracted |
| recovery from a 1 nA step of either sign | at most 300 ms | 134.7 ms | ss, +1 nA | 58.0 to 134.7 ms | model |
| wake-up settling, 1 nA | at most 1 ms | 0.496 ms | tt | 0.081 to 0.496 ms | extracted |
| 10 mV, 100 kHz tone on avdd, input-referred | at most 100 pA | 23.8 pA | ss | 19.7 to 23.8 pA | extracted |
| active power | at most 1.8 mW | 1.00 mW | tt | | extracted |
| power-down current at 70 C | at most 1 uA | 0.089 uA | ff | 0.018 to 0.089 uA | extracted |
| transimpedance at 10 kHz after wake-up | 90 to 110 MOhm | 100.3 MOhm | tt | | extracted |
| transimpedance at 10 kHz over corners | 75 to 125 MOhm | 92.9 MOhm | ff | 92.9 to 106.3 MOhm | extracted |
| integrator loop margin, normal, acquisition and hold | at least 45 deg | 59.7 deg | ss, hold | 59.7 to 73.5 deg | extracted |
| differentiator loop margin | at least 45 deg | 62.8 deg | ss | 62.8 to 64.0 deg | extracted |
| attenuator op-amp loops, every stage at zero current and at vint's rails, and G_DC's in hold | at least 45 deg | 57.6 deg | ff | 57.6 to 57.8 deg | extracted |
| H(s) op-amp, normal, fast and hold | at least 45 deg | 64.4 deg | ss | 64.4 to 69.1 deg | extracted |
| DC servo loop, both modes | at least 45 deg | 52.8 deg | tt | 52.8 to 54.3 deg | extracted |
| bias start-up | at most 100 us | 0.77 us | ss | 0.29 to 0.77 us | schematic |
| model against transistors, transimpedance at 10 kHz | at most 1 dB | 0.024 dB | ff | 0.008 to 0.024 dB | model against extracted |
| sequencer testbench and reset test, failures | 0 | 0 | | | schematic (RTL) |
| routed sequencer: DRC, antenna, unrouted nets | 0 | 0 | | | extracted (routed sequencer) |
| sequencer setup slack, slow and fast, 5% derate | at least 0 ns | 18.8 ns | | | extracted (routed sequencer) |
| sequencer hold slack, slow and fast, 5% derate | at least 0 ns | 0.219 ns | | | extracted (routed sequencer) |
| bandwidth, stretch | at least 1 MHz | 308.3 kHz, unmet | ss | | extracted |
| leakage read mismatch, stretch | sigma/mean at most 0.02 | 0.051, unmet | tt, 20 samples | | extracted |

Rows of the project's own:

| row | limit | result (worst) | where | range over the runs | source |
|---|---|---|---|---|---|
| integrator offset at 1 nA over 20 mismatch samples at ss | within 50 mV | -5.57 mV | ss, sample 11 | -5.57 to 3.03 mV | extracted |
| vint's largest excursion after ready, +1 nA | at most 50 mV | 7.6 mV | ff | 6.5 to 7.6 mV | extracted |
| the same at -1 nA, ss | at most 50 mV | 2.1 mV | ss | | extracted |
| ready after 100 us supply ramps in either order, pd low, dvdd tied (tt) and at 1.62 and 1.98 V (every corner) | 400 to 600 us | 545 us | ss, dvdd 1.62 V, dvdd first | 465 to 545 us | extracted |
| vref when ready rises | 0.55 to 0.9 V | 0.616 V | ss | 0.616 to 0.821 V | extracted |
| output settled within 20 mV after the supplies | at most 1 ms | 0.506 ms | tt, dvdd first | 0.080 to 0.506 ms | extracted |
| ready after pd pulsed high mid-sequence | 490 to 510 us | 495 us | every run | | extracted |
| vint's largest excursion from ready to a power-down 1.3 ms later, after the supplies | at most 50 mV | 6.6 mV | ff, dvdd 1.98 V, avdd first | 3.7 to 6.6 mV | extracted |
| power-down current at 70 C, dvdd at 1.62 and 1.98 V | at most 1 uA | 0.089 uA | ff, dvdd 1.98 V | 0.018 to 0.089 uA | extracted |
| 100 mV, 100 kHz tone on dvdd, input-referred | at most 100 pA | 2.1e-14 pA | ss | 1.2e-14 to 2.1e-14 pA | extracted |
| G_DC of the extracted core alone | 7 to 11 nS | 10.57 nS | ff | 8.88 to 10.57 nS | extracted |

The dvdd tone reaches the input only through the level shifters' input gates, so its figure lies far
below 1 pA. Before every switch gate moved to avdd it read 77.7 pA at ff (signoff sim, psrr with its
tone on dvdd, ff, commit 172f609). With avdd at 1.98 V and dvdd at 1.62 V at ff the power-down current
read 3.72 uA before the level shifters (signoff sim, power, ff, commit 172f609) and reads 0.088 uA
in the run above. After a
power-up with both supplies ramped together over 50 us, vint stays within 5.0 mV of vref for the 10 ms
after ready at ss, where it had wandered by up to 97 mV (signoff sim, powerup_long, ss, 10.7 ms record,
outside CI).

The two stretch rows gate nothing, and the leakage read is described below. The datasheet,
`doc/datasheet.rst`, is written by `make datasheet` from the same run and carries the same figures
with the input range against frequency up to 10 kHz and the overload recovery at each corner.

### Leakage read

The leakage read is taken from dcout through the nominal 10 nS of G_DC. Over 20 mismatch samples at
tt it spreads by 5.1% (sigma over mean), against the stretch row's 2%. Every multi-finger device is
simulated with the mismatch of its whole area (`m=N mult=N`). An earlier 9.2% came from runs in which
each such device carried the mismatch of one unit, and OP_int's input pair alone had 4.1 mV of
threshold sigma a side instead of 0.58 mV.

The read's sources were found by its sensitivity to 1 mV in series with each gate or input, and to
1% of R_att, at tt. Each sensitivity was multiplied by the kit's sigma for that device
(sw_mm_vth0 / sqrt(W L mult)). An offset costs about 1.3% of the read a millivolt, less than the 3%
that the plan assumed, because the read weights T_spil's pfet side (1.5 nA at -1 nA of leakage) by
0.75 and its nfet partners (0.5 nA at +1 nA) by -0.25, and the two partly cancel.

| source | sensitivity | sigma | share of the read |
|---|---|---|---|
| OP_att input pair, lvt, 20 um2 a side | -1.24 %/mV | 3.44 mV | 4.27% |
| T_spil, two pfet units of 20 um2 | +1.99 %/mV | 0.93 mV | 1.84% |
| T_spil's nfet partners, two lvt units of 4 um2 | -0.69 %/mV | 1.93 mV | 1.33% |
| OP_int input pair, 350 um2 a side | +1.37 %/mV | 0.82 mV | 1.13% |
| OP_att loads | -0.96 %/mV | 0.69 mV | 0.66% |
| OP_int top mirror, T_att and its partners, R_att, pedestal | | | under 0.3% each |
| root sum of squares | | | 5.0% |

T_spil with its partners alone gives 2.3%, so the row cannot be met without a larger drawn core. Three
attempts were made, each at tt over the same 20 samples (signoff sim, dcop, schematic with the
extracted core):

| attempt | read | cost |
|---|---|---|
| OP_att's non-inverting input on `in`, so that OP_int's offset leaves T_spil's V_SG | no figure | the dcop bench lost its operating point, and ngspice's transient fallback left vref 0.2 V low on its filter |
| OP_att as its own cell with an 800 um2 pair, and G_DC's units four times the area at the same W/L | 0.0128 | bandwidth 239 kHz at ss, noise 11.22 pA at ff and 70 C, and the stab bench found no operating point at ss |
| as the second, with OP_att's pair at 1600 um2 and 6 uA a side and its loads in strong inversion | 0.0131 over the first 11 samples | bandwidth 240 kHz at ss, noise 10.81 pA at ff and 70 C, and the stab bench still found no operating point at ss |

None of the three is kept. The third meets the noise and bandwidth rows, but its stability at ss is
not shown, and it spends half of the noise margin and a fifth of the bandwidth, which the wider
and quieter channel that follows needs. The row stands in `signoff/pending` with its figure.

In the tran bench at ss, ngspice found the first operating point, in power-down, only through its
transient fallback, which signoff notes. The bench then runs the whole wake-up sequence, reads the
transimpedance 2 ms after it, 106.3 MOhm, where the model bench's AC run of the whole channel at ss
reads 106.35 MOhm, and it fails its figure if vint leaves its swing after release. The dcop bench
fails its figure whenever x or OP_h's summing node is more than 10 mV off vref.

Runs kept outside CI are recorded in `doc/crossings.rst` (each block and the channel's ac, noise and
dcop benches at the crossings of the ranges) and in `doc/failures.rst`. On transistors, the channel
recovers from a 1 nA step within 50 mV in 88 and 134 ms at ss for -1 and +1 nA (signoff sim, step
bench, ss, extracted core); the model reads 88.4 and 134.7 ms there. The step bench read 43 to 90 ms
at tt and ff on the schematic, before G_DC's nfet partners were added, and was not rerun there since.
Neither the crossings nor the step bench were run again after the level shifters, the acquisition-only
fast mode and the new fast-mode sizes. The last two leave the released channel, which those runs
simulate, unchanged.

Rows that are not met, and cases not covered, are listed with their reasons in `signoff/pending`,
which CI prints.

## Model

`model/flutia.va` is the channel written as its equations, for records too long for transistor runs.
The input is held at vref, where the sensor's current i_in and G_DC's current i_G meet. G_DC with its
pedestal puts i_G = g1 (vh - vh0) + g2 (vh - vh0)^2 into the input, where vh0 is the level at which it
rests with no leakage.

| block | equation |
|---|---|
| integrator | Ci dvint/dt = -(i_in + i_G), vint held between vref + vint_low and vref + vint_high; Cacq across Ci in fast mode, Ci shorted while rst is high |
| differentiator | out - vref = -Rd Cd dvint/dt, with the pole of Rd Cf |
| attenuator chain | i_c = I_lim tanh((vint - vref) / (Ra I_lim)) into OP_h's summing node, with I_lim for each sign |
| H(s) | C2 d(vref - vh)/dt = C1 dvint/dt + i_c; fast mode adds (vint - vref) / Rf at the summing node and Rs in series with C2 |

The model bench (`make model`, `scripts/model.tcl`) takes every parameter from transistor runs of the
product's cells at the bench's own corner. G_DC comes from a DC sweep of vh on the gdc cell. H(s), C2,
Ra with its sign and the fast-mode resistors come from AC runs of the servo cell, and the chain's
current at each of vint's limits from a DC sweep of the same cell. Ci, Cacq, Rd Cd and its pole come
from AC runs of the integrator and differentiator with their loads, and vint's limits from a 1 nA step
of each sign. The bench then runs a 1 nA step of each sign on the model for 1 s, or 5 s if either has
not come back, and compares the model's transimpedance at 10 kHz with that of the whole channel on
transistors.

The parameters that the bench found at each corner in the CI run:

| quantity | tt | ss | ff | taken from |
|---|---|---|---|---|
| Ci | 102.6 fF | 117.5 fF | 88.9 fF | integrator, vint per ampere into in at 10 kHz |
| Cacq | 1.97 pF | 2.20 pF | 1.74 pF | the same in fast mode |
| vint's limits about vref | -0.701, +1.099 V | -0.618, +1.003 V | -0.822, +1.158 V | integrator, 0.35 ms after a 1 nA step |
| Rd Cd / Ci | 100.2 MOhm | 106.5 MOhm | 92.6 MOhm | differentiator, out / vint at 10 kHz |
| Rd Cf pole | 384 kHz | 310 kHz | 482 kHz | the same |
| C1, C2 | 53.0 fF, 8.59 pF | 61.4 fF, 9.61 pF | 45.4 fF, 7.63 pF | servo loaded by G_DC's gate, vh / vint and vh per ampere into the summing node at 30 Hz |
| Ra | 70.5 GOhm | 76.6 GOhm | 63.4 GOhm | servo, vh / vint at 30 Hz |
| Rf, Rs | 0.27, 4.86 MOhm | 0.34, 5.24 MOhm | 0.24, 4.46 MOhm | servo in fast mode at 1 kHz, loaded by G_DC's gate |
| G_DC at rest | 9.75 nS | 9.03 nS | 10.67 nS | gdc, DC sweep of vh |
| I_lim into and out of the summing node | none | 173, 72 pA | 176, 81 pA | servo, DC sweep of vint, read at vint's limits (no G_DC, whose gate draws no DC current) |
| recovery, +1 and -1 nA | 90.9, 61.7 ms | 134.7, 88.4 ms | 58.0, 43.0 ms | model |
| Zt at 10 kHz, model and transistors | 100.15, 100.24 MOhm | 106.49, 106.35 MOhm | 92.63, 92.88 MOhm | model, whole channel |

I_lim lies far above the 8 to 18 pA that Ra passes at vint's limits, so the chain stays within 1% of
linear up to the rails now that stage 1 has its nfet partners. "None" means that the sweep showed no
compression at all.

The model holds the input at vref while vint sits at a limit, where on transistors the input node
moves. At ss its recovery times agree with those of the step bench on transistors, 134 and 88 ms
(see Results).

## Sequencer

`rtl/flutia_seq.sv` counts 100 kHz clock edges after its reset is released. In ngspice it runs on
Icarus through d_cosim (`spice/flutia_seq.spice`).

| signal | dir | function |
|---|---|---|
| `clk` | in | 100 kHz clock |
| `pd` | in | power-down, asserts the reset at once |
| `por_n` | in | power-on reset, low asserts the reset at once |
| `rst` | out | shorts Ci and closes vref's filter bypass, high until edge 20 |
| `fast` | out | Cacq across Ci, high until edge 50 (H(s) is fast while `fast` is high and `rst` low) |
| `ready` | out | high from edge 50 |

The reset is released through two flops, so edges are counted from the first rising clock edge after
`pd` and `por_n` are both released. `rtl/tb/flutia_seq_tb.sv` checks the outputs at every clock edge and
after every input change against an edge count and a model of the channel's wake-up (hold, acquire,
released). It covers the normal sequence, `pd` asserted in every phase and on either side of the edges
where phases change, pulses shorter than a clock period, and `por_n` at power-up and in the middle of a
sequence. `rtl/tb/flutia_seq_reset_tb.sv` starts with every register unknown and fails on any unknown
output once a reset has been asserted, with the clock stopped and running. Both run in the `seq`
bench, which also checks that the SPICE cell's ports are the module's, in order, because d_cosim
connects them by position.

The sequencer and the power-on reset's dvdd detector run on dvdd, and every gate on avdd is driven
from avdd, whichever supply is higher. `rst`, `fast` and the `pd` pin reach avdd through level
shifters (`spice/level_up.spice`): a latch of two weak pfets on avdd, set and reset by nfets whose
gates swing to dvdd, with an output stage that holds its output low while the bias is down, because
with dvdd absent the latch has no defined state. Every switch is therefore open in power-down, and
nothing holds `in` at vref: a DC leakage drives it beyond avdd or avss until a junction conducts. The
power-on reset reaches avdd through an nfet on `por_n` against a nA current from its own avdd
reference, so it stays asserted while dvdd is absent. The drivers of `fastb` and of H(s)'s fast-mode
switches run from avdd filtered by 6 MOhm and 4 pF, because `fastb` holds the dummy switch on the
input closed through a record, and an unfiltered avdd on that gate adds supply tone at the input.
H(s) stays in normal mode through the hold phase, when the reset shorts Ci and no loop would be
closed around the fast path, and is fast only during acquisition.

The power-on reset lets go while the supplies still rise, below the 1.62 V of the lowest supply, so
with `pd` low the 500 us wake-up sequence starts during the ramps. In the run above, ready rose 485 us
after the later supply was up at tt (powerup bench, avdd first), less than the sequence itself, so the
reset let go at least 15 us before the end of dvdd's 100 us ramp, with dvdd below 1.53 V. The
crossings' runs, made before the level shifters and not repeated since, put its rising thresholds at
1.04 to 1.28 V on avdd (`doc/crossings.rst`). Hold `pd` high until avdd and dvdd are both within
1.62 to 1.98 V. With `pd` low, power-up is shown only for the 100 us supply ramps of the power-up rows, where
acquisition ends after the later supply is up. A slower ramp with `pd` low can end the wake-up
sequence while the supply still rises; the current learned in acquisition then stops balancing the
leakage as avdd keeps rising, and vint can sit at its rail for milliseconds after `ready`, while
`out` stays near vref and looks settled. The wake row binds the wake-up after `pd` is released.

The `flow` bench runs the OpenROAD flow scripts on sky130hd (`flow/config.mk`, `flow/constraint.sdc`)
on a 60 x 60 um die, and reads the routed block back at the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty corners, one at a time, with a 5% derate. `pd` and `por_n` are asynchronous, so
they carry a 20 ns bound and no hold check; the worst setup slack is set by that bound, and the clock's
own paths have about 10 us of slack. The 5 ns edges that the testbenches give `clk`, `pd` and `por_n`
are slower than the 1.5 ns that the first cells allow, which the flow's rows do not count; the case
stands in the pending list.

## Use

On a fresh machine, two commands set everything up and run the work:

```
make setup datasheet    # the channel's characterisation on transistors and the model, then its datasheet
make setup check        # the tests and the whole sign-off, as CI runs them
```

`make setup` installs the Debian packages that the project uses (ImageMagick with the DejaVu Sans
font for the datasheet's plots, Tcl and git where missing) and stops with a message when a tool that
must come with the machine is missing. Those tools are ngspice 45 with the Icarus co-simulation library
(ivlng), Icarus Verilog, tclsh with tcltest, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`,
the sign-off command that judges every row. Only a run whose last line reads SIGNOFF PASS is signed
off. The layout steps also need Magic and Netgen, and the sign-off's DRC uses KLayout. The model needs
OpenVAF. The sequencer's flow needs Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`.
`.ci/run` runs `make setup` and `make check`, then `make datasheet` on the same run.

Every target that simulates builds what the configuration names first (the sequencer for d_cosim
and the drawn core), so each command below works on a fresh clone and in any order.

Each of the specification's commands was run once in a fresh clone of commit 4b0c7b0 with an empty
HOME, four clones at once on 8 cores. Each was the first command in its clone, except that the layout
steps followed `make sim` in the same clone. On commit 00db3cb the layout steps were run first and
`make sim` after them, with the same results.

| command | result | time |
|---|---|---|
| `make sim BENCH=noise CORNER=ss VDD=1.62 TEMP=70` | 7.83 pA, the noise row met | 34 s with the next |
| `make layout drc lvs pex` (after the above) | DRC clean in Magic, LVS matched in Netgen, capacitances extracted | |
| `make wake CORNER=ff TEMP=0` | settled in 0.496 ms, vint within 9.6 mV of vref (9.3 mV at -1 nA) | 4 min 36 s |
| `make model` (JOBS=3) | recovery 57.97 to 134.7 ms, model within 0.024 dB of the transistors | 2 min 57 s |
| `make seq` | no testbench failure, routed with no violation, 18.8 ns setup and 0.219 ns hold slack | 2 min 22 s |
| `make datasheet` | run by `.ci/run` in a fresh clone after `make check`, not as the first command | |

| command | what it does |
|---|---|
| `make wake CORNER=ff TEMP=0` | the wake-up transient at one corner |
| `make sim BENCH=noise CORNER=ss VDD=1.62 TEMP=70` | one bench at one corner; VDD and TEMP are checked against the specification's ranges |
| `make block BLOCK=ota_fc CORNER=ss` | a block's own bench through `signoff sim` (bias, por, ota_fc, ota_miller, ota_att, attenuator) |
| `make crossings` | each block bench and the ac, noise and dcop benches at the crossings of the ranges that the sign-off corners leave out |
| `make layout drc lvs pex` | draws gdc_core in Magic, checks DRC in Magic, LVS in Netgen, and extracts its capacitances |
| `make model` | compiles the Verilog-A model and runs its bench at tt, ss and ff |
| `make seq` | the sequencer's testbench and reset test in Icarus, then its OpenROAD flow on sky130hd |
| `make datasheet` | plots and `doc/datasheet.rst` from the channel's sign-off run, which it starts if there is none |
| `make setup` | installs the Debian packages and checks the machine's tools |
| `make test` | the Tcl scripts' tests |
| `make check` | builds the sequencer and the layout, runs the tests and `signoff run` on each configuration |

`.ci/run` also prints the pending list and its own run time.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file; `gdc_core.spice` is written by `scripts/gen_gdc_core.tcl` |
| `layout/` | the Magic script that draws gdc_core, the DRC, LVS and extraction driver, and the plot script |
| `rtl/` | the sequencer in SystemVerilog, its testbench and reset test under `rtl/tb/` |
| `model/` | the channel's Verilog-A model |
| `flow/` | the sequencer's configuration and constraints for the OpenROAD flow scripts |
| `benches/` | sign-off benches, block benches under `benches/blocks/`, the model bench's decks under `benches/model/`, the crossings' corners |
| `signoff/` | the channel's and the core's configurations, the locked limits' copy and the pending list |
| `scripts/` | Tcl: the array generator, the model, seq and flow benches, the datasheet and its plots |
| `tests/` | tcltest cases, their inputs under `tests/cases/`, planted faults under `tests/faults/` |
| `doc/` | the datasheet and its plots, the design review, the design failures, the crossings' runs and the layout plot |
