# ixsteer — current-steering DAC IP on SKY130

Two IP blocks on one block-generic flow (1.8 V, all devices 1.8 V,
sky130A), each carried from a written specification through layout,
extraction and characterisation of both views. A block is signed off only
when its last full sign-off (`make signoff`) meets every row of its table
at every corner; neither block is yet: the rows they miss, and by how
much, are under "Sign-off state" below.

| block | what | contract |
|---|---|---|
| `ixsteer` | 5-bit binary-weighted, unclocked: 31 unit cells (low-Vt pfet 14/5 source, pfet switch pair, local drivers), LSB 10 µA = IREF | `.subckt ixsteer VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN` |
| `ixsteer6` | 6-bit segmented, clocked: 3 binary LSBs + 3 thermometer-decoded MSBs (7 × 8 units), a flip-flop in front of every switch-driver line, transistor-level decoder; LSB 5 µA = IREF/2 | `.subckt ixsteer6 VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 OUTP OUTN` |

IREF: 10 µA drawn out of the pin by the user; the pin sits at VDD − |Vgs| of
a diode-connected low-Vt reference: ≥ 0.57 V over corners and supplies
(ixsteer 0.575..1.340 V, its datasheet, "IREF interface"; ixsteer6
0.583..1.356 V, bench `iref` on the schematic at the 15 corners, no
datasheet yet; lowest at sf −40 °C, 1.62 V, highest at fs 125 °C, 1.98 V);
the user's sink must stay saturated there. The gain is IREF's. D0 is the
LSB; full scale steers every unit to OUTP. ixsteer6 samples D0..D5 on the rising
CLK edge and its output follows that edge.

## Set-up: two commands

Prerequisites on the machine: `PDK_ROOT` pointing at a directory holding
`sky130A`, and ngspice (with d_cosim), magic, netgen, klayout, xschem,
iverilog, tclsh on PATH. What the project needs from Debian (gnuplot,
g++/make/verilator for the co-simulation) is installed by its own set-up
step (`flow/setup.tcl`, run by both commands, as root).

```
make signoff     # every block: 15 corners x 3 supplies, schematic + extracted, MC, DRC, LVS, views, datasheet; the unmet rows into docs/unmet.tsv
make test        # CI short form of every block: tt 27 / ss 125 / ff -40, short MC, faults, views, co-simulation
```

`BLOCK=name` restricts any target to one block (`make signoff BLOCK=ixsteer6`);
without it a per-block target runs for every block in `blocks/`. Targets:
`make faults` (the planted faults of the block's table, one row each, each
caught by its named check for its named reason), `make mc RUNS=N SEED=S`,
`make cosim` (blocks with a co-simulation), `make kpex` (second extractor),
`make datasheet`, and each step alone (`layout drc lvs wellcheck placement
extract pinorder coupling lef rcfull extraction-doc char-sch char-ext check
views`).
Every target builds what it needs (file and stamp targets under
`build/<block>/`), so any of them works on a clean clone. `JOBS=N`
(default 3) limits the ngspice processes at once. Every `flow/` script takes
`-block NAME` (or `$BLOCK`) and rejects an unknown option with one usage
line and exit 1 before it touches anything.

The customer's views in `blocks/<block>/views/` work by themselves:
`iverilog -g2012 blocks/ixsteer/views/ixsteer.v` compiles (the characterised
parameters sit in a generated block of the file; `flow/views/views.tcl`
regenerates and compares it, `-update 1` rewrites it).

