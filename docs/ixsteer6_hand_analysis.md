# ixsteer6 — hand analysis (issue M8: circuit design)

ixsteer6 is the 6-bit segmented sibling of ixsteer:

```
.subckt ixsteer6 VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 OUTP OUTN
```

The user draws 10 µA out of IREF. D0 (the LSB) to D5 are sampled on the
rising edge of CLK (50 MHz nominal), and the output follows that edge.
Code 63 steers all current to OUTP. The netlists are in
`blocks/ixsteer6/netlist/` and the files are listed in
`blocks/ixsteer6/README.md`.

**Chosen design.**
* Segmentation: 3 binary LSBs (elements of 1, 2 and 4 units) plus
  3 thermometer-decoded MSBs (7 elements of 8 units).
* Unit: a low-Vt pfet_01v8_lvt source, **W/L 7.5/5 at 5 µA**, with a
  differential pfet switch pair 0.5/0.2 (0.5/0.15 until 7.2) and ixsteer's local drivers.
* Reference: two unit legs in parallel, each with its replica switch.
* Retiming: a static transmission-gate master-slave flip-flop in front of
  each of the ten switch-driver lines, all on one clock.
* Load pads bring the binary lines to the load of a unary line.
* Array: a 5 × 13 common-centroid array with a ring of 40 dummies.

Every number below comes from one of these:
* a hand formula;
* the device runs of `blocks/ixsteer6/hand/device_params.tcl` ("study
  n", written to `build/ixsteer6/hand/`);
* the formula script `blocks/ixsteer6/hand/segmentation.tcl`, which reads
  the study logs;
* the whole-block quick characterisation
  `blocks/ixsteer6/hand/char_tt.tcl` ("char", tt 27 °C, 1.8 V).

```
tclsh blocks/ixsteer6/hand/device_params.tcl     # studies 1-5, ~8 min, 3 ngspice
tclsh blocks/ixsteer6/hand/segmentation.tcl      # formulas, ~25 s
tclsh blocks/ixsteer6/hand/char_tt.tcl           # block at tt 27, ~20 min, 3 ngspice
```

Kit facts used are as in `docs/hand_analysis.md`:
* low-Vt Vth mismatch 10.89 mV·µm, standard 5.856 mV·µm, no beta term;
* the pfet_01v8_lvt bin W 7..100 µm at L 4..8 µm, so 7 and 7.5 are in one
  bin;
* nfet/pfet_01v8 minimum W 0.42.

---------------------------------------------------------------------------

## 1. Starting specification and what each row becomes

| row | issue | derived here (section) |
|---|---|---|
| LSB | 5 µA ± 10 % over corners | kept; systematic −0.04..+1.3 %, mismatch gain σ 0.54 % (2, 3) |
| full scale | 315 µA (63 LSB) ± 10 % | kept; 314.9..319.1 µA systematic (2) |
| \|DNL\|, \|INL\| | ≤ 0.25 LSB every corner | kept; systematic INL ≤ 0.089 LSB worst corner (8) |
| 30-run MC | every run within 0.5 LSB | kept; expected worst of 30: DNL 0.084, INL 0.089 LSB (3, 4) |
| settling | ±0.5 LSB in 15 ns from the CLK edge, 2 kΩ ‖ 1 pF, 50 MS/s | kept; hand 10.1 ns, budget allows C_par ≤ 0.51 pF (10) |
| SNDR | ≥ 35 dB, coherent 64 points | kept: ideal 6-bit record 36.57 dB, leaves 0.22 LSB rms for the DAC (11) |
| glitch | ≤ ½ ixsteer's at the major carry and every segment boundary, same edges | **limit 13.4 pV·s** (½ × 26.7 pV·s, ixsteer measured by the same definition) (7) |
| IDD | ≤ 0.4 mA average, clock + full-scale sine | kept; hand 336 µA typ., 352 µA worst corner, 385 µA with IREF + 10 % (12) |
| area | ≤ 0.015 mm² | kept; estimate 0.0116 mm² (9) |
| IREF pin | at least ixsteer's 0.575..1.340 V (measured) | 0.586..1.356 V (5) |
| setup/hold | measured later | hand estimate only (6) |

## 2. Unit sizing: why 7.5/5 at 5 µA

Three constraints fix the unit device:
* the reference must keep the IREF pin voltage;
* the array must fit in the area;
* the matching must carry 6 bits.

* **Current density sets |Vgs|, Vdsat and the pin.** ixsteer's unit is
  lvt 14/5 at 10 µA. Half the current in half the width is the same
  density, so 7/5 at 5 µA was the first candidate. Study 1 (15 corners)
  gives these IREF pin voltages at VDD 1.62 V:

  | reference legs | sf −40 °C | fs 125 °C (at 1.98 V) |
  |---|---|---|
  | 2 × lvt 7/5 at 5 µA | 0.575 V | 1.341 V |
  | ixsteer's 14/5 at 10 µA | 0.577 V | 1.341 V |
  | 2 × lvt 7.5/5 at 5 µA | **0.586 V** | 1.356 V |

  The 7 µm device sits 2 mV higher in |Vgs| (1.045 vs 1.043 V, the
  narrower device's edge), so 7/5 would miss "at least as good as
  ixsteer's" by 2 mV. **W = 7.5** lowers the density by 7 %, and |Vgs|
  by Δln(I)/(gm/Id) = 0.069 / 6.96 = 10 mV (measured 11 mV). The low end
  of the pin range then moves up by 9 mV over ixsteer's. The high end
  moves up too (1.356 V vs 1.341 V). A higher pin only helps the user's
  sink, and it is still 0.62 V below VDD.
* **Headroom** (study 3, OUTP at 0.63 V = code 63 into 2 kΩ):
  * source Vds − Vdsat ≥ 0.386 − 0.233 = **0.153 V** (sf −40, 1.62 V;
    ixsteer 0.16 V);
  * NS = the switch's Vsg at 5 µA, 0.82..1.26 V (ixsteer 0.85..1.23 V
    at 10 µA in 1/0.15: same density, same NS).
* **Area**: each 7.5/5 takes 6.0 × 8.5 µm in the array (the pitch
  rule of ixsteer: W + 1, L + 1). 14/5 at 5 µA would keep ixsteer's
  90 µm² pitch for 105 devices. That is 9450 µm² of array alone and about
  0.016 mm² in total, over the 0.015 mm² limit. 7.5/5 gives
  105 × 51 = 5355 µm² (section 9).
* **Mismatch costs √(area ratio)** (study 2, tt_mm, 200 draws, one device
  drawn, everything else mismatch-free through `netlist/*_nomm.spice`):

  | device | σ(I)/I | 95 % CI |
  |---|---|---|
  | 14/5 at 10 µA (ixsteer) | 0.579 % | 0.527..0.642 |
  | 7/5 at 5 µA | 0.721 % | 0.656..0.799 |
  | 7.5/5 at 5 µA, copy | 0.692 % | 0.631..0.768 |
  | 7.5/5 at 5 µA, lone diode: σ(\|Vgs\|) 1.333 mV × gm/Id 5.63 | 0.750 % | |

  Pelgrom scales σ by √(70/37.5) = 1.37 from 14/5 to 7.5/5, and by
  √2 = 1.41 for 7/5. The measured ratios are 1.20 and 1.25. 200 draws
  know each σ to about ±10 %, so the ratio is known only to about ±14 %,
  and the measured ratios agree with Pelgrom within that. The design uses
  the larger of the two 7.5/5 estimates: **σ_u = 0.75 %**. That is 1.3 ×
  ixsteer's 0.58 % (0.52 % in ixsteer's own study 10).
  Applied to the 3+3 DAC: σ(DNL) at a segment boundary = √15 σ_u
  = 0.029 LSB, and σ(INL) max = 3.97 σ_u = 0.030 LSB (section 3).
