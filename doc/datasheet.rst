molvga datasheet
================

molvga is a two-range V-band driver amplifier IP for the transmit chain of a 60 GHz radio on IHP
SG13G2. It sits between the upconverter and the power amplifier. A CE-CB input stage drives a
CE-CB output stage whose common-base device is split into eight equal steering pairs. In the low
range six pairs send their current to a dump node at the supply, so the gain steps down by
20·log10(4) = 12.04 dB without trim, and the CE current, and with it the input match, stays the
same in both ranges.

- 23.2 dB of gain at 60 GHz in the high range (typical), at least 17.0 dB over the corners
- 12 dB range step set by device ratio, 12.14 dB typical, 11.97 to 12.27 dB over corners and mismatch
- 6.0 deg phase change between ranges (typical), at most 7.8 deg
- unconditionally stable from 1 to 110 GHz in both ranges at every corner (K at least 12.9)
- 50 ohm input and output, DC blocked
- one 2.5 V supply at 98.6 mW (typical); a 1.2 V logic input selects the range and the
  amplifier falls back to the low range while the logic supply is absent
- drawn output stage of 70,830 um2, extracted and signed off with KLayout DRC and netgen LVS

Sources of the figures
----------------------

Every figure below names its source:

- *extracted*: ``signoff run signoff/molvga.toml`` at revision 41dc154, with molvga_out drawn and
  extracted (capacitance only) and the other cells from their schematics. Typical is tt,
  2.5 V, 27 C. The worst is over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and,
  where marked, 20 fixed-seed mismatch draws at tt.
- *schematic*: ``signoff sim signoff/molvga.toml sparam noise bias_loop --schematic --samples 0``
  at the five corners on revision 1714c27, whose circuit is the same. The function and model
  benches were not run on the schematic view.
- *model*: the model bench (``molvga/model.py``) in the same signoff run, from block runs of the
  extracted core at each corner.
- *records*: ``make mismatch``, ``make compression`` and ``make op1db-attempts`` under
  ``doc/runs/``, each naming its command and revision.
- *curves*: ``molvga/plots.py``, whose footer on each PNG names the runs it drew. The
  S-parameter, step, phase and settling curves come from ``make datasheet`` at revision a8ffd28,
  whose circuit is the one above; the compression curve comes from a model run at tt at revision
  5be8189 and the compression record.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - in
     - 50 ohm RF input, DC blocked by 200 fF
   * - RFOUT
     - out
     - 50 ohm RF output, DC blocked by 3 pF
   * - VCC
     - supply
     - 2.5 V ± 5%, through a bond wire of about 0.5 nH; 20 pF of damped decoupling on chip
   * - VDDD
     - supply
     - 1.2 V ± 10% logic supply of the range input
   * - GND
     - supply
     - ground
   * - IREF
     - in
     - 100 uA reference current pushed into the pin from a source of at least 1 Mohm
   * - RANGE
     - in
     - VDDD-level logic; high selects the high range, low or VDDD absent the low range

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - VCC
     - 2.375 V
     - 2.5 V
     - 2.625 V
   * - VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature of the die (ambient of the runs)
     - -20 C
     - 27 C
     - 85 C
   * - IREF
     -
     - 100 uA
     -
   * - Source and load impedance
     -
     - 50 ohm
     -

Performance
-----------

