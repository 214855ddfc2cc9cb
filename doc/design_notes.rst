Design notes
============

The whole amplifier is on transistors, and the output stage molvga_out is drawn
(``layout/molvga_out.py``) and simulated from its extraction (capacitance only). The other cells
are simulated from their schematics. Unless a note says otherwise, the figures below come from the
``signoff run signoff/molvga.toml`` run of revision ba22242, with the drawn core extracted. Values
at tt are from the function bench, averaged over 30 whole periods of the 60 GHz tone in the
high-range window.

Operating point at typical
--------------------------

The supply draws 100.9 mW at 2.5 V (function bench at tt, the larger of the two ranges). The
mirrors set 24.4 mA in the output CE and 9.3 mA in the input CE (sparam bench at tt, from the
operating point), and each CE base takes its DC from its mirror's helper through 110 ohm and a
choke. The output CE junctions sit 14.2 K above ambient and its mirror reference 12.5 K.

.. list-table:: Vce of every class of HBT, function bench, high range (low range where it differs)
   :header-rows: 1

   * - Device class
     - tt (V)
     - ff_cold (V)
   * - output CE
     - 1.101
     - 1.191
   * - steering signal device
     - 1.214 (low range 1.276)
     - 1.277 (1.333)
   * - steering dump device
     - 1.296 (low range 1.249)
     - 1.352 (1.315)
   * - output mirror reference
     - 1.102
     - 1.239
   * - input CE
     - 1.155
     - 1.236
   * - input CB
     - 1.253
     - 1.313
   * - input mirror reference
     - 1.098
     - 1.245
   * - bias master
     - 1.111
     - 1.323
   * - bias sinks for the VHI and VCB1 replicas
     - 1.072, 1.071
     - 1.179, 1.178
   * - bias sink for the VLO replica
     - 0.797
     - 0.898
   * - bias source reference
     - 0.866
     - 1.221
   * - Vbe replicas of VHI, VCB1 and VLO
     - 1.257, 1.259, 1.240
     - 1.321, 1.322, 1.392

The highest settled Vce at any corner is 1.392 V (the VLO replica at ff_cold), against 1.5 V. VHI
and VLO sit at 2.058 V and 1.748 V at tt, and the CB emitter nodes at 1.195 V (output) and 1.155 V
(input).

During power-up the highest Vce of a device carrying more than 10% of its settled current is
2.11 to 2.38 V (stretch row ``power_up_vce``, at most 1.6 V, missed at every corner). It is the
bias source reference while the stage-current gate node slews down, and the steering devices at
the end of the 10 ns VCC ramp.

Gain budget
-----------

The stages have far more gain than the plan's 11 dB each: about 22 dB of maximum stable gain per
stage at 60 GHz. The output load stays near 50 ohm for output power and the interstage match sets
the total. On the extracted core the gain is 25.0 dB at tt, 18.4 dB at ss_hot and 31.0 dB at
ff_cold (sparam), with K above 10 at every corner. The -3 dB band runs from 43.4 to 73.2 GHz at
tt, and from 39.6 to 68.6 GHz at ss_hot and 46.8 to 75.6 GHz at ff_cold.

The match was tuned on the extracted core. Run on the schematic alone (``signoff sim
signoff/molvga.toml sparam noise bias_loop --schematic --samples 0`` at ba22242), which carries
no wire loads, the band moves up: its lower edge is 53.7 GHz at tt and 56.3 GHz at ff_cold,
outside the 56 GHz limit. The rows are judged on the extracted core; the schematic view is for
reference.

The drawn core
--------------

molvga_out covers 70,830 um2 (the lvs figure ``molvga_out.area_um2``). The eight pairs sit in one
row in common centroid with the two fixed pairs at the centre, the signal and dump devices of a
pair interleaved, and a grounded dummy at each row end. The collector tree is an H-tree: every
branch from the CE to a degeneration resistor is the same sequence of segments, 134.80 um long
(``make layout`` prints each one). OUT runs on one TopMetal1 strap with grounded Metal4 over the
emitter rows; the extraction puts 55 fF on OUT, about 1 fF a pair of it to the emitter nodes and
2 fF to the dump node. The mirror helper's source leaves the core as the port BIAS, and the CE
base feed (choke, bypass and 100 ohm) sits in molvga_mn_mid outside it.

