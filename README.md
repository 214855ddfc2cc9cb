# molvga

molvga is a two-range V-band driver amplifier for the transmit chain of a 60 GHz radio on
IHP SG13G2. It sits between the upconverter and the power amplifier. A CE-CB input stage drives
a CE-CB output stage whose common-base device is split into eight equal steering pairs. In the
high range every pair passes its current to RFOUT. In the low range six pairs send theirs to a
dump node at the supply, so the output current is 2/8 of the total and the gain drops by
20·log10(4) = 12.04 dB. The step is a ratio of matched devices and needs no trim, and the CE
current, and with it the input match, is the same in both ranges.

```
        IREF        VCC (2.5 V)                         VDDD (1.2 V)   RANGE
         |            |                                     |            |
   +-----v------+     |                                +----v------------v--+
   | molvga_bias|-- IB_IN, IB_OUT, VCB1, VHI, VLO --+  |    molvga_range     |
   +------------+                                   |  | level shift, drive  |
                                                    |  +------+-------+------+
                                                    |       RSEL    RSELB
 RFIN  +-----------+   +----------+   +-----------+ |  +------v-------v------+   +------------+
 ----->| molvga_mn |-->| molvga_in|-->| molvga_mn |-+->|     molvga_out      |-->| molvga_mn  |--> RFOUT
 50 ohm|   _in     |   | CE-CB,Cb |   |   _mid    |    | CE + 8 pairs + Cb   |   |   _out     |   50 ohm
       +-----------+   +----------+   +-----------+    | switches + mirror   |   +------------+
                                                       +---------------------+
```

## Results

The output stage molvga_out is drawn (`layout/molvga_out.py`) and every row of
`signoff/molvga.toml` is judged with it extracted (capacitance only); the other cells are
simulated from their schematics. The extracted and model columns come from the `signoff run
signoff/molvga.toml` run of revision ba22242, and the molvga_out row from `signoff run
signoff/molvga_out.toml` of the same revision. The schematic column comes from `signoff sim
signoff/molvga.toml sparam noise bias_loop --schematic --samples 0` at the same five corners on
the same revision; the function and model benches were not run on the schematic. Typical is tt,
2.5 V, 27 C; the worst is over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, where
marked, over 20 fixed-seed mismatch samples at tt. The datasheet, `doc/datasheet.rst`, gives the
curves and the figures per corner.

| Figure | Limit | Extracted, typical | Extracted, worst | Schematic, worst | Bench |
|---|---|---|---|---|---|
| Gain at 60 GHz, high range | at least 14 dB | 25.0 dB | 18.4 dB (ss_hot) | 20.4 dB (ss_hot) | sparam |
| -3 dB band, high range | covers 56 to 64 GHz | 43.4 to 73.2 GHz | 46.8 GHz lower edge (ff_cold), 68.6 GHz upper edge (ss_hot) | 56.3 GHz lower edge (ff_cold), missed; 76.9 GHz upper edge (ss_hot) | sparam |
| Range step at 60 GHz | 12.0 ± 0.6 dB | 12.11 dB | 11.96 dB (ss_hot), 12.17 dB (ff_hot); 12.00 to 12.23 dB over mismatch | 12.22 to 12.28 dB | sparam |
| Phase change between ranges | at most 10 deg | 5.9 deg | 7.7 deg (ss_hot); 6.1 deg over mismatch | 6.8 deg (ss_hot) | sparam |
| K, 1 to 110 GHz, high and low range | above 1 | 27.8, 109 | 10.5, 68.5 (ff_cold) | 12.2, 67.4 (ff_cold) | sparam |
| abs(delta), 1 to 110 GHz, high and low range | below 1 | 0.93, 0.92 | 0.93, 0.92 (ff_cold) | 0.93, 0.91 (ff_cold) | sparam |
| Supply power | at most 110 mW | 100.9 mW | | not run | function |
| Highest DC Vce of any HBT | at most 1.5 V | 1.30 V | 1.39 V (ff_cold) | not run | function |
| Transient gain from power-up, high range | at least 14 dB | 24.7 dB | | not run | function |
| Transient range step | 12.0 ± 0.6 dB | 12.08 dB | 11.93 dB (ss_hot), 12.14 dB (ff_hot) | not run | function |
| Phase margin of the bias loops | at least 45 deg | 56.9 deg | 52.6 deg (ff_cold) | 53.6 deg (ff_cold) | bias_loop |
| Output 1 dB compression, from the model | at least 4 dBm | 9.1 dBm | 5.7 dBm (ss_hot) | | model |
| Model against transistors, 60 GHz gain | at most 0.5 dB | 0.003 dB | 0.004 dB (ss_hot) | | model |
| S11, 56 to 64 GHz (stretch) | below -10 dB | -11.3 dB | -6.9 dB (ff_cold), missed at four corners | -6.9 dB (ff_cold), missed at four corners | sparam |
| Noise figure at 60 GHz (stretch) | below 8 dB | 4.7 dB | 6.5 dB (ss_hot) | 6.4 dB (ss_hot) | noise |