Locked rows of the specification, at 60 GHz unless stated. Extracted and model figures come from
the signoff run named above; the schematic figures from the schematic run. A blank cell was not
run.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 20 20 8

   * - Row
     - Limit
     - Extracted, tt
     - Extracted, worst
     - Schematic, worst
     - Bench
   * - Gain, high range
     - at least 14 dB
     - 23.2 dB
     - 17.0 dB (ss_hot)
     - 18.9 dB (ss_hot)
     - sparam
   * - -3 dB band, high range
     - 56 to 64 GHz inside
     - 44.8 to 77.8 GHz
     - lower edge 47.2 GHz (ff_cold), upper edge 73.9 GHz (ss_hot)
     - lower edge 60.7 GHz (ff_cold), missed at three corners
     - sparam
   * - Range step
     - 12.0 ± 0.6 dB
     - 12.14 dB
     - 11.97 dB (ss_hot), 12.20 dB (ff_cold); 12.00 to 12.27 dB over 20 mismatch draws
     - 12.27 to 12.32 dB
     - sparam
   * - Phase change between ranges
     - at most 10 deg
     - 6.0 deg
     - 7.8 deg (ss_hot); 6.5 deg over 20 mismatch draws
     - 6.7 deg (ss_hot)
     - sparam
   * - K, high and low range, 1 to 110 GHz
     - above 1
     - 29.9, 76.0
     - 12.9, 39.5 (ff_cold)
     - 15.2, 39.4 (ff_cold)
     - sparam
   * - abs(delta), high and low range, 1 to 110 GHz
     - below 1
     - 0.93, 0.92
     - 0.95, 0.92 (ff_cold)
     - 0.95, 0.92 (ff_cold)
     - sparam
   * - Supply power (tt only)
     - at most 110 mW
     - 98.6 mW
     -
     -
     - function
   * - Highest DC Vce of any HBT
     - at most 1.5 V
     - 1.30 V
     - 1.39 V (ff_cold)
     -
     - function
   * - Transient gain from power-up (tt only)
     - at least 14 dB
     - 22.7 dB
     -
     -
     - function
   * - Transient range step
     - 12.0 ± 0.6 dB
     - 12.10 dB
     - 11.93 dB (ss_hot), 12.17 dB (ff_cold)
     -
     - function
   * - Phase margin of the bias loops
     - at least 45 deg
     - 61.8 deg
     - 58.1 deg (ss_hot)
     - 58.2 deg (ss_hot)
     - bias_loop
   * - Output 1 dB compression (model)
     - at least 4 dBm
     - 7.9 dBm
     - **2.9 dBm (ss_hot), missed**
     -
     - model
   * - Model against transistors, gain in both ranges
     - at most 0.5 dB
     - 0.03 dB
     - 0.05 dB (ff_cold)
     -
     - model
   * - S11, 56 to 64 GHz, both ranges (stretch)
     - below -10 dB
     - -9.1 dB, missed
     - -6.1 dB (ff_cold), missed
     - -6.1 dB (ff_cold), missed
     - sparam
   * - Noise figure (stretch)
     - below 8 dB
     - 4.0 dB
     - 5.9 dB (ss_hot)
     - 5.5 dB (ss_hot); ff_hot lost its operating point
     - noise

Rows of our own, extracted:

.. list-table::
   :header-rows: 1
   :widths: 44 16 14 18 8

   * - Row
     - Limit
     - tt
     - Worst
     - Bench
   * - Dump-node ripple against RFOUT, low range
     - at most 0.05
     - 0.019
     - 0.020 (ff_hot)
     - sparam
   * - Gain with VDDD absent against the low range
     - -1 to 1 dB
     - -0.03 dB
     - -0.08 dB (ss_hot)
     - function
   * - Steering bases against their rail with VDDD absent
     - at most 50 mV
     - 1.2 mV
     - 4.0 mV (ss_hot)
     - function
   * - Output within 0.1 dB after a RANGE edge
     - at most 5 ns
     - 1.9 ns
     - 2.6 ns (ss_hot)
     - function
   * - Output phase within 1 deg after a RANGE edge
     - at most 3 ns
     - 1.5 ns
     - 1.9 ns (ss_hot)
     - function
   * - Junction rise of the output CE
     - at least 5 K
     - 14.0 K
     - 12.6 K (ss_hot)
     - function
   * - Highest Vce of a conducting HBT at power-up (stretch)
     - at most 1.6 V
     - 2.26 V, missed
     - 2.39 V (ff_cold), missed
     - function
   * - Step of molvga_out alone (``signoff/molvga_out.toml``)
     - 12.0 ± 0.6 dB
     - 12.11 dB
     - 11.95 dB (ss_hot), 12.18 dB (ff_hot)
     - out