* **L = 5** is kept for r_o. The unit resistance is
  R_u = r_o,src (1 + g_m r_o,sw) + r_o,sw = 22 MΩ worst (fs 125 °C,
  1.62 V) and 113 MΩ at tt (study 3). At 5 µA these are about 2 × ixsteer's.
* **Switch 0.5/0.15** at 5 µA has ixsteer's 1/0.15 density, so it gives
  the same NS and half the gate charge. Study 4: Cgd on/off 0.188/0.034 fF,
  Cgg 0.525/0.310 fF. Minimum L keeps it fast, and 0.5 is just above the
  kit's minimum W of 0.42. (Section 7.2 moved the pair and the replica
  to L 0.2, as ixsteer: the studies here are of the 0.15 device.)

The unit is one parametrised cell, `ixsteer6_unit` (params `wcs lcs wsw`,
microns without suffix, defaults 7.5 5 0.5). ixsteer's own cell is
`ixsteer6_unit` with `wcs=14 wsw=1`, so the two blocks could share it
once the flow is block-generic.

## 3. Matching model

Unit i carries I(1 + e_i), with e_i ~ N(0, σ_u). With the endpoint fit
LSB = (I63 − I0)/63, to first order:

* **DNL** at the step where the units in A turn on and those in B turn off
  (|A| − |B| = 1):

      var DNL = σ_u² [ |A|(1 − 1/63)² + |B|(1 + 1/63)² + (63 − |A| − |B|)/63² ]

* **INL(k)** = Σ_on e − k·mean(e). Its variance is σ_u² k(63 − k)/63 for
  any segmentation. The maximum is at k = 31/32: 3.97 σ_u = 0.030 LSB.
* **Gain**: the reference is two legs, so it contributes σ_u/√2, and the
  mean of the 63 units contributes σ_u/√63:
  σ_gain = σ_u √(1/2 + 1/63) = 0.54 %, 3σ = 1.6 %.

## 4. Segmentation: 3+3

`segmentation.tcl`, σ_u = 0.75 %. "E30" is the expected worst |DNL| or
|INL| over a 30-run MC: a model MC of 200 trials × 30 runs, seed 12345.
"Q_clk/cyc" is the clock charge per cycle, counting 10.9 fC per
flip-flop (study 5).