Robustness
----------

Records under ``doc/runs/`` hold the longer runs, each with the command that made it:

- ``make mismatch`` (ba22242), 300 draws of sparam at tt and 100 each at ss_hot and ff_hot on
  the extracted core: every draw converged and none misses a locked row. At tt the gain has
  0.35 dB of sigma, the step 0.062 dB and the phase change 0.175 deg; the output CE current has
  7.2% sigma and the input CE current 8.9%, up from 5.0% and 5.1% with the ballasted base feeds
  (note "Mirror spread under mismatch"). The upper band edge at ss_hot falls to 64.05 GHz in the
  worst draw.
- ``make crossings`` (ba22242): every crossing point converges on every bench and holds every
  row. The S11 stretch row misses at two of the seven points (-8.9 dB at ff, 2.375 V, 85 C and
  -7.7 dB at ff_cold with wcs passives).
- ``make admittance``: the admittance at OUT of molvga_out alone in both ranges at 60 GHz.
- ``make selfheating`` (ba22242): CE currents and junction rise from -20 to 85 C at tt. All
  eight temperatures converge, with 14.1 to 14.2 K of rise in the output CE and 23.8 to 24.9 mA
  in it.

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
  fed from the final outputs and a buffered final stage.

rsil above its current density
  The kit's rsil model warned of excess current density in the supply feeds and the dump feed
  (up to 2.25 mA/um). Every rsil that carries stage current is now sized for 0.5 mA/um.

Beta-helper loops short of phase margin
  In the whole amplifier the output mirror's helper loop had 44.7 deg at ff_cold and the VLO
  rail 47 deg at ss_hot, where the cells alone had shown more. The reference base pole and the
  off-base load were the cause. The stage mirrors now have 4.7 pF at the reference collector
  and 100 fF across the reference ballast, and the VLO error amplifier has 4 pF. The least
  margin was then 66.4 deg, and 58.1 deg after the span capacitor went in (bias_loop, ss_hot). With
  the choke-fed CE bases it is 52.6 deg, at ff_cold (notes below).

Operating point lost at ss_hot
  A stronger VLO pull-up (3.3 kohm) made ngspice fail the operating point at ss_hot: gmin and
  source stepping failed and the transient operating point stalled for over 14 minutes. We went
  back to 10 kohm and compensated the loop instead.

Operating point lost with an ideal IREF source
  One mismatch draw at tt and two crossing points (ff at 2.375 V and 85 C, ss with bcs passives
  at 85 C) found no operating point. The IREF pin had no DC path except through the master's
  helper loop while the benches fed it from an ideal current source. Every bench now feeds
  100 uA from a source with 1 Mohm of output resistance, as a reference mirror has, and the bias
  cell has weak bleeds on IB_IN and IB_OUT. All seven crossing points then converged.

