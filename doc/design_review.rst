Design review
=============

The plan was reviewed once before any circuit design, by reviewers who saw only the
specification and the plan. A second set of cases came later from reading the plan against
the specification. Each finding below was checked against the circuit as it now stands. No
limit was eased for any of them.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - VHI is about 2.1 V (2.2 V at ss_cold), so an npn follower would need its base near 3 V.
       The rail collapses and the output CE saturates.
     - serious
     - VHI, VLO and VCB1 are sg13_hv pMOS source followers pulled up through rsil, each inside
       a slow error-amplifier loop that compares a Vbe replica against an rsil tap of VCC.
     - ``function`` prints ``vhi_v``, ``emitter_out_v`` and ``vce_ce_out_v`` at every corner;
       rows ``gain``, ``vce_max`` and ``bias_pm`` (the rail loops are probed by ``bias_loop``);
       ``make crossings`` (``doc/runs/crossings.txt``).
   * - 2
     - A beta helper with its collector at VCC sees 1.6 to 1.8 V, and a helper-fed reference
       two junction drops.
     - serious
     - Every beta helper is an sg13_hv nMOS. Each reference has an rsil drop in its collector.
     - Row ``vce_max`` over every HBT of the bias cell and both stages, listed by name in
       ``benches/function.sp``.
   * - 3
     - The CB emitter node tied to IREF times rsil moves from 0.88 V to 1.62 V over corners.
     - serious
     - The node is set by an rsil ratio of VCC plus a Vbe replica.
     - ``function`` prints ``emitter_out_v`` and ``emitter_in_v``; row ``vce_max``.
   * - 4
     - With 15 ohm of degeneration and two Nx=1 devices the step sigma is about 0.19 dB.
     - serious
     - Four separate Nx=1 instances per steering device and 30 ohm of rsil per pair.
     - Rows ``step_mismatch`` and ``phase_mismatch`` (20 samples); ``make mismatch``
       (300 samples, ``doc/runs/mismatch.txt``: step sigma 0.065 dB on the extracted core).
   * - 5
     - With a finite Cb the fixed pairs see RFOUT in the low range and the dump pairs see the
       dump node, which moves the step and the phase.
     - serious
     - A capacitor on every steering base (300 fF since the core was drawn; see case 4 of the
       review of the first whole circuit) and a low-impedance dump node. The eight pairs are
       equal.
     - Rows ``step`` and ``phase`` at every corner; ``make admittance``
       (``doc/runs/admittance.txt``), the AC run of ``molvga_out`` alone at OUT.
   * - 6
     - Dump current returning through the damped pin decoupling adds about 22 deg of phase.
     - serious
     - The dump node has its own 5.4 pF cap_cmim fed through 2.5 ohm of rsil. Each coil's
       supply end has its own 3 pF bypass, and the damped 20 pF decoupling sits at the pin.
     - Own row ``dump_ripple`` (limit 0.05); rows ``step`` and ``phase`` with the bond wire in
       every bench; ``make crossings`` with the passives at wcs and at bcs.
   * - 7
     - With VDDD absent the range is undefined.
     - serious
     - Both level-shifter legs are gated by VDDD, with weak default pull-down and pull-up
       devices and break-before-make drivers.
     - ``function`` starts with VCC ramped and VDDD off, and prints ``off_vs_low_db`` and
       ``base_error_off_mv`` at every corner.
   * - 8
     - A Vce read with the tone on includes the swing.
     - minor
     - Vce and power are means over whole 60 GHz periods.
     - ``tests/test_function.py`` (a tone riding on a known DC level).
   * - 9
     - The bias budget did not close, and self-heating was left out.
     - minor
     - Each stage reference runs at the CE current density, with an rsil drop that puts it
       near the CE Vce.
     - Row ``power`` at tt; own row ``self_heating``; ``make selfheating``
       (``doc/runs/selfheating.txt``), which lost the operating point at 70 and 85 C (see the
       first case of the review of the first whole circuit).

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A centre-fed collector bus adds inductance between neighbouring pairs, so the fixed pairs
       take more than 2/8 of the signal. We ran the branch bench at tt on the schematic with the
       branches set to 5, 15, 25 and 35 pH from the centre out, as a stand-in for the bus. The
       phase change rose to 11.7 deg, against 5.1 deg with equal branches, so the case holds.
     - serious
     - The CE collector feeds the pairs through an H-tree, drawn with eight equal branches of
       134.8 um. Until the core was drawn the schematic carried an estimated 10 pH in every
       branch.
     - Own rows ``branch_step`` and ``branch_phase``, pending with a 'tool:' reason (Magic
       extracts no inductance); ``make layout`` exits non-zero unless the eight branches are
       equal. The branch bench, which skewed the schematic's branches by 2 pH, went with the
       schematic's ideal inductors.
   * - 2
     - OP1dB fitted to the output stage alone leaves out the compression of stage 1.
     - serious
     - The model fits both halves at each corner between their real source and load (the input
       half into the output stage's input impedance, the output half from the input half's output
       impedance) and cascades them. At ss_hot the two take about 0.5 dB each at the 1 dB point.
     - Row ``op1db`` (model bench); pytest cases of two stages in both orders in
       ``tests/test_model.py``

