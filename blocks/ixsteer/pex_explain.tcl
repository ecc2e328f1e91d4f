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
lane, 0.14 µm wide at 0.69 µm pitch (0.55 µm apart), from its source in the
array down to the switch cell (up to 6 lanes side by side per column,
lengths up to ~140 µm). Not touched by (A) (sign-off = C-only): it is (B)
on metal2: lane to lane 0.53..0.58, lane to VDD (the column rail 0.6 µm
beside the first lane, the n-tap rails it crosses) 0.65..0.68; its
crossings (IREF gate bars, VSS shields and plane: overlap, not sidewall)
agree within 13 %. Per unit 15.5 fF in Magic, 11.8 fF in kpex.
}
explain net {[IREF|VSS]} {
the reference's drain NSR: its lane (metal2, 0.14 µm, column 4) from the
reference up to the replica switch above the array. Same mechanism as the
units' lanes: (B) on its sidewall couplings, to VDD 3.80 → 2.59 fF and to
the neighbouring lane 0.97 → 0.52 fF; to IREF (the gate bars it crosses)
0.91. The reference's drain voltage is set by the replica's |Vgs|: its
capacitance moves no figure (every DC row agrees within 0.2 % of margin).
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
explain figure settle_ns_1v62 {
as settle_ns (the same output pole at 1.62 V): Magic → Magic C 0.50..0.61 ns
from (A) on OUTP/OUTN, Magic C → kpex 0.31..0.43 ns from (B) on the output
buses; the sign-off view is the pessimistic one.
}
explain figure settle_ns_1v98 {
as settle_ns (the same output pole at 1.98 V): Magic → Magic C 0.49..0.56 ns
from (A), Magic C → kpex 0.38..0.44 ns from (B).
}
explain figure psrr_1m_db {
(A) on IREF: the sign-off netlist carries 190 fF more from IREF to VSS than
the C-only one (IREF 403 fF against 213 fF). At 1 MHz the gate line is a
divider between its ~14 pF of gate capacitance to VDD (32 sources) and what
ties it to VSS; the supply ripple that reaches the units' Vgs, and so the
output, grows with the latter. Magic → Magic C +3.9..4.4 dB, Magic C →
kpex +0.2 dB (IREF agrees within 1 %). The sign-off figure is the
pessimistic one; 14 dB of margin or more either way.
}
explain figure glitch_diff_pvs {
the drain lanes' capacitance (NS), through (B). The carry glitch follows the
units' rise/fall timing difference, which NS's capacitance increases
(docs/hand_analysis.md 13.8); kpex gives NS 3.7 fF per unit less than Magic
(11.8 against 15.5 fF: the halved lane-to-lane and lane-to-rail sidewall).
Check on the Magic C-only netlist, tt 27: −18.84 pV·s as extracted, −17.20
with the lane-to-lane capacitors halved, −16.10 with every NS capacitor
halved, against kpex's −15.71. Magic → Magic C moves it 0.5 pV·s ((A) on
the outputs changes the fitted reference), (D) −0.5 pV·s (kpex ≥0.1). With
Magic's sidewall the credible one (B), the sign-off figure stands.
}
explain figure glitch_skew_ps {
the same impulses as glitch_diff_pvs (the tolerance is where the impulse,
linear in the skew, reaches 40 pV·s): kpex's 3..5 pV·s smaller impulse at
0.62 pV·s per ps of skew is 6..12 ps more tolerance. Mechanism (B) on the
drain lanes, see glitch_diff_pvs.
}
