# docs/hand/ixsteer_pex_explain.tcl -- why Magic and klayout-pex differ on
# ixsteer, written by hand after looking at the layout (layout/*.tcl,
# docs/layout.md), Magic's .ext/.res.ext files and kpex's source. Read by
# flow/kpex/pexcompare.tcl: one entry per flagged net class (glob patterns
# allowed), device signature or figure. An entry whose difference is gone
# is reported as stale and fails `make kpex`; a new difference without an
# entry fails too. Numbers quoted here are from the run of 2026-12-16
# (klayout-pex 0.6.12, Magic 8.3.629); the tables above them are regenerated.

# ---- which engine -----------------------------------------------------------
explain intro {Which klayout-pex engine, and why} {
klayout-pex 0.6.12 offers four engines for sky130A. **Used: KPEX/2.5D**, the
analytical engine inside KLayout (overlap, sidewall and fringe capacitance
from the process stack and coefficients that klayout-pex ships for sky130A,
devices and connectivity from the KLayout LVS deck it ships; the kit under
`$PDK_ROOT` is not touched). It runs in **CC mode** (capacitance only):
about 3 to 5 minutes here, all of it one Python thread evaluating fringe
edges. Its **RC mode** was tried and had not finished after 38 CPU-minutes
(45 min wall, stopped). Where that time goes was not profiled; unlike the
Magic flow it has no way to leave a net out, so it must build the resistor
networks of the large VDD (n-well, rails) and VSS meshes that the Magic
sign-off view leaves without R (docs/extraction.md). So the kpex view has no resistors; the *Magic C-only*
netlist (same Magic, no extresist) is therefore carried along, so that a
difference can be split into "resistance and extresist" and "capacitance
model". **Not used: FasterCap and FastCap2** (field solvers): kpex calls
external executables (`FasterCap`, `fastcap`) that are not installed here
and that `apt-cache search` does not find. **Not used: kpex's MAGIC
engine**: it drives the same Magic with the same sky130A tech file, so it is
no second opinion.
}

# ---- the four mechanisms (each entry below refers to them) ----------------
explain general {The four mechanisms behind every difference} {
**(A) Magic's `extresist` counts coupling capacitance twice** (Magic
issue 550 on its public tracker, open). For every net that `extresist` turns into a resistor network
(all nets except VDD and VSS, which the sign-off view leaves without R,
docs/extraction.md), `ResReadCapacitor` adds each coupling capacitor to the
node's capacitance to substrate, and `ext2spice` then writes both the
original coupling capacitors and the sub-node capacitances to ground. Seen
here: the `rnode` capacitances of IREF in `build/layout/rc/ixsteer.res.ext`
sum to 201.1 fF, while IREF's substrate capacitance in `ixsteer.ext` is
2.9 fF and its couplings 198 fF; the sign-off netlist carries 193.2 fF from
IREF to VSS on top of the 198 fF of couplings. The *Magic C-only* column
(same Magic, no extresist) does not have it: IREF 204.1 fF there, 201.8 fF in
kpex. This is an error of the sign-off view, on the safe side for settling
(more load) and without effect on the DC rows.

**(B) Same-layer sidewall coupling: a factor of two by convention.** Both
tools take the sky130A coefficients (`defaultsidewall allm3 metal3 74.0
0.40` in `sky130A.tech`; kpex ships the same numbers in its technology
file). Magic 8.3.629 applies `74 / (s + 0.40)` aF/µm to a facing pair of
edges; klayout-pex 0.6.12 divides that by two (`sidewall_and_fringe_extractor.py`:
"the coefficient is the value for both edges", following the redefinition
in Magic 8.3.679). Hand check on the data buses: D0 and D1 are metal3
tracks 0.5 µm wide, 0.3 µm apart, facing over 36.75 µm in each of the six
switch rows (220.5 µm), plus their metal4 straps (0.4 µm apart, ~45 µm).
Magic: 220.5 × 74/0.7 + 45 × 94/0.97 = 23.3 + 4.4 = 27.7 fF (extracted
28.3); kpex: half, 13.9 fF (extracted 14.5). Which is right: the
parallel-plate part alone, ε0·k·t/s = 8.854 aF/µm·4.1·0.845/0.3 = 102 aF/µm
for metal3 at 0.3 µm, is a lower bound of the true coupling (fringe adds to
it); Magic's 105.7 aF/µm sits at that bound, kpex's 52.9 aF/µm at half of
it. For these spacings Magic 8.3.629 is the credible one and kpex
under-estimates same-layer coupling. Every pure same-layer coupling in the
tables shows the ratio 0.51..0.56 (D-bus pairs, OUTP–OUTN, drain lanes).