Operating point lost with the drawn core
  With the core extracted, ngspice lost the operating point of the whole amplifier at points
  where the circuit has one smooth solution: mismatch draws at ff_hot (7 to 8 of 20), the
  self-heating sweep at 10 C, and tt in the copy with the range-select fault. Every start that
  converged gave the same figures, and a change anywhere in the netlist moved the lost points
  instead of removing them. Solver options, gmin, more iterations, KLU, source stepping first, a
  transient operating point with ramped supplies, partial nodesets, emitter ballast and removing
  the row-end dummies were all tried and failed somewhere.

  ngspice starts every npn13G2 at its critical junction voltage. With self-heating the first
  iterate puts the junctions 440 to 960 K above ambient, and after six iterations 95 of the 99
  devices return NaN, which is the NaN message of every run. The four grounded dummies of the
  drawn core (every terminal on GND) never converge in a plain Newton pass, even alone and from
  exact nodesets, so every operating point of the whole amplifier comes from gmin stepping.
  With 1 mS from every node to ground, the range cell and the output-stage bias sit in another
  state (at ff_hot draw 4 the output CE collectors at 0.09 V and VLO at 0.57 V), and that branch
  turns back at a fold at 2.76 uS, where the stepping stops. Whether a step jumps the fold
  depends on the draw. Every ac and noise analysis takes its operating point through this
  start, and a deck can hand it a state only as nodesets.

  Each bench now starts each range from a power-up transient from rest (``tran`` with ``uic``,
  1 us), which reaches the same solution as a temperature continuation, and runs its analyses on
  a copy of the deck that holds the end of that transient as nodesets (``benches/start.inc``,
  ``molvga/start.py``). gmin stepping then starts at the solution. The low range gets a power-up
  of its own on a plain copy of the deck, because ngspice takes nodesets as the initial state of
  a uic transient, and a RANGE step from the settled high range with the bond wires at zero
  current lost 19 of 20 draws at ff_hot. Two other forms were tried and dropped: the high range's
  nodesets for both ranges lost 2 of 20 ff_hot draws in the low range, and gmin stepping started
  at 1e-10 S (``gminfactor=1e8``) lost one draw in the high range. The model bench starts its
  whole-amplifier runs the same way, and its block runs start from those operating points.

  With the start, ``signoff sim signoff/molvga.toml sparam --corner ff_hot --samples 20`` converges
  at all 21 points, where the same run without it lost the nominal point and draws 4, 5, 8, 12,
  15, 16 and 19. The 13 draws that converged in both agree to 1e-5 in every figure. The
  self-heating sweep converges at all eight temperatures, and the range-select fault copy at all
  five corners. The function bench keeps its physical power-up from a VCC ramp. A power-up costs
  about 10 to 20 s a range, so a sparam run takes about 30 s at tt and 55 s at ff_hot.

Mirror spread under mismatch
  Each stage mirror's reference was one Nx=1 instance against eight CE instances, so the CE
  current had about 10% sigma, the gain 0.41 dB and S11 missed -10 dB in 31 of 99 draws. Each
  reference is now two separate Nx=1 draws, the CE bases are fed through a base ballast (1.3 and
  4.3 kohm) with the reference ballast scaled by the current ratio, and the bias master and
  source reference are four ballasted draws each. The CE current sigma fell to 5.0% (output)
  and 5.1% (input), and the gain sigma to 0.27 dB (mismatch record).

Output node load of the first drawing
  The first drawing put 104 fF on OUT, 2 fF a pair of it onto the emitter nodes. The step rose to
  12.6 dB at ff_cold, the gain fell to 14.8 dB and the upper band edge to 60 GHz at ss_hot. OUT
  was redrawn on one TopMetal1 strap with grounded Metal4 over the emitter rows (55 fF, 1 fF a
  pair to the emitters).

Steering base capacitors and output coil for the extracted core
  With the redrawn OUT, a sweep of the steering base capacitors at tt gave a step of 11.83,
  12.14, 12.37 and 12.48 dB at 150, 300, 600 and 900 fF: a smaller Cb lets the base follow the
  emitter and the pairs share the signal more equally. We took 300 fF, and retuned the output
  coil from 80 to 60 pH. The step now spans 11.97 to 12.20 dB over the corners.

Dump node ripple
  With one 5.4 pF plate the dump node moved 0.063 of the output swing. Two 60 um plates
  (10.8 pF) brought it to 0.019 at tt, held by the own row ``dump_ripple`` (at most 0.05).

Half-degeneration fault on the extracted core
  The planted fault first patched the schematic's degeneration resistor, which the extracted
  core no longer reads. It now patches the layout script (a pair's resistor drawn at half
  length), and ``make layout`` rebuilds the drawing before the run.

Coil defined in three cells
  Each match cell included the coil subcircuit, so every run printed "redefinition of .subckt
  coil" three times. The coils are now written in each match cell as an inductor with its Q=15
  series loss, and no subcircuit is defined twice.

Warnings in the logs
  "The temperature limiting function received NaN" comes from the self-heated VBIC evaluation of
  an npn13G2 near zero Vbe: a deck with a single device whose base and emitter sit at one node
  prints it (also at 1 uV and at -0.2 V of Vbe), one at 0.3 V does not, and with self-heating
  switched off the same device prints nothing. ngspice replaces such a NaN by zero only once in a
  run (its logarithmic temperature limiter keeps a flag), so a run that meets a second one
  fails. The r3_cmc "voltage is greater than specified by vmax" warnings come from iterations
  that have not converged (the vmax default is 9.9e9 V); at the settled point no rsil is near its
  model's limits.

