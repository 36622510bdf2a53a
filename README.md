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
`signoff/flutia.toml` and `signoff/gdc_core.toml`. gdc_core is its drawn layout, extracted with its
capacitances, in every bench; every other block is its schematic with estimated wire loads. The
corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 70 C); the noise row also runs at 0 and
70 C at every corner, and the mismatch rows take 20 fixed-seed samples. The limits are the
specification's. The channel's verdict is SIGNOFF OPEN: every item that fails belongs to a part not
built yet and stands in `signoff/pending`. The core's verdict is SIGNOFF PASS. Both planted faults are
caught: a servo with three attenuator stages fails the servo loop row, and a T_spil drain wired to x
fails LVS. The run took 1,852 s on 8 cores, a little over the 30 minutes that CI aims at.

| row | limit | result (worst) | where | range over the runs |
|---|---|---|---|---|
| bandwidth, 1 pF source | at least 200 kHz | 308.3 kHz | ss | 308.3 to 450.9 kHz |
| input-referred noise, 100 Hz to 100 kHz | at most 12 pA | 9.58 pA | ff, 70 C | 7.21 to 9.58 pA |
| integrator offset, 1 nA of either sign | within 50 mV | 1.99 mV | ff | -1.22 to 1.99 mV |
| the same over 20 mismatch samples | within 50 mV | -5.73 mV | tt, sample 11 | -5.73 to 2.83 mV |
| wake-up settling, 1 nA | at most 1 ms | 0.496 ms | ff | 0.081 to 0.496 ms |
| 10 mV, 100 kHz tone on avdd, input-referred | at most 100 pA | 23.5 pA | ss | 19.2 to 23.5 pA |
| active power | at most 1.8 mW | 1.00 mW | tt | |
| power-down current at 70 C | at most 1 uA | 0.124 uA | ff | 0.017 to 0.124 uA |
| transimpedance at 10 kHz after wake-up | 90 to 110 MOhm | 100.3 MOhm | tt | |
| transimpedance at 10 kHz over corners | 75 to 125 MOhm | 92.9 MOhm | ff | 92.9 to 106.4 MOhm |
| integrator loop margin, both modes | at least 45 deg | 69.6 deg | ss | 69.6 to 89.9 deg |
| differentiator loop margin | at least 45 deg | 62.8 deg | ss | 62.8 to 64.0 deg |
| attenuator op-amp loops, every stage at zero current and at vint's rails | at least 45 deg | 57.6 deg | ff | 57.6 to 57.8 deg |
| H(s) op-amp, both modes | at least 45 deg | 64.6 deg | ss | 64.6 to 68.8 deg |
| DC servo loop, both modes | at least 45 deg | 54.2 deg | tt | 54.2 to 54.5 deg |
| bias start-up | at most 100 us | 0.77 us | ss | 0.29 to 0.77 us |
| recovery on the model, model agreement | | not built yet | | |
| sequencer bench and flow | | not built yet | | |
| bandwidth, stretch | at least 1 MHz | 308.3 kHz, unmet | ss | |
| leakage read mismatch, stretch | sigma/mean at most 0.02 | 0.092, unmet | tt, 20 samples | |

Rows of the project's own:

| row | limit | result (worst) | where | range over the runs |
|---|---|---|---|---|
| integrator offset at 1 nA over 20 mismatch samples at ss | within 50 mV | -5.57 mV | ss, sample 11 | -5.57 to 3.08 mV |
| vint's largest excursion after ready | at most 50 mV | 23.9 mV | ss | 3.1 to 23.9 mV |
| ready after 100 us supply ramps in either order, pd low | 400 to 600 us | 545 us | ss, dvdd first | 465 to 545 us |
| vref when ready rises | 0.55 to 0.9 V | 0.616 V | ss | 0.616 to 0.821 V |
| output settled within 20 mV after the supplies | at most 1 ms | 0.506 ms | tt, dvdd first | 0.094 to 0.506 ms |
| ready after pd pulsed high mid-sequence | 490 to 510 us | 495 us | every run | |
| G_DC of the extracted core alone | 7 to 11 nS | 10.57 nS | ff | 8.88 to 10.57 nS |

The leakage read spreads by 9% over mismatch, more than the 3 to 6% that the plan expected, because
the offsets of OP_int and OP_att move T_spil's V_SG directly.