| split | lines = flops | units switching at 31→32 | worst DNL step | σDNL max | σINL max | E30 DNL | E30 INL | decoder gates | max fan-in | Q_clk/cyc |
|---|---|---|---|---|---|---|---|---|---|---|
| 6+0 binary | 6 | 31 off / 32 on | 31→32 | 0.060 | 0.030 | 0.141 | 0.085 | — | — | 66 fC |
| 4+2 | 7 | 15 / 16 | 15→16 | 0.042 | 0.030 | 0.114 | 0.090 | 13 | 2 | 76 fC |
| **3+3** | **10** | **7 / 8** | 7→8 (every 8k) | **0.029** | 0.030 | **0.084** | 0.089 | **16** | 3 | **109 fC** |
| 2+4 | 17 | 3 / 4 | 3→4 | 0.020 | 0.030 | 0.063 | 0.089 | 23 | 4 | 186 fC |
| 0+6 unary | 63 | 0 / 1 | — | 0.007 | 0.030 | 0.027 | 0.087 | 69 | 6 | 688 fC |

* **DNL does not decide.** Even full binary is 4 σ inside 0.25 LSB, and
  every split is 6 × inside the 0.5 LSB MC limit.
* **Glitch decides against 4+2.** At a segment boundary the binary
  segment's B units turn off while one unary element turns on.
  Retiming removes the skew between lines, but not the on/off asymmetry
  δ of each line (section 7). The glitch therefore scales with |B|: 7
  units for 3+3, 15 for 4+2. Section 7 gives 4+2 at about 15.6 pV·s by
  hand. That is over the 13.4 pV·s limit before any layout coupling.
* **Size decides against 2+4.** It needs 17 flip-flops instead of 10,
  7 more lines through the array, and 1.7 × the clock charge. Its
  decoder needs 4-input gates (T1 = NAND4 with four pfets in parallel,
  T15 = NOR4 with four pfets in series) or a second logic level. It
  would only buy a glitch that 3+3 already has with 2 × margin.
* **3+3.** The decoder is 16 gates (52 transistors), 10 flip-flops, a
  3-input maximum, and one gate from the complement rails to every
  output. The major carry and all six other boundaries are the same
  7-off/8-on event.

## 5. Reference and IREF pin

* The reference is **two unit legs**, each a pfet_01v8_lvt 7.5/5 with its
  drain through a replica of the on-switch (0.5/0.15 here; 0.5/0.2 since 7.2; gate on VSS). The
  two legs are in parallel, the diode closes at IREF, and together they
  carry 10 µA.
* The mirror ratio 2 : 1 is then a count of identical devices. Those
  two devices sit as a point-symmetric pair in the array. One 15/5
  device would add the W-dependent edge term seen in section 2 to the
  ratio (2 mV of |Vgs|, about 1 % of current).
* The replicas put each leg's drain where a unit's NS sits, so reference
  and units run at the same Vds. This is ixsteer's replica argument
  (`docs/hand_analysis.md` 12.3). Study 3 gives Vds of reference / unit:
  * 0.696 / 0.767 V at tt 27 °C, 1.8 V;
  * 0.389 / 0.386 V at sf −40 °C, 1.62 V;
  * 0.565 / 0.973 V at fs 125 °C, 1.8 V, where the replica is in triode
    as in ixsteer.
* The unit current over 8 corners × 3 supplies is **4.998..5.066 µA**
  (−0.04..+1.3 %).
* IREF pin: **0.586..1.356 V** over 15 corners × {1.62, 1.98 V}
  (section 2). ixsteer's pin is 0.577..1.341 V. ixsteer's row iref_v
  (≥ 0.45 V) holds with 0.136 V margin.

## 6. Flip-flops, decoder, clock

* **Flip-flop** (`ixsteer6_dff`): a static positive-edge transmission-gate
  master-slave flip-flop with clocked keepers (TG2, TG4). It has 24
  transistors, all at W 0.42/0.84. It was chosen over the alternatives
  because:
  * it is **static**: the block must hold a code indefinitely (bias trim,
    and the DC staircase at 25 MHz). A dynamic C2MOS node leaks away at
    125 °C: the digital part leaks 1.7 µA at tt 125 °C;
  * the keepers are **clocked**, so no node is overwritten against a
    fighting inverter. That is a ratio-free design that works at every
    corner with minimum devices.

  Each flop makes its own two clock phases (two inverters), so every flop
  sees the same phase pair. An input inverter isolates the pin from the
  master node. Q is driven by an x2 inverter, because a line is 8 unit
  drivers (about 20 fF).
* **Timing** (study 5; 200 ps clock edges; Q into 8 unit drivers). All
  figures are at VDD 1.8 / 1.62 V.

  | corner | clock-to-Q rise | clock-to-Q fall |
  |---|---|---|
  | tt 27 | 255 / 299 ps | 228 / 269 ps |
  | ss 125 | 310 / 357 ps | 286 / 331 ps |
  | ff −40 | 213 / 254 ps | 193 / 226 ps |

  * Into 1 unit driver instead of 8, the flop is 50..64 ps faster. This
    is the skew the **load pads** remove: each binary line Bk also drives
    8 − 2^k copies of the unit's driver pair (`ixsteer6_pad`), so all ten
    lines carry 8 driver inputs.
  * The rise/fall asymmetry (27 ps at tt) remains. It is what is left of
    the glitch (section 7).