Rows of our own (extracted core):

| Row | Limit | Typical | Worst | Bench |
|---|---|---|---|---|
| dump_ripple, dump node against the output swing | at most 0.05 | 0.019 | 0.020 (ff_hot) | sparam |
| power_up_range, low range with VDDD absent against the low range | -1 to 1 dB | -0.01 dB | -0.04 dB (ss_hot) | function |
| power_up_bases, steering bases against their rail with VDDD absent | at most 50 mV | 1.2 mV | 4.1 mV (ss_hot) | function |
| range_settle_gain, output within 0.1 dB after a RANGE edge | at most 5 ns | 1.8 ns | 3.1 ns (ss_hot) | function |
| range_settle_phase, output within 1 deg after a RANGE edge | at most 3 ns | 1.4 ns | 1.7 ns (ss_hot) | function |
| self_heating, junction rise of the output CE | at least 5 K | 14.2 K | 12.9 K (ss_hot) | function |
| power_up_vce, highest Vce of a conducting HBT at power-up (stretch) | at most 1.6 V | 2.24 V, missed | 2.38 V (ff_cold), missed | function |
| op1db_agreement, model's OP1dB against a transistor bracket around it, tt only | at most 0.5 dB | 0.02 dB | | model |
| step of molvga_out alone (`signoff/molvga_out.toml`) | 12.0 ± 0.6 dB | 12.06 dB | 11.93 dB (ss_hot), 12.12 dB (ff_hot) | out |

Both CE stages take their base bias from their mirror's helper through a choke, so the mean
current rises with drive and the output 1 dB compression point clears 4 dBm at every corner. The
VCC current rises with it; the datasheet gives it under drive at each corner. The settling rows
drive RANGE from an ideal 50 ps edge, and the datasheet gives how the drive moves them. The
model opens the amplifier at the input stage's cascode collector and agrees with the transistors
within 0.12 dB where the compression record has both (`make compression`). Every bench starts
each range's operating point from a power-up transient, which converges at every corner, every
mismatch draw of the records and every temperature of the self-heating sweep.

The branch rows (step and phase with the collector-tree branches skewed) stand in the pending
list: Magic extracts no inductance, and the layout script holds the eight branches equal instead.
The drawn core covers 70,830 um2 (`molvga_out.area_um2`). What is not met or not built yet is
listed in `signoff/pending`.