Runs kept outside CI are recorded in `doc/crossings.rst` (each block and the channel's ac, noise and
dcop benches at the crossings of the ranges) and in `doc/failures.rst`. On transistors, the channel
recovers from a 1 nA step within 50 mV in 88 and 134 ms at ss for -1 and +1 nA (signoff sim, step
bench, ss, extracted core), and in 43 to 90 ms at tt and ff (the same bench on the schematic, before
G_DC's nfet partners were added). The recover row itself is judged on the model, which is not built
yet.

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`,
which CI prints.

## Ports

| port | dir | function |
|---|---|---|
| `in` | in | sensor current, held at vref |
| `out` | out | vref + Zt i_in, load 5 pF |
| `dcout` | out | H(s) output for the leakage read, load up to 1 pF, no DC load |
| `pd` | in | power-down, high is off, dvdd levels |
| `clk` | in | 100 kHz sequencer clock |
| `ready` | out | high once the wake-up sequence is done |
| `avdd`, `avss` | supply | analog, 1.62 to 1.98 V |
| `dvdd`, `dvss` | supply | sequencer and switch drivers |

## Wake-up

`pd` high turns the bias off and holds the sequencer in reset, with the integrator shorted and the servo
in fast mode. After `pd` falls the sequencer counts clock cycles: the bias and op-amps settle for 20
cycles, the integrator then learns the leakage for 30 cycles with a 2 pF capacitor across Ci and the
servo in fast mode, and at cycle 50 the capacitor is disconnected, the servo returns to normal mode and
`ready` rises.

A power-on reset watches avdd and dvdd and acts as `pd` until both are valid, so the supplies may come
up in either order with `pd` held low. The sequencer's reset is asserted at once by `pd` or the power-on
reset and released through two flops on the clock. Its rising thresholds lie from 1.05 to 1.39 V on
avdd and from 1.20 to 1.44 V on dvdd at tt, ss and ff (por block bench, signoff sim). It does not
detect a slow fall of avdd at ss and 70 C, which the specification does not ask for; the case stands
in the pending list.

## Drawn core

G_DC's core, gdc_core, is drawn by `layout/gdc_core.tcl` in Magic: 102 pfet_01v8 units (W = 10 um,
L = 2 um) in one n-well on S, T_spil's two units at the centre among T_att's 100, a ring of 78 dummies,
the 102 nfet_01v8_lvt partners in an array of the same arrangement beside the well, and R_att as 20
straight res_high_po segments with a dummy at each end, split at its midpoint. The cell is
107.8 x 116.0 um. Magic finds no DRC error, Netgen matches it to `spice/gdc_core.spice`, and its
capacitance-only extraction is what every channel bench simulates; the wiring adds 15.5 fF on `in`
and 320 fF on x (`make pex`).

![gdc_core layout](doc/gdc_core_layout.png)

## Use

The project needs these tools on the path: ngspice 45 with the Icarus co-simulation library (ivlng),
Icarus Verilog, tclsh with tcltest, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command that judges every row. Only a run whose last line reads SIGNOFF PASS is signed off.

The layout steps also need Magic and Netgen, and the sign-off's DRC uses KLayout.

| command | what it does |
|---|---|
| `make wake CORNER=ff TEMP=0` | the wake-up transient at one corner |
| `make sim BENCH=noise CORNER=ss VDD=1.62 TEMP=70` | one bench at one corner; VDD and TEMP are checked against the specification's ranges |
| `make block BLOCK=ota_fc CORNER=ss` | a block's own bench through `signoff sim` (bias, por, ota_fc, ota_miller, ota_att, attenuator) |
| `make crossings` | each block bench and the ac, noise and dcop benches at the crossings of the ranges that the sign-off corners leave out |
| `make layout drc lvs pex` | draws gdc_core in Magic, checks DRC in Magic, LVS in Netgen, and extracts its capacitances |
| `make test` | the Tcl scripts' tests |
| `make check` | builds the sequencer and the layout, runs the tests and `signoff run` on each configuration |

`make check` is what CI runs, through `.ci/run`, which also prints the pending list and its own run
time. `make model`, `make seq` and `make datasheet` belong to parts that are not built yet, and fail
with a message.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file; `gdc_core.spice` is written by `scripts/gen_gdc_core.tcl` |
| `layout/` | the Magic script that draws gdc_core, the DRC, LVS and extraction driver, and the plot script |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | sign-off benches, block benches under `benches/blocks/`, the crossings' corners |
| `signoff/` | the channel's and the core's configurations, the locked limits' copy and the pending list |
| `scripts/` | Tcl: the array generator |
| `tests/` | tcltest cases and planted faults under `tests/faults/` |
| `doc/` | the design review, the design failures, the crossings' runs and the layout plot |
