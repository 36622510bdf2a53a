flutia datasheet
================

flutia is the current front end of one nanopore channel, a hard macro on SkyWater SKY130.
A sensor current is integrated on a 100 fF capacitor (Ci), and a differentiator restores a flat
transimpedance of 100 MOhm from 100 Hz to beyond 200 kHz. A slow servo, an inverting PI stage
H(s) that drives a linear transconductor G_DC, drains the sensor's DC leakage of either sign,
so the integrator never saturates and no switch opens during a record. The channel runs from one
1.62 to 1.98 V analog supply over 0 to 70 C, has a power-down pin, and wakes up through a
small sequencer on its own supply.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - function
   * - in
     - in
     - sensor current, held at vref while the channel is powered and vint is within its swing; in power-down in is not held, and a DC leakage drives it beyond avdd or avss until a junction conducts
   * - out
     - out
     - vref + Zt i\_in, load 5 pF
   * - dcout
     - out
     - H(s) output for the leakage read, load up to 1 pF, no DC load
   * - pd
     - in
     - power-down, high is off, dvdd levels. Hold pd high until avdd and dvdd are both within 1.62 to 1.98 V. With pd low, power-up is shown only for the 100 us supply ramps of the power-up rows; a slower ramp with pd low can end the wake-up sequence while the supply still rises, and vint can then sit at its rail for milliseconds after ready
   * - clk
     - in
     - 100 kHz sequencer clock
   * - ready
     - out
     - high once the wake-up sequence is done
   * - avdd
     - supply
     - analog supply, 1.62 to 1.98 V
   * - avss
     - supply
     - analog ground
   * - dvdd
     - supply
     - sequencer, power-on reset and the input side of the level shifters
   * - dvss
     - supply
     - digital ground

Corners
-------

Every row is judged at each corner below unless it names fewer. A row that also sweeps a condition (temperature, supply order) gives the worst point in its where column.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - avdd
     - temperature
     - passives
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.62 V
     - 0 C
     - high resistors and capacitors
   * - ff
     - ff
     - 1.98 V
     - 70 C
     - low resistors and capacitors

Results
-------

Every figure is from ``signoff run signoff/flutia.toml`` on commit 4b0c7b0, dated 2026-12-21, whose verdict was SIGNOFF PASS. The worst figure is the one
nearest its limit. A figure marked model comes from the Verilog-A model, and one marked schematic
simulates each block from its schematic except the cells named as extracted, which are their
drawn layouts with their extracted capacitances. This datasheet and its plots are written from
that run by ``make datasheet`` (scripts/datasheet.tcl and scripts/plot.tcl).