* **Decoder** (`ixsteer6_decoder`, 16 gates). Each pin drives one
  inverter (x2 for D3..D5), which makes the complement rails. Every
  output is then one gate from the rails:
  * T1 = NAND3;
  * T2 = NAND2;
  * T3 = OAI21;
  * T4 = INV;
  * T5 = AOI21;
  * T6 = NOR2;
  * T7 = NOR3;
  * Bk = INV.

  Its delay differences are absorbed within the half period of setup.
  Checks:
  * over 64 codes in Icarus and in ngspice at tt 27 / ss 125 / ff −40
    (`tests/test_ixsteer6_decoder*.tcl`);
  * a planted fault is caught in each.
* **Clock load.**
  * The CLK pin drives one minimum inverter (n 0.42 / p 0.84 at 0.15,
    about 2–3 fF).
  * The x2 buffer drives the ten flops' local clock inverters.
  * Clock charge is 10.9 fC per flop per cycle (9.4..12.8 fC over the
    corners run), so the clock costs 10 × 10.9 fC × 50 MHz = **5.5 µA**.
* **Setup/hold** (to be measured; hand only).
  * Setup: the new D must cross the decoder (2 gate delays) and the flop's
    input inverter, and settle M1/M2 before TG1 opens, 1 inverter after CK.
    That is about 0.15–0.25 ns, far inside the 10 ns the bench gives.
  * Hold: TG1's pfet closes 2 inverter delays after CK (CKI). The
    shortest path from a pin to M1 is 2–3 gate delays, so hold is about
    0 ps or negative.
  * Both need the flow's setup/hold bench (section 13).

## 7. Glitch