**(C) The n-well junction.** Magic's tech gives the n-well an area
capacitance to the substrate (`defaultareacap nwell well 120` aF/µm², marked
"not found in PEX files"); the n-well is VDD, the substrate VSS:
783 fF VDD–VSS. kpex's 2.5D engine treats the well as a conductor (a shield
for what lies above it) with no junction capacitance: 55 fF VDD–VSS, all of
it wiring. Every bench drives VDD from an ideal source, so this capacitance
changes no figure.

**(D) Magic's 0.1 fF threshold.** `ext2spice cthresh 0.1` (flow/phys/magic_rc.tcl)
drops every capacitor below 0.1 fF; kpex keeps all (1493 capacitors against
Magic's 517 in the C-only netlist). On a 31-unit array the dropped ones are
the same small coupling repeated per unit: kpex finds the switch-drive net
`~~D4` (DD4) coupled to OUTP by 0.44 fF in all, `~D4` (DB4) by 0.32 fF, D3..D0
and the other drive nets by 0.02..0.23 fF each (1.7 fF into OUTP and 0.9 fF
into OUTN together) — none of which exists in the
Magic netlists (`flow/phys/coupling.tcl` on the kpex netlist: worst 0.444 fF,
DD4–OUTP; on the Magic netlist 0.308 fF, D4–OUTN; both under the 2 fF
budget). The view *kpex ≥0.1* removes them from the kpex netlist to measure
their effect on the figures.
}

# ---- devices -----------------------------------------------------------------
explain device {sky130_fd_pr__pfet_01v8_lvt W=14 L=5 g=VDD sd=VDD,VDD b=VDD} {
the 32 dummies of the array ring. Magic's ext2spice assigns the area and
perimeter of a diffusion node once, to one device terminal: all dummy
sources are one VDD node with the n-tap ring next to them, so one dummy gets
AS = 407.74 µm² and the others 0, while kpex gives every dummy its own
4.06 µm² (the unit devices have 4.06/4.06 µm² in both). Gate, drain, source
and bulk of a dummy are all VDD: the junction never sees a voltage change,
so its area affects nothing.
}

# ---- nets --------------------------------------------------------------------
explain net VDD {
(C): 783 fF n-well to substrate in Magic, none in kpex; the rest is (B) on
the metal2 column rails next to the drain lanes (VDD–`[IREF|~D4|~~D4]` 85.3 →
57.0 fF). The VDD pin is an ideal source in every bench.
}
explain net VSS {
three parts: (C) the 783 fF of the n-well; (A) the sign-off view dumps every
resistor-extracted net's couplings onto VSS once more (VSS 1548 fF signed
off, 949 fF in Magic C-only); (B) the VSS shield tracks SH1/SH2 lie 0.3 µm
from D4, OUTN and OUTP and 0.5 µm from the next row's D0 on metal3 (D0–VSS
23.6 → 17.4 fF, OUTP–VSS 25.5 → 15.0 fF in C-only → kpex).
}
explain net IREF {
(A) alone: 394 fF signed off, 204 fF in Magic C-only, 202 fF in kpex (1 %).
The IREF network (metal1 gate bars per array row, two metal2 spines) couples
mostly to VDD (the n-well and source rails under it, 117 vs 109 fF) and to
the drain lanes that cross the gate bars (overlap, not sidewall: 1.08..1.12).
}
explain net {D[0-9]} {
(A) adds 35..67 fF per bus to VSS in the sign-off view; in the C-only view
the rest is (B): the five data buses are metal3 tracks at 0.3 µm spacing in
every switch row (D_k–D_k+1 27.5..28.3 fF in Magic, 14.2..15.0 fF in kpex,
ratio 0.51..0.54) and D0/D4 also face VSS shields. The data pins are driven
by ideal sources in the benches: their own capacitance changes no figure,
only what they couple into does (see glitch_pvs).
}
explain net {OUT[PN]} {
(A) adds 69/65 fF to VSS (sign-off 162/153 fF, C-only 93/88 fF); the rest is
(B) on the metal3 output buses: OUTN and OUTP run 0.3 µm apart over 6 × 34.75
µm with their metal4 straps side by side (38.4 → 22.3 fF) and each faces a
VSS shield at 0.3 µm (25.5 → 15.0 fF). This is what moves settle_ns.
}
explain net {\[IREF|~D[0-9]|~~D[0-9]\]} {
the common-source node NS of each switch pair = the unit's metal2 drain
lane, 0.3 µm wide at 0.6 µm pitch, from its source in the array down to the
switch cell (up to 6 lanes side by side per column, lengths up to ~100 µm).
Not touched by (A) (sign-off = C-only): it is (B) on metal2 (50/(0.3+0.3) =
83 aF/µm in Magic, 42 aF/µm in kpex, against 45 aF/µm for the parallel-plate
part alone): lane to lane 0.51..0.56, lane to the VDD column rail
(0.885 µm away) 0.66..0.72. Couplings to IREF (lanes crossing the gate bars:
overlap) agree within 12 %.
}
explain net {~~D[0-9]} {
the smallest nets (0.86 fF per unit: the DD li strip and its metal1 hop to
the OUTN-switch gate). kpex is higher because of (D): 0.36 fF per unit of
couplings below 0.1 fF (to OUTP/OUTN, to the D buses above, to NS), more than
the (B) loss on the li/metal1 pair DB–DD that runs side by side in the cell
(0.38 → 0.26 fF per unit).
}