The branch rows (step and phase with the collector-tree branches skewed by 2 pH) are not
simulated: Magic extracts no inductance. The layout script draws the eight branches as the same
sequence of segments and fails if any differs.

Output power and compression
----------------------------

The output 1 dB compression point is a row of the model. The model fits the compression of each
stage at each corner from a short transient between the stage's real source and load, and
cascades the two. The transistor points come from ``make compression``, a power sweep of the
whole amplifier held 8 ns at each level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (model)
     - Input 1 dB point (model)
     - OP1dB (model)
     - OP1dB (transistors)
   * - tt
     - 23.1 dB
     - -14.2 dBm
     - 7.9 dBm
     - 6.0 dBm
   * - ss_cold
     - 21.6 dB
     - -14.7 dBm
     - 5.8 dBm
     - 5.3 dBm
   * - ss_hot
     - 17.0 dB
     - -13.2 dBm
     - 2.9 dBm
     - not run
   * - ff_cold
     - 28.7 dB
     - -16.9 dBm
     - 10.9 dBm
     - not run
   * - ff_hot
     - 24.4 dB
     - -14.2 dBm
     - 9.2 dBm
     - not run

Note that on the circuit of these figures the model read OP1dB 1.9 dB above the transistors at
tt and 0.6 dB above them at ss_cold. Its split at the output-stage base held that base's mean
voltage through each drive level, and its levels were short and integrated with gear (design
notes, "Model optimistic on compression"). The model now opens the amplifier at the input
stage's cascode collector. On the circuit whose CE bases take their bias through chokes it comes
within 0.12 dB of the transistor sweep at tt, ss_cold, ss_hot and ff_cold, and gives 5.74 dBm at
ss_hot (compression record, ``make compression`` at revision 964d9d3). The row stands in the
pending list with the figure of the run above.

.. image:: compression.png
   :width: 85%

Model against transistors
-------------------------

.. list-table:: Model bench at every corner (``signoff run``, revision 41dc154)
   :header-rows: 1

   * - Corner
     - Gain high, model / transistors
     - Gain low, model / transistors
     - Difference
     - Step, model
     - Phase change, model
     - NF, model / noise bench
   * - tt
     - 23.13 / 23.16 dB
     - 11.00 / 11.02 dB
     - 0.029 dB
     - 12.13 dB
     - 6.0 deg
     - 4.03 / 4.03 dB
   * - ss_cold
     - 21.55 / 21.57 dB
     - 9.51 / 9.53 dB
     - 0.023 dB
     - 12.04 dB
     - 6.7 deg
     - 4.25 / 4.25 dB
   * - ss_hot
     - 17.03 / 17.04 dB
     - 5.06 / 5.07 dB
     - 0.012 dB
     - 11.98 dB
     - 7.8 deg
     - 5.86 / 5.86 dB
   * - ff_cold
     - 28.71 / 28.77 dB
     - 16.55 / 16.57 dB
     - 0.054 dB
     - 12.17 dB
     - 4.3 deg
     - 2.80 / 2.80 dB
   * - ff_hot
     - 24.37 / 24.41 dB
     - 12.19 / 12.21 dB
     - 0.035 dB
     - 12.18 dB
     - 5.2 deg
     - 3.91 / 3.91 dB

The block runs hold the same supply network and bias as the whole amplifier, so the
model-to-transistor difference measures what the cascade leaves out: the coupling between the two
halves through the supply and the bias cell. The noise figure cascade (Friis, each half at its
real source impedance) agrees with the noise bench to 0.001 dB.

Under mismatch, the model's sensitivity runs at tt give a step sigma of 0.074 dB and a phase
change sigma of 0.14 deg. The 300-draw record (``make mismatch``, revision 4b79371, same circuit)
gives 0.065 dB and 0.16 deg. The largest sensitivities are those of the fixed pairs' degeneration
(2.2 dB of step per unit of relative change) and of the fixed pairs' signal-side area (-0.81 dB).

