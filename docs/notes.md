# Notes: what we noticed and left alone

- **IREF headroom for the user's sink (fixed in M6).** The M1 reference (a
  diode-connected standard-Vt 14/5 pfet) left the IREF pin at 0.15 V at
  sf −40 °C, VDD 1.62 V, where no realistic sink is saturated. M6 moved the
  sources, the reference and the dummies to pfet_01v8_lvt (same W/L): the
  pin sits at 0.575..1.340 V (ixsteer6: 0.583..1.356 V); the spec row iref_v holds ≥ 0.45 V (an nfet
  4/2 mirror's saturation knee, 0.38 V, + 70 mV), and bench/iref.spice
  runs the block from such a sink (docs/hand_analysis.md section 12). Costs:
  unit sigma 0.52 % instead of 0.39 % (the kit's low-Vt A_VT is 1.9 ×), and
  half the source r_o: the Rout-caused INL into 10 kΩ is 0.35 LSB worst
  (fs 125 °C, 1.62 V) against 0.17 for the M1 device (limit 0.5 LSB).
- **The replica switch XMRS must follow the unit's switch.** If the switch
  pair's device, W or L change, XMRS in netlist/ixsteer.spice and the
  replica in layout/array.tcl must change with it (tests/test_replica.tcl
  fails otherwise).
- **The gain is IREF's.** Every figure assumes IREF = 10 µA exactly; an IREF
  error scales LSB and full scale one-to-one (measured sensitivity
  0.991..0.997, row iref_sens), and the datasheet says so.
- **ngspice threads.** The installed ngspice is built with OpenMP and runs 2
  threads per process whatever OMP_NUM_THREADS says; with several decks in
  parallel the spinning threads oversubscribe the cores (two decks on two
  cores: 415 s each instead of 41 s). flow/jobs.tcl writes a `.spiceinit`
  with `set num_threads=1` into every run directory.
- **Magic extresist and shorted ports.** Magic 8.3 segfaults in the resistance
  extraction of a layout whose ports are shorted (the gates-of-bits-3-and-4
  fault); that fault netlist is extracted with C only (docs/extraction.md).
- **VDD/VSS mesh resistance** is not in the sign-off extracted view; its effect
  (≤ 0.021 LSB) is measured on every run (`make rcfull`).
- **Monte Carlo on the schematic.** The MC draws device mismatch on the
  schematic netlist; layout gradients (which the common-centroid array
  cancels to first order, docs/layout.md) and IR drop are not in it.
- **Magic DRC on the .mag differs from the GDS round-trip.** The .mag showed
  36 licon.2 errors (p-tap end-closure contact area 0.115 µm from the rail's)
  that the GDS read-back and KLayout did not, because the written cuts were
  far enough apart. The generator now keeps the contact areas 0.17 µm apart,
  and flow/phys/drc.tcl checks the .mag as well as the GDS (both must be 0).
- **Behavioural Verilog model is static**: no settling, glitch or compliance
  behaviour; its per-code currents come from the tt 27 °C schematic run.
- **The brief's "Later"** was done since: the segmented 6-bit option with
  its thermometer decoder (ixsteer6, M8), the d_cosim/Verilator
  co-simulation (M9, `make cosim`) and the klayout-pex comparison (`make
  kpex`).
- **One flow library (M7).** `flow/lib.tcl` was merged into `flow/common.tcl`:
  every script fails with one line `FAIL <script>: <reason>` on stdout and
  exit 1, and checks its whole command line (unknown option, missing value,
  stray word: one usage line, exit 1, nothing touched).
- **Bench leakage (M7).** Every characterisation deck sets `.options
  rshunt=1e12` (flow/char/deck.tcl): 1 TΩ from each node to ground, so a node
  that a layout fault leaves floating (an opened gate) has a DC value and the
  spec rows measure the fault; without it the run stops at a singular
  matrix, which is an error, not a catch. Cost to the good design,
  measured (extracted, tt 27, with vs without): LSB +0.005 %, full scale
  +24 nA (0.0024 LSB), INL/DNL per code <= 1.3e-4 LSB. In silicon a floating gate
  sits anywhere between the rails; the bench's 0 V is one such value.

## Findings of the second extractor (klayout-pex, `make kpex`)
`flow/kpex/kpex_flow.tcl` extracts the same GDS with klayout-pex (KPEX/2.5D,
capacitance only) and writes `blocks/<block>/extraction_compare.md`: device lists
(equal), net capacitances, and every spec figure at tt 27 / ss 125 / ff −40
on the Magic netlist, a Magic capacitance-only netlist and the kpex netlist.
Two findings concern this sign-off view:

* Magic's `extresist` writes the coupling capacitance of every
  resistor-extracted net a second time, to VSS (Magic issue 550): IREF
  carries 394 fF instead of 204 fF, OUTP 162 fF instead of 93 fF. This makes
  the signed-off settling time about 0.5 ns pessimistic (the output pole)
  and changes no DC figure.
* `ext2spice cthresh 0.1` drops the per-unit couplings below 0.1 fF; on the
  31-unit array they add up to ~1.7 fF from the drive nets into OUTP. kpex
  keeps them; they move single glitch lobes by up to 2.9 pV·s, and kpex's
  glitch figure is up to 1.5 pV·s (7 % of the 20 pV·s limit) above Magic's.
  (Written for the M5 glitch row; the lobes are now the excursion table, the
  glitch rows are the impulse of docs/hand_analysis.md section 13.)

Both are explained with numbers in the comparison; neither changes a
verdict. klayout-pex also halves same-layer sidewall coupling against Magic
8.3.629 (a convention change, see there; Magic's value is the credible one
at these spacings).

## M6 dynamic rows (glitch, SNDR that sees the DAC, all supplies)
- **The glitch needs tight timestep control.** With ngspice's defaults
  (trtol 7, reltol 1e-3) the 15→16 impulse read −15.7 (100 ps max step) and
  −26.4 pV·s (50 ps) against −32.5 of a 5 ps reference; the transient bench
  sets trtol 1, reltol 1e-4 after every reset (within 0.3 pV·s at 100 ps).
- **Unit input inverter resized.** MI1 p 0.7 / n 1.5 (was 1 / 0.5) centres
  its trip point: a rising D no longer switches up to 104 ps after a
  falling one.
- **The extracted view's glitch was the switch's DIBL (fixed in part).**
  The minimum-length switch moved NS 0.11 V per volt of output; a unit
  changing sides dumped C_NS x that into the outputs (40-60 pV.s at the
  7/8 and 23/24 steps). Switch pair and replica at L 0.2, narrow lanes, a
  VSS plane under the data tracks: 14-38 pV.s over 15 corners x 3
  supplies. Still open: the skew tolerance at the fs corners, 3-16.5 ps at
  1.62 V against 20 (docs/hand_analysis.md 13.8, with what would close it).
- **Junction capacitance in the schematic.** The hand-written netlists gave
  no ad/as/pd/ps, so every junction had zero capacitance in the schematic
  runs; ixsteer's now carry the drawn values, checked against the
  extraction (flow/phys/diffusion.tcl). ixsteer6's netlists do not yet.
- **Gear integration in the characterisation decks.** The trapezoidal rule
  stalled (time stuck at a breakpoint, no error, the run never ends) or
  stopped with 'Timestep too small' at a pfet's internal drain-body node on
  ixsteer's extracted view after the layout change; Gear ran every corner,
  glitch figures within 0.8 pV.s of the trapezoid's where both finish
  (flow/char/deck.tcl). A hung ngspice would end CI only at its time limit:
  flow/jobs.tcl has no per-run timeout (left alone).
- **A floor on the ideal IREF sink.** With the L 0.2 replica Newton's
  method settled at IREF = -43 V (a breaking-down drain junction carried
  the ideal source's 10 uA) at ss -40 C, 1.62 V; every generated bench now
  has a diode from ground to the pin (flow/common.tcl ix::iref_sink),
  reverse-biased in use.
- **The D pins are unequally loaded** (D4: 16 unit inputs, D0: 1); the skew
  row assumes each user driver is sized for its pin.
- **Run time.** The transient is now three supplies and the skew sweep: the
  full form takes ~3× the old transient, the CI form ~2× (README).

## ixsteer6's extracted glitch (M8)
- **The extracted view failed the glitch row** (20 pV·s, half of
  ixsteer's): −82.8 pV·s at tt 27. `docs/ixsteer6_hand_analysis.md` 7.2
  separates three mechanisms (a unary line that switches alone lags the
  binary lines through its neighbours' coupling; the switch's DIBL moves
  NS; the cell breaks before it makes when a unit moves to OUTN) and what
  each change did. Now −12.9 at tt 27, and within 11.4..18.8 at ff −40,
  fs 125, ss 125, sf −40 (1.62 V): measured with the transient bench on
  the extracted netlist, but **the full sign-off form (15 corners × 3
  supplies) has not been run on this design**, so no ixsteer6 datasheet
  is committed yet (docs/unmet.tsv records "no full sign-off"; the README
  lists the datasheet as missing). A start on 2026-12-17 was stopped after
  one schematic corner (tt 125 °C) took 11 466 s of wall time at low
  priority beside other sign-off work on the 8 cores: the full form needs
  a machine of its own for many hours. sf −40 has the least margin (6 %).
- **Settling of the extracted view at the slow corners** (issue 17): an
  independent bench reads 15.02 ns at ss 125 °C and 15.06 ns at ss −40 °C,
  1.62 V (63→0, OUTN), against 15 ns, and agrees with ours within 0.03 ns
  at tt 27. Expected to be an unmet row of ixsteer6's sign-off.
- **The schematic's glitch at ss −40, 1.62 V is −20.4 pV·s** (limit 20):
  the binary lines' delay buffers compensate wiring the schematic does
  not have (hand analysis 7.2). `make test`'s schematic corners read
  −16.7 / −15.7 / −11.5; the full form would fail this corner.
- **Thin margins in ixsteer6's CI form** (extracted view, tt 27):
  settling 14.79 ns at 1.62 V (limit 15; the schematic 10.4: the output
  nets' extracted capacitance, ~0.3 pF each, with Magic's doubled
  coupling, `blocks/ixsteer6/extraction.md`), supply current 0.376 mA
  (limit 0.4). The full form's slow corners may cross either.
- **Switch L 0.3 would help the glitch by 2–4 pV·s** but takes the
  source's headroom at sf −40, 1.62 V (INL 0.33 LSB against 0.25):
  not used.
- **`make cosim` passes**, but its full-scale settling check passes on
  the tcq spread that the binary lines' buffers added (the Verilog model
  does not delay them; the limit allows each view's own line spread):
  with the x8 output alone it failed by 0.1–2.5 ps, a 6–7.6 ps
  difference that the edge-shape term does not explain (docs/cosim.md).
- **ixsteer6's netlists still give no ad/as/pd/ps**: its schematic runs
  without junction capacitance (ixsteer's carry the drawn values).
- **blocks/ixsteer6/hand/device_params.tcl** studies the first sizing
  (switch 0.5/0.15); its figures in hand analysis sections 2–5 are of
  that device.
- **Checks of simulated text.** `flow/phys/extraction_doc.tcl -check` and
  the model-parameter check of `flow/views/views.tcl` compared simulated
  figures to the last printed digit; the CI machine's transient differed
  in it (0.05 nA, 1e-5 LSB). Both now hold simulated figures within a
  stated tolerance and every netlist-derived word exactly.

## CI time (2 cores, the brief's hour)
- **The landing of issues 17–21 took 5979 s on the CI machine** (the run
  before it 2460 s). Measured here on a fresh clone of that commit held
  to 2 cores: ixsteer's chain ended after ~36 min; ixsteer6's schematic
  characterisation took 32 min (three one-deck corners, two of them at
  1.8 V only) and its extracted tt 27 deck 31 min alone on one core while
  the other core had nothing to do — 12 s short of the 2700 s run limit
  of `flow/jobs.tcl` on a slower machine. Nothing of issues 17–21 made the
  decks slower (the model witness's operating point: 107 vs 112 s on a
  staircase, within run-to-run spread).
- **Costs measured on one core** (ixsteer6, schematic / extracted view,
  tt 27): the 1.8 V transient (settling, glitch, 64-point record, 2.03 µs
  at trtol 1, reltol 1e-4) 543 s / ~520 s; a supply limit's transient
  (0.71 µs) 210 s / 270 s; set-up/hold (36 short transients) 300 s /
  316 s; a 64-code staircase 110 s / 152 s; the full-R comparison 167 s.
- **What changed**: a corner's run is split into parts that run side by
  side (`deck::parts`, README "How the characterisation runs"), so the
  two cores stay busy to the end; ixsteer6's CI form holds typical on the
  extracted view (all supplies) and the extremes on the schematic (1.8 V,
  the transient through settling and glitch: the record's rows at
  typical only), the schematic at tt 27 runs its DC transfer and IREF
  benches only; set-up/hold bisected in 4 steps in the CI forms;
  ixsteer6's klayout-pex quick form is `make kpex`'s only. What this
  gives up in CI: ixsteer6's SNDR, SNDR losses and record-time supply
  current at ss 125 / ff −40, its schematic's supply limits, its
  schematic's dynamic rows at tt 27 (all held by `make signoff`).
- **Tried and not used**: ngspice's default tolerances on ixsteer6's
  transient (2.4 × faster over settling and glitch, but settling 9.26
  instead of 10.32 ns and the fitted output pole 1.73 instead of 2.00 ns);
  trtol 7 with reltol 1e-4, or reltol 1e-3 / 3e-4 with trtol 1 (1.1–1.6 ×
  faster, settling 0.07–0.24 ns off, against a 0.2 ns margin at 1.62 V on
  the extracted view); `.options bypass=1` (1.15 × faster, figures moved);
  no KLU on the schematic (slower); earlier: `method=gear` (slower).
- **Measured after the changes** (fresh clone, 2 cores here, commit
  066d433): **4344 s, 69 passed, 0 failed — still over the brief's hour**.
  ixsteer's chain ended after 47 min; ixsteer6's after 69 min (its
  full-R comparison 514 s, schematic characterisation 1313 s, extracted
  1240 s, faults 387 s, co-simulation 305 s), then the Monte Carlo tests
  (4 min, now inside ixsteer's chain: expected ~69 min, not measured).
  What is left: the simulation work still fills both cores for most of
  the run. Estimated from the per-run times above, its largest pieces
  are ixsteer6's extracted tt 27 view (~29 core-min), ixsteer6's
  schematic extremes (~18), and ixsteer's characterisation and faults
  (~25). `times` in `.ci/run` could not measure the total: the
  background ngspice runs are not its children. Reaching well inside the hour means
  leaving more of ixsteer6 to the sign-off: for example its set-up/hold
  and supply-limit staircases on the extracted view, or its schematic
  extremes. Another option is a CI machine with more cores; the flow
  spreads over any number (parts, corners, faults in parallel). Both
  need a decision on what CI must hold. Not done here.
- **Measured since** (the paragraph above is of 066d433): the CI machine took 2473 s for commit f44da81
  (stop 23). The commit of issues 25–29 (bd73123: ixsteer6's extracted
  ff 125 and the record at the schematic's extremes added, the transient's
  tighter Newton tolerances) took **2653 s here, 73 passed, 0 failed**
  (2 cores, the other six idle); the final commit (f9932a9, the same
  steps) 3861 s, 73 passed, with each unchanged step up to 1.7x slower
  than in the 2653 s run (ixsteer6's schematic characterisation 1109 s
  against 636): the host's speed varies that much between runs, so the
  brief's hour is met here with little margin on a slow run. A fresh
  clone of 015ad83 (the same steps; tests only changed since) after a
  reboot of this machine: **3188 s, 73 passed, 0 failed** (ixsteer6's
  rcfull 556 s, schematic 1095 s, extracted 978 s).
- **Earlier measurements**: 3263 s (2 cores here, 2026-12-17 morning) and
  1914 s / 2460 s on the CI machine for the design before issues 17–21,
  whose decks are the same but for the witness; today the same commit's
  decks ran about twice as long here. We did not find why (machine load
  and speed differ between sessions).

## Checks of what is claimed (issues 17–21)
- **Unmet rows are a committed list.** `make signoff` no longer stops at
  the check: every row, view, corner and supply the full form did not meet
  or did not measure goes into `docs/unmet.tsv` (`flow/check.tcl -unmet`,
  `flow/signoff.tcl -record`), the README's "Sign-off state" is rewritten
  from it, and the sign-off is complete only when the list has no row of
  the block. CI prints the list on every run and fails when a block's
  record is not of the committed design (fingerprints of the schematic
  netlists, comments aside, and of the GDS, dates aside; since issue 25
  also of the flow that makes and judges the figures, see below). What CI cannot
  do: rerun the 12 corners its short form leaves out. A row met at such a
  corner can only be missed after a change of the design (the fingerprint
  then fails CI until `make signoff` is rerun) or of the benches (CI's own
  corners, and the committed documents' agreement with them, see the next
  item).
- **Generated documents carry the design they describe** (a design line,
  `ix::design_line`) and `tests/test_docs_current.tcl` holds them to the
  committed design and to CI's own figures at its corners (datasheet typ
  column and min..max with stated tolerances; the mismatch study run for
  run, same seed). It found the mismatch study of an earlier design (run 0
  at tt_mm 27: |DNL| 0.0288 in the study, 0.0254 measured) and a datasheet
  whose Monte Carlo column disagreed with the study (0.0596 vs 0.0831).
- **What a run simulated is recorded and held** (`flow/char/audit.tcl`): a
  witness nfet and pfet in every characterisation deck, solved in the
  same process, against the checker's own deck at the corner's section and
  temperature (tt/ss/ff/sf/fs differ by 5–40 %, 27 vs 125 °C by ~20 % and
  more), the DUT's netlist and its parasitics, loads, sources, stimulus
  period and edges against `spec::conditions`. Not covered: the
  co-simulation's decks (flow/cosim/ writes its own, checked by
  `flow/cosim/deckcheck.tcl` for the d_cosim instance only), and the
  Monte Carlo's decks only by text (no witness: their trimmed model file
  keeps only the DUT's bins; a witness of the unit's own size in a
  mismatch-free wrapper would close it).
- **The brief's rows are data** (`flow/brief_rows.tsv`, the case
  c-brief-rows): each brief limit is tagged on the row(s) that hold it
  (`briefrow`); a dropped row or a looser limit fails `flow/check.tcl` and
  `tests/test_brief_rows.tcl` (which plants every limit 1 % looser).

## Checks of what is claimed (issues 25–29)
- **The record is what the committed flow makes** (issue 25). The record
  of 828bd6d was made before the decks were split into parts and before
  the transient bench changed, and its fingerprints covered the netlists
  and the GDS only, so CI called it current. Now the record carries the
  fingerprints of the flow (`ix::flow_files flow`: benches, the
  characterisation, Monte Carlo and extraction scripts, the block's
  descriptor and table) and of the check (checker, margin rules, the
  brief's files); every run writes the flow it was made with into its
  results (`made_flow`), the Makefile remakes a run whenever that would
  change, `-record` takes only a full sign-off's list (`#check` line) of
  this design and flow, and `-check` fails when the datasheet disagrees
  with the record about a row.
- **The extracted view's transient stopped at a skewed edge** (issue 25).
  The issue's `make signoff` stopped the extracted view's 1.8 V transient
  at ss 125 °C at t = 660.325 ns ("Timestep too small ... trouble with
  node vaud_gp#branch"), the end of the D3 edge skewed +25 ps. Here that
  deck ran through on the committed extraction, on 12 copies with the
  parasitics' lines shuffled, on 6 extractions made with environments of
  other sizes and with glibc's FMA/AVX2 paths off: Magic's extraction
  differed from run to run (the order of the couplings, the numbering of
  extresist's taps, the last digit of some values: its tables follow the
  heap layout), so each checkout simulated another matrix. Made
  reproducible (`ix::run_magic_repro`: address randomisation off, an
  environment and paths of fixed length; the same md5 from two paths and
  two environments), the extraction stopped the same way at ff 27 °C,
  t = 2.5804 µs: the end of the D3 edge skewed +100 ps, the same message;
  without the witness the run stalls there, the step shrinking without
  end. The cause is the transient's tolerance: trtol 1 and reltol 1e-4
  (for the glitch's accuracy) ask the truncation-error estimate for
  charges cleaner than Newton solves them at ngspice's default vntol
  (1 µV); after a slope break (order reset to 1) the estimate made of that
  noise asks for an ever smaller step. The same deck runs through with
  trtol 7 or reltol 1e-3 (too loose for the glitch, deck.tcl), with
  chgtol 1e-13 (moves the glitch by up to 12 pV·s: rejected), with
  abstol 1e-13, with a 50 ps maximum step, and with vntol 0.1 µV. With
  vntol 0.1 µV the full sign-off then stopped at tt 125 °C, 1.98 V
  (t = 1.8203 µs, the end of a record's edge), which vntol 10 nV, or
  vntol 0.1 µV with abstol 1e-13, or a 50 ps step ran through. The bench
  now sets vntol 1e-8 and abstol 1e-13 (Newton 100x and 10x tighter than
  the defaults: only tighter, never looser). Against the default
  tolerances (extracted, tt 27 and tt 125 °C) the glitch rows move by at
  most 0.14 pV·s and the skew row by 0.4 ps, the skew sweep's ±200 ps
  points by up to 2.1 of ~150 pV·s, SNDR by < 0.001 dB, settling and the
  supply current not at all; ixsteer's short-form transient takes 8 %
  longer. Each such fix is a tolerance that another machine's arithmetic
  may still find marginal: a run that stops is a FAIL naming its corner
  and part, never a pass. The full sign-off of ixsteer on this flow
  (commit 1f8bf56, 2026-12-18) measured every row at all 15 corners of
  both views, ss 125 °C extracted included; it leaves the three
  `glitch_skew_ps` rows of the extracted view at fs, 1.62 V (16.01 / 7.763
  / 3.538 ps against 20).
  Run again from a fresh clone of 015ad83 after a reboot of this machine
  (`make signoff BLOCK=ixsteer JOBS=8`, 20 min on 8 cores): the same
  record (the same three rows and values, the same four fingerprints),
  datasheet and plots, but for the date line and the results' paths.
- **ixsteer6's supply current at ff 125 °C** (issue 26). The average
  supply current with the clock and the record running, extracted view,
  ff 125 °C, 1.8 V, is 0.4011 mA against the brief's 0.4 mA; the other
  extremes hold (ff −40 0.3751, ff 27 0.3771, tt 125 0.3826, fs 125
  0.3930 mA, tt 27 0.3759). The steered current is ~0.328 mA with the
  reference; the rest is the clocked logic and leakage, which the
  extraction's wiring raises by ~70 %. Not mended in the design (the
  flip-flops' clock load and the x8 line drivers set the glitch timing of
  hand analysis 7.2; a smaller clock tree is a redesign with its own
  sign-off). The miss is in the record (`-record none -misses`: the full
  form's own bench and check at that corner), the README names it, and
  CI runs the extracted view's 1.8 V transient at ff 125 and holds the
  figure not to get worse than recorded.
- **The brief's rows are held where its words put them** (issue 27,
  case c-brief-scope): a row "over corners" held at typical only, or a
  brief row the CI form does not hold at typical and two extreme
  corners, fails `flow/brief.tcl` and the check naming the row. ixsteer6's
  CI form held the supply current at tt 27 only; it now holds the record's
  rows at the schematic's extremes and at the extracted ff 125.
- **The placement is checked on the layout** (issue 28):
  `flow/phys/placement.tcl` traces every unit of the GDS's extraction to
  its data line; the map tests (`tests/centroid.tcl`, `tests/gradient.tcl`)
  check the intended map only.
- **The gates' own tests** (issue 29): every limit 0.1 % past and inside,
  the worst corner and the worst over the supplies in both orders,
  unreadable inputs (`nan`, emptied and garbled files) and LVS plants just
  past netgen's 1 % and of a port swap in the schematic's `.subckt` line,
  which `flow/phys/lvs.tcl` now fails itself (`flow/phys/ports.tcl`).

