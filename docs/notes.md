# Notes: what we noticed and left alone

- **IREF headroom for the user's sink.** The reference is a diode-connected
  14/5 pfet: the IREF pin sits at VDD − |Vgs| ≈ 0.44 V (tt 27, 1.8 V) and
  only about 0.15 V at sf −40 °C, VDD 1.62 V (docs/hand_analysis.md). The
  user's 10 µA sink must work with 0.15 V across it (e.g. an nfet mirror in
  weak inversion, or a resistor from a higher rail). The benches use an ideal
  source. A wider reference (28/5) would gain only ~0.08 V and cost area.
- **LSB accuracy is the mirror's, not IREF's.** Every figure assumes IREF =
  10 µA exactly; an IREF error scales LSB and full scale one-to-one.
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
  and flow/drc.tcl checks the .mag as well as the GDS (both must be 0).
- **Behavioural Verilog model is static**: no settling, glitch or compliance
  behaviour; its per-code currents come from the tt 27 °C schematic run.
- **Not started (the brief's "Later")**: the segmented 6-bit option and its
  thermometer decoder, d_cosim/Verilator co-simulation, the klayout-pex
  comparison. No issue asks for them yet.
- **One flow library (M7).** `flow/lib.tcl` was merged into `flow/common.tcl`:
  every script fails with one line `FAIL <script>: <reason>` on stdout and
  exit 1, and checks its whole command line (unknown option, missing value,
  stray word: one usage line, exit 1, nothing touched).
- **Bench leakage (M7).** Every characterisation deck sets `.options
  rshunt=1e12` (flow/deck.tcl): 1 TΩ from each node to ground, so a node
  that a layout fault leaves floating (an opened gate) has a DC value and the
  spec rows measure the fault; without it the run stops at a singular
  matrix, which is an error, not a catch. Cost to the good design,
  measured (extracted, tt 27, with vs without): LSB +0.005 %, full scale
  +24 nA (0.0024 LSB), INL/DNL per code <= 1.3e-4 LSB. In silicon a floating gate
  sits anywhere between the rails; the bench's 0 V is one such value.
