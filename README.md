# Almond

Almond is a 1.25 Gb/s VCSEL modulation driver IP for IHP SG13G2. It is built from the kit's sg13_hv devices, runs
from a 3.0 to 3.6 V supply over -40 to 85 C, and switches a modulation current I_M of 4 to 12 mA between a VCSEL
and a 50 ohm dummy. It holds the crossing of the VCSEL-current eye near 50% by pulse-width-optimizing current
setting. A replica of the output device measures its overdrive V_GS - V_TH, a V-to-I loop sets the second
pre-amplifier's swing to sqrt2 times that overdrive, and a 5-bit trim found by a successive-approximation search
at start-up removes what the loop gets wrong.

```
 DIN_P/N ─(AC, 50 ohm to RAIL)─ PRE1 ──► PRE2 ──G_P/G_N──► output pair ──► OUT_P ─ pad ─ VCSEL
                                  ▲        ▲   │ SWREP        │ tail = 100 x IMSET
                                  │        │   │              └─ cascode ─► OUT_N ─ pad ─ 50 ohm
 RAIL ◄── rail regulator ◄─ TREP ─┴─ replica ──┼── VOVN ──► comparator ──► CMP_OUT ──► almond_cal
 (cap_cmim)  (OTA, PMOS pass)   (M_REP)         │             ▲ CMP_CLK ◄───────────────┤
                                      VG_D ◄── current loop (Miller op-amp, R_SET, DAC) ◄─ TRIM[4:0], DONE
```

Both pre-amplifiers hang their loads from RAIL. The rail regulator holds the replica's source at V_TREF, which puts
RAIL one balanced V_GS above it, so the on-side output gate sits where the replica says it should. The current loop
forces RAIL - VOVN, the replica's overdrive, across R_SET and mirrors that current into PRE2's tail, so the output
pair sees a swing of sqrt2 V_OV (1 + t), with t from -15% at code 0 to +15% at code 31. After reset the calibration
logic compares a half-size copy of PRE2's swing against the overdrive and decides the five trim bits MSB first.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | analog supply; its current excludes I_M |
| DVDD | supply | 1.08 to 1.32 V | logic supply and level shifters |
| DIN_P, DIN_N | input | AC-coupled through 10 nF or less a side, 0.3 to 2 V differential | data, terminated 50 ohm to RAIL on chip |
| OUT_P, OUT_N | output | open drain | VCSEL cathode and dummy, each through a 0.3 pF pad |
| IMSET | input | 40 to 120 uA into the pin | sets I_M = 100 I_IMSET, within about 4% (3 sigma of mismatch) |
| RANGE1, RANGE0 | input | DVDD logic, static | output range for I_M, see below |
| IBIAS | input | 50 uA into the pin | bias reference |
| TRIM[4:0], DONE, CMP_CLK | input | DVDD logic | from almond_cal |
| CMP_OUT | output | DVDD logic | to almond_cal |

The output stage has two segments. RANGE selects how many are active and which tap of VDD sets the tail's
reference level V_TREF, so that the output devices keep their V_DS at every I_M.

| I_M | RANGE1, RANGE0 | Active segments | V_TREF |
|---|---|---|---|
| 4 to 6.5 mA | 0, 0 | 1 | 16/52 VDD |
| 6.5 to 8.5 mA | 0, 1 | 2 | 14/52 VDD |
| 8.5 to 10.5 mA | 1, 0 | 2 | 13/52 VDD |
| 10.5 to 12 mA | 1, 1 | 2 | 12/52 VDD |

RANGE must match I_M. At the edges of the map the off side carries less than 3% of I_M (2.73% at 6.5 mA on code 0
and 2.60% at 6.6 mA on code 1, ss_hot), but a wrong code costs more: 12 mA on code 0 puts 5.8% in the dummy at
ss_hot, and 4 mA on code 1 or 3 about 3.7% in the off side (full_switch bench at code 16, schematic).

M_REP has 4/3 of one segment's VCSEL-side width and runs at 2/3 of one segment's tail, so at 2I_M/3 with one
segment and I_M/3 with two, which keeps it at the VCSEL-side device's current density in every range. It is that
large for its mismatch (doc/mismatch.rst).