Review of the first whole circuit
---------------------------------

The first landing was run on draws and points that no bench used (100 fresh mismatch seeds at tt,
six extra PVT points), its S-parameter figures were recomputed independently, and its waveforms
were read at a RANGE edge and at power-up. The cases below came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - One of 100 draws at tt, ff at 2.375 V and 85 C with VDDD at 1.14 V, and ss MOS with bcs
       passives at 85 C found no operating point ("timestep too small" at the bias master).
     - serious
     - The IREF pin had no DC path except through the master's helper loop, and every bench fed
       it from an ideal current source. The benches now feed 100 uA from a source with 1 Mohm
       of output resistance, as a reference mirror has. The bias cell also gained weak bleeds on
       IB_IN and IB_OUT so that neither node is held only by its stage loop. Not closed: with
       the drawn core extracted, ngspice still loses the operating point at some points. On the
       current circuit all 300 draws at tt converge, but the self-heating sweep at tt loses
       10 C (before the span capacitor it lost 70 and 85 C instead), 7 of 20 draws at ff_hot
       are lost, and the copy with the planted range-select fault loses tt. Every start that
       converges gives the same figures, so the solution is unique; the runs differ only in the
       path of the iteration. The NaN that ngspice prints comes from the self-heated VBIC
       evaluation of a device near zero Vbe (a single npn13G2 with base and emitter at one node
       prints it, one at 0.3 V does not), and ngspice clears such a NaN only once in a run.
       Removing the four row-end dummies, merging the extracted resistor segments and shuffling
       the schematic did not change the outcome; putting the extracted MOS fingers into the
       schematic reproduced the failure at 85 C. With self-heating switched off in the CE
       devices alone, the extracted core converged at all eight temperatures. A base resistor of
       its own for each CE device and the base feed in rppd moved the lost points without
       removing them, and emitter ballast large enough to hold 70 and 85 C costs more gain than
       ss_hot has to spare (see the design notes).
     - ``make mismatch`` and ``make crossings`` (records in ``doc/runs/``). Pending
       ``op_extracted``.
   * - 2
     - A single Nx=1 reference per stage mirror gave the CE currents about 10% sigma, a gain
       sigma of 0.41 dB and S11 misses in 31 of 99 draws.
     - serious
     - Each stage reference is two separate Nx=1 draws, and the CE bases are fed through a
       base ballast (1.3 kohm and 4.3 kohm) with the reference ballast scaled by the current
       ratio. The bias master and source reference are each four ballasted draws, which takes
       the common IB spread from 3.4% to 1.0%.
     - ``make mismatch`` prints both CE currents with their sigma
   * - 3
     - molvga_out held loop probes, branch inductors and wire-load capacitors, which LVS refuses
       and extraction cannot give.
     - serious
     - The drawn cell holds kit devices only. The helper gate is its own port (IB_SENSE), and the
       output loop's probe sits in the undrawn bias cell. The branch rows stand in the pending
       list with a 'tool:' reason, and the layout script exits non-zero unless all eight
       collector-tree branches are drawn with the same length and widths (134.8 um each).
     - ``lvs`` in ``signoff/molvga_out.toml``; ``bias_pm`` on the extracted core; ``make layout``
   * - 4
     - The output node joins 32 collectors, so the 20 fF estimate was low. The first drawing
       put 104 fF on OUT, 2 fF a pair of it onto the emitter nodes. The step rose to 12.6 dB at
       ff_cold, the gain fell to 14.8 dB and the upper band edge to 60 GHz at ss_hot.
     - serious
     - OUT was redrawn on one TopMetal1 strap with grounded Metal4 over the emitter rows (55 fF
       in all, 1 fF a pair to the emitters). The steering base capacitors went from 600 to
       300 fF and the output coil from 80 to 60 pH, tuned on the extracted core.
     - Every row of ``signoff/molvga.toml`` on the extracted core; row ``step`` of
       ``signoff/molvga_out.toml``
   * - 5
     - At a RANGE edge VHI minus VLO fell to 77 mV and the output took 8 ns to settle to
       0.1 dB. At power-up the steering devices carried current at 1.75 to 1.83 V of Vce.
     - minor
     - VHI pull-up 800 ohm with a wider follower, and rail compensation split between GND and
       VCC, so the rails come up with VCC before the stage currents. That left 7.1 ns at
       ss_hot, where the rails still closed to 145 mV apart. A 4 pF capacitor across VHI and
       VLO now holds the gap near 222 mV, and both settling rows are met at every corner. The power-up Vce is still above 1.6 V for a few ns (the bias source
       reference while the IB gate node slews, and the steering devices at the end of the VCC
       ramp).
     - Own rows ``range_settle_gain`` and ``range_settle_phase`` at every corner; stretch row
       ``power_up_vce``
   * - 6
     - dump_ripple was given a limit of 0.05 that no row held.
     - minor
     - Own row ``dump_ripple``.
     - ``sparam`` at every corner
   * - 7
     - After a failed analysis the deck wrote the previous plot again, and the post script
       turned a copy of the high range into low-range figures.
     - minor
     - ``molvga/rf.py`` refuses any two sparam runs that hold the same sweep.
     - ``tests/test_rf.py`` with the decks ``tests/cases/stale_low.cir`` and
       ``tests/cases/stale_port.cir``
   * - 8
     - Every log printed a coil redefinition, a NaN in the temperature limiter and rsil vmax
       warnings.
     - minor
     - The coils are written in each match cell, so nothing is defined twice. The vmax warnings
       come from unconverged Newton iterations (the r3_cmc default vmax is 9.9e9 V) and no rsil
       is near its limits at the settled point. The NaN comes from the VBIC temperature limiter
       of self-heated devices in the first iterations. Its effect is not traced further.
     - ``function`` prints the output CE junction rise (own row ``self_heating``)
   * - 9
     - ``make`` in a fresh clone stopped at the function bench, because ``signoff sim`` judged a
       figure in mV as lacking its prefix.
     - serious
     - The figure is in the bench's ``as_printed``. ``make`` runs every bench, prints every
       table and fails only for a failed run.
     - ``make`` in a fresh clone