.. list-table::
   :header-rows: 1
   :widths: 22 16 12 16 20 14

   * - row
     - limit
     - worst
     - where
     - source
     - status
   * - -3 dB bandwidth of the transimpedance, 1 pF source
     - at least 200 kHz
     - 308.3 kHz
     - ss
     - schematic, gdc\_core extracted
     - met
   * - input-referred noise, 100 Hz to 100 kHz, zero leakage, from .noise
     - at most 12 pA
     - 9.584 pA
     - ff, 70 C
     - schematic, gdc\_core extracted
     - met
   * - integrator output minus its reference at the operating point, 1 nA leakage of either sign
     - -50 to 50 mV
     - 1.989 mV
     - ff
     - schematic, gdc\_core extracted
     - met
   * - the same with mismatch, fixed seeds
     - -50 to 50 mV
     - -5.743 mV
     - tt, sample 11
     - schematic, gdc\_core extracted
     - met
   * - integrator output back within 50 mV of its reference after a 1 nA step of either sign, on the model with output limits
     - at most 300 ms
     - 134.7 ms
     - ss
     - model
     - met
   * - output within 20 mV of its final value after power-down release, 1 nA input
     - at most 1 ms
     - 0.4963 ms
     - tt
     - schematic, gdc\_core extracted
     - met
   * - input-referred peak current for a 10 mV, 100 kHz tone on AVDD
     - at most 100 pA
     - 23.78 pA
     - ss
     - schematic, gdc\_core extracted
     - met
   * - active power
     - at most 1.8 mW
     - 1.003 mW
     - tt
     - schematic, gdc\_core extracted
     - met
   * - supply current in power-down at 70 C
     - at most 1 uA
     - 0.08922 uA
     - ff, 70 C
     - schematic, gdc\_core extracted
     - met
   * - transimpedance at 10 kHz, whole channel after its wake-up sequence
     - 90 to 110 MOhm
     - 100.3 MOhm
     - tt
     - schematic, gdc\_core extracted
     - met
   * - transimpedance at 10 kHz over corners
     - 75 to 125 MOhm
     - 92.87 MOhm
     - ff
     - schematic, gdc\_core extracted
     - met
   * - pm\_integrator
     - at least 45 deg
     - 59.74 deg
     - ss
     - schematic, gdc\_core extracted
     - met
   * - pm\_differentiator
     - at least 45 deg
     - 62.75 deg
     - ss
     - schematic, gdc\_core extracted
     - met
   * - every attenuator op-amp loop, in G\_DC and in H(s)
     - at least 45 deg
     - 57.63 deg
     - ff
     - schematic, gdc\_core extracted
     - met
   * - the H(s) op-amp in both modes
     - at least 45 deg
     - 64.44 deg
     - ss
     - schematic, gdc\_core extracted
     - met
   * - the DC servo loop in normal and fast mode
     - at least 45 deg
     - 52.84 deg
     - tt
     - schematic, gdc\_core extracted
     - met
   * - bias current up after power-down release and after a supply ramp
     - at most 100 us
     - 0.7658 us
     - ss
     - schematic
     - met
   * - model against transistors, transimpedance at 10 kHz
     - at most 1 dB
     - 0.02392 dB
     - ff
     - model
     - met
   * - self-checking bench and reset test in Icarus
     - at most 0
     - 0
     - tt
     - schematic (RTL in Icarus)
     - met
   * - routed sequencer, DRC, antenna and unrouted nets
     - at most 0
     - 0
     - tt
     - extracted (routed sequencer)
     - met
   * - setup slack at the slow and fast corners, 5% derate
     - at least 0 ns
     - 18.82 ns
     - tt
     - extracted (routed sequencer)
     - met
   * - hold slack at the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.219 ns
     - tt
     - extracted (routed sequencer)
     - met
   * - bandwidth\_stretch
     - at least 1000 kHz
     - 308.3 kHz
     - ss
     - schematic, gdc\_core extracted
     - missed (stretch)
   * - sigma over mean of the leakage read from the H(s) output, untrimmed
     - at most 0.02
     - 0.05138
     - tt, sigma/mean of 20 samples
     - schematic, gdc\_core extracted
     - missed (stretch)
   * - largest excursion of vint from vref after ready, within the dc offset row's 50 mV
     - at most 50 mV
     - 7.587 mV
     - ff
     - schematic, gdc\_core extracted
     - met
   * - the same with -1 nA of leakage, where G\_DC's common node must cross from the nfet partners to the pfets during acquisition
     - at most 50 mV
     - 2.15 mV
     - ss, leak=-1n
     - schematic, gdc\_core extracted
     - met
   * - ready after the later supply is up, supply ramps of 100 us in either order with pd low; a reset that watches one supply alone starts 200 us early (measured with pd low through supply ramps of 100 us; with slower ramps, hold pd high until avdd and dvdd are both within 1.62 to 1.98 V)
     - 400 to 600 us
     - 485 us
     - tt, order=0
     - schematic, gdc\_core extracted
     - met
   * - vref when ready rises after the supply ramps (measured with pd low through supply ramps of 100 us; with slower ramps, hold pd high until avdd and dvdd are both within 1.62 to 1.98 V)
     - 0.55 to 0.9 V
     - 0.7002 V
     - tt, order=0
     - schematic, gdc\_core extracted
     - met
   * - output within 20 mV of its final value after the later supply is up, 1 nA input (measured with pd low through supply ramps of 100 us; with slower ramps, hold pd high until avdd and dvdd are both within 1.62 to 1.98 V)
     - at most 1 ms
     - 0.5063 ms
     - tt, order=1
     - schematic, gdc\_core extracted
     - met
   * - ready after a power-down pulse in the middle of the wake-up sequence, one whole sequence (measured with pd low through supply ramps of 100 us; with slower ramps, hold pd high until avdd and dvdd are both within 1.62 to 1.98 V)
     - 490 to 510 us
     - 495 us
     - tt, order=0
     - schematic, gdc\_core extracted
     - met
   * - largest excursion of vint from vref between ready and the power-down 1.3 ms later, after the supply ramps; a current learned wrong in acquisition peaks some milliseconds after ready (measured with pd low through supply ramps of 100 us; with slower ramps, hold pd high until avdd and dvdd are both within 1.62 to 1.98 V)
     - at most 50 mV
     - 4.961 mV
     - tt, order=0
     - schematic, gdc\_core extracted
     - met
   * - ready after the supply ramps in either order, dvdd at either end of its range (measured with pd low through supply ramps of 100 us; with slower ramps, hold pd high until avdd and dvdd are both within 1.62 to 1.98 V)
     - 400 to 600 us
     - 545 us
     - ss, dvdd=1.62, order=1
     - schematic, gdc\_core extracted
     - met
   * - vref when ready rises after the supply ramps, dvdd at either end of its range (measured with pd low through supply ramps of 100 us; with slower ramps, hold pd high until avdd and dvdd are both within 1.62 to 1.98 V)
     - 0.55 to 0.9 V
     - 0.6162 V
     - ss, dvdd=1.62, order=0
     - schematic, gdc\_core extracted
     - met
   * - output settled after the supply ramps, dvdd at either end of its range (measured with pd low through supply ramps of 100 us; with slower ramps, hold pd high until avdd and dvdd are both within 1.62 to 1.98 V)
     - at most 1 ms
     - 0.5063 ms
     - tt, dvdd=1.98, order=1
     - schematic, gdc\_core extracted
     - met
   * - ready after a power-down pulse in mid-sequence, dvdd at either end of its range (measured with pd low through supply ramps of 100 us; with slower ramps, hold pd high until avdd and dvdd are both within 1.62 to 1.98 V)
     - 490 to 510 us
     - 495 us
     - tt, dvdd=1.62, order=0
     - schematic, gdc\_core extracted
     - met
   * - largest excursion of vint from vref after ready, after the supply ramps, dvdd at either end of its range (measured with pd low through supply ramps of 100 us; with slower ramps, hold pd high until avdd and dvdd are both within 1.62 to 1.98 V)
     - at most 50 mV
     - 6.638 mV
     - ff, dvdd=1.98, order=0
     - schematic, gdc\_core extracted
     - met
   * - supply current in power-down at 70 C with dvdd at either end of its range, so that avdd sits above or below it
     - at most 1 uA
     - 0.08922 uA
     - ff, dvdd=1.98, 70 C
     - schematic, gdc\_core extracted
     - met
   * - input-referred peak current for a 100 mV, 100 kHz tone on dvdd
     - at most 100 pA
     - 1.355e-14 pA
     - tt
     - schematic, gdc\_core extracted
     - met
   * - integrator offset at 1 nA of either sign over mismatch at ss and 0 C, where the pedestal is smallest and g\_dc's nfet partners carry the most
     - -50 to 50 mV
     - -5.574 mV
     - ss, sample 11
     - schematic, gdc\_core extracted
     - met