S11 over corners
  The stretch row S11 (at most -10 dB from 56 to 64 GHz) was met at no corner on the extracted
  core with resistor-fed CE bases: -9.07 dB at tt and -6.07 dB at ff_cold. The input L-section
  had last been tuned before the drawn core. Since the retune for the base choke it is met at tt
  (-11.3 dB) and missed at the four other corners, worst -6.9 dB at ff_cold (signoff run at
  ba22242).

Range edges at ss_hot
  At a RANGE edge six steering bases move from VHI to VLO and six the other way, so their charge
  leaves VHI and enters VLO. With 4 pF on each rail the gap between them closed from about
  305 mV to 145 mV at ss_hot, the switched pairs leaked about 1% each at 85 C until the rails
  reopened, and the output took 7.1 ns to settle to 0.1 dB and 3.2 ns to settle to 1 deg (own rows
  ``range_settle_gain``, at most 5 ns, and ``range_settle_phase``, at most 3 ns). The charge
  closes the gap and leaves the common level alone, so the fix is a 4 pF capacitor across the
  two rails. With it the gap stays near 222 mV at ss_hot, and the output settled in 2.6 ns and
  1.9 ns at ss_hot and in 1.9 ns and 1.5 ns at tt (function bench on the extracted core, dev runs
  of the circuit at 4b79371). An 8 pF capacitor gave 2.1 ns at ss_hot, but took the VLO loop
  margin to 53 deg against 58 deg with 4 pF and 66 deg without (bias_loop at ss_hot). The
  figures of the present circuit are in the datasheet, "Range change".

Range settling with a kit buffer
  The function bench drives RANGE from an ideal 50 ps edge through 200 ohm. A copy of the bench
  with RANGE from sg13g2_buf_2 on VDDD (100 ps input edges), run at ss_hot on the circuit of
  ba22242 and not committed, gave 3.8 ns to 0.1 dB and 2.4 ns to 1 deg after the falling edge and
  2.6 ns and 2.05 ns after the rising edge, against 3.1, 1.7, 2.3 and 1.7 ns in the bench. Another
  copy with the tone left on through the rising edge gave the bench's figures to 0.05 ns. The
  0.1 dB point lies on a slow tail while the rail gap recovers (datasheet, "Range change"), so a
  few hundredths of a dB in the tail move the figure by nanoseconds. The own row
  ``range_settle_gain`` (at most 5 ns) is met in both. A larger span capacitor would shorten the
  tail at the cost of VLO loop margin (note above).

RANGE driven slowly
  RANGE is the source of the level shifter's common-gate reset device, so it sinks the shifter's
  current, and the shifter has no hysteresis. A copy of the range bench with RANGE ramped from 0
  to VDDD in 1 us through 1 kohm (range cell alone, ba22242, not committed) toggled RSEL 43 times
  over 150 ns at ff_hot while RANGE passed 0.58 to 0.66 V, and switched once at tt. The port
  tables of the README and the datasheet now ask for RANGE from a VDDD CMOS logic gate. The
  cell is unchanged.

Datasheet plots refused the records
  ``make datasheet`` drew no compression plot, because the plot's reader stopped at the levels
  that the compression record marks as failed (one at ss_cold and ss_hot, all of ff_hot), and no
  mismatch plot, because the tt mismatch record at 4b79371 predated the title the reader expects.
  The reader now leaves a failed level out and names the count in the plot's footer, and leaves
  out a corner with fewer than two levels that ran (``tests/test_plots.py``). The mismatch records
  were rerun at ba22242.

Rail decoupling and range changes
  A range change moves about 0.55 pC of base charge from VHI to VLO. We first tried 20 pF of
  decoupling on each rail, but it cut the rail loops' margin to 31 to 35 deg, so the rails keep
  4 pF each (split between GND and VCC) and the 4 pF span capacitor above holds their gap. The
  function bench places its windows about 98 ns after each edge, and reads the settling over
  7 ns after each edge, longer than either settling limit.

