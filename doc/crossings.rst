Crossings of the ranges
=======================

The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff
(1.98 V, 70 C, resistors and capacitors low). The specification's ranges also allow the crossings
below, which no sign-off corner reaches. Each block bench, and the channel's ac, noise and dcop
benches, was run once at each of them by ``make crossings``, which calls ``signoff sim
benches/crossings.toml BENCH --corner CROSSINGS --samples 0``. The channel benches and the ota_att
bench simulate the extracted gdc_core, with its nfet partners, and the schematic of every other block.
The bias, por, ota_fc, ota_miller and attenuator benches were run before G_DC's partners were added;
of these only the bias bench contains G_DC, and its figures do not depend on the pair.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.62 V
     - 70 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - 0 C
     - low
   * - ff_low_hot
     - ff
     - 1.62 V
     - 70 C
     - low
   * - tt_passives_high
     - tt
     - 1.8 V
     - 27 C
     - high
   * - tt_passives_low
     - tt
     - 1.8 V
     - 27 C
     - low

Channel rows
------------

Every channel row run here is met at every crossing. The noise row sets its own temperatures, so at
each crossing the noise bench runs at 0 and 70 C with the crossing's process, supply and passives, and
the figure is the larger of the two.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bandwidth (kHz)
     - Noise (pA)
     - Offset at 1 nA, either sign (mV)
     - Leakage read (nA)
   * - ss_hot
     - 314.5
     - 7.83
     - 3.11 to 3.13
     - 1.153
   * - ff_cold
     - 436.5
     - 9.58
     - -1.28
     - 0.897
   * - ff_low_hot
     - 437.7
     - 9.39
     - 1.99 to 2.01
     - 0.934
   * - tt_passives_high
     - 304.1
     - 8.10
     - -1.17
     - 1.165
   * - tt_passives_low
     - 450.2
     - 9.25
     - -1.30
     - 0.877

Blocks
------

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias: core current (uA), vref (V), pedestal (nA)
     - ota_fc: loop margin normal and fast (deg), psrr at 100 kHz (dB)
     - ota_miller: loop margin (deg), noise at 100 kHz (nV/rtHz)
     - ota_att: lower loop margin of vh 0.25 V above and below vref (deg), S range (V)
   * - ss_hot
     - 1.92, 0.762, 0.432
     - 89.3 and 50.4, 48.4
     - 63.6, 36.3
     - 64.2, 0.485 to 1.388
   * - ff_cold
     - 2.24, 0.670, 0.618
     - 89.3 and 87.3, 49.8
     - 62.3, 39.2
     - 62.7, 0.358 to 1.437
   * - ff_low_hot
     - 2.56, 0.785, 0.674
     - 88.5 and 66.8, 44.9
     - 61.8, 42.7
     - 62.9, 0.536 to 1.399
   * - tt_passives_high
     - 1.76, 0.699, 0.440
     - 89.9 and 91.6, 51.5
     - 64.0, 34.7
     - 65.8, 0.402 to 1.407
   * - tt_passives_low
     - 2.36, 0.701, 0.584
     - 88.6 and 79.0, 49.4
     - 61.4, 40.9
     - 60.7, 0.396 to 1.420

.. list-table::
   :header-rows: 1

   * - Crossing
     - attenuator stage 1: S range (V), ratio at 5 nA in and out
     - attenuator stage 1: loop margins at 5 nA in, 5 nA out, full swing in, full swing out (deg)
   * - ss_hot
     - 0.374 to 1.080, 5.006 and 5.003
     - 73.0, 69.5, 69.2, 66.8
   * - ff_cold
     - 0.274 to 0.958, 5.008 and 5.007
     - 74.4, 70.8, 66.4, 63.7
   * - ff_low_hot
     - 0.454 to 0.933, 5.006 and 5.006
     - 69.2, 63.5, 63.0, 63.1
   * - tt_passives_high
     - 0.303 to 1.017, 5.008 and 5.005
     - 72.0, 68.9, 71.0, 68.5
   * - tt_passives_low
     - 0.305 to 1.020, 5.008 and 5.005
     - 73.5, 71.1, 64.8, 62.5

The power-on reset's block bench ramps avdd to the corner's supply over 2 ms, lets it fall to 0.8 V
and rise again, then does the same to dvdd. Its figures are the supply at each change of ``por_n``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - avdd rising, falling (V)
     - dvdd falling, rising (V)
     - Current (nA)
   * - ss_hot
     - 1.16, not seen above 0.8 V
     - 1.13, not measured
     - 14.7
   * - ff_cold
     - 1.28, 1.12
     - 1.33, 1.41
     - 40.5
   * - ff_low_hot
     - 1.04, 0.88
     - 1.07, 1.15
     - 34.7
   * - tt_passives_high
     - 1.24, 0.97
     - 1.25, 1.34
     - 24.4
   * - tt_passives_low
     - 1.22, 1.00
     - 1.26, 1.34
     - 24.4

At ss_hot the reset did not trip while avdd fell to 0.8 V, so the bench's later measures found nothing
and signoff took no figure from the run; the values shown were read from its log, the dvdd threshold
from the time of the trip on the bench's ramp. The rising
thresholds that a power-up needs lie from 1.04 to 1.28 V on avdd and from 1.15 to 1.41 V on dvdd
wherever they were measured, below the 1.62 V of the specification's lowest supply. Detection of a slow supply fall is not a requirement of the specification;
the case stands in the pending list.