The port ranges were run at their edges at tt only (link bench, schematic). DIN at 0.3 V gives crossings of 49.8%
(4 mA) and 48.0% (12 mA), and at 2 V 48.1% and 46.5%. The last is inside the crossing limits but below the 47% that
the schematic keeps for extraction, and the DIN edges at the other corners have not been run. Both points stay in
signoff/pending.

Reset of almond_cal must stay asserted until 5 us after VDD reaches 90% of its final value, with IMSET, IBIAS and
RANGE already applied, because the search judges its upper bits against the rail, the loops and the bias. The 5 us
hold assumes DIN coupled by 10 nF or less a side from a 50 ohm source. RAIL charges the coupling capacitors through
the on-chip terminations, so larger capacitors need rst_n held longer, until RAIL has settled. With 100 nF a side,
a 5 us hold fails the specification's trim-code row. A change of IMSET or RANGE needs a new calibration.

## Results

The figures below come from the CI run of commit 20f7383 (`.ci/run` in a clean clone with an empty HOME, on 8
cores). It ended with exit code 0 after 73.5 minutes, while a 4-core `make mismatch` run shared the machine for its
first hour: the almond sign-off OPEN, with only items listed in signoff/pending failing (spec step 3412 s, 29 of 30
items passed; fault step 856 s, 3 of 4 faults caught), and the three drawn cells' configurations SIGNOFF PASS. The
commit is not signed off, and the run is far over the plan's 30 minutes. The three drawn cells (almond_preamp2,
almond_replica and almond_output_stage) were simulated as extracted, with their fingers dealt to the schematic's
instances, and the other blocks from their schematics. Each figure is the worst over the locked corners (tt at
3.3 V and 27 C, ss_cold and ss_hot at 3.0 V, ff_cold at 3.6 V) at 4 and 12 mA, unless the row names a corner.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Eye crossing | 45 to 55% | 47.5 to 50.5% | 47.5% at tt, 12 mA |
| Eye crossing, six mismatch samples | 45 to 55% | 46.4 to 50.2% | tt, 12 mA, sample 1 |
| 20-80% rise / fall at 12 mA | 250 ps or less | 155 / 158 ps | ss_hot |
| Eye height, share of I_M | 70% or more | 92.0% | tt, 4 mA, sample 6 |
| Off-side current at ss_cold, 4 mA | 2% or less | 0.92% | |
| Off-side current, every corner (project's own) | 3% or less | 2.90% | ss_hot, 12 mA |
| Calibration, cycles of 10 MHz | 40 or fewer | 32 | everywhere |
| Final code against the 32-code sweep's best | 2 LSB or less | 1 LSB | ss_cold, and ss_hot at 4 mA |
| The same, six mismatch samples | 2 LSB or less | 1 LSB | -1 to +1 over the 12 cases |
| Supply current excluding I_M at tt, 12 mA | 18 mA or less | 14.9 mA | |
| Comparator offset, sigma of 20 samples | 1.5 mV or less | 0.62 mV | tt |
| Start-up after VDD reaches 90% | 5 us or less | 4.09 us | ss_hot, 4 mA, DIN idle through 10 nF |
| Phase margin: rail, current, drain, diode, tail loops | 45 degrees or more | 91.6, 69.9, 88.7, 99.8, 80.6 | |
| Model against transistors on crossing at 8 mA | 2 points or less | 1.70 points | ss_hot |
| Crossing on the model at 4, 8 and 12 mA (stretch) | 48 to 52% | 44.0 to 48.2% | ss_hot, 12 mA, not met |
| Estimated rms jitter on the model, from .noise (stretch) | 3 ps or less | 0.15 ps | ss_hot, 4 mA |

The start-up bench runs five cases at each corner (1 us, 100 us and 1 ms ramps, DVDD late, IMSET late) and judges
their end against an operating point of its own; all forty run through, and the planted fault that removes the bias
start-up device reads 1000 us at every corner. The logic bench and the Icarus reset test gave 0 failures and 0
unknowns, and the flow 0 violations with 69.4 ns of setup slack. The faults that drop the current loop's nulling
resistor, the bias start-up device and the strobe's phase are caught; the one that drops M_TH's diode amplifier's
Miller capacitor is no longer caught, since M_TH's own capacitance keeps that loop at 71 degrees or more without it,
and it is listed.

Thirty mismatch samples at tt (trim and link of `make mismatch` on commit 1f0ada5, outside CI, extracted core) give
code error sigmas of 0.74, 0.97 and 0.78 LSB at 4, 6.6 and 12 mA, every case within 2 LSB, and crossings of 47.8 to
51.1%, 46.5 to 49.6% and 45.8 to 48.9%. With the dummy sides split into single-finger instances (trim alone on
commit b0272d0, 30 other draws) the code error sigmas are 0.86, 0.89 and 0.76 LSB, every case within 2 LSB, and
0.70, 0.80 and 0.65 LSB before rounding. Two roundings add about 0.4 LSB in quadrature, so the 0.7 LSB aim needs
0.57 LSB before rounding, with the comparator. The 12 mA crossing sits low (mean 47.2%) and neither the trim nor a
narrower dummy side centres it (doc/mismatch.rst).

The items still open are in signoff/pending: the dummy's DC share at ss_hot, 12 mA (3.06% against the project's 3%),
the DIN range edges away from tt, the off-side share at the hot crossings with 3.0 V, the lost diode-capacitor
fault, and the bias start-up fault. In the CI run of 15e9a0f (exit 1 after 45 minutes, extracted core, dummy sides
split) that fault's start-up run at tt, 12 mA stopped on a time step too small and gave no value, so the fault was not
caught there; the paragraph above gives the run of 20f7383, where it was. The mismatch budget and its runs are in doc/mismatch.rst, the corner and review runs in
doc/design_review.rst and doc/crossings.rst, and the drawn cells in doc/layout.rst.

