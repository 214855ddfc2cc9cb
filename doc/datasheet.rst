molvga datasheet
================

molvga is a two-range V-band driver amplifier IP for the transmit chain of a 60 GHz radio on IHP
SG13G2. It sits between the upconverter and the power amplifier. A CE-CB input stage drives a
CE-CB output stage whose common-base device is split into eight equal steering pairs. In the low
range six pairs send their current to a dump node at the supply, so the gain steps down by
20·log10(4) = 12.04 dB without trim, and the CE current, and with it the input match, stays the
same in both ranges.

- 25.0 dB of gain at 60 GHz in the high range (typical), at least 18.4 dB over the corners
- 12 dB range step set by device ratio, 12.11 dB typical, 11.96 to 12.23 dB over the corners and
  20 draws at tt, 11.75 to 12.35 dB over the mismatch records
- 5.9 deg phase change between ranges (typical), at most 7.7 deg over the corners and 8.1 deg
  over the mismatch records
- output 1 dB compression point of 9.1 dBm (typical), at least 5.7 dBm over the corners (model)
- unconditionally stable from 1 to 110 GHz in both ranges at every corner (K at least 10.5)
- 50 ohm input and output, DC blocked
- one 2.5 V supply at 100.9 mW (typical); a 1.2 V logic input selects the range and the
  amplifier falls back to the low range while the logic supply is absent
- drawn output stage of 70,830 um2, extracted and signed off with KLayout DRC and netgen LVS

Sources of the figures
----------------------

Every figure below names its source:

- *extracted*: ``signoff run signoff/molvga.toml`` at revision ba22242, with molvga_out drawn and
  extracted (capacitance only) and the other cells from their schematics. Typical is tt,
  2.5 V, 27 C. The worst is over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and,
  where marked, 20 fixed-seed mismatch draws at tt.
- *schematic*: ``signoff sim signoff/molvga.toml sparam noise bias_loop --schematic --samples 0``
  at the five corners on revision ba22242. The function and model benches were not run on the
  schematic view.
- *model*: the model bench (``molvga/model.py``) in the same signoff run, from block runs of the
  extracted core at each corner.
- *records*: the recorded runs under ``doc/runs/``, each naming its command and revision:
  ``make mismatch``, ``make crossings``, ``make selfheating`` and ``make admittance`` at
  ba22242; ``make compression`` at 964d9d3, whose cells and drawn core are those of ba22242.