Review of the changed plan
--------------------------

The changes made while drawing the output stage (the IB_SENSE port and its probe, two-draw
references with base ballast, the four-draw bias master, 300 fF steering bases, two dump plates,
the 60 pH output coil, coils written in the match cells, the branch rows in the pending list and
the half-degeneration fault in the layout) were reviewed once more, by hand calculation from the
kit's model files, against the specification and a written summary of the changes. Nothing was
simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - An npn beta helper for the bias master with only base current in its emitter, and a
       source reference with no collector drop, would sit at 1.68 to 1.74 V of Vce at the fast
       corners.
     - serious
     - None needed in the circuit as committed. The summary described an npn helper that was
       tried and not kept. The master's helper is an sg13_hv nMOS, and the source reference has
       a 6 kohm collector drop.
     - Row ``vce_max``, whose list in ``benches/function.sp`` holds the master and the source
       reference
   * - 2
     - With the base ballast, a mirror reference at twice its area moves the output CE current
       only to 0.67 to 0.77 of nominal, so the planted fault aimed at the model's OP1dB may
       pass when the stage is voltage limited.
     - serious
     - A model run with both reference draws of the output mirror at Nx=2 (schematic view of
       molvga_out, ``signoff sim`` of the model bench at ss_cold on a copy of the cell outside the
       repository) gave 4.94 dBm, above the 4 dBm limit, at the corner of least OP1dB among those
       where the circuit meets the row. The slip the review proposed, the IB_OUT source at half
       its width, was planted first: in ``signoff run`` at 41dc154 it moved the model's OP1dB only
       from 7.9 to 6.9 dBm at tt and raised it at ff_cold and ff_hot, since the input stage takes
       half of the compression, and at ss_cold the faulted copy's lowest drive level no longer
       stood for small signal. The planted fault is now the diode-connected pMOS that sets both
       stage currents, drawn at twice its width: on copies of the bias cell the model gives 2.2
       dBm at tt and -1.4 dBm at ss_cold with it. While the row misses at ss_hot without any
       fault, signoff counts no catch, and the fault stands in the pending list.
     - Fault ``source_reference_double_width`` (``spec:op1db``)
   * - 3
     - The 0 V and 0 A loop probe between IB_OUT and IB_OUT_SENSE is an ideal source between
       two of the IP's blocks.
     - minor
     - Every loop, in the bias cell and in both stages, now leaves its cell as a pair of ports
       that the top level joins. The probes sit only in the bias_loop bench, in its own copy of
       the top level.
     - ``tests/test_netlists.py``; row ``bias_pm``
   * - 4
     - Equal branch lengths and widths do not bound branch inductance if some branches
       meander. 10 pH more on both fixed pairs adds about 3.3 deg of phase change.
     - minor
     - The tree is an H-tree: every branch is the same sequence of segments (4.5 x 12, 65.6 x 6,
       6 x 6, 32.8 x 4, 5.5 x 4, 16.4 x 3 and 4 x 3 um), so the branches are equal by
       construction apart from their mutual coupling. The branch rows stay pending with their
       'tool:' reason.
     - ``make layout`` prints every branch and exits non-zero if any differs