![molvga_out drawn](doc/molvga_out_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm RF input, DC blocked |
| RFOUT | out | 50 ohm RF output, DC blocked |
| VCC | supply | 2.5 V ± 5% |
| VDDD | supply | 1.2 V logic supply of the range input; the low range is selected while it is absent |
| GND | supply | ground |
| IREF | in | 100 uA reference current pushed into the pin |
| RANGE | in | VDDD-level logic, high selects the high range; driven from a VDDD CMOS logic gate, since a slow or resistive drive can make the range selects oscillate while RANGE passes mid-supply |

## Cells

One leaf cell a file under `ip/`, and the top level `ip/molvga.sp`, which holds only instances.
The kit has no inductor model, so each match cell writes its coils as an inductor with the
series resistance that gives Q = 15 at 60 GHz.

| Cell | Contents |
|---|---|
| molvga_bias | npn13G2 master mirror of four ballasted draws with an nMOS beta helper, pMOS current outputs IB_IN and IB_OUT with weak bleeds, rails VHI, VLO and VCB1 from pMOS followers in error-amplifier loops, and 4 pF across VHI and VLO; each loop leaves the cell as a pair of ports that the top level joins |
| molvga_range | VDDD-gated level shifter with a low-range default, a VDDD detector and break-before-make drivers |
| molvga_in | CE-CB stage at 9 mA with a 200 fF cap_cmim at the CB base and its local mirror (two reference draws, base ballast), whose helper gate is the port IB_SENSE and whose helper source, the CE base bias, is the port BIAS |
| molvga_out | drawn: CE at 24 mA, eight steering pairs with 30 ohm rsil each and 300 fF on every base, 32 pMOS base switches, local mirror whose helper gate is the port IB_SENSE and whose helper source is the port BIAS, dump node decoupling of two 5.4 pF plates; kit devices only |
| molvga_mn_in, molvga_mn_mid, molvga_mn_out | L-sections of coils and cap_cmim, the collector coils with their bypass, the 60 pH output coil and the damped pin decoupling; in molvga_mn_in and molvga_mn_mid the CE base feed, a 400 pH choke from the base to a 2 pF bypass and 100 ohm of rsil from there to BIAS |

## Verification

`signoff` is the project's sign-off command and a tool this project needs; it is installed on
the build machines and is not part of the repository. Only a last line of `SIGNOFF PASS` from
`signoff run` counts as signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, the one list of what is not met or not built yet.

Three configurations are signed off: `signoff/molvga.toml` (every row of the whole amplifier,
with molvga_out drawn and extracted, and the planted faults), `signoff/molvga_out.toml` (DRC,
LVS and extraction of the drawn core, and the step of molvga_out alone on the bench `out`) and
`signoff/molvga_schematic.toml` (the four stability rows on the schematic). Every target that
simulates first runs `make layout`, which writes `build/gds/molvga_out.gds` and prints the drawn
length and widths of each collector-tree branch, failing unless all eight are equal.

The planted faults are patches under `tests/faults/`, which signoff applies to a copy of the
project: RSEL and RSELB swapped at the range cell (row gain), one fixed pair's degeneration drawn
at half length (row step), the stage-current reference pMOS at twice its width, which halves both
CE currents (row op1db), and one dump collector drawn to OUT (LVS of `signoff/molvga_out.toml`).

| Command | What it does |
|---|---|
| `make` | runs every bench once at the typical corner and prints the results table |
| `make layout` | draws molvga_out with klayout.db (`$PYTHON_EXE` must have the klayout module) |
| `make test` | the pytest cases of the post-processing code |
| `make check` | `make test`, then `signoff run` on each configuration in `signoff/`; this is the CI test command |
| `make mismatch` | mismatch samples of the sparam bench, 300 at tt and 100 each at ss_hot and ff_hot, recorded in `doc/runs/mismatch.txt`, `mismatch_ss_hot.txt` and `mismatch_ff_hot.txt` |
| `make crossings` | the bias, range, sparam and noise benches at seven points beyond the corners, recorded in `doc/runs/crossings.txt` |
| `make admittance` | the admittance at OUT of molvga_out alone in both ranges, recorded in `doc/runs/admittance.txt` |
| `make selfheating` | CE currents and junction rise from -20 to 85 C, recorded in `doc/runs/selfheating.txt` |
| `make compression` | a power sweep of the whole amplifier at 60 GHz and the model bench at the five corners, side by side in `doc/runs/compression.txt` |
| `make touchstone` | the sparam bench at the five corners, written as `build/touchstone/molvga_CORNER_RANGE.s2p` |
| `make datasheet` | the runs behind the datasheet curves, then every PNG in `doc/` |

The recorded runs take longer than CI allows; each record names its command, exit status and
revision, failed runs included. `.ci/run` installs the Python packages of `requirements.txt`
(numpy, scipy, scikit-rf, matplotlib, pytest) and runs `make check`.

The benches are plain ngspice decks in `benches/`. Each feeds IREF from a 100 uA source with
1 Mohm of output resistance, as a reference mirror would. Every bench that takes an operating
point of the amplifier starts each range from a power-up transient, and runs its analyses on a
copy of the deck that holds the end of that transient as nodesets (`benches/start.inc`,
`molvga/start.py`), because ngspice's own start can lose the operating point of the drawn core at
some mismatch draws and temperatures (see `doc/design_notes.rst`). The function bench keeps its
physical power-up from a VCC ramp.

| Bench | What it runs |
|---|---|
| sparam | S-parameters from 1 to 110 GHz in both ranges, each port driven in turn; `molvga/rf.py` forms gain, band, step, phase, K, delta, the dump ripple and the CE currents |
| function | a VCC ramp with VDDD absent, then both ranges with a -25 dBm 60 GHz tone and a RANGE edge each way; `molvga/function.py` forms gain, step, power, Vce, settling after each edge, power-up Vce and junction heating |
| noise | .noise at 60 GHz in the high range, with a check that rsil makes thermal noise |
| bias_loop | Tian's loop gain of the beta-helper mirrors and the rail loops, on a copy of the top level with a probe between the two ports of each loop |
| out | molvga_out alone between its real source and its output coil and 50 ohm, both ranges |
| model | the model's block runs and the whole amplifier at 60 GHz (a command bench, `molvga/model.py`) |
| compression | one input level of the power sweep (`make compression`) |
| admittance, selfheating | the recorded runs above |
| bias, range | the bias and range cells alone, for the crossing runs |

## Model

`molvga/model.py` is the amplifier's model, run by the command bench `model` at every corner.
It opens the top level at c1, the collector of the input stage's CB device, with a 0 V sense
source at every block port. The input half (molvga_mn_in and molvga_in) and the output half
(molvga_mn_mid, molvga_out and molvga_mn_out) then each sit with the whole circuit's bias and
supply network. The CB device is close to a current source, so the output half keeps the
interstage and the output stage's choke-fed base at every frequency, DC included. AC runs that
drive each half from either end give the ABCD matrix of every block, with the input stage's
collector held at its DC voltage by an ideal source behind a 1 uH choke. Their cascade gives gain
and phase at 60 GHz in each range, the step and the phase change. The bench also runs the whole
amplifier and prints `gain_error_db`, the larger model-to-transistor gain difference of the two
ranges. The whole amplifier's operating point in each range starts from a power-up in that
range, as in the benches, and every block run starts from it (`.nodeset`).

- Noise: .noise of the input half at 60 GHz into a noiseless port at c1, referred to a noiseless
  50 ohm source, and .noise of the output half referred to its Norton source below. Each noise
  factor is taken at its real source admittance and cascaded with the input half's available
  gain.
- Compression: a transient of each half at 60 GHz through twelve drive levels of 2 ns, from -40
  to -4.5 dBm available at RFIN, with the trapezoidal rule. The input half drives the interstage,
  which the output stage's input impedance ends at b2, and the output half is driven at c1 by a
  tone current in parallel with the input half's output admittance (a resistor and a capacitor at
  60 GHz, both returned through 1 nF). Each half's gain against its drive is interpolated in the
  square of the amplitude, and the two are cascaded to the input power at which the total gain
  has fallen 1 dB. The output half runs one level more, 2 dB above the highest drive that the
  input half's levels map to at small signal, because an input half whose gain rises with drive
  reaches past that, and the search for the 1 dB point ends where a later stage would leave its
  levels. `op1db_dbm` is the output power there. `compression_drift_db` is the largest
  change of a half's gain over the last 0.25 ns of a level, up to the 1 dB point.
