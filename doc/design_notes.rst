Design notes
============

The whole amplifier is on transistors and works at every corner on the schematic. The figures
below come from the ``signoff run signoff/molvga.toml`` run of this revision, on the schematic
(no layout is drawn yet). Values at tt are from the function bench, averaged over 30 whole
periods of the 60 GHz tone in the high-range window.

Operating point at typical
--------------------------

The supply draws 37.2 mA at 2.5 V (93.0 mW, function bench at tt). The mirrors set about
24 mA in the output CE and 9 mA in the input CE, and the bias cell draws 3.5 mA (bias bench at tt).

.. list-table:: Vce of every class of HBT, tt, high range (low range where it differs)
   :header-rows: 1

   * - Device class
     - Vce (V)
     - At ff_cold (V)
   * - output CE
     - 1.105
     - 1.197
   * - steering signal device
     - 1.203 (low range 1.272)
     - 1.266 (1.329)
   * - steering dump device
     - 1.296 (low range 1.249)
     - 1.350 (1.315)
   * - output mirror reference
     - 1.190
     - 1.315
   * - input CE
     - 1.157
     - 1.238
   * - input CB
     - 1.254
     - 1.313
   * - input mirror reference
     - 1.168
     - 1.310
   * - bias master
     - 1.132
     - 1.344
   * - bias sinks for the VHI and VCB1 replicas
     - 1.134
     - 1.223
   * - bias sink for the VLO replica
     - 0.858
     - 0.941
   * - bias source reference
     - 0.879
     - 1.218
   * - Vbe replicas of VHI, VCB1 and VLO
     - 1.258, 1.259, 1.238
     - 1.321, 1.322, 1.385

The highest Vce at any corner is 1.385 V (the VLO replica at ff_cold), against 1.5 V. The CB
emitter nodes sit at 1.197 V in the output stage and 1.157 V in the input stage at tt, and VHI
and VLO at 2.058 V and 1.747 V.

Gain budget
-----------

The stages have far more gain than the plan's 11 dB each: about 22 dB of maximum stable gain per
stage at 60 GHz. We kept the output load near 50 ohm for output power and let the interstage
match set the total. The result is 24.4 dB at tt, 18.6 dB at ss_hot and 29.6 dB at ff_cold
(sparam), with K above 11 at every corner. The -3 dB band is wide (about 41 to 80 GHz at tt),
so the band rows hold with margin at every corner.

Design failures met
-------------------

Range cell in the high range with VDDD absent
  The function bench ramps VCC with VDDD at 0 V and RANGE already high. The range cell came up
  in the high range at every corner, with the shifter node at 1.35 to 1.86 V. Leakage of the
  192 um enable device and of the keepers beat the 1 uA default pull-down. We added a VDDD
  detector (a ratioed inverter with a 0.5 uA pull-up) that clamps both shifter nodes to the low
  range while VDDD is absent. Own rows ``power_up_range`` and ``power_up_bases`` now hold it.

Range drivers too weak for the base switches
  The base switches must be 30 um wide so that rail plus switch stays under 500 ohm at the VLO
  level (a 4 um switch is 1.9 kohm). The first drivers, sized for 4 um switches, settled in 1.5 to
  2.5 ns and let the outputs overlap by 60 to 150 ps. The cell now has early inverters, a latch
  fed from the final outputs and a buffered final stage. It settles in 1.33 ns at ss_hot with at
  least 79 ps of break-before-make gap (range bench, all corners).

rsil above its current density
  The kit's rsil model warned of excess current density in the supply feeds and the dump feed
  (up to 2.25 mA/um). Every rsil that carries stage current is now sized for 0.5 mA/um.

Beta-helper loops short of phase margin
  In the whole amplifier the output mirror's helper loop had 44.7 deg at ff_cold and the VLO
  rail 47 deg at ss_hot, where the cells alone had shown more. The reference base pole and the
  off-base load were the cause. The stage mirrors now have 4.7 pF at the reference collector
  and 100 fF across the reference ballast, and the VLO error amplifier has 4 pF. The least
  margin is 57.2 deg (bias_loop, ff_cold).

Operating point lost at ss_hot
  A stronger VLO pull-up (3.3 kohm) made ngspice fail the operating point at ss_hot: gmin and
  source stepping failed and the transient operating point stalled for over 14 minutes. We went
  back to 10 kohm and compensated the loop instead.

Rail decoupling and range changes
  A range change moves 1.1 pC of base charge between VHI and VLO. We tried 20 pF of decoupling on
  each, but it cut the rail loops' margin to 31 to 35 deg, so the rails keep 4 pF. They recover
  in about 100 ns after a change, and the function bench places its windows 98 ns after each
  edge.

Slow start-up
  The bias cell takes about 250 ns to settle after VCC is up, because 100 uA charges the 2 pF on
  IREF and the rail amplifiers slew into their compensation. The function bench therefore gates
  its tone to three windows, so the power-up runs with large steps (4.7 minutes a corner).

Input match after the real bias
  The first cut of the input L-section gave S11 of -3.8 dB at tt once the mirror ballast and the
  eight Nx=3 CE devices replaced the stage models used to size it. A sweep of the series coil
  and both capacitors gave 118 pH, 200 fF and 65 fF, with S11 of -10.8 dB at tt. The stretch row
  still misses at ff_cold (-8.1 dB).

Reference Vce above the CE Vce
  With a 500 ohm collector drop the output mirror reference sat at 1.50 V against 1.12 V on the
  CE. A wider nMOS helper (40 um) and a 650 ohm drop bring it to 1.19 V at tt.