Checked and found sound in that review: the 296 fF steering base capacitors and 10.8 pF of dump
decoupling, the supply ripple with the 60 pH coil (0.033 against 0.05), the OUT node resonance
near 62 GHz, the ballast drops over the beta range (205 to 1493), the VHI pull-up recharging a
range edge in about 2 ns, the bleeds taking at most 1% of IB, the half-degeneration fault (step
10.8 dB) and the RSEL/RSELB swap (about 7 dB of gain).

Review of the span capacitor and the loop ports
-----------------------------------------------

The span capacitor across VHI and VLO and the loop port pairs were reviewed by hand calculation
from the kit's model files, against the specification and a written summary of the two changes.
Nothing was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The bias_loop bench copies the seven instance lines of the top level, and ngspice checks
       only the port count. A pair of nets swapped in the copy, or a port added in a different
       place, still runs, and bias_pm is then judged on a circuit that is not the product.
     - serious
     - A test reads both netlists, shorts each probe of the copy and requires the same
       instances on the same nets. A copy with two nets swapped in xbias, xin or xout is
       reported.
     - ``tests/test_netlists.py`` (the copy check and its three drifted copies)
   * - 2
     - A parent that leaves a loop port pair on two nets gets no warning. With a leaking gate the
       run can still converge, with VLO far from its level.
     - minor
     - The same test reads the top level and every bench that instantiates molvga_bias,
       molvga_in or molvga_out and requires each pair on one net (30 pairs today). A deck with
       LOW_ERROR and LOW_GATE apart is reported.
     - ``tests/test_netlists.py``
   * - 3
     - Only the VLO margin was given after the change. The span capacitor loads VHI as well, and
       its output pole may fall from about 31 to 19 MHz, up to 6.5 deg at a 6 MHz crossover.
     - minor
     - None needed. The bench prints every loop's margin at every corner. With the capacitor
       the VHI loop has 79.1 deg at ss_hot against 82.2 deg before, and the least margin of any
       loop is the VLO loop's.
     - Row ``bias_pm`` (``pm_high_deg`` and ``pm_low_deg`` in the bias_loop output)