- *curves*: ``molvga/plots.py``, whose footer on each PNG names the runs it drew: ``make
  datasheet`` and ``make mismatch`` at revision ba22242, and the compression record.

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
     - VDDD-level logic; high selects the high range, low or VDDD absent the low range. Drive it
       from a VDDD CMOS logic gate: a slow or resistive drive can make the range selects
       oscillate while RANGE passes mid-supply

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
     - 25.0 dB
     - 18.4 dB (ss_hot)
     - 20.4 dB (ss_hot)
     - sparam
   * - -3 dB band, high range
     - 56 to 64 GHz inside
     - 43.4 to 73.2 GHz
     - lower edge 46.8 GHz (ff_cold), upper edge 68.6 GHz (ss_hot)
     - lower edge 56.3 GHz (ff_cold), missed; upper edge 76.9 GHz (ss_hot)
     - sparam
   * - Range step
     - 12.0 ± 0.6 dB
     - 12.11 dB
     - 11.96 dB (ss_hot), 12.17 dB (ff_hot); 12.00 to 12.23 dB over 20 mismatch draws
     - 12.22 to 12.28 dB
     - sparam
   * - Phase change between ranges
     - at most 10 deg
     - 5.9 deg
     - 7.7 deg (ss_hot); 6.1 deg over 20 mismatch draws
     - 6.8 deg (ss_hot)
     - sparam
   * - K, high and low range, 1 to 110 GHz
     - above 1
     - 27.8, 109
     - 10.5, 68.5 (ff_cold)
     - 12.2, 67.4 (ff_cold)
     - sparam
   * - abs(delta), high and low range, 1 to 110 GHz
     - below 1
     - 0.93, 0.92
     - 0.93, 0.92 (ff_cold)
     - 0.93, 0.91 (ff_cold)
     - sparam
   * - Supply power (tt only)
     - at most 110 mW
     - 100.9 mW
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
     - 24.7 dB
     -
     -
     - function
   * - Transient range step
     - 12.0 ± 0.6 dB
     - 12.08 dB
     - 11.93 dB (ss_hot), 12.14 dB (ff_hot)
     -
     - function
   * - Phase margin of the bias loops
     - at least 45 deg
     - 56.9 deg
     - 52.6 deg (ff_cold)
     - 53.6 deg (ff_cold)
     - bias_loop
   * - Output 1 dB compression (model)
     - at least 4 dBm
     - 9.1 dBm
     - 5.7 dBm (ss_hot)
     -
     - model
   * - Model against transistors, gain in both ranges
     - at most 0.5 dB
     - 0.003 dB
     - 0.004 dB (ss_hot)
     -
     - model
   * - S11, 56 to 64 GHz, both ranges (stretch)
     - below -10 dB
     - -11.3 dB
     - -6.9 dB (ff_cold), missed at four corners
     - -6.9 dB (ff_cold), missed at four corners
     - sparam
   * - Noise figure (stretch)
     - below 8 dB
     - 4.7 dB
     - 6.5 dB (ss_hot)
     - 6.4 dB (ss_hot)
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
     - -0.01 dB
     - -0.04 dB (ss_hot)
     - function
   * - Steering bases against their rail with VDDD absent
     - at most 50 mV
     - 1.2 mV
     - 4.1 mV (ss_hot)
     - function
   * - Output within 0.1 dB after a RANGE edge
     - at most 5 ns
     - 1.8 ns
     - 3.1 ns (ss_hot)
     - function
   * - Output phase within 1 deg after a RANGE edge
     - at most 3 ns
     - 1.4 ns
     - 1.7 ns (ss_hot)
     - function
   * - Junction rise of the output CE
     - at least 5 K
     - 14.2 K
     - 12.9 K (ss_hot)
     - function
   * - Highest Vce of a conducting HBT at power-up (stretch)
     - at most 1.6 V
     - 2.24 V, missed
     - 2.38 V (ff_cold), missed
     - function
   * - Model's OP1dB against a transistor bracket around it (tt only)
     - at most 0.5 dB
     - 0.02 dB
     -
     - model
   * - Step of molvga_out alone (``signoff/molvga_out.toml``)
     - 12.0 ± 0.6 dB
     - 12.06 dB
     - 11.93 dB (ss_hot), 12.12 dB (ff_hot)
     - out

The branch rows (step and phase with the collector-tree branches skewed by 2 pH) are not
simulated: Magic extracts no inductance. The layout script draws the eight branches as the same
sequence of segments and fails if any differs.

Output power and compression
----------------------------

The output 1 dB compression point is a row of the model. The model fits the compression of each
half of the amplifier at each corner from a transient between the half's real source and load,
and cascades the two (signoff run above). The transistor points come from the compression record,
``make compression`` at 964d9d3: a power sweep of the whole amplifier on transistors, held 8 ns at
each level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (model)
     - Input 1 dB point (model)
     - OP1dB (model)
     - OP1dB (transistors, compression record)
   * - tt
     - 25.0 dB
     - -14.9 dBm
     - 9.1 dBm
     - 9.2 dBm
   * - ss_cold
     - 23.1 dB
     - -14.5 dBm
     - 7.6 dBm
     - 7.6 dBm
   * - ss_hot
     - 18.4 dB
     - -11.7 dBm
     - 5.7 dBm
     - 5.7 dBm
   * - ff_cold
     - 31.0 dB
     - -18.9 dBm
     - 11.2 dBm
     - 11.3 dBm
   * - ff_hot
     - 26.7 dB
     - -15.1 dBm
     - 10.5 dBm
     - no figure: every level of the record lost its operating point

The row is met at every corner, the least figure 5.7 dBm at ss_hot. Where the record has a
transistor figure, the model is within 0.12 dB of it (the largest gap at ff_cold). At tt the
model bench also runs the whole amplifier on transistors at three levels 1 dB apart around the
model's input 1 dB point: the transistors reach 1 dB at 9.12 dBm of output, 0.02 dB from the
model (own row ``op1db_agreement``).

.. image:: compression.png
   :width: 85%

Model against transistors
-------------------------