# ---- figures -----------------------------------------------------------------
explain figure settle_ns {
the output pole 2 kΩ ∥ (1 pF + C_out). Settling a full-scale step to 0.5 LSB
takes ln(2·31) = 4.1 time constants, so ΔC_out moves it by 4.1 · 2 kΩ · ΔC.
Magic → Magic C: (A) adds 69 fF on OUTP → 4.1 · 2 kΩ · 69 fF = 0.57 ns
(measured 0.54 ns). Magic C → kpex: (B) removes 10 fF to the VSS shields and
16 fF of OUTP–OUTN coupling, which counts twice in a differential step where
OUTN moves opposite to OUTP: ΔC ≈ 10 + 2·16 + 2 = 45 fF → 0.37 ns (measured
0.35..0.37 ns). The sign-off figure is therefore pessimistic by ~0.5 ns
(Magic's bug) and kpex's optimistic by ~0.35 ns (its halved sidewall);
either way 4.4 ns or more of the 15 ns limit is left.
}
explain figure glitch_pvs {
the row is the largest of four single-ended lobes (table above); every lobe
of note is common-mode: the differential lobes stay at or below 4.2 pV·s in
all four netlists. At the 15↔16 carry the switch pairs of all 31 units
change over and the common-source nodes NS (the drain lanes, 16..23 fF per
unit) swing and hand their charge to whichever output their pair lands on;
how the bit-4 charge balances against that of bits 0..3 decides the lobes.
Both extractors change NS and the drive nets: (B) takes 24..32 % off every
NS node (lane-to-lane sidewall), (D) adds 0.36 fF per unit to the DD drive
net and ~1.7 fF / 0.9 fF of direct drive-net coupling into OUTP / OUTN.
Measured decomposition of the worst lobe (16→15 on OUTN) at ss 125:
Magic 5.12 → Magic C 7.98 (+2.86: without the duplicate ground capacitance
of (A) on IREF and the outputs the transient is less damped) → kpex ≥0.1
8.18 (+0.20: the capacitance model, B) → kpex 11.03 (+2.85: the small
couplings, D). At tt 27 the same lobe goes 6.44 → 6.47 → 8.05 → 8.73 and
the 15→16 OUTP lobe, the one that sets the row, 9.25 → 9.70 → 8.80 → 10.39.
So the figure moves by 1..1.5 pV·s with sub-fF details that Magic's sign-off
view leaves out; kpex's worst, 11.03 pV·s, keeps 9 pV·s (45 %) of the 20
pV·s margin. A lower `cthresh` in the sign-off extraction would make the
Magic view see the couplings of (D).
}
