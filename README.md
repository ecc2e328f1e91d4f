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
caught by its named check for its named reason), `make mc RUNS=N SEED=S`,
`make datasheet`, and each step alone (`layout drc lvs wellcheck extract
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
`make mc RUNS=N SEED=S`, `make datasheet`, and each step alone
(`layout drc lvs wellcheck extract pinorder lef rcfull char-sch char-ext check views`).

## Mixed-signal co-simulation (ixsteer6, issue M9)

```
make cosim BLOCK=ixsteer6   # Verilog digital part in ngspice d_cosim (Verilator via vlnggen)
                            # driving the transistor core, vs the all-transistor block:
                            # DC per code (0.01 LSB), settling and glitch of 16 steps,
                            # tt 27 / ss 125 / ff -40; the decoder alone vs Icarus
make cosim                  # every block whose descriptor has a co-simulation
```
A block's descriptor (`blocks/<name>/block.tcl`) says whether it has a
co-simulation (`cosim`) and, optionally, which per-block stages it has
so far (`stages`); the Makefile's loop over blocks and `tests/run.tcl`
skip a block for a stage it does not take and say so (`SKIP`, never
counted as passed). ixsteer6 has only `cosim` yet. The Verilator model is
built in `build/ixsteer6/cosim/model/`; set-up installs g++, make and
verilator. `make test` runs the short form (tt 27), the decoder alone and
the planted faults. Benches, flags, limits and their reasons, measured
agreement and run times: `docs/cosim.md`.

## Where things are
| folder | what |
|---|---|
| `spec/spec.tcl` | the specification table: brief figure beside our limit, reason for each added/revised limit |
| `netlist/` | hand-written SPICE: `ixsteer_unit.spice`, `ixsteer.spice` (the top) |
| `bench/` | ngspice decks: `fixture.spice` (one DUT, loads, ideal sources), `dc_transfer`, `compliance`, `iref` (pin voltage, nfet-mirror sink), `psrr`, `rout`, `iref_sens`, `transient` |
| `flow/` | tclsh: corner engine (`run_corners.tcl`, `deck.tcl`, `metrics.tcl`, `stimulus.tcl`), checker (`check.tcl`), lint, layout/DRC/LVS/extraction/pin-order/well checks, faults, MC, views, datasheet |
| `layout/` | Magic Tcl generator library of the layouts (one proc per device/structure; `gen.tcl` runs it) |
| `blocks/<name>/` | what is a block's own: `layout.tcl` (its layout parameters, map, fault knobs, top procedure); `blocks/ixsteer6/` also its netlist |
| `views/` | xschem symbol + test schematic, LEF, behavioural Verilog |
| `docs/` | hand analysis, mismatch study, layout map, extraction note, datasheet |
| `flow/cosim/` | co-simulation (d_cosim + Verilator): environment and build, benches, figures, comparison, deck check, decoder alone |
| `tests/` | test runner (`run.tcl`) and unit tests; `tests/cases/` our own inputs |

Everything generated goes to `build/` (git-ignored): GDS, .mag, .ext,
extracted netlists, waveforms, logs, `build/char/results.tsv`
(view, corner, temp, metric, value) and `build/check.txt`.

## Dynamic rows (M6 items 1-3)
The transient bench runs at VDD 1.62, 1.8 and 1.98 V (data levels 0 / VDD,
300 ps edges). `flow/char/dynamic.tcl` measures the glitch impulse as the field
defines it, ∫(v − v_ideal) dt over the update period against the single-pole
step fitted on the full-scale steps of the same run, single-ended and
differential, at the carry steps 7↔8, 15↔16, 23↔24, with the carry bit 0 and
±25 ps from the others (every supply) and a skew sweep to ±200 ps (1.8 V,
full form); and the SNDR loss of the record at mid-period and of the held
output in continuous time against the ideal record. Rows: `glitch_diff_pvs`
(bits aligned), `glitch_skew_ps` (skew tolerated), `sndr_mid_loss_db`,
`sndr_ct_loss_db`, settling and SNDR at 1.62 / 1.98 V; limits in
docs/hand_analysis.md section 13. `tclsh flow/char/run_corners.tcl ... -collect 1`
recomputes the metrics of existing runs without simulating.

## How the characterisation runs
For each corner (tt, ss, ff, sf, fs × −40, 27, 125 °C) `flow/char/deck.tcl` writes
one deck that loads the models once and runs every bench on one DUT
instance; corners run in parallel, one ngspice process each
(`OMP_NUM_THREADS=1`, KLU solver). `flow/char/metrics.tcl` turns the printed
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
| `make kpex` on a fresh clone | 8 cores shared with other jobs (load 6–10) | 12.9–13.8 min: klayout-pex venv install ~0.5 min, kpex 2.5D extraction 184–269 s (one Python thread), benches on 4 netlists × 3 corners 2–3.5 min each; its quick form in `make test` (`kpex_quick`) 91 s |

| `make cosim BLOCK=ixsteer6` (M9) | 8 cores shared (load 5–13) | 16.6 min on a fresh clone incl. set-up; its short form in `make test` (tt 27) 157 s (3.5 min pinned to 2 shared cores), planted faults 192 s (`docs/cosim.md`) |

A full sign-off result: all 46 rows of `build/check.txt` pass, schematic and
extracted at 15 corners, MC worst 0.049 LSB (limit 0.5), DRC 0 in Magic and
KLayout, LVS unique match; see `docs/datasheet.md`.

Layout of the 6-bit block: `tclsh flow/layout.tcl --block ixsteer6`
(`docs/layout.md`, section ixsteer6); its checks: `tests/ixsteer6_faults.tcl`
(clean layout through LVS, DRC, wellcheck; each layout knob caught),
`tests/ixsteer6_smoke.tcl` (clocked run of the schematic and the extracted
view), `tests/gradient.tcl ixsteer6` (gradient errors and switching order),
`tests/outcoupling.tcl RC` (data-to-output coupling). `tests/layout_xor.tcl`
proves ixsteer's layout unchanged by the library refactor.

Notes on what we noticed and left alone: `docs/notes.md`.