.. image:: mismatch.png
   :width: 85%

Supply current
--------------

VCC pin current over the tone windows of the function bench, with a -25 dBm tone at 60 GHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - High range
     - Low range
     - Supply power
   * - tt (2.5 V)
     - 39.4 mA
     - 39.4 mA
     - 98.6 mW
   * - ss_cold (2.375 V)
     - 38.5 mA
     - 38.5 mA
     - 91.5 mW
   * - ss_hot (2.375 V)
     - 38.5 mA
     - 38.5 mA
     - 91.5 mW
   * - ff_cold (2.625 V)
     - 40.8 mA
     - 40.8 mA
     - 107.2 mW
   * - ff_hot (2.625 V)
     - 40.7 mA
     - 40.7 mA
     - 106.9 mW

The current is the same in both ranges to 0.05 mA, since the dump devices return the switched
current to VCC. At full drive the VCC current rises, to 43.7 mA at -9 dBm input at tt
(compression record).

Range change
------------

A RANGE edge moves the output to its new level within 1.9 ns to 0.1 dB and 1.5 ns to 1 deg at tt,
and within 2.6 ns and 1.9 ns at ss_hot (function bench, slower of the two edges). The range
defaults to low while VDDD is absent, where the gain is within 0.08 dB of the low range.

.. image:: settling.png
   :width: 85%

S-parameters
------------

.. image:: sparameters.png
   :width: 85%

.. image:: step_phase.png
   :width: 85%

Reverse isolation (S12 at 60 GHz) is at least 81 dB in both ranges at every corner (``make
touchstone`` run of revision a8ffd28, same circuit). The input
match misses the -10 dB stretch row (-9.1 dB at tt, -6.1 dB at ff_cold). The output match is
poor: S22 from 56 to 64 GHz is no better than -2.2 dB at ss_hot and reaches about -5 to -6.5 dB
only near 52 to 55 GHz. The output network was tuned for gain and band, and no row of the
specification holds S22.

``make touchstone`` writes ``build/touchstone/molvga_CORNER_RANGE.s2p`` (50 ohm, 1 to 110 GHz)
from the extracted sparam runs at the five corners, for use in a transmitter simulation. The
files are not committed.

Noise
-----

The noise figure at 60 GHz in the high range, estimated from .noise, is 4.0 dB at tt and 5.9 dB
at ss_hot, the worst corner (noise bench). ngspice has no noise in transient, so this is the
small-signal figure.

Area
----

The drawn output stage covers 70,830 um2 (``molvga_out.area_um2`` from the extraction in
``signoff/molvga_out.toml``). The other cells are not drawn. An estimate of the whole amplifier
as placed, which is only an estimate:

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Basis
   * - molvga_out, drawn
     - 70,830
     - extraction
   * - bias, range and input stage cells
     - about 100,000
     - device areas in the netlists (51,000 um2) doubled for wiring
   * - matching cells, capacitors and resistors
     - about 30,000
     - device areas (22,000 um2, most of it the 20 pF pin decoupling) and wiring
   * - four coils (118, 75, 113 and 60 pH)
     - about 50,000
     - estimated footprint of a single-turn coil of about 70 um with its keep-out, 12,000 um2 each
   * - whole amplifier
     - about 250,000
     - sum, without pads

.. image:: molvga_out_layout.png
   :width: 70%

Not met or not built
--------------------

``signoff/pending`` lists what is open. For this datasheet that is:

- The output 1 dB compression point misses 4 dBm at ss_hot (model 2.9 dBm), and the model is
  optimistic against the transistors at tt.
- The branch rows are not simulated, since the extraction holds no inductance.
- ngspice loses the operating point of the whole circuit at some points beyond the corners
  (self-heating sweep at 10 C, some mismatch draws at ff_hot).
- S11 and the power-up Vce miss their stretch rows.