- Transistor bracket (at tt): the whole amplifier on transistors in one transient, at -40 dBm and
  then 3 ns at each of three levels 1 dB apart around the model's input 1 dB point.
  `tran_op1db_dbm` is the transistors' output 1 dB point interpolated between them, and
  `op1db_error_db` its distance from `op1db_dbm` (own row `op1db_agreement`, at most 0.5 dB). A
  transistor point outside the bracket cannot be placed, and the figure is then the bracket's
  half-width plus the distance, extended from the two nearest levels, to where the transistors
  reach 1 dB, so at least 1 dB.
- Mismatch (at tt, where the 300-sample record stands): five sensitivity runs with one pair's
  signal or dump side at 1.1 times its area, or one degeneration 10% longer, give the step and
  phase sigma from the kit's sigmas (5% for the four draws of a side, 1.2% for rsil).

The output half's transient, the longest run, goes beside the mismatch, noise and input-half
runs, so the bench takes about 7 minutes at tt and 4 to 5 minutes at the other corners on about
two cores.

`make compression` runs the transistor power sweep and the model at all five corners, and its
record, "Gain compression at 60 GHz, high range", sets the two output 1 dB points side by side.

The model's own arithmetic has pytest cases (`tests/test_model.py`): two attenuators in cascade,
the two halves of a split multiplying to the whole, a cubic stage whose 1 dB point is known in
closed form, two stages in both orders, block matrices recovered from two runs, the bracket read
from a synthetic run, and missing, garbled or failed block and bracket runs, which must fail.