## Use

The project needs ngspice 45 with its d_cosim and vlnggen sources, Verilator, Icarus Verilog, Python 3.11 with
numpy, scipy, matplotlib, klayout and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, and `signoff`, the sign-off command installed on the machine. Only a run whose
last line reads `SIGNOFF PASS` is signed off.

Run the link bench at the typical corner:

    make && signoff sim signoff/almond.toml link --corner tt --samples 0

Run the tests:

    make test

`make` also draws almond_preamp2, almond_replica and almond_output_stage (`build/gds`) and writes the netlists that
the main configuration simulates for them (`build/merged`). `make mismatch` runs 30 mismatch samples of the trim and
link benches at 4, 6.6 and 12 mA, `make sensitivity` the trim code's shift for each matched device group, and `make
crossings` each block's bench at the crossings of the ranges, all outside CI (doc/mismatch.rst, doc/crossings.rst).
`make model-curves` sweeps the eye model over I_M and temperature at the four corners, `make datasheet-runs` runs
the link bench behind the datasheet's curves, and `make datasheet-figures` draws the datasheet's pictures from them
(doc/model.rst, doc/datasheet.rst).

`.ci/run` builds everything, runs the tests and `signoff run` on each configuration in signoff/, and prints
signoff/pending, the list of what is not met or not built yet.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and almond_top.sp, which joins them |
| rtl/ | almond_cal, the calibration logic, and its d_cosim wrapper |
| flow/ | the OpenROAD flow settings, constraints and script for almond_cal (make flow) |
| benches/ | the sign-off benches (link, trim, model, loops, start-up, bias, comparator, logic and the drawn cells' own), the device bench and the PRBS7 source |
| layout/ | the KLayout script that draws the three drawn cells, and the finger-joining step for their netlists |
| almond/ | the eye and trim measurements used by the link and trim benches, the eye model, and the datasheet's pictures |
| tests/ | pytest tests of the measurements, the model, the datasheet's pictures, the logic through d_cosim and the logic bench, the planted faults, and two of the kit's layout rules that its deck does not flag here |
| doc/ | datasheet, design review, design failures, eye model, layout, range crossings, mismatch, device figures, comparator and logic notes |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
