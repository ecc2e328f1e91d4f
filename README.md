# ixsteer — 5-bit binary-weighted current-steering DAC on SKY130

One IP block carried from a written specification to extracted sign-off:
31 unit cells (low-Vt pfet_01v8_lvt source W/L 14/5, differential pfet
switch pair, local complementary drive), a diode-connected low-Vt reference
with a replica of the on-switch in its branch, a common-centroid 8×8 source
array with a ring of dummies, 1.8 V, all devices 1.8 V.

```
.subckt ixsteer VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN
```
IREF: 10 µA drawn out of the pin by the user; the pin sits at 0.58..1.34 V
over corners and VDD 1.62..1.98 V (the user's sink must stay saturated at
0.58 V; an nfet_01v8 4/2 mirror needs 0.38 V). The gain is IREF's:
LSB = IREF × (1 + gain error). D0 is the LSB; code 31 steers all 31 units
(310 µA nominal) to OUTP.

## Set-up: two commands

Prerequisites on the machine: `PDK_ROOT` pointing at a directory holding
`sky130A`, and ngspice, magic, netgen, klayout, xschem, iverilog, tclsh on
PATH. Debian packages the project needs (gnuplot) are installed by the
project's own set-up step (`flow/setup.tcl`, run by both commands, as root).

```
make signoff     # full: 15 corners, schematic + extracted, MC, DRC, LVS, views, datasheet
make test        # CI short form: tt 27 / ss 125 / ff -40, short MC, faults, views
```