Checked and found sound in that review: the gap at the edge by charge sharing (229 mV computed,
222 mV simulated), the rail common level at the edge (unchanged), the leakage at the dip at 85 C
(0.016 dB), VHI as an AC ground for the VLO loop at 4 MHz (within 8%), the VLO margin loss
(8.4 deg computed, 8.3 deg simulated), the capacitor over the cap corners (3.6 to 4.4 pF), its
DC stress (0.31 V), its area (2663 um2), its bottom plate (about 79 fF, 1.2% of a rail) and both
power-up orders (the gap only widens). The review noted that a single-loop probe cannot show a
sink-only follower cut off by a large step; the 38 mV droop at an edge leaves both followers on.


Review of the drawn core and the model
--------------------------------------

The landing with the drawn core, the model and the datasheet was run on 140 fresh mismatch draws,
its compression was traced stage by stage at ss_hot on a probed copy of the compression bench, and
its lost operating points were traced with temperature continuation. The wiring case was worked
on the schematic view with the drawn lengths estimated as inductors.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The 1.3 kohm and 4.3 kohm base feeds act as current bias. At ss_hot the mean CE currents
       fall under drive (23.62 to 23.15 mA at -12 dBm) and the bases sag 9 to 11 mV, so OP1dB is
       2.3 dBm on transistors against 4 dBm, with the load line good for 7 to 8 dBm.
     - serious
     - Each CE base takes its DC from its mirror's helper through 100 ohm, a 2 pF bypass and a
       400 pH choke in the match cell, so the mean current rises with drive. The reference
       ballasts are scaled to the 110 ohm feed.
     - Row ``op1db`` at every corner; ``make compression`` (``doc/runs/compression.txt``), the
       transistor sweep at five corners.
   * - 2
     - The model reads OP1dB 1.9 dB above the transistors at tt (7.90 against 6.04 dBm): 0.6 dB
       from short gear-integrated levels, the rest from splitting the amplifier at the
       output-stage base with linear 60 GHz terminations.
     - serious
     - The model opens the amplifier at c1, where the input stage's CB collector is close to a
       current source, so the output half keeps the interstage and the base feed at DC, below the
       band and at the harmonics. Stage runs use 2 ns levels and the trapezoidal rule.
     - Own row ``op1db_agreement`` at tt, a transistor bracket of three levels around the model's
       point, where a point outside the bracket misses the row; ``make compression`` sets the
       model beside the transistors at five corners.
   * - 3
     - Operating points are lost at ff_hot (11 of 20 fresh draws), at ss_hot (1 of 20) and at
       10 C, although each lost point has one smooth solution that temperature continuation
       reaches from both sides.
     - serious
     - Each range of every bench starts from a power-up transient, whose end a copy of the deck
       holds as nodesets (``benches/start.inc``). The circuit was not changed for it.
     - ``make mismatch`` (300 draws at tt, 100 at ss_hot, 100 at ff_hot) and ``make
       selfheating`` (-20 to 85 C), each listing any lost point; every corner of ``signoff run``.
   * - 4
     - The range-select fault's copy loses its operating point at tt, so signoff reads an error
       rather than a failed gain and counts no catch.
     - serious
     - The power-up start of case 3. The copy now converges at every corner and misses the gain
       row at three.
     - Fault ``range_select_swapped`` in ``signoff run signoff/molvga.toml``.
   * - 5
     - At 60 GHz the drawn wiring is inductance that the extraction does not see. The OUT strap
       tapped at one end (a ladder of 16.4 pH a pair) takes the step to 10.2 dB and the upper
       band edge to 62.9 GHz at tt; 30 pH in the collector tree's common path takes the lower band
       edge to 64.1 GHz.
     - serious
     - Not mended in this landing. The compact redraw with equal, short RF wiring and a wiring
       bench on a copy of the schematic with the estimated segments are planned.
     - None yet. The branch rows stand in ``signoff/pending`` with their 'tool:' reason.