**Definition** (the issue's): the glitch impulse G = ∫(v − v_ideal) dt on
the differential output.
* v_ideal is the single-pole response, τ ≈ R_L C_L, to the ideal step at
  a fitted delay t_d after the CLK edge.
* t_d and τ are fitted on the full-scale step of the same direction, by a
  log-linear fit of the tail between 50 % and 2 %. The fit is not made on
  the carry step itself: a tail fit there would absorb the glitch's net
  charge into the delay, and the figure could not fail.
* The window runs from the data move to 1 ns before the next edge. It
  therefore also counts data-pin feedthrough, and any segment that does
  not wait for the clock.
* Levels are read where settled: each code is held two periods.

**Mechanism.** After retiming all lines move together, up to the flop's
clock-to-Q rise/fall difference and the unit driver's on/off asymmetry.
Call the sum δ = t_on − t_off. At a boundary, 7 units turn off and 8 turn
on. For δ the output misses about 7 units in *both* step directions
(up: the B lines fall first; down: the T line falls first), so G is
negative both ways:

    G ≈ −2 R_L · 7 · I_u · δ          (differential: 2 x)

Feedthrough is (|A| − |B|) = 1 unit × 2(Cgd_on + Cgd_off) · VDD · R_L =
1.6 pV·s.

Estimates and results:

| | δ | G |
|---|---|---|
| hand, with δ = \|t_cq,r − t_cq,f\| + 20 ps (driver) | 47 ps | 6.5 + 1.6 = **8.1 pV·s** |
| from the char's own fit: t_d,up − t_d,down = 0.413 − 0.379 ns | 34 ps | 2 × 2 kΩ × 35 µA × 34 ps = **4.8 pV·s** |
| measured 31→32 / 32→31 | | **−5.02 / −4.78 pV·s** |

G grows with the level from −3.1 pV·s (7→8) to −6.9 pV·s (55→56). δ
grows with the output level, by about 0.6 pV·s per boundary; the cause
is not analysed here.

**ixsteer under the same edges** (200 ps, no data skew, its best case)
and the same definition: −26.7 pV·s at 15→16 and −26.5 pV·s at 16→15.
That is δ ≈ 26.7 / (2 × 2 kΩ × 150 µA) = 44 ps, the same mechanism,
with 15 units of 10 µA. Its old band-method figure (2.5..3.8 pV·s,
`docs/hand_analysis.md` 10.4) measures something else. The comparison
the issue asks for uses one definition for both blocks.

**Limit**: ½ × 26.7 = **13.4 pV·s**.

**Measured** (char, tt 27), for each of the seven boundaries up / down:

| boundary | up | down |
|---|---|---|
| 7↔8 | −3.14 | −2.86 |
| 15↔16 | −3.78 | −3.53 |
| 23↔24 | −4.41 | −4.16 |
| 31↔32 | −5.02 | −4.78 |
| 39↔40 | −5.64 | −5.39 |
| 47↔48 | −6.27 | −6.01 |
| 55↔56 | −6.93 | −6.65 |

The worst is **6.93 pV·s**, ratio 0.26. At the major carry it is 0.19.

**Planted faults of this figure** (`char_tt.tcl -variant ...`):
* `nobinff`: the binary lines bypass their flip-flops (two inverters
  instead), so the LSB segment follows the data pins half a period
  early. G = −1432 / +1420 pV·s at 31↔32, 100 × the limit: caught.
* `nopad`: the load pads removed. The binary lines then lead by a few
  tens of ps: at 31↔32 up −7.18 pV·s, down −1.95 pV·s; worst
  −9.15 pV·s. This is measurable but still under the limit. The pads buy
  symmetry and 25 % of the worst case; they are not what passes the row.

Layout note: ixsteer's extracted glitch was dominated by data-line
coupling into the outputs (24 fF, `docs/hand_analysis.md` 10.4). At
10 mV/LSB, 1 fF from a line swinging 1.8 V gives 1.8 fC × 2 kΩ =
3.6 pV·s. The ten retimed lines and the clock must each stay below
about 1 fF to OUTP/OUTN.

### 7.1 Time step, skew and what the CI form runs

Measured on the schematic, tt 27 °C, 1.8 V, the whole transient sequence
(the tight control of every run: trtol 1, reltol 1e-4), differential
impulse in pV·s:

| maximum step | 7→8 | 31→32 | 32→31 | 55→56 | fit t_d | run time (one core, shared) |
|---|---|---|---|---|---|---|
| 100 ps (reference) | −6.55 | −8.47 | −8.15 | −10.42 | 573 ps | 883 s |
| 200 ps | −6.50 | −8.46 | −8.15 | −10.40 | 574 ps | 721 s |
| 1 ns | −6.54 | −8.42 | −8.11 | −10.40 | 578 ps | 585 s |
| 1 ns, ngspice's default tolerances | −10.11 | −11.91 | −11.97 | −13.81 | 620 ps | 195 s |
| 1 ns, reltol 1e-4, trtol 7 | −5.64 | −7.55 | −7.64 | −9.48 | 595 ps | 359 s |

(These figures are from the block after the M8 merge; the table of 7 is
the earlier char run. Between the two the driver and flip-flop sizes
moved; the shape, negative both ways and growing with the level, is the
same.) The CI form therefore runs at 1 ns with the tight control (block
descriptor key `tr_max_short`): within 0.06 pV·s of the reference at every
boundary. The default tolerances are three times faster but 3.5 pV·s off
(a sixth of the limit): not used. ngspice's device bypass (`option
bypass=1`) is 1.4 × faster in the device load but moved the staircase's
DC currents by 370 nA (0.07 LSB) at code 37: not used either.

**Data skew.** The flip-flops sample D0..D5 at the clock edge, so a skew
of the data pins inside the set-up/hold window cannot reach the outputs:
at ±25 ps every boundary's impulse equals the aligned one within
0.06 pV·s (same run, all 14 steps). The skewed steps of a clocked block
are therefore the major carry only (`stim::steps_at`); the skew-tolerance
row is computed from them, and the data sheet's skew table is the major
carry's.

### 7.2 The extracted view's glitch

The schematic's figures above held; the extracted view's did not. Before
this section the CI form read **−82.8 pV·s** on the extracted view at
tt 27 (limit 20), and up to −88 at 1.62 V. Every figure below is the
transient bench's 1.62 V part (its worst supply), extracted view, tt 27
unless named, worst differential impulse over the 14 boundary steps with
the bits aligned; the same bench and metric as the flow's
(`flow/char/dynamic.tcl`). Variants of the extracted netlist were made
by removing one class of parasitic capacitors, or by resizing devices
in it, before the layout was changed.

**Three mechanisms, measured apart** (switch pair and replica at L 0.2,
x8 flip-flop output, the state before the last two changes below):

| extracted netlist | worst G, pV·s |
|---|---|
| as extracted | −35.6 |
| without the ten retimed lines' capacitors | −23.9 |
| without the switch pairs' source nodes NS (and their drain lanes) | −27.8 |
| without the unit drivers' outputs DB/DD | −31.3 |
| without lines and NS | −15.9 |
| without lines, NS and DB/DD | −12.2 |
| schematic | −11.9 (fs 125: −11.2, sf −40: −14.6) |

1. **The lines.** At a boundary the seven binary units move one way and a
   unary element's eight the other, so the unary line must reach its
   units when the binary lines reach theirs. It does when all lines
   switch (the full-scale step the ideal response is fitted on), not
   when it switches alone: a unary line crosses the array (75–105 fF,
   most of it coupling to its neighbouring tracks: T1–T2 43 fF, B2–T1
   23 fF), which it charges through the flip-flop's output when the
   neighbours stand still, twice where one moves the other way (Miller).
   Measured at the lines (clock edge to 0.9 V, 1.8 V): all ten lines
   845–880 ps after the edge; a unary line alone 1060–1280 ps with the
   x2 output inverter, 930–960 ps with x8. G ≈ 2 R_L × 7 × 5 µA × lag:
   270–390 ps of lag is 38–55 pV·s.
2. **NS.** The on-switch's drain-induced barrier lowering moves its
   source node with the output (0.11 V/V at L 0.15, 0.036 at L 0.2,
   ixsteer's 13.8); a unit changing sides moves its NS by that times
   the output difference, and the NS wiring's charge goes to the
   outputs. It changes sign with the output difference: positive at the
   low boundaries, negative at the high ones.
3. **The cell.** The schematic's −7 to −12, negative both ways. DB (MSP's
   gate) is one inverter from the line, DD (MSN's) two. A unit moving to
   OUTP turns MSP on before MSN off (make before break); one moving to
   OUTN turns MSP off before MSN on (break before make): its current is
   cut for an inverter delay, and NS charges meanwhile. Both directions
   lose charge: G < 0 both ways (section 7's δ).

**What was changed** (each measured; all in the block):

| change | worst G |
|---|---|
| before (L 0.15, lanes 0.3 at 0.6 pitch, x2 output) | −82.8 (CI form, tt 27) |
| switch pair and replicas L 0.2, lanes 0.14 at 0.75, metal3 VSS plane under the data tracks | −87.8 |
| flip-flop output x8 (`ixsteer6_inv8`, four x2 fingers), its input stage x2 | −37.9 |
| data tracks end at their line's last cell in the row (`sw dtrim`): T1–T2 43 → 33 fF | −35.6 (fs 125: −35.9, sf −40: −46.0) |
| **MI1 skewed n 1.26 / p 0.42** (mechanism 3) and **two inverters (x2, x8) on each binary line** (mechanism 1) | **−12.9** |

The last row, extracted, worst over the 14 boundaries (1.62 V unless
named):

| corner | tt 27 | tt 27, 1.8 V | tt 27, 1.98 V | ff −40 | fs 125 | ss 125 | sf −40 | fs −40 | sf 125 | ss −40 |
|---|---|---|---|---|---|---|---|---|---|---|
| worst G, pV·s | −12.9 | −11.8 | +11.4 | −12.7 | +16.6 | +14.0 | −18.8 | +13.5 | −15.8 | −11.7 |

* **MI1 n 1.26 / p 0.42**: DB falls fast (MSP on) and rises slowly (MSP
  off), so MSP stays on until DD has fallen: make before break in both
  directions. On the schematic it took the cell's part from −11.9 to
  −4.9 with n 2 (fs −3.9, sf −5.5: a skew of both devices of one
  inverter, so it holds over the corners); 1.26 is the widest nfet
  that the binary lines' load pads (copies of these drivers, drawn in
  the digital rows) take. What is left is mechanism 2, +10 at the low
  boundaries, −13 at the high ones.
* **The binary lines' delay buffers** (`ixsteer6_digital`: XDB*a x2, XDB*b
  x8, in the fourth digital row): two inverter delays, ~60 ps, tracking
  the flip-flops (the same devices), put the binary lines back with a
  unary line that switches alone.
* Area: the lifted switch rows (MI1's nfet) and the buffers make it
  96.59 × 141.65 µm, **0.01368 mm²** (limit 0.015).

**Tried and not used** (resized in the extracted netlist):
* Switch pair L 0.3 (and 0.25): the glitch improves by 2–4 pV·s, but the
  source loses its headroom at sf −40, 1.62 V: INL 0.33 LSB there
  (0.17 at L 0.2; limit 0.25). L stays 0.2.
* Line drivers 4 × stronger again (x32): −26.0 without the cell change;
  no room in the digital rows.
* The binary flip-flops at half the drive instead of the buffers (R·C
  matched): the same effect on the lines at tt, but a second flip-flop
  cell, whose edge the co-simulation's bridges would have to model per
  line.
* MI1 n 2 / p 0.42 with the binary drive halved: tt 19.2, fs 31.0,
  ss 27.9, sf −26.4: the binary lines' slower edges crossed the low trip
  point late at the slow-p corners. With the buffers the lines' edges
  stay sharp.

**The schematic now leads the other way.** The buffers delay the binary
lines to meet a unary line that carries its wiring; the schematic has no
wiring, so there the binary lines arrive ~80 ps late and the boundaries
read ±(10..17) pV·s with the sign of the step (1.62 V: tt 27 −16.7,
ss 125 −15.7, ff −40 −11.5 in `make test`; fs 125 −16.9, sf −40 −17.5,
**ss −40 −20.4**, over the limit). The lines' wiring cannot enter the
block's schematic as capacitors (no R/C stand-in in a signed-off block);
what would reconcile the two views is a smaller line-to-line coupling
(shielded tracks), so that the buffers are not needed.

**Left for sign-off:** the full form (15 corners × 3 supplies, both
views) has not been run on this design; `make test` holds tt 27 at the
three supplies on the extracted view, tt 27 / ss 125 / ff −40 on the
schematic. The margins above (6 % at sf −40) say where to look first.

## 8. Static linearity from the output resistance

Endpoint bow INL = N² R_L / (4 R_u) with N = 63 (R_u from study 3):

| case | R_u | INL bow |
|---|---|---|
| tt 27, 1.8 V | 112.8 MΩ | 0.018 LSB |
| worst: fs 125 °C, 1.62 V | 22.3 MΩ | 0.089 LSB |

The result against the 0.25 LSB limit:
* **Confirmed** at every corner.
* Mismatch adds 0.030 LSB σ.
* The systematic DNL is at most 4 × INL / 63, i.e. ≤ 0.006 LSB.
* Char (tt 27): INL 0.0193 LSB (the bow, matching 0.018) and DNL
  ≤ 0.0015 LSB on smooth steps. 0.0035 LSB appears at code 43, a
  boundary between two staircase decks. The same code reached with two
  histories differs by 22 nA (0.004 LSB), which is the staircase's
  resolution. The likely cause is the reference node: about 25 pF of
  gates on 56 µS, τ ≈ 0.45 µs, and it carries the switching kicks longer
  than a period.
* Compliance (study 3, 0.5 LSB = 0.79 % drop) is ≥ 0.960 V worst
  (fs 125 °C, 1.62 V) against ixsteer's 0.75 V rule
  (315 µA × 1.1 × 2 kΩ × 1.1 = 0.76 V).

## 9. Array and area

* **Devices**: 63 units + 2 reference legs = 65 lvt 7.5/5 sources. They
  fill an inner **5 × 13** grid exactly:
  * the LSB unit sits at the centre;
  * the other 64 cells form 32 point-symmetric pairs: 7 × 4 pairs for the
    unary elements, 2 pairs for B2, 1 for B1 and 1 for the reference
    legs;
  * every group's centroid is therefore the array centre.
* **Ring**: 40 dummies (gate/drain/source/body on VDD, low-Vt like the
  units) complete **7 × 15 = 105** devices. The netlist has them
  (`XMDUM0..39` in `ixsteer6_core`).
* **Array area**: 7 columns × 6.0 µm by 15 rows × 8.5 µm = 42 × 127.5 µm
  = 5355 µm². With the guard ring and well (2 µm) it is about 6040 µm².
  It has nearly ixsteer's footprint (48 × 120 µm).
* **Outside the array**, scaled from ixsteer's layout. ixsteer's
  0.00878 mm² is 5760 µm² of array plus 3020 µm² of ring, switches and
  routing for 31 cells. For ixsteer6:

  | item | area |
  |---|---|
  | switch cells and routing for 63 cells: 2 × (3020 − 680 µm² ring) | 4690 µm² |
  | digital: 296 transistors (10 flops, decoder, clock buffer) × 1.25 µm² × 2 for routing | 740 µm² |
  | pads: 68 transistors | 170 µm² |

* **Total ≈ 11 600 µm² = 0.0116 mm²** against 0.015 mm²:
  **confirmed**, 23 % margin. Lines into the array: 10 (ixsteer: 5).

## 10. Settling

The full-scale step (63 LSB) settles to ±0.5 LSB in
τ ln(126) = 4.84 τ. With τ = 2 ns:

    t_s = 9.67 ns + t_cq 0.26 ns + clock buffer / driver ~0.15 ns = 10.1 ns

* Char: **10.18 ns** from the CLK edge (fitted τ 2.02 ns). Measured to
  ±0.5 LSB on each output separately.
* The budget of 15 ns allows τ ≤ 3.0 ns, i.e. ≤ 0.51 pF of parasitic
  per output (ixsteer: 0.8 pF; 6 bits need 0.7 τ more).
* With ixsteer's extracted 0.22 pF the settling would be about 12.2 ns:
  **confirmed**, with the extracted parasitics as the item to watch.

## 11. SNDR

The record is round(31.5 + 31.5 sin(2π·3n/64)), M = 3, coherent, no
window. Computed with `ix6lib.tcl`:

* Ideal 6-bit 64-point record: **SNDR 36.57 dB, SFDR 42.47 dB**. The
  same for M = 1, 5, 7, 11. The 5-bit record of ixsteer gives 31.37 dB,
  which reproduces its known figure.
* The textbook 6.02 × 6 + 1.76 = 37.88 dB is not reached:
  * the amplitude is 31.5 of 32 LSB: −0.14 dB;
  * the 64 deterministic rounding errors are 0.336 LSB rms, against
    1/√12 = 0.289 for uniform noise: about −1.3 dB.
* **35 dB leaves** P_sig (10^−3.5 − 10^−3.657) = 496 × 9.6e−5
  = 0.048 LSB² of extra error, i.e. **0.22 LSB rms**. The expected users
  of that budget:
  * static INL: σ 0.03 LSB plus the 0.02 LSB bow;
  * the settling residual at the sample instant (19 ns ≈ 9.4 τ):
    63 e^−9.4 = 0.005 LSB;
  * glitches do not enter, because they decay before the sample.
* **Confirmed**, 1.6 dB margin on the ideal. Char: **36.54 dB**
  (SFDR 42.40 dB).

## 12. Supply current

Average, with the clock and the full-scale record running (tt 27 °C,
1.8 V):

| part | how | current |
|---|---|---|
| analog | IREF + 63 I_u = 10 + 63 × 5.0075 µA (study 3) | 325.5 µA |
| clock | 10 × 10.9 fC × 50 MHz | 5.5 µA |
| data | the record toggles 1.94 lines per update; a line toggle (flop + 8 unit drivers) costs 55.7 fC (study 5); 1.94 × 55.7 fC × 50 MHz | 5.4 µA |
| decoder | a few fC per update | < 1 µA |
| **total** | | **336 µA** |

Char: **337.2 µA**.

**Worst case of the row's condition** (clock and the sine record): 385 µA
against 0.4 mA: **confirmed**, 4 % margin. It is the sum of:
* I_u at its maximum over corners, 5.066 µA: analog 329.1 µA;
* the clock at its worst corner charge, 12.8 fC: 6.4 µA;
* the record's data toggles at 57.9 fC: 5.6 µA;
* digital leakage at ff 125 °C, 1.98 V: 10.7 µA.

That is 351.8 µA. A user IREF 10 % high scales the analog part by 1.1
(LSB = IREF/2), which gives 384.7 µA.

**Outside the row's condition**, every line toggling every cycle (0 ↔ 63
at 50 MS/s) costs 35.4 µA of digital current at the worst corner. That
gives 375 µA at nominal IREF, and **407 µA** if IREF is also 10 % high.
That stack of three extremes is over 0.4 mA. The datasheet should state
IDD for the sine, and the 0 ↔ 63 pattern separately.

The digital part is 3..13 % of the total.

## 13. Quick characterisation (char, tt 27 °C, 1.8 V)

`blocks/ixsteer6/hand/char_tt.tcl`. Its stimulus:
* ideal 10 µA at IREF, and 2 kΩ ‖ 1 pF on each output;
* CLK with 200 ps edges, rising at nT + T/2;
* data pins with 200 ps edges moving at nT, bit k delayed by k × 30 ps.

**How a DC transfer of a clocked block is measured**: as a slow clocked
staircase.
* Codes 0..63, one per 40 ns period (CLK 25 MHz).
* Each code is read from the 0 V ammeters in the load returns 1 ns
  before the next CLK edge. That is 19 τ after its own edge, so the
  residual is < 1e−6 LSB.
* The run is split over three decks. The overlap codes must agree to
  25 nA, and they do to 8 and 22 nA.

| figure | tt 27 measured | hand | limit |
|---|---|---|---|
| LSB | 5.0073 µA | 5.0075 µA | 4.5..5.5 µA |
| full scale | 315.46 µA | 315.5 µA | 283.5..346.5 µA |
| \|DNL\| max | 0.0035 LSB (staircase deck boundary; ≤ 0.0015 elsewhere) | ≤ 0.006 | 0.25 |
| \|INL\| max | 0.0193 LSB (code 43) | 0.018 | 0.25 |
| offset | 3.8e−5 LSB | — | — |
| settling, worst step | 10.18 ns (0→63) | 10.1 ns | 15 ns |
| glitch, worst boundary | −6.93 pV·s (55→56); −5.02 at 31→32 | 4.8..8.1 pV·s | 13.4 pV·s |
| ixsteer glitch, same bench | −26.7 pV·s (15→16) | — | — |
| SNDR / SFDR | 36.54 / 42.40 dB | 36.57 / 42.47 (ideal record) | ≥ 35 dB |
| IDD average, clock + sine | 337.2 µA | 336 µA | 400 µA |

## 14. What the shared flow must learn for this block

1. **A clock.** The fixture needs a CLK source: 50 MHz, 200 ps edges,
   rising half a period after the data move. The DUT line is
   `Xdut vdd 0 iref clk d0..d5 outp outn ixsteer6`. `stimulus.tcl` must
   then time data moves at nT and clock edges at nT + T/2.
2. **64 codes, not 32.** `metrics::codes_of` and `metrics::linearity`
   hard-code 32/31. So do the transient settle/glitch steps and the
   record amplitude (15.5 → 31.5). The ideal-record SNDR must be
   computed for the block's bit count (36.57 dB).
3. **A clocked DC transfer.** The DC bench cannot be a `.dc` or an
   `alter` loop, because the flops need a clock to load a code. It
   becomes a transient staircase, sampled just before each next edge.
   It is about 2 min per 22 codes at tt. It can be split into decks with
   overlapping codes, as in `char_tt.tcl`; that needs a consistency
   check rather than a blind merge.
4. **Glitch by the ideal-step definition, differential, at every segment
   boundary**: 7↔8, 15↔16, ..., 55↔56, plus the major carry 31↔32. It
   needs:
   * codes held two periods;
   * t_d/τ fitted on the full-scale steps;
   * a window starting at the data move.

   The limit is "½ ixsteer's", so the flow also needs ixsteer's figure
   by the same definition: run ixsteer's deck under the same edges in the
   same job (here: −26.7 pV·s, limit 13.4 pV·s). The band-method
   `metrics::glitch_area` must not be used for this row (section 7).
5. **Settling from the CLK edge**, not from the data edge.
6. **Setup and hold** of D against CLK: a bisection bench, either per
   corner or at the three CI corners.
7. **Planted faults for the new rows**, available as text patches in
   `char_tt.tcl`:
   * `nobinff` (binary lines not retimed): glitch 1432 pV·s;
   * `nopad`: a skew of tens of ps, measurable but under the limit.

   Still to add: the decoder faults of the two tests, a mis-sized MSB
   element (DNL at 8k boundaries), and one flop's clock inverted (that
   line moves on the falling edge: settling and glitch).
8. **MC wrapper.** `flow/mc/mc_variant.tcl` knows only `XU<b>_<n>` of
   ixsteer. ixsteer6's units are `XUB<k>_<n>` / `XUT<k>_<n>` inside
   `ixsteer6_core`, and the reference is `XMREF0/1`.
9. **Co-simulation (M9).** The d_cosim instance wraps
   `blocks/ixsteer6/verilog/ixsteer6_digital.v` (with
   `ixsteer6_decoder.v`). It drives `ixsteer6_core` through ten bridged
   lines, B0..B2 and T1..T7.
10. **Lint/LVS.**
    * `flow/lint.tcl` accepts `w={wcs}` (braced parameters).
    * netgen must flatten or understand the parametrised
      `ixsteer6_unit`. This is not checked yet; the alternative is a
      fixed-size cell.
    * Low-Vt 7.5/5 dummies: the well/guard check counts gate area by
      poly AND diff (37.5 µm² now).