Input match after the real bias
  The first cut of the input L-section gave S11 of -3.8 dB at tt once the mirror ballast and the
  eight Nx=3 CE devices replaced the stage models used to size it. A sweep of the series coil
  and both capacitors gave 118 pH, 200 fF and 65 fF, with S11 of -10.8 dB at tt on the schematic
  of that time.

Function bench stopped by an unsettled edge
  The function bench read 6.5 ns after each RANGE edge, and its post script stopped with an error
  when the tone had not settled by then. At ss_hot the gain takes 7.1 ns, so the post script
  failed and every function row at ss_hot (vce_max, function_step, power_up_range,
  power_up_bases, the settling rows and self_heating) read no value, which failed CI. The bench
  then read 10 ns after each edge (7 ns since the span capacitor), and an edge still moving at
  the end gives the span itself, a lower bound above both settling limits, so that only its
  settling row misses.

Half-degeneration fault lost at ff_hot
  The planted fault (one pair's degeneration resistor drawn at half length) dropped the step to
  10.4 to 10.8 dB at four corners, but its copy lost the low-range operating point at ff_hot, so
  signoff read an error there rather than a failed step and counted the fault as not caught. The
  cause is the operating-point failure above. Since the span capacitor went in, the faulted copy
  converges at all five corners and its step reads 10.37 to 10.77 dB (sparam, a copy of the
  committed circuit with the patch applied). Its mismatch draws at ff_hot then lost the
  operating point in 8 of 20, before the benches started from a power-up.

Block runs lost at the hot corners
  The model's block runs first started from nothing, like every bench. At ss_hot and ff_hot a
  sensitivity run (one pair's devices at 1.1 times their area) lost its operating point, and so
  did the model run with the doubled mirror reference at ss_hot. Every block run now starts
  from the whole amplifier's operating point in the same range at the same corner (``.nodeset``
  on every node, thermal nodes included). Opening the amplifier at c1 moves its DC nodes little,
  since the interstage feeds its own side of c1 and the model holds the input stage's side at its
  DC voltage.
  Both hot corners then converge, ff_hot through gmin stepping at each analysis. The whole
  amplifier's own run still starts from nothing and stays under ``op_extracted``.

Compression runs too slow
  With both halves in one transient, nine to twelve drive levels took about 8 minutes at tt,
  and the model bench runs at five corners and again under the planted fault. Each half now
  runs alone, the input half without the output stage (its heaviest part). The trapezoidal
  method with 1 ps steps was tried and was no faster, and its sampling read the tone 1.1% low.
  Since the model runs twelve levels of 2 ns with the trapezoidal rule at 0.5 ps, the input half
  takes about 1 minute and the output half about 3.3 minutes on one core. The bench takes
  8.7 minutes at tt, of which the transistor bracket is 1.7 minutes and the mismatch
  sensitivity runs 1.8 minutes, and 4.6 minutes at ss_hot (model runs of ``make compression`` at
  964d9d3, three corners at a time).

Output compression at ss_hot
  With resistor-fed CE bases (1.3 kohm for the output stage, 4.3 kohm for the input stage) the
  model gave 2.9 dBm of OP1dB at ss_hot against the 4 dBm limit, and the transistors 2.3 dBm. The
  gain there is 17 dB and both stages take about half of the 1 dB. Three bias-current attempts
  within the 110 mW limit stayed below it on the model at ss_hot: the input CE at 12 mA
  (3.8 dBm), the output CE at 28 mA (3.7 dBm), and both at 10.5 and 26 mA (3.9 dBm). Their record
  and patches (``make op1db-attempts`` at 5be8189) were removed once the row was met. The current
  was not the limit. The feeds act as current bias, so under drive the mean current cannot rise,
  the base falls by 6 to 10 mV at the 1 dB point, and the gain compresses early. The load line
  leaves room for 7 to 8 dBm.

  Each CE base now takes its DC from its mirror's helper at low impedance, and a coil keeps RF off
  the bias. A 400 pH choke (151 ohm at 60 GHz) in molvga_mn_in and molvga_mn_mid runs from the
  base to a 2 pF bypass, and 100 ohm of rsil joins the bypass to the helper's source, which is
  now the port BIAS of molvga_in and molvga_out. The feed is 110 ohm at DC, and the reference
  ballasts were scaled to 1.32 kohm and 495 ohm to keep the mirror ratios. The mean current now
  rises with drive. Two trials came first: both feeds and ballasts at a tenth gave 4.6 dBm on
  transistors at ss_hot, and the choke straight on the helper's source cost the mirror loops
  their margin (next note). The series coil of the input L-section went from 118 to 134 pH for
  the choke's shunt (S11 -11.3 dB at tt).

Mirror loops with a stiff base feed
  With the choke's cold end on the helper's source, that node (about 1/gm of the helper) also
  carried the 2 pF bypass, the interstage's 2 pF DC block and the CE input, which put a pole near
  the mirror loops' 240 to 300 MHz crossover. The input and output mirror loops had 40 and 38 deg
  at tt against 45 deg (bias_loop). Twice the compensation at IB gave 51 and 37 deg, three times
  the helper's bleed 48 and 38 deg, the bypass at 0.5 pF 55 and 41 deg, and no bypass 66 and
  42 deg. 100 ohm between the bypass and the helper's source gave 59 and 64 deg, and 300 ohm 79
  and 84 deg (these trials with the reference ballasts not yet scaled). With 100 ohm and the
  scaled ballasts the loops have 57 and 58 deg at tt and at least 52.6 deg at every corner
  (ff_cold, bias_loop at 32258fe). The 100 ohm costs 1 mV of base shift at the 1 dB point.

Bias loop margin read from the low end
  In an AC run the kit's self-heated npn13G2 turns the mirror loops' phase by about 180 deg below
  1 MHz, while transients of the same loops settle cleanly. The bench carried the phase up from
  1 kHz with ``cph``, so a loop could read a whole turn off at its crossing. The margin now takes
  the principal phase at each crossing. The figures of this circuit did not move.

Noise figure with the base chokes
  The noise figure rose from 4.0 to 4.7 dB at tt and from 5.9 to 6.5 dB at ss_hot (noise bench),
  against the 8 dB stretch limit. The input choke, a coil with Q of 15, is a 2.3 kohm shunt at
  the CE base at 60 GHz where the old feed was 4.3 kohm, and the retuned input match moved the
  source impedance. A larger choke was not tried, since its self-resonance is not modelled.

Lowest drive level in the faulted copy
  The model takes its lowest drive level (-32 dBm) as small signal and stops when the next one
  (-27 dBm) differs from it by more than 0.05 dB. With the planted fault (both CE currents
  halved) the input half at ff_cold compresses by 0.051 dB at -27 dBm, so that run stopped with
  an error (CI run of 1287180). The circuit itself stays inside the check there, but only just
  (0.027 dB in the input half and 0.043 dB in the output half). The levels now start at -40 dBm
  with the check against -34 dBm, where a stage compresses about a quarter as much as at
  -28 dBm. The faulted copy at ff_cold now gives a figure, 10.47 dBm against 11.17 dBm without
  the fault (model bench on a copy of 77d038f with the fault's patch applied), and its input half
  reads 0.012 dB between the two lowest levels and its output half 0.017 dB.

Highest drive level in the faulted copy
  With the CE bases fed through chokes, the faulted copy's input half at tt compresses by at most
  0.81 dB and then recovers as its mean current rises. Up to -8.5 dBm the cascade compressed by
  0.96 dB, so the model stopped with an error at tt (model bench on a copy of 77d038f with the
  fault's patch applied). Two levels more, at -6.5 and -4.5 dBm, give 10.32 dBm there, and the
  transistor bracket 10.40 dBm. They add about 15% to the stage runs and leave OP1dB at ss_hot
  and ff_cold unchanged.

Model optimistic on compression
  On the circuit with resistor-fed CE bases the model read OP1dB 1.9 dB above the transistor
  sweep at tt (7.9 against 6.0 dBm) and 0.6 dB above it at ss_cold (5.8 against 5.3 dBm;
  ``make compression``). Measured on that circuit at tt, levels of 2.5 ns in place of 0.6 ns
  took 0.3 dB off the model's figure (7.59 dBm), the trapezoidal rule in place of gear 0.3 dB
  (7.58 dBm), and both 0.6 dB (7.26 dBm). The remaining 1.2 dB came from the split at the
  output-stage base: inside the amplifier the output stage compressed 0.44, 0.89 and 1.66 dB at
  base amplitudes of 45, 63 and 87 mV, and in the model's output half 0.27, 0.49 to 0.78 and
  1.23 dB.

  The cause is the base node's termination below the band. The model drove the output half
  through 1 nF from a resistor and a coil or capacitor fitted at 60 GHz. Over a level, that
  capacitor holds the base's mean voltage, while in the amplifier the base feed lets it fall
  under drive, so the real stage compresses earlier. Trials on the present circuit at tt, each a
  transient of 2.5 ns levels read at a base amplitude of 95 mV (schematic cells, molvga_out
  extracted), show which termination matters:

  .. list-table::
     :header-rows: 1

     * - Output stage driven as
       - Compression (dB)
       - Fall of the base's mean voltage (mV)
       - Base voltage at 120 GHz (mV)
     * - inside the whole amplifier
       - 1.10
       - 2.3
       - 11.6
     * - output half from c1, Norton source at 60 GHz
       - 1.09
       - 2.4
       - 10.5
     * - the same, cold end of the base choke held by 1 nF
       - 0.93
       - 0.3
       - 10.3
     * - split at b2, 60 GHz source through 1 nF, ideal DC feed
       - 1.01
       - 1.8
       - 9.5
     * - split at b2, with the base choke, its bypass and 100 ohm to the helper
       - 1.04
       - 2.3
       - 9.1

  Holding the base's mean voltage takes 0.17 dB off the compression, and the harmonic
  termination the last 0.05 dB. The model therefore opens the amplifier at c1, the input stage's
  CB collector, which is close to a current source (700 ohm and 30 fF at 60 GHz at tt). The
  output half keeps the interstage and the choke-fed base, so the base sees its real
  terminations at DC, below the band and at every harmonic, and it is driven by the input
  half's Norton equivalent, a tone current in parallel with that admittance. The input half
  keeps the interstage as its load, ended at b2 by the output stage's input impedance. Both
  halves run twelve levels of 2 ns with the trapezoidal rule. In the trials the output half
  settled within 0.01 dB 1.3 ns into a level, and the whole amplifier's gain at -14.5 dBm after
  2.5 ns came within 0.01 dB of the compression bench's after 8 ns.

  .. list-table:: Output 1 dB compression point, model against the transistor sweep
     :header-rows: 1

     * - Corner
       - Model (dBm)
       - Transistors (dBm)
       - Model less transistors (dB)
     * - tt
       - 9.14
       - 9.19
       - -0.05
     * - ss_cold
       - 7.60
       - 7.60
       - 0.00
     * - ss_hot
       - 5.74
       - 5.69
       - 0.04
     * - ff_cold
       - 11.17
       - 11.29
       - -0.12

  Both columns come from ``make compression`` at 964d9d3 (the compression record, schematic cells
  with molvga_out extracted): the model bench at each corner and the transistor sweep of 8 ns
  levels 1 dB apart. The model bench's own bracket at tt gives 9.12 dBm on transistors
  (``op1db_error_db`` 0.02 dB). At ff_hot the whole amplifier lost its operating point in every
  run (``op_extracted``), so neither the model nor the sweep gives a figure there.

Model bench without DC at the output-stage base
  Once both CE stages took their base bias through a choke in the match cells, the output CE's
  base got its DC through molvga_mn_mid. The model still opened the amplifier at b2 and drove
  the output half through 1 nF, so that base had no DC at all, and the interstage's choke fed
  the input half's 50 ohm port from the output mirror's helper instead. The model now opens the
  amplifier at c1 (see the note above). The input stage's side of c1 is held at its DC voltage in
  the whole amplifier by an ideal source behind 1 uH for the AC runs, and the interstage keeps its
  own collector feed.

Output half unsettled far past the 1 dB point
  At ff_cold the output half's gain still moved by up to 0.92 dB within the last 0.25 ns of the
  levels from -12.5 dBm up, 6 dB past the model's 1 dB point at -18.9 dBm (model bench at
  e55b7df). Those levels lie beyond the compression point and barely touch its interpolation,
  but they set ``compression_drift_db``. The figure now covers only the levels up to the first
  one past the 1 dB point, as the compression record does, and on that run reads 0.002 dB.

Agreement row judged beyond tt by signoff sim
  ``op1db_agreement`` holds at tt alone, where the model runs its transistor bracket. ``signoff
  sim`` with ``--corner`` judges every row at the corners named, so at the other corners it
  reports the row as not measured. The compression record reads the model's runs rather than
  its rows, so that does not count there as a failed run.

Lowest sweep level read low at the slow corners
  In the compression record at 964d9d3 the -45 dBm level failed at ss_cold and ss_hot, because
  its source tone read 0.104 and 0.105 dB below the level against the 0.1 dB that the post
  script allows. At so small a drive the trapezoidal rule took steps up to the 2 ps limit, and the
  linear interpolation of the Fourier integral loses more of a tone sampled that coarsely. The
  bench now holds steps to 1 ps. The -45 dBm level at ss_hot then read within the check, and
  -12 dBm gave the same gain (17.393 dB) in the same time (``signoff sim
  signoff/runs/molvga_runs.toml compression --corner ss_hot --at pin_dbm=-45,-12``). The record
  was not rerun.

First OP1dB fault too weak
  The IB_OUT source at half its width, the slip first planted for the model, moved OP1dB only
  from 7.9 to 6.9 dBm at tt and raised it at ff_cold and ff_hot, because the input stage takes
  half of the compression (``signoff run`` at 41dc154). The planted fault is now the stage
  current reference at twice its width, which halves both CE currents.

Gear damping in the compression sweep
  With the configuration's gear integration, the sweep read the gain at -40 dBm 0.28 dB low at tt
  against the AC run. The compression bench sets the trapezoidal method, which agrees within
  0.06 dB and runs faster. The model's transients first kept gear and normalised each stage to
  its lowest level, but gear also damps the compression, so the model's stage runs and its
  transistor bracket now set the trapezoidal method too (``tran_gain_error_db`` 0.05 dB at tt).

Bias bench lost at zero supply
  After the span capacitor went in, the bias bench lost its operating point at tt and with the
  passives at wcs and at bcs in the crossing runs. The bench ramped VCC from zero, so its
  operating point was taken at zero supply, where every junction sits at zero bias and the
  self-heated npn13G2 returns NaN. The bench now starts powered and takes its figures after
  5 us, as before. All seven crossing points converge on it (crossing record).

Range-select fault lost at tt
  Since the span capacitor went in, the copy with the planted range-select fault (RSEL and
  RSELB swapped at the range cell) lost its operating point at tt, so signoff read an error
  there rather than a failed gain row and counted the fault as not caught. The cause was the
  operating-point failure above. With the power-up start the copy converges at all five corners
  and its high-range gain misses 14 dB at tt, ss_cold and ss_hot (12.9, 11.0 and 6.5 dB; sparam
  on a copy with the patch applied).

Loop probes in the IP
  Every bias loop was broken for ``bias_loop`` by a 0 V and a 0 A source inside molvga_bias and
  molvga_in, ideal elements inside the IP. Each loop now leaves its cell as a pair of ports
  (IREF and HELPER_GATE, each ERROR and its GATE, IB and IB_SENSE), the top level joins each
  pair, and the bench holds a copy of the top level with a probe between the two ports of each
  pair. ``tests/test_netlists.py`` checks that every deck joins each pair and that the bench's
  copy, with its probes shorted, is the product's top level.

Slow start-up
  The bias cell takes about 250 ns to settle after VCC is up, because 100 uA charges the 2 pF on
  IREF and the rail amplifiers slew into their compensation. The function bench therefore gates
  its tone to short windows, so the power-up runs with large steps (about 30 minutes a corner).

Reference Vce above the CE Vce
  With a 500 ohm collector drop the output mirror reference sat at 1.50 V against 1.12 V on the
  CE. A wider nMOS helper and a 325 ohm drop bring it to 1.16 V at tt.