.. list-table:: Model bench at every corner (``signoff run``, revision ba22242)
   :header-rows: 1

   * - Corner
     - Gain high, model / transistors
     - Gain low, model / transistors
     - Difference
     - Step, model
     - Phase change, model
     - NF, model / noise bench
   * - tt
     - 25.00 / 25.00 dB
     - 12.89 / 12.88 dB
     - 0.003 dB
     - 12.11 dB
     - 5.9 deg
     - 4.70 / 4.70 dB
   * - ss_cold
     - 23.07 / 23.07 dB
     - 11.04 / 11.04 dB
     - 0.003 dB
     - 12.03 dB
     - 6.6 deg
     - 5.07 / 5.07 dB
   * - ss_hot
     - 18.42 / 18.42 dB
     - 6.46 / 6.46 dB
     - 0.004 dB
     - 11.96 dB
     - 7.7 deg
     - 6.55 / 6.55 dB
   * - ff_cold
     - 31.04 / 31.04 dB
     - 18.88 / 18.88 dB
     - 0.004 dB
     - 12.16 dB
     - 4.0 deg
     - 3.33 / 3.33 dB
   * - ff_hot
     - 26.67 / 26.66 dB
     - 14.50 / 14.50 dB
     - 0.004 dB
     - 12.17 dB
     - 5.0 deg
     - 4.43 / 4.43 dB

The block runs hold the same supply network and bias as the whole amplifier, so the
model-to-transistor difference measures what the cascade leaves out: the coupling between the two
halves through the supply and the bias cell. The noise figure cascade (Friis, each half at its
real source impedance) agrees with the noise bench to 0.001 dB.

Under mismatch, the model's sensitivity runs at tt give a step sigma of 0.074 dB and a phase
change sigma of 0.14 deg. The 300-draw record at tt gives 0.062 dB and 0.175 deg. The largest
sensitivities are those of the fixed pairs' degeneration (2.2 dB of step per unit of relative
change) and of the fixed pairs' signal-side area (-0.80 dB).

The mismatch records (``make mismatch`` at ba22242, sparam bench, extracted core) ran every draw,
and no draw misses a locked row:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 300 draws
     - ss_hot, 100 draws
     - ff_hot, 100 draws
   * - Gain, high range: sigma, least
     - 0.35 dB, 23.9 dB
     - 0.35 dB, 17.2 dB
     - 0.40 dB, 25.5 dB
   * - Range step: sigma, least to greatest
     - 0.062 dB, 11.88 to 12.33 dB
     - 0.062 dB, 11.75 to 12.17 dB
     - 0.055 dB, 11.96 to 12.35 dB
   * - Phase change: sigma, greatest
     - 0.18 deg, 6.3 deg
     - 0.23 deg, 8.1 deg
     - 0.15 deg, 5.3 deg
   * - -3 dB band: greatest lower edge, least upper edge
     - 45.9 GHz, 67.3 GHz
     - 41.5 GHz, 64.05 GHz
     - 47.1 GHz, 68.8 GHz
   * - Output CE current: sigma
     - 7.2%
     - 7.1%
     - 8.1%
   * - Draws missing the S11 stretch row
     - 131
     - 90
     - 83

The upper band edge at ss_hot is the closest to its limit: 64.05 GHz in the worst of 100 draws,
against at least 64 GHz.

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
     - 40.3 mA
     - 40.4 mA
     - 100.9 mW
   * - ss_cold (2.375 V)
     - 38.5 mA
     - 38.5 mA
     - 91.5 mW
   * - ss_hot (2.375 V)
     - 39.6 mA
     - 39.6 mA
     - 94.0 mW
   * - ff_cold (2.625 V)
     - 42.3 mA
     - 42.4 mA
     - 111.3 mW
   * - ff_hot (2.625 V)
     - 42.7 mA
     - 42.7 mA
     - 112.2 mW

The specification holds the supply power at typical alone. The current is the same in both
ranges to 0.13 mA, since the dump devices return the switched current to VCC.

Under drive the mean CE currents rise, since their bases are fed at low impedance. Budget the
supply for full drive, not for the small-signal figure above. VCC pin current in the high range
from the compression record (``make compression`` at 964d9d3), the 1 dB point interpolated between
its two nearest levels:

.. list-table::
   :header-rows: 1

   * - Corner
     - At -40 dBm input
     - At the 1 dB point
     - At -9 dBm input
   * - tt (2.5 V)
     - 39.9 mA
     - 45.9 mA (-14.7 dBm)
     - 58.9 mA
   * - ss_cold (2.375 V)
     - 38.2 mA
     - 42.5 mA (-14.4 dBm)
     - 51.8 mA
   * - ss_hot (2.375 V)
     - 39.5 mA
     - 42.8 mA (-11.6 dBm)
     - 45.5 mA
   * - ff_cold (2.625 V)
     - 40.6 mA
     - 48.6 mA (-18.8 dBm)
     - 96.2 mA
   * - ff_hot (2.625 V)
     - no figure: every level lost its operating point
     -
     -