## Where things are
| folder | what |
|---|---|
| `blocks/<block>/` | what is the block's own: `block.tcl` (the descriptor the flow reads: pins, bits, segmentation, clock, LSB, benches, lines, co-simulation), `spec.tcl` (its specification table: the brief's figure beside our limit, the reason for each limit), `netlist/` (hand-written SPICE), `layout.tcl` (layout parameters, map, fault knobs, top procedure), `faults.tcl` (its planted faults), `datasheet.tcl` (its words in the datasheet), `views/` (xschem symbol + test schematic, LEF, behavioural Verilog), and what the flow generates for it: `datasheet.md`, `mismatch.md`, `extraction.md`, `extraction_compare.md`, `img/` |
| `flow/` | the shared flow, tclsh: `common.tcl` (the one library: block layer, options, failure format, design fingerprints), `check.tcl`, `faults.tcl` (fault engine), `lint.tcl`, `setup.tcl`, `jobs.tcl`, `spec.tcl`, `brief.tcl` with `brief_rows.tsv` and `brief_conditions.tsv` (the brief's table and conditions as data), `signoff.tcl` (the unmet rows: `docs/unmet.tsv`); by stage: `char/` (corner engine, decks, code application for clocked and unclocked blocks, metrics, glitch/SNDR figures, `audit.tcl`: what each run simulated), `mc/` (Monte Carlo), `phys/` (layout, DRC, LVS, common-centroid placement traced in the extraction, extraction, pin order, well/guard, coupling, full-R comparison), `kpex/` (klayout-pex), `views/` (LEF, views check, datasheet, plots), `cosim/` (d_cosim + Verilator) |
| `bench/` | ngspice deck fragments shared by the blocks, filled from the descriptor (`@BITS@`, `@DCSWEEP@`, `@CLOCK@` …): `fixture`, `dc_transfer`, `compliance`, `iref`, `iref_sink`, `psrr`, `rout`, `iref_sens`, `setup_hold`, `transient` |
| `layout/` | Magic Tcl generator library (`gen.tcl` runs it on a block's `layout.tcl`) |
| `netlist/` | the mismatch-free device wrappers of the mismatch study |
| `docs/` | hand analyses (`hand_analysis.md` ixsteer, `ixsteer6_hand_analysis.md`), layout notes, co-simulation, notes, `unmet.tsv` (the rows each block's last full sign-off did not meet or measure); `docs/hand/` the device studies they quote |
| `tests/` | test runner (`run.tcl`), unit tests, block tests (`test_<block>_*.tcl`); `tests/cases/` inputs we wrote |

Everything generated goes to `build/<block>/` (git-ignored): GDS, .mag,
.ext, extracted netlists, waveforms, logs, `char/results.tsv` (view,
corner, temp, metric, value) and `check.txt`.

## How the characterisation runs
For each corner (tt, ss, ff, sf, fs × −40, 27, 125 °C) `flow/char/deck.tcl`
writes the decks of the block's benches on one DUT instance, in parts that
run side by side, each loading the models once (`deck::parts`: the 1.8 V
transient alone, each supply limit's DC transfer and transient together,
every other bench with the 1.8 V DC transfer; a run without the transient
bench is one deck); corners and parts run in parallel, one ngspice process
each (`num_threads=1`, KLU), and the parts' logs and waveforms are joined
into the corner's run directory. Each part's log is held on its own (a part
that stopped fails its corner) and so is each part's set-up (below). An unclocked block is read in operating points; a
clocked block's flip-flops hold no defined state in an operating point, so
its DC transfer is a clocked staircase (one transient per supply, each code
read just before the next clock edge, `flow/char/codes.tcl`) and its set-up
and hold are bisected in short transients. The transient bench runs at VDD
1.62, 1.8 and 1.98 V: settling (from the data edge, or the CLK edge), the
brief's SNDR, and the glitch impulse as the field defines it — ∫(v − v_ideal)
dt over the update period against the single-pole step fitted on the
full-scale steps of the same run, differential and single-ended, at the
carry steps (ixsteer: 7↔8, 15↔16, 23↔24; ixsteer6: every segment boundary)
with the carry bit skewed 0/±25 ps — and the SNDR loss of the record at
mid-period and of the held output in continuous time against the ideal
record (`flow/char/dynamic.tcl`). `flow/check.tcl` holds every figure
against the block's table and prints brief figure, our limit, worst value,
corner and margin. A crashed or non-converged run, a missing metric or an
unparsable value (`nan` and `inf` included) is a FAIL naming corner and
bench. The check also holds the table itself against the brief's rows
(`flow/brief_rows.tsv`, each row of the table tagged `briefrow`): a brief
row dropped, or a limit looser than the brief's, fails it naming the row (`flow/brief.tcl`); so
does a table whose bench conditions (`spec::conditions`) are not the
brief's (`flow/brief_conditions.tsv`: 1.8 V, 2 kΩ ‖ 1 pF, 50 MS/s), and
so does a brief file that cannot be read — emptied to its header
comments, cut off mid-line, a row garbled (a field missing, a limit or
value that is not a finite number, a side that is not min/max), no row of
the block, or a quantity the table holds (`briefrow`) not listed — naming
the file, line and field. A table that keeps a brief row's limit but
narrows where it is held fails the same way: each brief row must be held
at the nominal supply by the full form at the corners the brief's words
put it (every corner of both views for "over corners", settling, SNDR and
the supply current; at least tt 27 for "at typical") and by the CI form,
as the block's `ci` key really runs it (its corners, views, benches and
the transient's form at each corner), at tt 27 and at two or more extreme
corners (`flow/brief_scope.tsv`, a copy of the case `c-brief-scope`;
`spec::scope_against_brief`, with `spec::held_short`, the same corner
filter the check uses).

What each run simulated is checked, not assumed (`flow/char/audit.tcl`):
every deck carries a model witness (an nfet and a pfet of the kit at
fixed bias, solved in the same process as the benches), and each run
records its `.lib` section, `.temp`, the witness currents, the netlist
its DUT came from with its R and C count, the load on each output, the
VDD and IREF sources, the data period and edges, the clock, and the
supplies the benches set; a run in parts records each part's set-up and
fails where two parts differ. `flow/check.tcl` holds them against the corner's
name (the witness against the checker's own deck at that section and
temperature), the view (`ext` must be the Magic RC extraction, with
parasitics) and the bench conditions the table states
(`spec::conditions` in `blocks/<block>/spec.tcl`): a run that is not what
its name says fails whatever its figures. The Monte Carlo's DC decks are
held on their model section, temperature, netlist (the extracted view's
with parasitics), supply, IREF and loads, without a witness (their model
file keeps only the DUT's size bins); the co-simulation writes decks of
its own that this audit does not read (docs/notes.md).

The extracted view (`flow/phys/extract.tcl`: Magic, flattened, extresist)
is checked for pin order (`flow/phys/pinorder.tcl`) before any bench uses
it. It leaves out the resistance of the VDD/VSS meshes; `make rcfull`
measures what that leaves out against a full-R extraction (linearity within
0.05 LSB, gain within 0.5 %). `blocks/<block>/extraction.md` is generated
from the extracted netlists (`make test` fails when it no longer matches).

LVS (`flow/phys/lvs.tcl`) runs netgen twice: with the kit's setup as it is,
and with the kit setup plus no parallel merging of MOS devices, so every
device, dummies included, is compared one to one and a failure names the
device, its location and both sizes (netgen's MOS tolerance, the kit's: 1 %
in W and L). netgen pairs pins by name, so LVS then holds the port order
of the schematic's `.subckt` line against the layout's extracted ports,
position by position (`flow/phys/ports.tcl`, shared with the pin-order
check), and fails naming the positions and pins. The planted faults of
each block hold LVS just past both: `ref_w_1pct` (the schematic's
reference device W 1.07 % off the drawn one) and `sch_ports_d3d4` (D3 and
D4 swapped in the schematic's `.subckt` line), each failed by LVS itself.

## What `make test` (CI) runs
The short form of every bench, held against the table at tt 27, ss 125 and
ff −40, the short Monte Carlo, DRC/LVS/well/pin-order, extraction, the
planted faults, the views and the co-simulation. The common-centroid
placement is checked twice: on the map (`tests/centroid.tcl`: ixsteer's
bit centroids; `tests/gradient.tcl`, every block: linear gradients cancel
in every bit of two units or more and every unary element) and on the
generated layout (`placement`, `flow/phys/placement.tcl`: every unit
source of the GDS's Magic extraction traced through its switch pair and
drivers to its data line; a unit off the map fails naming its line and
the line's centroid offset in um; planted in `make faults` as a generator
bug that LVS passes). `tests/run.tcl` runs the
project's own steps, then each block's steps as one chain, the chains of
the blocks side by side (most steps keep one core busy: DRC, extraction,
one ngspice process), then the Monte Carlo machinery's tests;
`-serial` runs one sequence. The short form of the transient bench runs
the 64-point record at 1.8 V and settling and glitch at 1.62/1.98 V; the
two rows that need the record at the supply limits (`sndr_db_1v62`,
`sndr_db_1v98`) are sign-off rows and the check prints them as such
(`stim::plan` in `flow/char/stimulus.tcl`). What a block's CI form covers
beyond that is its descriptor's `ci` key:

| block | schematic | extracted view | supply limits 1.62/1.98 V | short MC |
|---|---|---|---|---|
| ixsteer | tt 27, ss 125, ff −40 | the same | every CI corner | 10 runs × 3 corners, both views |
| ixsteer6 | ss 125, ff −40 (every bench; the transient at 1.8 V with the record); tt 27 DC transfer and IREF only | tt 27 (every bench); ff 125 (the DC transfer and the transient with the record, 1.8 V) | tt 27, extracted view only | 10 runs at tt_mm 27, schematic (on its analog core) |

ixsteer6's CI form holds its rows at typical on the extracted view and at
the two extremes on the schematic: its rows at the supply limits on the
extracted view at tt 27 only, its set-up/hold and DC rows on the
schematic at ss 125 and ff −40 only, its transient rows (settling,
glitch and the rows of the 64-point record: SNDR, the SNDR losses, the
average supply current with the record running, `stim::record_rows`) at
1.8 V on the schematic at ss 125 and ff −40 and on the extracted view at
tt 27 and ff 125 °C. ff 125 is the corner of the largest supply current
(the fastest edges into the extraction's wiring, and leakage): there the
extracted view draws 0.4011 mA against the brief's 0.4 mA (issue 26), a
miss the record lists and CI holds not to get worse (below). The check
prints each row or view it leaves to the sign-off. In every CI form set-up and
hold are bisected in 4 steps instead of 7 (the passing end, an upper
bound, 188/250 ps coarse, held against the 2 ns limit). Its klayout-pex quick form runs in `make kpex` only (its
`ci` key, `signoff_only`; the same script runs for ixsteer in CI). Measured on one core: ixsteer6's 1.8 V transient takes ~9
min on either view, a supply limit's ~4 min, set-up/hold ~5 min, a
staircase 2–3 min — 6 to 10 times ixsteer's (940 devices, the clock running
every period); with the schematic's transient and supply limits at tt 27
as well, and one deck per corner, `make test` took over 100 min on two
cores. `make signoff` runs every view at the 15 corners.

CI also prints the sign-off state on every run: `flow/signoff.tcl -check`
per block and the whole list before the summary line. The record in
`docs/unmet.tsv` must be what the committed flow makes: it carries the
fingerprints (`ix::fingerprints`) of the schematic netlists (comments
aside), of the generated GDS (dates aside), of the flow that makes the
figures (benches, characterisation, Monte Carlo and extraction scripts,
the block's descriptor and table: `ix::flow_files`, comments aside) and
of what judges them (checker, margin rules, the brief's files); a record
of another design or flow fails, since a row it met may be missed now.
And the block's datasheet, made by the same `make signoff`, must agree
with it row for row: the rows and views it marks FAIL or missing are the
record's, and it says "Not signed off" exactly when the record lists a
row. A miss the record lists is held by CI's own check not to get worse
than its recorded value (beyond the two forms' difference,
`record::tol`); any other figure outside its limit fails.
`tests/test_signoff.tcl` holds this gate: "best reached" in both orders
for every kind of limit, the refusals below, and the datasheet against
the record.
`tests/test_docs_current.tcl` holds the committed generated documents
(datasheet, mismatch study, extractor comparison) to the committed design
(the same fingerprints) and to this run's own figures at its corners
(datasheet: typ column and min..max; mismatch study: run for run, same
seed), the README's IREF range to the datasheets, and the hand-over table
below to the files. `tests/test_brief_rows.tcl` holds every block's table
to the brief's rows (the shared case `c-brief-rows` when the checkout sits
beside it, else `flow/brief_rows.tsv`), plants each limit 1 % looser, and
must see emptied, cut and garbled copies of the brief's files fail;
`tests/test_check.tcl` holds the checker to every limit of the table (a
value 0.1 % past it at one corner fails there, 0.1 % inside passes; both
signs of an |x| row) and to the worst corner in both orders;
`tests/test_ixsteer_audit.tcl` plants set-up errors (typical models under
a corner's name, another temperature, an "extracted" view without
parasitics, half the load capacitance, half the sample rate) and must see
each one fail the check.

## Sign-off state
`make signoff` writes every row its full form did not meet or did not
measure into `docs/unmet.tsv` (block, row, view, corner, supply, value,
limit, margin, the best value reached in the sign-offs on record) and
rewrites this list; the sign-off is complete only when the list holds no
row of the block. `flow/signoff.tcl -record` takes only the list of a
full sign-off (its `#check` line, written by `flow/check.tcl -unmet`:
the whole table, both views at every corner of the full set, both Monte
Carlo views and the layout, from results that every run stamps with the
flow it was made by, `made_flow`, judged under this checkout's
fingerprints); an empty file, a short form's list, a list of given
corners or rows, of another flow or with a row removed is refused and
nothing is written. A block without a full sign-off is recorded as such
(`-record none -why`), with the rows that the full form's own bench and
check measured outside their limits at the corners it was run at
(`-misses`: such a list, of this flow and design). Magic's RC extraction
is the same on every run and checkout (`ix::run_magic_repro`: address
randomisation off, an environment and paths of fixed length), so the
extracted figures of a sign-off are what `make signoff` makes again.

<!-- unmet rows: generated by flow/signoff.tcl from docs/unmet.tsv; do not edit -->
* **ixsteer**: **not signed off**: the full sign-off of 2026-12-18 01:11 UTC, commit 0957270 leaves 3 row(s) unmet or not measured (3 unmet):

  | row | view | corner | supply (V) | value | limit | misses by | best reached | status |
  |---|---|---|---|---|---|---|---|---|
  | glitch_skew_ps | ext | fs -40 | 1.62 | 16.01 | x>=20 | -3.99 | 16.01 | unmet |
  | glitch_skew_ps | ext | fs 27 | 1.62 | 7.763 | x>=20 | -12.24 | 7.923 | unmet |
  | glitch_skew_ps | ext | fs 125 | 1.62 | 3.538 | x>=20 | -16.46 | 3.538 | unmet |

* **ixsteer6**: **not signed off**: no full sign-off of this design (the full sign-off form (15 corners x 3 supplies, both views, 30-run Monte Carlo) has not been run on the final design; CI holds typical on the extracted view (tt 27, three supplies), the extremes on the schematic (ss 125, ff -40, 1.8 V) and the extracted view's 1.8 V transient at ff 125; recorded 2026-12-18 01:11 UTC, commit 0957270).
  Measured misses (full-form runs at ext ff 125, not a sign-off; CI holds each not to get worse):

  | row | view | corner | supply (V) | value | limit | misses by | best reached | status |
  |---|---|---|---|---|---|---|---|---|
  | idd_tran_avg_ma | ext | ff 125 | 1.8 | 0.4011 | x<=0.4 | -0.001092 | 0.4011 | unmet |

<!-- end of unmet rows -->

ixsteer6's full form was started on the final design on 2026-12-17 and
stopped: one schematic corner (tt 125 °C) took 11 466 s of wall time on
the shared 8-core machine, so its 15 corners × 2 views and the 30-run
Monte Carlo of both views need a machine of their own for many hours.
Measured by the full form's own bench and check, and listed above: the
extracted view's average supply current at ff 125 °C, 1.8 V (issue 26:
the same bench at the other corners the issue ran holds, ff −40 0.3751,
ff 27 0.3771, tt 125 0.3826, fs 125 0.3930, tt 27 0.3759 mA). Expected
there, not measured by the project: the schematic's glitch at
ss −40 °C, 1.62 V (−20.4 pV·s against 20, measured once with the transient
bench alone, docs/notes.md) and the extracted view's settling at the slow
corners (an independent bench, issue 17: 15.02 ns at ss 125 °C and
15.06 ns at ss −40 °C, 1.62 V, against 15 ns).

Hand-over views (the brief's four), each a file or missing with the reason:

| block | symbol | LEF | Verilog | datasheet |
|---|---|---|---|---|
| `ixsteer` | `blocks/ixsteer/views/ixsteer.sym` | `blocks/ixsteer/views/ixsteer.lef` | `blocks/ixsteer/views/ixsteer.v` | `blocks/ixsteer/datasheet.md` |
| `ixsteer6` | `blocks/ixsteer6/views/ixsteer6.sym` | `blocks/ixsteer6/views/ixsteer6.lef` | `blocks/ixsteer6/views/ixsteer6.v` | missing: the datasheet comes from a full sign-off, which has not been run on the final design |

## Mixed-signal co-simulation (ixsteer6, issue M9)
`make cosim BLOCK=ixsteer6` runs the Verilog of the digital part
(decoder + flip-flops) in ngspice's d_cosim (Verilator via `vlnggen`,
`delay=1p`, one d_cosim instance per deck) driving the transistor-level
core, against the all-transistor block: DC per code (0.01 LSB), settling
and glitch of the boundary steps, tt 27 / ss 125 / ff −40; and the decoder
alone against its Icarus results and the one expected-output file. A
block's descriptor says whether it has a co-simulation (`cosim`); blocks
without one skip the stage and say so (`SKIP`, never counted as a pass).
Details, limits and their reasons: `docs/cosim.md`.

## Tools and substitutions
All tools named in the brief are used as named (ngspice, Magic, netgen,
KLayout, xschem, Icarus, Verilator, klayout-pex). gnuplot comes from
Debian's `gnuplot-nox`; g++, make and verilator for `vlnggen` from Debian
when missing.

## Run times (measured here)
| what | machine | wall time |
|---|---|---|
| `make test` (`.ci/run`) on a fresh clone, both blocks | 2 cores (`taskset -c 0,1`, the other six idle) | **3188 s (53.1 min), 73 passed, 0 failed**, 2026-12-18 (commit 015ad83, the final commit of issues 25–29). ixsteer6's chain is the longer: ixsteer's ended after 41 min; ixsteer6's rcfull took 556 s, its schematic characterisation 1095 s, its extracted view 978 s (tt 27 at three supplies; ff 125: DC transfer and the 1.8 V transient), faults 188 s. Earlier runs of the same steps: **2653 s** (commit bd73123: rcfull 337 s, schematic 636 s, extracted 1142 s) and **3861 s** (commit f9932a9: rcfull 542 s, schematic 1109 s), all 73 passed, 0 failed: this host's speed for unchanged code varies from run to run by up to 1.7x, so the hour is not held with a wide margin here. With the other six cores busy with a sign-off: 3015 s (commit 0b694bb). Earlier: 4344 s (commit 066d433), over 110 min (the landing of issues 17–21) |
| the same, on the CI machine (last runs on record) | 2 cores | 2473 s (the landing of stop 23, commit f44da81); 5979 s (issues 17–21) and 2460 s before it |
| `make signoff` (ixsteer, before M6/M8) from a clean `build/` | 4 cores | 19–21 min |
| `make signoff BLOCK=ixsteer JOBS=4` on a fresh clone (commit 1f8bf56) | 6 cores (`taskset -c 2-7`, CI on the other two) | 35 min (15 corners x 2 views in parts, the 30-run Monte Carlo of both views) |
| `make kpex` (ixsteer) on a fresh clone | 8 cores shared (load 6–10) | 12.9–13.8 min; its quick form in `make test` 91 s |
| `make cosim BLOCK=ixsteer6` | 8 cores shared (load 5–13) | 16.6 min on a fresh clone incl. set-up; 5.6 min on 6 cores (load ~8, 2026-12-17, model already built); short form in `make test` 40–62 s |

Notes on what we noticed and left alone: `docs/notes.md`.
