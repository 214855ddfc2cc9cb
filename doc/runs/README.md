# Recorded runs

These runs stay outside CI because they take long or go beyond the locked corners. Each record
is written by its make target and holds the signoff commands that made it, with their exit status
and the circuit revision at the start of each, followed by the results. Failed runs are listed in
the record, and the target then exits non-zero. The targets use fixed seeds, so a rerun on the
same revision gives the same record.

| Record | Target | Contents |
|---|---|---|
| mismatch.txt, mismatch_ss_hot.txt, mismatch_ff_hot.txt | `make mismatch` | mismatch samples of the sparam bench, 300 at tt and 100 each at ss_hot and ff_hot: mean, sigma, least and greatest of gain, step, phase, S11 and both CE currents, every sample outside a row of `signoff/molvga.toml`, stretch misses apart, every failed sample, and a table of the step, phase change, gain and CE currents of each sample |
| crossings.txt | `make crossings` | the bias, range, sparam and noise benches at tt and at six points beyond the locked corners, with every row judged at each point and the figures of each bench side by side |
| admittance.txt | `make admittance` | the admittance looking into OUT of molvga_out at 60 GHz in both ranges, and that of the output coil cell with its load |
| selfheating.txt | `make selfheating` | output and input CE currents, their junction temperature rise and the VCC current from -20 to 85 C at tt |
| compression.txt | `make compression` | the whole amplifier on transistors at 60 GHz in the high range, input levels from -45 to -9 dBm at the five corners: output power, gain, compression, settling and VCC current, and the output 1 dB compression point of each corner beside the model's |

The crossing points are defined in `signoff/runs/molvga_runs.toml`, which also holds the
admittance and self-heating benches. The signoff target of the Makefile does not read that
folder, so CI never runs them.

The CE currents come from the operating point of each run. The post script finds the CE devices
in the run's netlist as the npn13G2 with the base on IN and the emitter on GND, since extraction
renumbers the devices of a drawn cell.