Other targets: `make faults` (14 planted faults, one row each: each must be
caught by its named check for its named reason), `make mc RUNS=N SEED=S
[BLOCK=ixsteer] [VIEW=sch|ext] [CORNERS="tt_mm:27 ff_mm:-40"] [MCOUT=dir]`
(Monte Carlo of any size; with N >= 200 it prints the yield against every
matching-dependent spec row, fitted sigmas and margins: see Monte Carlo
below), `make mc-ext` (the extracted view's MC), `make mismatch-doc`,
`make mc-bench`, `make datasheet`, and each step alone (`layout drc lvs wellcheck extract
pinorder lef rcfull extraction-doc char-sch char-ext check views`). Every
target builds what it needs (file and stamp targets under `build/`), so any
of them works on a clean clone. `JOBS=N` (default 3) limits the ngspice
processes at once. Every `flow/` script rejects an unknown option with one
usage line and exit 1 before it touches anything.

The customer's views in `views/` work by themselves: `iverilog -g2012
views/ixsteer.v` compiles (its characterised parameters sit in a generated
block of the file; `flow/views.tcl` regenerates and compares it, `-update 1`
rewrites it).
Other targets: `make kpex` (second extractor, klayout-pex, against Magic:
`docs/extraction_compare.md`), `make faults` (planted faults, one row each),
`make mc ...`, `make datasheet`, and each step alone
(`layout drc lvs wellcheck extract pinorder lef rcfull char-sch char-ext mc-ext check views`).

## Where things are
| folder | what |
|---|---|
| `spec/spec.tcl` | the specification table: brief figure beside our limit, reason for each added/revised limit |
| `netlist/` | hand-written SPICE: `ixsteer_unit.spice`, `ixsteer.spice` (the top) |
| `bench/` | ngspice decks: `fixture.spice` (one DUT, loads, ideal sources), `dc_transfer`, `compliance`, `iref` (pin voltage, nfet-mirror sink), `psrr`, `rout`, `iref_sens`, `transient` |
| `flow/` | tclsh: corner engine (`run_corners.tcl`, `deck.tcl`, `metrics.tcl`, `stimulus.tcl`), checker (`check.tcl`), lint, layout/DRC/LVS/extraction/pin-order/well checks, faults, MC, views, datasheet |
| `layout/` | Magic Tcl generator of the layout (parameters, one proc per device) |
| `views/` | xschem symbol + test schematic, LEF, behavioural Verilog |
| `docs/` | hand analysis, mismatch study, layout map, extraction note, datasheet |
| `tests/` | test runner (`run.tcl`) and unit tests; `tests/cases/` our own inputs |

Everything generated goes to `build/` (git-ignored): GDS, .mag, .ext,
extracted netlists, waveforms, logs, `build/char/results.tsv`
(view, corner, temp, metric, value) and `build/check.txt`.

## How the characterisation runs
For each corner (tt, ss, ff, sf, fs × −40, 27, 125 °C) `flow/deck.tcl` writes
one deck that loads the models once and runs every bench on one DUT
instance; corners run in parallel, one ngspice process each
(`OMP_NUM_THREADS=1`, KLU solver). `flow/metrics.tcl` turns the printed
`.meas`/raw lines and the waveform into figures; `flow/check.tcl` holds
them against `spec/spec.tcl` and prints brief figure, our limit, worst value,
corner and margin. A crashed or non-converged run, a missing metric or an
unparsable value is a FAIL naming corner and bench.

The extracted view (`flow/extract.tcl`: Magic, flattened, extresist) is
checked for pin order (`flow/pinorder.tcl`) before any bench uses it. It
leaves out the resistance of the VDD/VSS meshes (28 000 of 36 000 resistors);
`make rcfull` measures what that leaves out against a full-R extraction.
`docs/extraction.md` is generated from the extracted netlists
(`make extraction-doc`; `make test` fails when it no longer matches): which
nets keep resistance (IREF, D3, D4, OUTP, OUTN at `extresist tolerance 10`),
resistors and capacitors per net.

LVS (`flow/lvs.tcl`) runs netgen twice: with the kit's setup as it is, and
with `flow/netgen_setup.tcl` (the kit setup plus no parallel merging of MOS
devices), so every device, dummies included, is compared one to one and a
failure names the device, its location and both sizes.

## Monte Carlo
`flow/mc.tcl` (driven by `make mc`, `make mc-ext`) runs a fixed-seed mismatch
Monte Carlo of a block (`-block`, the block table in `flow/block.tcl`: netlists,
pins and their roles, code count, unit source and reference) on the schematic
(`-view sch`, with the single-device studies) or on the flat extracted netlist
(`-view ext`: each extracted device is an instance of a kit model and draws
its own mismatch; `tests/test_mc_draws.tcl` shows it), at the block's
mismatch corners (tt_mm 27, ss_mm 125, ff_mm -40) or `-corners`. Run *r* of
seed *S* uses `setseed S*100000+r`: its draws do not depend on how the runs
are split over ngspice processes (`-jobs`, `-chunk`), and a longer study
repeats the shorter one's runs. From 200 runs on (`-yield_min`) it prints the
yield table (`<out>/yield.txt`). The spec check holds `mc_worst_lsb` on both
views (`build/mc`, `build/mc_ext`). `docs/mismatch.md` is generated
(`make mismatch-doc`), including the time per draw and the 1000-run benchmark.

## Tools and substitutions
All tools named in the brief are used as named (ngspice, Magic, netgen,
KLayout, xschem, Icarus). gnuplot comes from Debian's `gnuplot-nox`.

## Run times (measured here)
| what | machine | wall time |
|---|---|---|
| `make signoff` from a clean `build/` | 4 cores | 19–21 min (18 min 46 s last run) (schematic 15 corners 4.6 min, extracted 15 corners 8.5 min, MC 30 runs × 3 corners 5 min, layout/DRC/LVS/extraction/rcfull ≈ 2 min) |
| `make faults` alone on a fresh clone (M7, 14 faults, `JOBS=3`) | 8 cores shared with other jobs | 65 s (layout + extraction 10 s, faults 55 s) |
| `make test` on a fresh clone (M7 branch, 27 steps) | 8 cores shared with ~5 other sessions | 751 s (char_ext 211 s, mc_short 148 s, mc_repro 123 s, faults 94 s, char_sch 80 s) |
| `make test` (= `.ci/run`) on a fresh clone | 2 cores (`taskset -c 0,1`) | 6.8–9.0 min (406 s and 539 s in two runs): 26 steps, the slowest extracted short form 157 s, schematic 96 s, MC short 79 s + repeat 52 s, rcfull 52 s, faults 48 s |
| `make test` on branch m6-iref (IREF benches and 7 more faults added) | 8 cores shared with ~5 other helpers' jobs | 12.5 min (747 s): char-sch 100 s, char-ext 187 s, faults 191 s, MC short 97 s + repeat 73 s |
| `make mc` (30 runs x 3 corners and the single-device studies, 690 draws, `JOBS=3`), branch mc-scale | 8 cores shared, load 11-12 | 189 s (0.5-2 s per draw; the kit's full model library: 696 s) |
| `make mc-ext` (extracted view, 30 runs x 3 corners) | 8 cores shared, load 11 | 103 s |
| `make mc RUNS=200 SEED=1` (1 200 draws) | 8 cores shared, load 8 | 298 s and 323 s; the two runs bit-identical |
| `make mc-bench` (1 000 runs at tt_mm 27, `-jobs 8`) | 8 cores shared, load 5.2 at the start, 14.2 at the end | 474 s (7.9 min); with the kit's full model library 1 360 s (load 9.5 -> 14) |
| MC steps of `make test` (`mc_short mc_repro mc_draws mc_models mc_ext_short mc_fault`) | 2 cores (`taskset -c 0,1`), load ~10 | 217 s (extracted short MC 43 s) |
| `make kpex` on a fresh clone | 8 cores shared with other jobs (load 6–10) | 12.9–13.8 min: klayout-pex venv install ~0.5 min, kpex 2.5D extraction 184–269 s (one Python thread), benches on 4 netlists × 3 corners 2–3.5 min each; its quick form in `make test` (`kpex_quick`) 91 s |

A full sign-off result: all 46 rows of `build/check.txt` pass, schematic and
extracted at 15 corners, MC worst 0.049 LSB (limit 0.5), DRC 0 in Magic and
KLayout, LVS unique match; see `docs/datasheet.md`.

Notes on what we noticed and left alone: `docs/notes.md`.