Review of the choke-fed CE bias
-------------------------------

The change to the CE base bias was reviewed against the specification and a written summary of
the change, by hand calculation and on a rebuild of the bias cell from the summary's figures with
the kit's models (one core, self-heating on). Nothing of the project itself was simulated in
that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The base feed alone moves OP1dB at ss_hot from 2.3 to 5.4 dBm, and the feed now sits in
       the match cells. A model whose block runs feed the CE base otherwise gets the compression
       wrong with only 1.4 dB of margin, and the model is held to the transistors on gain alone.
     - serious
     - The model's output half holds molvga_mn_mid with its choke, bypass and 100 ohm and the
       real helper, driven at c1.
     - Own row ``op1db_agreement`` at tt; ``make compression`` at five corners.
   * - 2
     - With each steering device a single instance, the kit's 10% area draw gives a step sigma of
       about 0.5 dB (4 or 5 of 20 draws outside 12.0 plus or minus 0.6 dB on the rebuild).
     - serious if the devices were single instances
     - None needed. Each side of a pair is four Nx=1 instances with 30 ohm of rsil
       degeneration, and the change does not move the step.
     - Rows ``step_mismatch`` and ``phase_mismatch`` (20 draws); ``make mismatch``.
   * - 3
     - The phase margin was given at tt alone, and ff_cold is worse (the 100 ohm falls to about
       73 ohm at bcs and -20 C).
     - minor
     - None needed. The least margin of the stage mirror loops is 52.6 deg, at ff_cold.
     - Row ``bias_pm`` at every corner.
   * - 4
     - An AC run gets the self-heating feedback of the VBIC model backwards below about 1 MHz,
       so the loop phase reads near 180 deg there, and a margin carried up from the low end can
       read a whole turn off.
     - minor
     - The bias_loop bench takes the principal phase at each crossing.
     - Row ``bias_pm``.
   * - 5
     - Without the feed's degeneration the mirror ratio drifts more with temperature: the output
       CE current rises about 5.7% and the input CE current 6.7% from -20 to 85 C.
     - minor
     - None needed. The gain rises when hot and the power row is at typical alone.
     - ``make selfheating`` (``doc/runs/selfheating.txt``): CE currents from -20 to 85 C.
   * - 6
     - The feed is stiff at DC only. Its closed-loop impedance peaks near 300 ohm at 300 to
       450 MHz, so under an envelope near the loop's crossover the base returns partly to current
       bias.
     - minor
     - None. The specification's compression row is for a CW tone.
     - Not run. A two-tone run would show it.

Checked and found sound in that review: the CE and CB Vce (unchanged, 1.127 V at tt), the IB
node's headroom at ss_cold (0.45 V), the ballast drops against the coil's fixed resistance
(0.1 mV), the choke's loss at 60 GHz (0.23 dB at the input, 0.08 dB at the interstage), the input
coil retune (15 pH computed for the choke's 5.8 ohm), the thermal loop (0.12 to 0.23 from
transients), the rectified base current at the 1 dB point (about 1 mV across the feed) and the
start-up at ff_cold. K and abs(delta) of the whole chain, the extracted layout and the planted
faults were not checked there.

Documents against the circuit
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Datasheet and README figures predated the choke-fed bases; the RANGE port named no drive.
     - minor
     - Figures renewed from ba22242 runs; port tables ask for a CMOS gate.
     - ``signoff run``; ``make datasheet``