Range change
------------

The function bench drives RANGE from an ideal 50 ps edge through 200 ohm with a -25 dBm tone at
60 GHz, and reads each period of the output after the edge against the tone 98 ns after it. The
time after the edge until the output stays within 0.1 dB and within 1 deg of that reference
(signoff run above):

.. list-table::
   :header-rows: 1

   * - Corner
     - Falling edge, 0.1 dB / 1 deg
     - Rising edge, 0.1 dB / 1 deg
     - Least VHI-VLO gap after an edge
   * - tt
     - 1.58 / 1.38 ns
     - 1.77 / 1.32 ns
     - 220 mV
   * - ss_cold
     - 1.77 / 1.62 ns
     - 1.62 / 1.50 ns
     - 210 mV
   * - ss_hot
     - 3.07 / 1.72 ns
     - 2.27 / 1.67 ns
     - 222 mV
   * - ff_cold
     - 1.68 / 1.63 ns
     - 2.00 / 1.15 ns
     - 222 mV
   * - ff_hot
     - 1.55 / 1.27 ns
     - 1.77 / 1.27 ns
     - 231 mV

The slower edge sets the own rows: 1.8 ns and 1.4 ns at tt, 3.1 ns and 1.7 ns at ss_hot, against
5 ns and 3 ns. At ss_hot the 0.1 dB point lies on a slow tail: the gain is still 0.10 dB off 3 ns
after the falling edge and 0.05 dB off at 7 ns, while the rail loops restore the VHI-VLO gap
from 222 mV, 2 ns after the edge, to its settled 304 to 310 mV over about 50 ns. A few hundredths of a dB more in that tail
moves the figure by nanoseconds, so the figure depends on how RANGE is driven: a copy of the
bench with RANGE from a kit buffer (sg13g2_buf_2 on VDDD, 100 ps input edges) gave 3.8 ns and
2.4 ns at ss_hot (design notes, "Range settling with a kit buffer"). The range defaults to low
while VDDD is absent, where the gain is within 0.04 dB of the low range.

.. image:: settling.png
   :width: 85%

S-parameters
------------

.. image:: sparameters.png
   :width: 85%

.. image:: step_phase.png
   :width: 85%

Reverse isolation (S12 at 60 GHz) is at least 80 dB in both ranges at every corner (``make
touchstone`` run of revision ba22242). The input match meets the -10 dB stretch row at tt alone
(-11.3 dB); it reaches -9.99 dB at ss_cold and -6.9 dB at ff_cold. The output match is poor: S22
rises to -2.2 dB within 56 to 64 GHz (ss_hot, high range), and its best, about -5 to -6.5 dB,
lies near 51 to 55.5 GHz. The output network was tuned for gain and band, and no row of the specification
holds S22.

``make touchstone`` writes ``build/touchstone/molvga_CORNER_RANGE.s2p`` (50 ohm, 1 to 110 GHz)
from the extracted sparam runs at the five corners, for use in a transmitter simulation. The
files are not committed.

Noise
-----

The noise figure at 60 GHz in the high range, estimated from .noise, is 4.7 dB at tt, 5.1 dB at
ss_cold, 6.5 dB at ss_hot, the worst corner, 3.3 dB at ff_cold and 4.4 dB at ff_hot (noise bench,
signoff run above). ngspice has no noise in transient, so this is the small-signal figure. The
input stage's base choke, a coil of Q 15, raised it by about 0.7 dB at tt over the resistor feed
it replaced (design notes, "Noise figure with the base chokes").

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
   * - six coils (134, 75, 113 and 60 pH, and two 400 pH base chokes)
     - about 75,000
     - estimated footprint of a coil of about 70 um with its keep-out, 12,000 um2 each
   * - whole amplifier
     - about 275,000
     - sum, without pads

.. image:: molvga_out_layout.png
   :width: 70%

Not met or not built
--------------------

``signoff/pending`` lists what is open. For this datasheet that is:

- The branch rows are not simulated, since the extraction holds no inductance, and the drawn RF
  wiring's inductance is not yet estimated or simulated.

The stretch rows S11 and power-up Vce are missed. They are printed and gate nothing.