Unmet rows
----------

These rows are missed or were not measured. The best figure is the one furthest inside the limit.

.. list-table::
   :header-rows: 1
   :widths: 20 16 20 44

   * - row
     - limit
     - best
     - reason
   * - bandwidth\_stretch
     - at least 1000 kHz
     - 450.9 kHz (ff)
     - stretch row, which gates nothing
   * - sigma over mean of the leakage read from the H(s) output, untrimmed
     - at most 0.02
     - 0.05138 (tt, sigma/mean of 20 samples)
     - stretch row, which gates nothing

Input range
-----------

The input range is the smaller of two bounds: vint's swing about vref, i = 2 pi f Ci dV, and
out's swing about vref divided by \|Zt\|. In the first, dV is the smaller of vint's two swings
about vref. Ci and the swings are the figures that the model bench of the same run prints at
each corner, and the currents are peak values. Because \|Zt\| = Rd Cd / Ci in the band, out's
bound is the smaller above f = dVout / (2 pi Rd Cd dV), where dVout is out's smaller swing
about vref. Both smaller swings run from vref down towards avss, so the two bounds meet near
1 / (2 pi Rd Cd), about 16 kHz for 100 MOhm and 100 fF. Above that frequency the range is
out's bound, which lies below vref / \|Zt\|: 7 nA for a vref of 0.7 V and 100 MOhm. No bench of
the run measures out's swing, so the table gives vint's bound at 10 kHz and below, and no
column above it.

.. list-table::
   :header-rows: 1

   * - corner
     - Ci (fF)
     - vint - vref (mV)
     - 100 Hz
     - 1 kHz
     - 10 kHz
   * - tt
     - 102.6
     - -701.1 to 1099
     - 45.2 pA
     - 452 pA
     - 4.52 nA
   * - ss
     - 117.5
     - -617.6 to 1003
     - 45.6 pA
     - 456 pA
     - 4.56 nA
   * - ff
     - 88.88
     - -821.6 to 1158
     - 45.9 pA
     - 459 pA
     - 4.59 nA

Overload recovery
-----------------

After a 1 nA step of either sign the integrator saturates, and the servo slews until vint is
back within 50 mV of vref. The times are from the model bench of the same run, on the model
with the integrator's output limits. The last column is the figure that the recover row judges.

.. list-table::
   :header-rows: 1

   * - corner
     - +1 nA step (ms)
     - -1 nA step (ms)
     - recovery (ms)
   * - tt
     - 90.92
     - 61.69
     - 90.92
   * - ss
     - 134.7
     - 88.38
     - 134.7
   * - ff
     - 57.97
     - 43
     - 57.97

Plots
-----

The plots are drawn from the data that the ac, noise and wake benches of the same run write.

.. figure:: datasheet_zt.png

   Transimpedance against frequency at each corner (ac bench). The legend gives the -3 dB point read from the plotted data.

.. figure:: datasheet_noise.png

   Input-referred current noise density at zero leakage (noise bench), with its integral from 100 Hz to 100 kHz.

.. figure:: datasheet_wake.png

   Output after power-down is released with 1 nA at the input (wake bench). The dashed lines mark the rise of ready.

.. figure:: gdc_core_layout.png

   The drawn G_DC core, gdc_core.
