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
       rows ``gain``, ``vce_max`` and ``bias_pm`` (the rail loops are probed by ``bias_loop``).
       Crossing runs are still to come.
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
     - Rows ``step_mismatch`` and ``phase_mismatch`` (20 samples). The 300-sample run
       (``make mismatch``) is not run yet.
   * - 5
     - With a finite Cb the fixed pairs see RFOUT in the low range and the dump pairs see the
       dump node, which moves the step and the phase.
     - serious
     - 600 fF on every steering base and a low-impedance dump node. The eight pairs are equal.
     - Rows ``step`` and ``phase`` at every corner. The AC run of ``molvga_out`` alone that
       prints the admittance at OUT is not written yet.
   * - 6
     - Dump current returning through the damped pin decoupling adds about 22 deg of phase.
     - serious
     - The dump node has its own 5.4 pF cap_cmim fed through 2.5 ohm of rsil. Each coil's
       supply end has its own 3 pF bypass, and the damped 20 pF decoupling sits at the pin.
     - ``sparam`` prints ``dump_ripple`` (limit 0.05); rows ``step`` and ``phase`` with the
       bond wire in every bench. The crossing run with the damping rsil at wcs is still to come.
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
     - Row ``power`` at tt. The temperature sweep of the CE current is not written yet.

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
     - The CE collector feeds the pairs through a symmetric tree. The schematic carries an
       estimated 10 pH in every branch.
     - Own rows ``branch_step`` and ``branch_phase`` (bench ``branch``), with the centre
       branches 2 pH short and the outer ones 2 pH long, at every corner.
   * - 2
     - OP1dB fitted to the output stage alone leaves out the compression of stage 1.
     - serious
     - The model will fit both stages at each corner with their real source and load, and
       cascade them.
     - Not built: listed in the pending list as ``model_op1db_both_stages``.
