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

All figures are from the schematic (no layout is drawn yet), from the `signoff run
signoff/molvga.toml` run of this revision. Typical is tt, 2.5 V, 27 C; the worst is over the
five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, for the mismatch rows, over 20
fixed-seed samples at tt.

| Figure | Limit | Typical | Worst | Bench |
|---|---|---|---|---|
| Gain at 60 GHz, high range | at least 14 dB | 24.3 dB | 18.6 dB (ss_hot) | sparam |
| -3 dB band, high range | covers 56 to 64 GHz | 40.6 to 80.0 GHz | 45.5 GHz lower edge (ff_cold), 76.4 GHz upper edge (ss_hot) | sparam |
| Range step at 60 GHz | 12.0 ± 0.6 dB | 11.98 dB | 11.82 dB (ss_hot); 11.91 to 12.13 dB over mismatch | sparam |
| Phase change between ranges | at most 10 deg | 5.1 deg | 6.1 deg (ss_hot); 5.3 deg over mismatch | sparam |
| K, 1 to 110 GHz, high and low range | above 1 | 32, 102 | 11.1, 45.5 (ff_cold) | sparam |
| abs(delta), 1 to 110 GHz, high and low range | below 1 | 0.90, 0.88 | 0.92, 0.89 (ff_cold) | sparam |
| Supply power | at most 110 mW | 93.0 mW | | function |
| Highest DC Vce of any HBT | at most 1.5 V | 1.30 V | 1.38 V (ff_cold) | function |
| Transient gain from power-up, high range | at least 14 dB | 24.1 dB | | function |
| Transient range step | 12.0 ± 0.6 dB | 11.95 dB | 11.79 dB (ss_hot) | function |
| Phase margin of the bias loops | at least 45 deg | 63.8 deg | 57.2 deg (ff_cold) | bias_loop |
| Output 1 dB compression, from the model | at least 4 dBm | not built | | model |
| Model against transistors | at most 0.5 dB | not built | | model |
| S11, 56 to 64 GHz (stretch) | below -10 dB | -10.8 dB | -8.1 dB (ff_cold), missed | sparam |
| Noise figure at 60 GHz (stretch) | below 8 dB | 4.5 dB | 5.5 dB (ss_hot) | noise |

Rows of our own hold the step and phase with the collector-tree branches skewed by 2 pH
(11.85 dB and 7.1 deg at worst, bench branch) and the low range with VDDD absent (gain within
0.01 dB of the low range, every steering base within 4 mV of its rail, bench function). What is
not met or not built yet is listed in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm RF input, DC blocked |
| RFOUT | out | 50 ohm RF output, DC blocked |
| VCC | supply | 2.5 V ± 5% |
| VDDD | supply | 1.2 V logic supply of the range input; the low range is selected while it is absent |
| GND | supply | ground |
| IREF | in | 100 uA reference current pushed into the pin |
| RANGE | in | VDDD-level logic, high selects the high range |

## Cells

One leaf cell a file under `ip/`, and the top level `ip/molvga.sp`, which holds only instances.
The coil is `models/coil.sp`, an inductor with the series resistance that gives Q = 15 at
60 GHz, because the PDK has no inductor model.

| Cell | Contents |
|---|---|
| molvga_bias | npn13G2 master mirror with an nMOS beta helper, pMOS current outputs IB_IN and IB_OUT, rails VHI, VLO and VCB1 from pMOS followers in error-amplifier loops |
| molvga_range | VDDD-gated level shifter with a low-range default and break-before-make drivers |
| molvga_in | CE-CB stage at 9 mA with a 200 fF cap_cmim at the CB base and its local mirror |
| molvga_out | CE at 24 mA, eight steering pairs with 30 ohm rsil each and 600 fF on every base, 32 pMOS base switches, local mirror, dump node decoupling |
| molvga_mn_in, molvga_mn_mid, molvga_mn_out | L-sections of coils and cap_cmim, the collector coils with their bypass, and the damped pin decoupling |

## Verification

`signoff` is the project's sign-off command and a tool this project needs; it is installed on
the build machines and is not part of the repository. Only a last line of `SIGNOFF PASS` from
`signoff run` counts as signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, the one list of what is not met or not built yet.

| Command | What it does |
|---|---|
| `make` | runs every bench once at the typical corner and prints the results table |
| `make test` | the pytest cases of the post-processing code |
| `make check` | `make test`, then `signoff run` on each configuration in `signoff/`; this is the CI test command |
| `make mismatch` | 300 mismatch samples of the sparam bench at tt, recorded in `doc/runs/` (not run yet) |

`.ci/run` installs the Python packages of `requirements.txt` (numpy, scipy, scikit-rf,
matplotlib, pytest) and runs `make check`.

The benches are plain ngspice decks in `benches/`:

| Bench | What it runs |
|---|---|
| sparam | S-parameters from 1 to 110 GHz in both ranges, each port driven in turn; `molvga/rf.py` forms gain, band, step, phase, K and delta |
| function | a VCC ramp with VDDD absent, then both ranges with a -25 dBm 60 GHz tone; `molvga/function.py` forms gain, step, power and Vce as means over whole periods |
| noise | .noise at 60 GHz in the high range, with a check that rsil makes thermal noise |
| bias_loop | Tian's loop gain of the beta-helper mirrors and the rail loops |
| branch | step and phase with the collector-tree branches skewed |
| bias, range | the bias and range cells alone, for crossing runs |

## Model

The Python model is not built yet. It will cascade the two-ports of the input match, the input
stage, the interstage, the output stage in each range and the output match, each simulated as a
block at the same corner with the whole circuit's supply network. Output compression will not be
fitted to the output stage alone: the compression of both stages is fitted at each corner, each
with its real source and load, and the two are cascaded to find the input power at which the
total gain has dropped by 1 dB.
