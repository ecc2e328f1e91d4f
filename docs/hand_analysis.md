# ixsteer -- hand analysis (issue M1, item 3)

**Sections 1-11 analyse the M1 design** (standard-Vt pfet_01v8 14/5 sources,
reference diode-connected directly). **Section 12 analyses the M6 change**
(low-Vt pfet_01v8_lvt sources, reference and dummies; a replica of the
unit's on-switch in the reference branch) and the rows it added; where it
changes a figure of sections 1-11, section 12 says so. **Section 13** is M6
items 1-3: the glitch impulse against the ideal step, differential, with
data skew (it replaces section 10.4's row and resizes the unit's input
inverter), SNDR rows the DAC can break, and the transients at all three
supplies. Studies 2-5 of the
script still run the M1 unit (a copy with the standard device) so that the
tables below stay reproducible; studies 8-11 run the M6 design.

Hand formulas first; the device numbers they need come from small
device-level ngspice runs of the kit's models, not from guesses. Everything
quoted as "device sim" is reproduced by

    tclsh docs/hand/device_params.tcl          # all studies, ~3 min
    tclsh docs/hand/device_params.tcl 2 6      # only studies 2 and 6

which writes its decks and logs to `build/hand/` and exits 1 if any value is
missing. Studies: (1) diode-connected pfet at 10 uA, three sizes, 15 corners;
(2) one `ixsteer_unit` fed by its 14/5 diode, OUTP held at 0.62 V, 7 corners
x 3 supplies; (3) off-switch leakage; (4) unit compliance sweep; (5) driver
delays; (6) switch Cgd/Cgg by AC; (7) tt_mm Monte Carlo, 100 draws.
Block-level figures ("char") are from `docs/datasheet.md` (tt 27 C unless
stated).

Kit parameters used (sky130A, `libs.tech/combined`):

| parameter | value | where from |
|---|---|---|
| pfet_01v8 Vth mismatch | `sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03` (V.um), applied as `delvto += 5.856e-3 * AGAUSS(0,1,1) / sqrt(l*w*mult)` with l, w in um | `continuous/models_global.spice` line 68, `continuous/models_fet.spice` (subckt `sky130_fd_pr__pfet_01v8`) |
| pfet_01v8 beta / tox mismatch | none: the `deltox` (sw_mm_tox_lv) line is commented out in the pfet_01v8 subckt | `continuous/models_fet.spice` |
| nfet_01v8 Vth mismatch | 3.356e-03 V.um (not needed here) | `models_global.spice` |
| corners | kit's `tt ss ff sf fs`; note: for pfet_01v8 the kit's **sf** gives the *highest* \|Vth\| (1.196 V at -40 C vs 1.169 ss), although the library header calls sf "slow N / fast P" | study 1 |

So for this kit A_VT(single device) = 5.86 mV.um (8.28 mV.um for the
difference of a pair) and A_beta = 0. sigma(I)/I of one device is then
purely (gm/Id) x sigma(Vth).

---------------------------------------------------------------------------

## 1. Unit source bias; why 14/5 and not 3.5/5

Diode-connected pfet_01v8, L = 5, 10 uA (study 1; |Vgs| / |Vth| / Vdsat / gm/Id):

| corner | 3.5/5 | 7/5 | 14/5 |
|---|---|---|---|
| tt 27 | 1.685 / 1.036 / 0.562 / 2.87 | 1.496 / 1.054 / 0.390 / 4.19 | 1.361 / 1.058 / 0.279 / 5.96 |
| ss -40 | 1.727 / 1.146 / 0.498 / 3.24 | 1.560 / 1.166 / 0.342 / 4.75 | 1.440 / 1.169 / 0.243 / 6.78 |
| sf -40 (worst) | 1.754 / 1.175 / 0.495 / 3.25 | 1.587 / 1.193 / 0.341 / 4.75 | 1.467 / 1.196 / 0.244 / 6.77 |
| ff 125 | 1.612 / 0.881 / 0.642 / 2.50 | 1.396 / 0.896 / 0.450 / 3.64 | 1.241 / 0.900 / 0.322 / 5.17 |

At 3.5/5 the device is in strong inversion (Vov = |Vgs| - |Vth| = 0.58..0.65 V,
gm/Id only 2.9). Two headroom failures follow at VDD = 1.62 V:

* **IREF pin**: V(IREF) = VDD - |Vgs| = 1.62 - 1.754 = **-0.13 V** (sf -40;
  -0.107 V at ss -40). The user's 10 uA sink would need a negative supply.
* **Unit source**: it needs V(NS) <= VDD - Vdsat = 1.62 - 0.50 = 1.12 V, but
  NS sits one switch |Vgs| above the switch gate, which is at 0 V: NS = 1.21 V (sf -40,
  study 2). The 3.5/5 unit would be in triode even at 0 V output.

Square law: |Vgs| = |Vth| + sqrt(2 I L / (mu Cox W)), so W x4 halves Vov:
0.65 -> 0.32 V expected at tt 27, device sim 0.30 V. 14/5 gives V(IREF)
>= 0.153 V at sf -40 / 1.62 V (study 2) and source Vds = 0.41 V against
Vdsat 0.244 V (0.16 V margin). 14/5 at tt 27: **|Vgs| 1.361 V, Vdsat 0.279 V,
gm/Id 5.96 /V, gds/Id 0.0127 /V at Vds 0.75 V**.

Headroom left for the user's sink is still only 0.15 V at the worst corner:
the datasheet should tell the user that the IREF sink must stay saturated
at 150 mV (e.g. a wide nfet in moderate inversion). Going to 28/5 would buy
only ~0.08 V more (Vov 0.27 -> 0.19 V) for twice the array area (section 8:
that breaks the 0.015 mm^2 limit), so 14/5 is the right point.

**Mismatch is not a reason for 14/5.** With A_beta = 0 in the kit and the
device in strong inversion, sigma(I)/I = (gm/Id) A_VT / sqrt(WL) = 2 A_VT /
(Vov sqrt(WL)) is independent of W at fixed I and L (Vov ~ 1/sqrt(W) cancels
sqrt(W)). See section 7: 3.5/5 and 14/5 give the same ~0.4 %. The
`ixsteer_unit.spice` comment ("the area keeps sigma(I)/I near 0.4 %") is
true but implies a benefit that the kit model does not show; suggest
rewording it. A real beta term (not modelled by the kit) would favour 14/5
by sqrt(4) = 2 x; I cannot quantify it from the kit.

## 2. Headroom and compliance (0.62 V FS into 2 kOhm)

Stack, from VDD down: source MCS (Vds >= Vdsat), switch MSP (gate at 0 V,
so V(NS) = its |Vgs| at 10 uA with body effect, Vsb = VDD - NS), output.

Study 2, OUTP at 0.62 V (code 31 into 2 kOhm):

| corner / VDD | V(IREF) | source Vds | source Vdsat | NS = switch Vsg | switch \|Vth\| | switch Vdsat | switch Vsd = NS - 0.62 | unit I (uA) | unit compliance (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 / 1.8 | 0.439 | 0.751 | 0.279 | 1.049 | 0.820 | 0.239 | 0.43 | 9.937 | 1.413 |
| tt 27 / 1.62 | 0.259 | 0.585 | 0.279 | 1.035 | 0.802 | 0.240 | 0.42 | 9.913 | 1.226 |
| ss -40 / 1.62 | 0.180 | 0.437 | 0.243 | 1.183 | 0.966 | 0.214 | 0.56 | 9.864 | 1.242 |
| sf -40 / 1.62 | 0.153 | 0.406 | 0.244 | 1.214 | 1.012 | 0.201 | 0.59 | 9.850 | 1.230 |
| ss 125 / 1.62 | 0.356 | 0.659 | 0.325 | 0.961 | 0.687 | 0.289 | 0.34 | 9.937 | **1.176** |
| ff 125 / 1.62 | 0.379 | 0.767 | 0.322 | 0.853 | 0.571 | 0.288 | 0.23 | 9.953 | 1.193 |

Both devices are saturated at full scale in every corner at 1.62 V: source
margin Vds - Vdsat >= 0.16 V (sf -40), switch margin Vsd - Vdsat >= 0.2 V
(0.59 - 0.20 at sf -40; 0.23 - 0.29 = -0.06 V at ff 125, i.e. the switch is
just at the saturation edge there, which costs nothing because the source
still holds the current).

Compliance by hand: the output may rise until the *source* leaves
saturation. The switch goes triode first at Vout = NS - Vdsat,sw (0.57..1.01 V),
after which NS follows Vout up with a small triode drop Vsd ~ I/(beta_sw Vov)
~ 0.05..0.1 V (beta_sw ~ 0.4 mA/V^2 for W/L 1/0.15). The current drops
noticeably once NS > VDD - Vdsat,src, so

    Vout,max ~ VDD - Vdsat,src - Vsd,sw(triode) ~ 1.62 - 0.33 - 0.1 = 1.19 V (ss 125, 1.62 V)
                                                 1.8 - 0.28 - 0.1 = 1.42 V (tt 27, 1.8 V)

Unit sweep (study 4: Vout where the unit's current has dropped 0.5/31 =
1.6 %): 1.176 V worst (ss 125, 1.62 V); 1.413 V at tt 27 / 1.8 V, equal to
the block's measured compliance (1.413 V). The block is 31 identical units
in parallel, so the unit sweep is the block's compliance.

## 3. Switch sizing and drive levels

* W/L 1/0.15: minimum L for speed and charge; W = 1 gives Vsd,sat 0.19..0.29 V
  at 10 uA, enough to keep NS ~1 V (below VDD - Vdsat,src, section 2). A
  wider switch would lower NS slightly (weak function, sub-/moderate
  inversion) but add Cgd charge per unit (section 10.4).
* Drive: full-swing CMOS from two local inverters (p 1/0.15, n 0.5/0.15).
  On: gate 0 V, Vsg = NS = 0.85..1.23 V, overdrive 0.2..0.3 V. Off: gate at
  VDD, Vsg = NS - VDD = -0.41 V (sf -40, 1.62 V) .. -0.94 V: the off switch
  is >= 1.4 V below threshold; subthreshold current at S ~ 90..120 mV/dec
  is < 1e-15 A (negligible). A reduced-swing driver is not needed.
* Timing (study 5, 100 ps data edge, switch gates as load): D->DB 36..61 ps,
  DB->DD 18..29 ps. Rising D: MSP turns on before MSN turns off
  (make-before-break). Falling D: MSP turns off ~20 ps before MSN turns on
  (break-before-make): NS rises while both are partly off. NS moves
  0.94..1.19 V (tt 27, 1.8 V), 1.08..1.31 V (ss -40); the source stays
  saturated (VDD - Vdsat = 1.52 V). Hand check: 10 uA x 20 ps / C_NS
  (~10 fF: source Cgd + Cdb, two switch Cgs) = 20 mV from the current,
  the rest is gate feedthrough through the two switch Cgs (~1 fF each,
  1.8 V swing, ~0.2 V on 10 fF). Recovers within tens of ps.
* Switch capacitances (study 6, AC at 10 MHz, drain 0.62 V): Cgd 0.38 fF
  on, 0.07 fF off; Cgg 1.07 fF on, 0.63..0.72 fF off. Charge moved onto
  the drain by one full gate swing: Q ~ 0.2 fF (average) x 1.8 V ~ 0.4 fC.

## 4. Settling time constant and the 15 ns budget

Single pole: tau = R_L (C_L + C_par) = 2 kOhm x 1 pF = 2.0 ns (schematic;
31 switch drains add ~20..30 fF, 2..3 %).
Settling of a full-scale step (31 LSB) to +-0.5 LSB:

    t_s = tau ln(31 / 0.5) = tau ln 62 = 4.127 tau = 8.25 ns
        + driver delay ~0.05 ns + half the 100 ps bench edge  ->  ~8.35 ns

Measured 8.48 ns (sch tt 27), 8.41..8.48 over the corners run.
Budget: 15 ns -> tau <= (15 - 0.15) / 4.127 = 3.6 ns -> C_L + C_par <= 1.8 pF,
i.e. at most **0.8 pF** of on-chip parasitic per output.

Extracted (`build/layout/rc/ixsteer_rc.spice`): OUTP to VSS 85 fF, to VDD
13 fF, to OUTN 39 fF (counts twice for a complementary step: 78 fF), to
internal nodes ~15 fF, to data lines ~7 fF, plus device drains ~25 fF:
C_par ~ 0.22 pF -> tau ~ 2.45 ns -> t_s ~ 10.1 + 0.15 = 10.3 ns. Measured
10.81 ns (ext tt 27); the remaining ~0.5 ns is consistent with the
data-line kick of section 10.4 that has to decay too. Margin 4.2 ns.
At the SNDR sampling instant (1 ns before the next update, 19 ns after the
edge) the residual of a 31 LSB step is 31 e^(-19/2) = 0.002 LSB (sch),
0.013 LSB (ext, tau 2.45 ns).

## 5. SNDR: 31.9 dB ideal vs the record's 31.37 dB

Textbook: SNR = 6.02 N + 1.76 = 31.86 dB for N = 5, full-scale sine of
amplitude 2^N / 2 = 16 LSB and uniform quantisation noise LSB^2/12.

The record (`flow/char/stimulus.tcl`): codes round(15.5 + 15.5 sin(2 pi M n / N)),
N = 64, M = 3, fin = M/N x 50 MS/s = 2.34375 MHz.

* The amplitude is 15.5 LSB, not 16 (a 5-bit DAC spans 31 LSB): 20 log(15.5/16)
  = **-0.28 dB**.
* 64 deterministic samples are not "uniform noise": after removing DC their
  rounding error is 0.296 LSB rms vs 1/sqrt(12) = 0.289: **-0.21 dB**.
* 31.86 - 0.28 - 0.21 = 31.37 dB, which is what `metrics::ideal_sndr_sfdr`
  returns (31.367 dB; SFDR 37.35 dB). The spec row's "ideal record 31.4 dB"
  is right; 31.9 dB is not reachable with this record.

Why coherent: M = 3 whole cycles in N = 64 samples put all signal energy in
bin 3 with zero leakage, so a rectangular window (no window) is exact and no
window-induced signal spreading or noise-bandwidth penalty (e.g. 1.5 x for
Hann) has to be corrected. M odd and coprime with 64 makes all 64 samples
fall on different phases of the sine, so the quantisation error does not
repeat within the record (M = 4 would give only 16 distinct samples and
the error would pile into a few harmonics). With only 64 points the
quantisation error still forms deterministic spurs; the largest is bin 1
(-37.35 dBc, not a harmonic), then bin 15 (-37.6) and bin 9 (-40.7). The
result is the same for M = 1, 5, 7, 11 (checked), so M = 3 is not a lucky pick.

What eats the 29 dB margin (2.37 dB): allowed extra error power
= P_sig (10^-2.9 - 10^-3.137) = 120 LSB^2 x 5.3e-4 = 0.064 LSB^2, i.e.
**0.25 LSB rms** of extra, uncorrelated error. Budget users:
static INL (mismatch, sigma(INL) <= 0.012 LSB, section 7; systematic 0.007
LSB) ~0.01 LSB rms; settling residual at the sample instant 0.002..0.013 LSB;
glitches do not enter (the record samples 1 ns before the next update, ~7 tau
after the glitch); gain error does not enter (it scales signal and error
together). Thermal noise of 31 x 10 uA into 2 kOhm is ~uV. So the margin is
almost untouched: char 31.39 dB (sch), 31.44 dB (ext). Small errors can
even *raise* SNDR above the ideal record (they partly cancel the fixed
rounding pattern), so SNDR > 31.37 is not a sign of a bad measurement.

## 6. Supply current

DC, worst code (every code draws the same from VDD; the switch only picks
the output):

    IDD = IREF + 31 I_unit + drivers(static)
        = 10 + 31 x 9.937 + ~0 = 318.0 uA   (tt 27, char: 318.2 uA)

Worst corner: I_unit up to 9.988 uA (ff 125, 1.98 V, study 2) -> 319.6 uA.
Inverters draw only leakage statically (pA).
Dynamic: each unit toggle charges one inverter output (DB or DD) to VDD;
C_DB ~ switch Cgg 1 fF + inverter-2 gate ~2 fF + drains ~1.5 fF, C_DD ~
2.5 fF; ~3.5 fF average. The transient record toggles 8.5 units per update
(621 unit toggles over 73 updates): 8.5 x 50 MHz x 3.5 fF x 1.8 V = 2.7 uA
(char: transient average 0.3198 mA - DC 0.3182 = 1.6 uA; same order).
Worst pattern (0 <-> 31 every 20 ns, 31 toggles per update):
31 x 50 MHz x 3.5 fF x 1.98 V ~ 11 uA.
Worst total: 319.6 + 11 = **0.331 mA** against 0.4 mA (17 % margin; with a
user IREF 10 % high: 0.363 mA, still inside).

## 7. Matching: Pelgrom estimate vs Monte Carlo

sigma(Vth) = A_VT / sqrt(WL) = 5.856 mV / sqrt(70) = 0.70 mV (14/5).
sigma(I)/I = (gm/Id) sigma(Vth) (A_beta = 0 in the kit):

| W/L | sigma(Vth) Pelgrom | sigma(\|Vgs\|) tt_mm (study 7) | gm/Id | sigma(I)/I Pelgrom | sigma(I)/I tt_mm |
|---|---|---|---|---|---|
| 3.5/5 | 1.40 mV | 1.59 mV | 2.87 | 0.40 % | 0.46 % |
| 7/5 | 0.99 mV | 1.16 mV | 4.19 | 0.42 % | 0.49 % |
| 14/5 | 0.70 mV | 0.66 mV | 5.96 | 0.42 % | 0.39 % |

100 draws give sigma to +-7 % (1 standard error). Pelgrom and Monte
Carlo agree to within 2 standard errors, and the three sizes are equal
to within that scatter. The measured
0.39 % for 14/5 is reproduced. The earlier figure "7/5 ~ 0.58 %" is not: a
single 7/5 gives 0.49 %. 0.58 % is close to what a *mirror pair* gives
(sqrt(2) x 0.42 = 0.59 %; study 7 measures 0.61 % for a 14/5 ref + copy).
It was probably measured as a pair.

Within the DAC all units share one reference, so the reference's error is
a common gain error and sigma_u = 0.39..0.42 % per unit sets linearity
(LSB units, endpoint fit, N = 31):

* DNL at the MSB transition 15 -> 16 compares 16 units against 15:
  sigma(DNL) = sqrt(31) sigma_u = **0.022..0.023 LSB**.
* INL at code k: sigma = sigma_u sqrt(k (N - k) / N), max at k = 15/16:
  2.78 sigma_u = **0.011..0.012 LSB**.
* 30-run MC worst: E[max |x|] over 30 normal draws ~ 2.4 sigma, so about
  0.055 LSB (DNL), ~0.05 LSB (INL over all codes) against the 0.5 LSB
  limit: ~9 x margin. For 0.25 LSB at 3 sigma, sigma_u could be 1.5 %, i.e.
  WL >= 5 um^2. Matching does not set the size.
* Gain error from mismatch: sigma = sigma_u sqrt(1 + 1/31) = 0.42 %.

Systematic INL (finite unit output resistance R_u; the OUTP voltage grows
with code): I_k = k I / (1 + k R_L / R_u), bow from the endpoint line
INL_max = N^2 R_L / (4 R_u). With r_o,src = 1 / (gds) = 1 / (0.0127 x 9.94 uA)
= 7.9 MOhm and the switch's cascode gain g_m r_o ~ 8 (L = 0.15):
R_u ~ 70 MOhm -> INL ~ 961 x 2k / (4 x 70M) = 0.007 LSB. Char: 0.0067 LSB
(tt 27), 0.009 LSB at 1.62 V. Systematic DNL is below 0.002 LSB.

## 8. Area

Gate area: 64 sources (31 units + 1 reference + 32 dummies, 8 x 8) x 70 um^2
= 4480 um^2. The array pitch (6.0 x 15.0 um per device: W + S/D contacts +
spacing, L + poly contact bar + drain lane) makes 8 x 6 x 8 x 15 ~
48 x 120 um = 5760 um^2 (78 % gate utilisation), plus guard ring and
n-well overlap (~2 um each side) and the 31 switch/inverter cells
(~31 x 10 um^2) and routing below the array: ~50 x 170 um =
**0.0085 mm^2**. Generated: 51.48 x 179.60 um = 0.00925 mm^2 (limit
0.015 mm^2, 38 % margin; `make layout BLOCK=ixsteer`). At 3.5/5 the array would be about 4 x smaller
(~0.003 mm^2); at 28/5 it would be ~0.016 mm^2, over the limit.

## 9. Brief's rows: derivations behind the checks

* LSB 9..11 uA: LSB = I_unit = IREF x (1 - lambda dVds). Systematic
  -0.3..-1.5 % (study 2: 9.850..9.988 uA over 7 corners x 3 supplies) plus
  mismatch (gain sigma 0.42 %, not in the corner runs): well inside +-10 %.
* FS = 31 LSB: same percentages: 305..310 uA.
* DNL/INL <= 0.25 LSB at every corner: corner runs have no mismatch, so the
  systematic 0.007..0.012 LSB (section 7) is what they can see; 20 x
  margin.

## 10. Our added rows

### 10.1 Compliance >= 0.75 V

The user's load must be able to develop the full-scale voltage with the
tolerances we allow: FS current +10 % (the brief's FS window) and a load
+10 % above 2 kOhm: 310 uA x 1.1 x 2 kOhm x 1.1 = 0.750 V. Hand estimate
(section 2): 1.19 V worst (ss 125, 1.62 V), 1.42 V typical; unit sweep
1.176..1.449 V. **The limit is justified.** One gap: `bench/compliance.spice`
runs at 1.8 V only, and the worst case is at 1.62 V (-0.19 V). I suggest the
bench also run at 1.62 V (same limit). The hand analysis says it passes with
0.43 V margin.

### 10.2 Offset <= 0.1 LSB

Code 0: OUTP sees 31 off switches (Vsg = -0.4..-0.9 V: no channel current,
section 3) and their drain junctions. Study 3 (VDD 1.98, OUTP 0 V, gmin
1e-18): 4.0 pA per unit (5.7 pA ff), the same at 27 and 125 C. That makes
it a field-driven (GIDL-like, Vdg = 1.98 V) term of the model, not a
diffusion leakage. x31 = 0.13..0.18 nA = **1.3..1.8e-5 LSB**. Char 0.85..1.2e-5
LSB. A physical junction leakage of the ~0.3 um^2 drains would be fA at
27 C and at most pA at 125 C, also negligible. The 0.1 LSB = 1 nA limit is
therefore not a tight leakage budget but a fence: it fails a switch that
does not turn off (a stuck or inverted driver gives >= 1 LSB). At 0.1 LSB
it also stays below the 0.25 LSB INL budget. **Justified as a fence**; the
reason text could say "expected 2e-5 LSB".

### 10.3 Gain error <= 3 %

Gain error = (I31 - I0 - 31 IREF) / (31 IREF). Systematic part: the
reference runs at Vds = |Vgs| (1.24..1.47 V), each unit at
Vds = VDD - NS (0.41..1.1 V). First order:

    dI/I = -(gds/Id) (Vds,ref - Vds,unit)
    tt 27 1.8 V: -0.0127 /V x (1.361 - 0.751) V = -0.78 %   (unit sim -0.63 %, char -0.63 %)
    sf -40 1.8 V: -0.0184 x (1.467 - 0.569) = -1.65 %        (unit sim -1.06 %)
    sf -40 1.62 V: unit sim -1.50 %

(The hand figure overestimates because gds/Id is taken at the lower Vds,
where it is largest.) Random part: 3 x 0.42 % = 1.3 % (the MC study does
not check this row, the corner runs do). Worst at 1.8 V: 1.1 + 1.3 =
2.4 % < 3 %. **The limit holds, but its reason text ("0.5 V x lambda
~0.02/V") understates dVds.** dVds is 0.6..0.9 V, lambda = gds/Id =
0.010..0.018 /V. I would keep 3 % and restate the reason as "systematic
<= 1.1 % (lambda 0.013..0.018 /V x dVds 0.6..0.9 V) + 3 sigma mismatch 1.3 %".

### 10.4 Glitch <= 20 pV.s

*(M6: superseded by section 13. The row below measured the area outside
the monotonic path, single-ended, with 100 ps edges and no skew; the
glitch rows are now the impulse against the ideal single-pole step,
differential, limit 40 pV·s = the same 1 LSB × 1 ns rule for the
differential LSB, 13.4.)*

Requirement: 1 LSB x 1 ns = 20 mV x 1 ns = 20 pV.s. Why it is a sensible
size: a glitch of area G shifts that update's average output by
G / T = 20 pV.s / 20 ns = 1 mV = 0.05 LSB, one fifth of the 0.25 LSB
linearity budget, so code-dependent glitches stay below the static error
budget in continuous-time use (bias trim, test stimulus). **Justified.**

Hand estimate for 15 <-> 16 on one output. A charge Q dumped into
R_L || C_L gives area Q R_L, whatever the time constant.

* Switch feedthrough: 16 gates swing one way, 15 the other; per switch
  Q = ∫ Cgd dV ~ 0.4 fC (section 3). Net (16 - 15) x 0.4 fC x 2 kOhm =
  **0.8 pV.s**. The gross one-sided value, 16 x 0.4 fC x 2 kOhm = 13 pV.s,
  appears only if the two groups are skewed by more than ~tau.
* Timing skew between the MSB group and bits 0..3: a 15 LSB current error
  for dt gives 15 x 20 mV x dt = 0.3 V x dt. The local inverters are
  identical, so the schematic skew is only load-dependent, ~5..10 ps:
  1.5..3 pV.s.
* NS bounce at break-before-make (~20 ps, 10 uA): <= 0.2 fC per unit,
  returned within the same period: < 1 pV.s.

Schematic total ~2..5 pV.s; char 2.5..3.8 pV.s. This matches.

**Extracted: 33.4 pV.s, FAIL.** The cell cannot produce this; the layout
can. The extracted netlist shows data-line to output coupling
C(D4, OUTN) = 24.1 fF and C(D0, OUTP) = 6.6 fF (all other D-OUT couplings
< 0.8 fF). A 1.8 V edge on D4 through 24 fF is Q = 43 fC -> up to
43 fC x 2 kOhm = 87 pV.s on OUTN if nothing cancels it, and D0 adds
12 fC -> 24 pV.s on OUTP. Partial cancellation by the opposite-going
internal DB/DD edges brings this to the measured 33 pV.s. The fix belongs
in the layout: move D4 away from OUTN and D0 away from OUTP, or shield
them with a grounded metal line. Keeping the injected area below
~5 pV.s needs < 1.4 fF per data line per output. Keep the limit.

### 10.5 SFDR >= 35 dB

The ideal record gives 37.35 dB. The worst spur is bin 1 at -37.35 dBc from
the rounding pattern (section 5). A DAC error spur of amplitude a adding in
phase to that bin reaches -35 dBc when a = 15.5 LSB x (10^(-35/20) -
10^(-37.35/20)) = 15.5 x 0.0042 = **0.065 LSB**. A third-harmonic-shaped INL
bow of peak b gives HD3 of ~b/2 (order of magnitude). So 35 dB tolerates
~0.1 LSB of smooth INL, 10 x the expected 0.011 LSB (sigma) + 0.007 LSB
(systematic). The 2.35 dB allowance matches the 2.37 dB SNDR allowance
(31.37 -> 29). **Justified.** Char: 37.35 (sch), 37.36 (ext).

### 10.6 Average transient supply current <= 0.4 mA

Section 6: 0.318 mA DC + 2..3 uA dynamic on the record; worst 0.331 mA.
The brief's 0.4 mA applied to the average. Justified.

## 11. Summary

| row | brief | our limit | hand estimate (worst where stated) | char (tt 27 sch / ext) |
|---|---|---|---|---|
| lsb_ua | 10 uA +-10 % | 9..11 uA | 9.85..9.99 uA systematic (-1.5..-0.1 %); mismatch 0.42 % sigma | 9.937 / 9.941 |
| fs_ua | 310 uA +-10 % | 279..341 uA | 305..310 uA | 308.1 / 308.2 |
| dnl_lsb (all corners) | <= 0.25 typ | <= 0.25 | < 0.002 systematic; sigma(15->16) 0.023 with mismatch | 0.0009 / 0.0011 |
| inl_lsb (all corners) | <= 0.25 typ | <= 0.25 | 0.007 systematic (N^2 R_L / 4 R_u); sigma 0.012 with mismatch | 0.0067 / 0.0073 |
| mc_worst_lsb | every run < 0.5 | <= 0.5 | ~0.055 (2.4 sigma of DNL 15->16 over 30 runs) | not yet run |
| settle_ns | 15 ns | <= 15 | 8.35 (sch), 10.3 (ext, C_par 0.22 pF); budget allows C_par <= 0.8 pF | 8.48 / 10.81 |
| sndr_db | >= 29 | >= 29 | 31.37 ideal record (31.86 - 0.28 - 0.21); extra error < 0.02 LSB rms vs 0.25 allowed | 31.39 / 31.44 |
| idd_ma | <= 0.4 | <= 0.4 | 0.318 typ, 0.320 worst corner | 0.318 / 0.318 |
| area_mm2 | <= 0.015 | <= 0.015 | ~0.0085 | 0.00925 (layout) |
| compliance_v | - | >= 0.75 | 1.19 V worst (ss 125, 1.62 V; bench runs only 1.8 V), 1.42 V typ | 1.413 / 1.407 |
| offset_lsb | - | <= 0.1 | 2e-5 (model GIDL-like floor); real leakage negligible | 1.0e-5 / 1.0e-5 |
| gain_err_pct | - | <= 3 | -0.78 typ, -1.1 worst corner (1.8 V) systematic, +-1.3 % 3 sigma mismatch | -0.63 / -0.59 |
| glitch_pvs | - | <= 20 | 2..5 pV.s from the cell; layout D4-OUTN 24 fF / D0-OUTP 6.6 fF add up to 87 / 24 pV.s | 2.9 / **33.4** |
| sfdr_db | - | >= 35 | 37.35 ideal record; 35 dB allows a 0.065 LSB spur (~0.1 LSB smooth INL) | 37.35 / 37.36 |
| idd_tran_avg_ma | - | <= 0.4 | 0.321 (record), 0.331 worst pattern/corner | 0.320 / 0.321 |
| *_1v62 / *_1v98 | - | as above | LSB 9.85..9.99 uA; INL 0.009 at 1.62 V | 9.913 / 9.957 (LSB) |

No limit in `spec/spec.tcl` is wrong. Items for the lead:

1. **Extracted glitch 33.4 pV.s > 20** comes from layout coupling
   (C(D4,OUTN) 24 fF, C(D0,OUTP) 6.6 fF). This is a layout fix, not a
   limit change.
2. The gain-error reason text should state dVds 0.6..0.9 V and lambda
   0.010..0.018 /V (limit 3 % stays).
3. Compliance is measured at 1.8 V only; the worst case is 1.62 V
   (hand 1.19 V, still > 0.75 V). Suggest adding a 1.62 V point.
4. The unit netlist comment credits the 70 um^2 area with the 0.4 %
   matching. Per the kit model, 3.5/5 matches equally well (A_beta = 0).
   Headroom (section 1) is the only reason for 14/5.
5. Tell the user in the datasheet that the IREF pin can sit as low as
   0.15 V (sf -40 C, 1.62 V), so their sink must saturate below that.


---------------------------------------------------------------------------

## 12. M6: the IREF interface and what a designer asks next

Studies 8-11 of `docs/hand/device_params.tcl`; block figures from
`flow/char/run_corners.tcl` (benches `iref`, `psrr`, `rout`, `iref_sens`,
`dc_transfer`), schematic, 15 corners x VDD 1.62 / 1.8 / 1.98 V unless stated.

### 12.1 What the user's sink needs, and why the M1 pin fails

The user draws 10 uA out of IREF with an on-chip sink. A sensible one is a
kit nfet_01v8 mirror: W/L 4/2 (L = 2 for matching and output resistance,
Vov ~ 0.2 V, moderate-to-strong inversion; 8 um^2 per device). Study 9,
15 corners: Vgs 0.70..0.81 V, BSIM Vdsat 0.14..0.23 V, gds/Id
0.048..0.064 /V. Where it leaves saturation, defined as the Vds at which
its current falls 1 % below its own saturation line (through Vds = Vgs and
Vgs + 0.2 V, so channel-length modulation does not count as loss of
saturation): **0.30..0.38 V, worst 0.380 V at fs 125 C** (5 % below:
0.24 V). The limit adds 70 mV for the user's ground: a sink tied to a VSS
that sits 50 mV above ours under load plus routing IR:

    V(IREF) >= 0.38 + 0.07 = 0.45 V      (spec row iref_v, all corners x 3 supplies)

M1: V(IREF) = VDD - |Vgs(14/5 std)| = 1.62 - 1.467 = **0.153 V** (sf -40,
1.62 V; study 8 right column): the row fails by 0.30 V, and no nfet
sink at 10 uA is saturated there (at 0.15 V the 4/2 mirror is 5 %
below its line already at 0.24 V).

### 12.2 The fix: a low-Vt reference and units

The options of the issue, with numbers:

* **Wider reference branch**: the reference must be the unit's device and
  size (the mirror ratio is the LSB); a wider reference alone divides the
  LSB. Widening both (28/5) buys ~0.08 V (section 1) and breaks the area.
* **Input mirror** (IREF flows into the pin, an nfet diode inside): works
  (pin at an nfet Vgs ~0.75 V), but changes the contract, adds a second
  mirror's mismatch (sqrt(2) more gain spread) and a pin-direction change
  in every view.
* **Low Vt (chosen)**: pfet_01v8_lvt 14/5, same layout pitch. Study 8:
  |Vgs| at 10 uA = 0.64..1.04 V (std: 1.21..1.47 V): **V(IREF) >= 0.580 V
  at sf -40 C, 1.62 V** (block: 0.577 V at M6; 0.575 V as built with the L 0.2 replica, datasheet), 0.13 V above the limit. The
  contract stays: 10 uA drawn out of IREF.

Device facts checked in the kit: pfet_01v8_lvt bins span W 7..1010 um at
L 4..8 um (model plowvt_model.2), so W = 14, L = 5, nf = 1 is one bin;
Magic's device type is `pfetlvt` (the LVTN implant, GDS 125/44, is
generated from it: grow 0.18, merged over the array); lvtn.3a/3b (spacing
to non-LVT FETs) are met by 2.8 um between the array and the replica
switch; netgen's sky130A setup treats pfet_01v8_lvt as its own device
class (64 -> 33 after merging parallel dummies; unique match); the guard
ring / well check counts gates by poly AND diff area (70 um^2), which the
low-Vt device keeps.

Headroom of the unit (study 11, OUTP at 0.62 V): source Vds = VDD - NS =
0.404 V against Vdsat 0.240 V at sf -40 / 1.62 V (the low-Vt Vdsat is the
std one's, 0.244 V: same W/L, same margin 0.16 V as M1). Unit compliance
(0.5 LSB drop) 1.04..1.55 V (block: compliance_v_1v62 >= 1.04 V at
fs 125; M1 1.18 V): the low-Vt source has a higher Vdsat at hot/fast
corners (0.42 V at fs 125 C vs 0.32 V std), which costs ~0.1 V of
compliance; limit 0.75 V.

### 12.3 The mirror's drain voltages: the replica switch

Each unit's source runs at Vds = VDD - NS, NS = |Vgs| of its on-switch
(gate at 0 V): 0.40..1.12 V, moving 1:1 with VDD. A reference
diode-connected directly runs at Vds = |Vgs(ref)|, fixed. The systematic
ratio error is (gds/Id) x (Vds,ref - Vds,unit); for the low-Vt 14/5,
gds/Id = 0.012..0.09 /V (study 11: large at low Vds, sf -40 1.62 V).

Fix: **XMRS**, an always-on copy of the switch (pfet_01v8 1/0.15, gate on
VSS, body VDD) between the reference's drain NSR and IREF; the diode is
closed from IREF to the gate. XMRS carries the same 10 uA at the same
gate voltage, so NSR = NS and Vds,ref = Vds,unit as long as XMRS is
saturated: NSR - V(IREF) >= Vdsat,sw, i.e.
VDD <= |Vgs(ref)| + |Vgs(sw)| - Vdsat,sw (1.67 V tt 27; 2.0 V sf -40;
1.28 V ff 125). Below that VDD it replicates exactly; above it XMRS goes
triode, NSR ~ V(IREF) and Vds,ref -> |Vgs(ref)|: it can never do worse
than the plain diode, and V(IREF) is unchanged (the diode closes at IREF).

Study 11 (Vds ref / unit): tt 27: 0.566/0.584 (1.62 V), 0.687/0.750 (1.8),
0.756/0.918 (1.98); sf -40: 0.409/0.404, 0.552/0.568, 0.696/0.735;
fs 125: 0.553/0.776, 0.576/0.945, 0.589/1.115 (XMRS triode).

Block gain error, 15 corners x 3 supplies (schematic):

| design | gain error range | worst at | tt 27: 1.62 / 1.8 / 1.98 V |
|---|---|---|---|
| M1 (std Vt, plain diode) | -1.50 .. -0.09 % | sf -40, 1.62 V | -0.87 / -0.63 / -0.43 % |
| low Vt, plain diode | -1.81 .. +0.95 % | sf -40, 1.62 V | -0.62 / -0.19 / +0.10 % |
| **low Vt + replica (M6)** | **-0.04 .. +1.23 %** | fs 125, 1.98 V | +0.07 / +0.14 / +0.28 % |

The positive residue at hot fast corners and high VDD is the XMRS-triode
region (Vds,ref < Vds,unit by up to 0.53 V, gds/Id 0.012 /V: +0.6 %) plus
the units' higher Vds raising their current. Supply slope at tt 27:
0.58 %/V (plain diode: 2.0 %/V).

**Limit (row gain_sys_pct, worst |gain error| over the three supplies):**
the 3 % gain budget (section 10.3) minus 3 sigma of the mismatch gain
spread (12.4: 3 x 0.53 % = 1.6 %) leaves **1.4 %** for the drain-voltage
difference. M6 worst 1.23 %; the low-Vt design without the replica fails
it (-1.81 %, planted fault `no_replica`). The 1.8 V row gain_err_pct
(limit 3 %, section 10.3) stays.

### 12.4 Matching with the low-Vt device

The kit's low-Vt Vth mismatch is `sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt =
1.089e-2` V.um (standard 5.856e-3): Pelgrom 10.89 / sqrt(70) = 1.30 mV.
Study 10 (tt_mm, 200 draws) measures sigma(|Vgs|) = **0.91 mV** (the kit's
model does not give the full parameter value; I report what it does) and
a mirror pair sigma(I)/I = 0.77 % -> single device 0.54 %; with gm/Id 5.49
(tt 27), 0.91 mV gives 0.50 %. I take **sigma_u = 0.52 %** (std 14/5:
0.39 %; x1.33).

* sigma(DNL 15->16) = sqrt(31) sigma_u = 0.029 LSB; sigma(INL max) =
  2.78 sigma_u = 0.014 LSB; expected worst of 30 MC runs ~0.07 LSB against
  0.5 LSB. Short MC (10 runs x 3 corners): worst 0.043 LSB.
* Gain: sigma = sigma_u sqrt(1 + 1/31) = 0.53 %, 3 sigma = 1.6 %.

### 12.5 Transistor sink: LSB and full scale with it

Bench `iref`: the nfet 4/2 mirror (diode fed by an ideal 10 uA) draws IREF.
Its copy sits at Vds = V(IREF), its diode at Vgs ~0.75 V, so with
gds/Id ~0.05 /V it delivers 10 uA x (1 + 0.05 (V(IREF) - Vgs)): 9.88 uA at
V(IREF) = 0.575 V (sf -40, 1.62 V) .. 10.27 uA at 1.340 V (fs 125, 1.98 V).
The LSB follows it 1:1 (the gain is IREF's): lsb_sink_ua 9.88..10.38 uA,
fs_sink_ua 306..322 uA over 15 corners x 3 supplies; limits as the brief's
LSB/FS rows (9..11, 279..341 uA). The error is the user's sink's, and the
datasheet says so. Planted fault `ref_2to1` (reference W 28, a 2:1 mirror)
fails both rows; `iref_std_vt` (the M1 devices) fails iref_v (0.151 V).
With the M1 pin (0.15 V) the same sink still gives 9.12 uA at 1.62 V: the
LSB row alone would not have caught the headroom problem; the pin row does.

### 12.6 LSB sensitivity to IREF

LSB = IREF x ratio, ratio = (1 + lambda dVds) with the replica; both
devices stay saturated from 9 to 11 uA, so S = (dLSB/LSB)/(dIREF/IREF) = 1
+ d ln(ratio)/d ln(IREF) ~ 1 - (small: Vgs, NS and Vdsat move with IREF).
Measured 0.991..0.997. **Limit 0.95..1.05**: a user who trims the gain
through IREF over +-10 % must land within 0.5 % (1 sigma of the mismatch
gain spread, 12.4): |S - 1| x 10 % <= 0.5 %. Planted fault `iref_leaker`
(a pull-down keeper nfet 0.42/20 on IREF, the kind added to define an
unconnected pin) steals ~4 uA of reference current: S = 0.73.

### 12.7 PSRR of the differential output at mid-scale

Code 16 (OUTP 16 units, OUTN 15), 1 V AC on VDD and on the data high
level (the drivers share the supply), ideal 10 uA at IREF.

*DC.* All units move together with VDD; the differential output sees one
unit's change: dVdiff/dVDD = R_L x I_u x s, s = the gain's supply slope.
With s = 0.58 %/V (12.3): 2 kOhm x 10 uA x 0.0058 = 0.12 mV/V -> **79 dB**
(tt 27; measured 78.8 dB at 1.8 V). Worst measured 73.0 dB (fs -40).
**Limit 45 dB**: the whole 0.36 V supply range may move the mid-scale
output by at most 0.1 LSB = 2 mV: 20 log(0.36 / 0.002) = 45.1 dB.
Planted fault `brief_start` (the brief's starting point: std pfet 3.5/5
sources in strong inversion, plain diode): at sf -40 C the units leave
saturation at 1.62 V and the reference does not: 39.0 dB, FAIL.

*1 MHz.* VBP must follow VDD. It is held to VDD by the gate capacitance of
the 64 sources (Cgs + Cgb ~ 0.4 pF each, ~25 pF) and to ground-referenced
nodes only by the units' Cgd to their NS nodes (~4 fF each, 0.13 pF):
tracking error ~0.13/25 = 0.5 % -> dI_u = gm x 0.005 = 0.28 uA/V ->
0.55 mV/V at 2 kOhm -> ~65 dB. Measured 57..67 dB (schematic), 50..52 dB
extracted (short corners: the layout adds VDD-to-output coupling).
**Limit 34 dB**: 100 mV of 1 MHz ripple (5 % of 1.8 V, shared digital
supply) may move the mid-scale output by 0.1 LSB (2 mV): 20 log(0.1/0.002)
= 34 dB. Planted fault `bias_decap_vss` (a 14 pF nfet 80/20 decoupling
cap on IREF tied to VSS instead of VDD): VBP stays at ground at 1 MHz, the
whole ripple lands on Vsg: 25.8 dB, FAIL.

### 12.8 Output resistance versus code, and the INL it causes into 10 kOhm

One unit: R_u = r_o,src (1 + (gm + gmb)_sw r_o,sw) + r_o,sw (the on-switch
cascodes the source). Study 11 at 1.62 V: tt 27 2.74 MOhm x 7.3 ->
22.9 MOhm; sf -40 1.10 MOhm x 7.9 -> 9.9 MOhm (source Vds 0.40 V, near
its knee); fs 125 4.47 MOhm x 1.9 -> 13.0 MOhm (the 0.15 um switch has
almost no intrinsic gain at 125 C). At code k, Rout(k) ~ R_u / k; bench
`rout` measures G_out(k) = 1/Rout(k) at every code by a 1 mHz AC source in
the load's return, at the 2 kOhm operating point.

Into a load R_L the k units deliver I_k = I_N(k) / (1 + R_L G(k)); with
G(k) = k / R_u the endpoint INL bow is N^2 R_L / (4 R_u). For R_L =
10 kOhm: 961 x 10 k / (4 x 9.9 M) = 0.24 LSB (sf -40, 1.62 V). The bench
figure uses the measured G(k) (Norton current I_N = I(1 + 2k G) from the
2 kOhm point, then into 10 kOhm); it is larger where G grows faster than k
(the switch loses cascode gain as the output rises with code): worst
**0.348 LSB at fs 125 C, 1.62 V**; 0.12 LSB at tt 27. 10 kOhm x full scale
(3.1 V) exceeds the compliance, so the figure is the linear effect of Rout
on a load 5 x the brief's, not a measurement into a real 10 kOhm load.

**Limit 0.5 LSB** (inl_10k_lsb): N-bit integral accuracy (|INL| <= 1/2 LSB)
into 10 kOhm. This is looser than the brief's 0.25 LSB, which holds at the
brief's 2 kOhm load (where the Rout part is <= 0.05 LSB); I state the
trade openly: the M1 standard-Vt source gives 0.17 LSB worst, the low-Vt
source has half its r_o (study 11 vs M1: 1.10 vs 2.12 MOhm at sf -40)
and gives 0.35 LSB. A 0.25 LSB limit would have kept the 0.15 V IREF pin
or needed L >= 8 sources (array 1.6 x wider in x: over the 0.015 mm^2
area with this floorplan). The lever that does not cost area is the
switch's intrinsic gain (L 0.15 -> 0.3 gives 0.03 LSB at sf -40), but a
longer switch also raises NS: in a quick test (switch and replica at
1/0.3) the sources collapsed at sf -40, 1.62 V (LSB 0.49 uA). That belongs
to the switch cell's own analysis. Derived Rout row: R_u >= N^2 R_L /
(4 x 0.5) = 4.8 MOhm -> **Rout(31) >= 0.155 MOhm** (rout_fs_mohm);
measured >= 0.320 MOhm (sf -40, 1.62 V). Planted fault `short_source_l`
(sources at L 0.5, W 1.4, the same W/L): Rout(31) 0.076 MOhm, INL 1.09
LSB, both rows FAIL.

### 12.9 Summary of the M6 rows (schematic, 15 corners x 3 supplies)

| row | limit | hand | measured worst (where) | planted fault |
|---|---|---|---|---|
| iref_v | >= 0.45 V | 0.580 V | 0.577 V (sf -40, 1.62 V); M1: 0.153 V | iref_std_vt: 0.151 V |
| lsb_sink_ua (x3 VDD) | 9..11 uA | 9.88..10.3 | 9.88..10.38 | ref_2to1: 5.09 uA |
| fs_sink_ua (x3 VDD) | 279..341 uA | 306..320 | 306.2..321.8 | ref_2to1: 158 uA |
| psrr_dc_db | >= 45 dB | 79 (tt) | 73.0 (fs -40) | brief_start: 39.0 dB |
| psrr_1m_db | >= 34 dB | ~65 | 57.3 (sf -40); ext ~50 | bias_decap_vss: 25.8 dB |
| rout_fs_mohm | >= 0.155 MOhm | 0.32 (sf -40) | 0.320 (sf -40, 1.62 V) | short_source_l: 0.076 |
| inl_10k_lsb | <= 0.5 LSB | 0.24 (uniform) | 0.348 (fs 125, 1.62 V) | short_source_l: 1.09 |
| iref_sens | 0.95..1.05 | ~0.99 | 0.991 (sf -40) | iref_leaker: 0.73 |
| gain_sys_pct | <= 1.4 % | -0.04..+1.2 | 1.23 (fs 125, 1.98 V) | no_replica: -1.81 % |

Changes to figures of sections 1-11: IREF pin 0.575..1.340 V (was
0.15..~0.8 V); unit sigma 0.52 % (was 0.39 %); gain error range
-0.04..+1.23 % over all supplies (was -1.5..-0.1 %); compliance at
1.62 V >= 1.04 V (was 1.18 V); INL into 2 kOhm <= 0.041 LSB at 1.62 V
(sf -40; was ~0.02): all inside their limits.


---------------------------------------------------------------------------

## 13. M6 items 1-3: glitch as the field measures it, SNDR that sees the DAC, transients at all supplies

Code: `flow/char/dynamic.tcl` (the figures), `flow/char/stimulus.tcl` (the sequence),
`bench/transient.spice` (three supplies), `flow/views/datasheet_dyn.tcl` (the
datasheet's dynamic section); the unit study is
`tclsh docs/hand/unit_timing.tcl` (writes to `build/hand/timing/`).
Block figures: schematic, 15 corners, full form, unless stated.

### 13.1 What is measured

**Glitch impulse.** G = ∫ (v(t) − v_ideal(t)) dt over the update period
(from just before the step's first data edge to just before the next
step's), v_ideal the single-pole response to the code step,
v_ideal = v0 + (v1 − v0)(1 − e^(−(t − t0 − td)/τ)) after t0 + td; v0 and v1
are the waveform's own settled values before and at the end of the window.
Reported single-ended (OUTP, OUTN: the larger is `glitch_se_pvs`) and
differential (v(OUTP) − v(OUTN): `glitch_diff_pvs`, the row).

**td and τ are fitted per run** (view, corner, supply, output) on the two
full-scale steps of the same waveform (0 → 31 and 31 → 0, mean of the two),
not taken from the load's 2 kΩ × 1 pF. Why: the extracted output carries
0.1–0.2 pF of its own (τ 2.45 ns instead of 2.0, section 4), and over a
settled window the impulse depends on td + τ only,
G = ΔV (td + τ) − ∫ (v1 − v) dt, so an error of 0.1 ns in the reference
reads as 0.1 ns × ΔV = 2 pV·s per single-ended LSB of step (4 differential),
a tenth of the limit, for no error of the DAC. The fit takes td + τ from the
full-scale step's area and τ from the slope of ln|v1 − v| on its tail (20 %
to 0.5 % left); a full-scale step has no carry, so the fit holds the
converter's linear response and the carry steps are compared with it.
Measured: τ = 2.015–2.022 ns (schematic), td = 190–207 ps from the start of
the data edge (150 ps of it is the edge's half). Averaging the rising and
falling full-scale steps puts the reference midway between a rising-D and
a falling-D unit (13.3), which is what a carry step mixes.

**Steps**: the carries into the top bit and into the next one down, both
directions: 7↔8, 15↔16, 23↔24 (`stim::carry_steps`, derived from the bit
count: n/4, n/2, 3n/4 of the code range).

**Accuracy.** G is a few pV·s out of a 0.3 V waveform, so the simulator's own
error matters: with ngspice's default timestep control (trtol 7, reltol
1e-3) the 15 → 16 differential impulse of the M1 cell read −15.7 pV·s at a
100 ps maximum step and −26.4 at 50 ps, against −32.5 for a 5 ps
reference. With trtol 1, reltol 1e-4 (set in `bench/transient.spice`) every
step and skew is within 0.3 pV·s of the reference at 100 ps (sign-off form)
and 1.0 pV·s at 200 ps (CI form), at 230 and 130 time points per period
(the old 50 ps run took 410). The old row's 2–5 pV·s (section 10.4) was
partly this error.

### 13.2 Stimulus: edges and skew

**Edge: 300 ps linear ramp (240 ps 10–90 %).** The MSB pin drives 16 unit
inputs: MI1 gate 2.2 µm × 0.15 µm each (~4.5 fF with overlap), ~72 fF,
plus the D4 bus (~30 fF extracted): ~100 fF. A small user driver (a
standard-cell buf_4 class output, ~1 kΩ) gives 2.2 RC ≈ 220 ps 10–90 %
into that; a buf_2 twice that. 300 ps is the realistic fast end, not a
bench ideal; the glitch grows with the edge (13.3), so slower edges are
covered by the statement of 13.3.

**Skew.** The carry bit (the most significant bit that changes: D4 at
15↔16, D3 at 7↔8 and 23↔24) arrives s later (+) or earlier (−) than the
other bits, whose edges define the update instant. Sweep 0, ±25, ±50,
±100, ±200 ps at 1.8 V; the row's condition ±25 ps at all three supplies.

### 13.3 Hand analysis of the carry glitch

At a carry into a group of k units (k = 16 at 15 → 16), k units turn on and
k − 1 turn off. If the on-going group's current moves at t_on and the
off-going group's at t_off, the output carries the wrong current for the
difference: per output

    G_SE ≈ −(k − 1/2) · I · R_L · (t_on − t_off) ,   G_diff = 2 G_SE
    15↔16: 15.5 × 10 µA × 2 kΩ = 0.31 pV·s per ps (SE), 0.62 (diff)

(the half unit: the ideal reference sits midway, 13.1). Two parts make
t_on − t_off:

1. **Data skew s**: the user's. Measured slope 0.62–0.66 pV·s/ps (diff),
   as predicted. No switch or driver design removes it: the charge is the
   current of 15.5 units times s. Only a retiming latch in the unit (a
   clocked input) or thermometer coding of the top bits does; both belong to
   the 6-bit block (its decoder and clock), not to this unclocked one.
2. **The unit's own rise/fall timing δ**: a unit whose D rises switches δ
   later than one whose D falls. `docs/hand/unit_timing.tcl` measures δ on
   one unit (charge-equivalent switching instants into 0.3 V):

   | driver | δ, 300 ps edges (15 corners × 3 supplies) | δ, 30 ps edges | MI1 trip Vm/VDD |
   |---|---|---|---|
   | M1: MI1 p 1 / n 0.5 | +9 .. +104 ps (fs 125, 1.62 V) | +16 .. +25 ps | TBD |
   | M6: MI1 p 0.7 / n 1.5 | −34 (sf −40, 1.98 V) .. +33 ps (fs 125, 1.62 V) | −4 .. +7 ps | TBD |

   δ = δ_int + (2 Vm/VDD − 1) · t_edge: the input inverter MI1 turns the
   ramp into time at its trip point Vm; a rising input crosses Vm at
   (Vm/VDD) t_edge, a falling one at (1 − Vm/VDD) t_edge. The M1 inverter's
   Vm sat at 0.55–0.62 VDD, so a rising D (the unit that joins OUTP) was
   late by up to 104 ps: at fs 125 C the block read ~65 pV·s differential
   at zero skew, and 32.5 pV·s at tt 27 (the review's 28–36). δ_int (the
   DB/DD edges and the switch pair's threshold, with sharp edges) is only
   −4..+25 ps.

**Design change (netlist, unit cell): MI1 p 0.7/0.15, n 1.5/0.15** (was
1/0.15, 0.5/0.15): centres Vm (TBD) and makes the DB fall faster than it
rises, which pulls the rising-D unit earlier. δ over 15 corners × 3
supplies is now −34..+33 ps; at sharp edges −4..+7 ps, so what is left is
the trip point's corner spread (sf vs fs move the n and p thresholds in
opposite directions) times the edge. Sizing cannot narrow that spread
(tried: p 0.42..1, n 0.8..2.1: the spread stays 60–95 ps, the wider devices
only shave a few ps at more pin load); a differential or latched input
would. The other remedies named in the issue act on δ_int or on the
feedthrough: make-before-break levels / a low-crossing driver reshape the
DB/DD crossing (δ_int is already within ±7 ps); charge-cancelling dummy
switches cancel the Cgd feedthrough, whose net charge at 15 ↔ 16 is one
unit's, 0.4 fC × 2 kΩ = 0.8 pV·s; matched driver delays: every unit has
the same driver, the bits differ only in the load their pins present to
the user (16:1), which the datasheet states. None of them moves the 60 ps
spread, so the change stays inside MI1: two device sizes, no new device
or net. The D4 pin load rises from 16 × 1.5 µm to 16 × 2.2 µm of gate
width (+47 %).

Block result (schematic, 15 corners × 3 supplies, bits aligned): worst
differential impulse 22.4 pV·s (sf −40 C; tt 27: 8.3), single-ended 11.6;
with the M1 driver 32.5 at tt 27 and ~65 at fs 125 C.

### 13.4 The glitch limit, and the rows

**Limit 40 pV·s differential.** The M1 limit (section 10.4) is 1 LSB × 1 ns:
a glitch may shift that update's average by G/T = 0.05 LSB, a fifth of the
0.25 LSB static budget. It was written for one output (LSB = 20 mV). The
differential output's LSB is 2 × 10 µA × 2 kΩ = 40 mV, so the same rule is
40 pV·s differential; single-ended it stays 20 pV·s (reported beside it:
the timing glitch is differential, G_SE ≈ G_diff / 2, so it meets 20 with
the same margin). This restates the rule for the quantity the row now
holds and does not loosen it: a 20 pV·s differential limit would be a
different rule (0.025 LSB). It is also far inside the SNDR budget: the
brief's 29 dB leaves the DAC 0.25 LSB rms (section 5), i.e. a 200 pV·s
glitch on every update; the 1 LSB × 1 ns rule is the tighter, DNL-like one.

**Two rows.** The data skew is the user's and the glitch grows with it at a
fixed 0.62 pV·s/ps; the DAC's own part is what it does with aligned data.
So:

* `glitch_diff_pvs` ≤ 40 pV·s: the DAC's own impulse, bits aligned at the
  pins (50 % crossings), 300 ps edges, every carry step both ways, worst of
  the three supplies. Measured ≤ 22.4 pV·s (sf −40 C); M1 driver ~65.
* `glitch_skew_ps` ≥ 20 ps: the largest carry-bit skew, late or early, at
  which every carry step still meets 40 pV·s, worst supply. The impulse is
  linear in the skew (13.3; the sweep confirms it: 0.62–0.66 pV·s/ps from
  25 to 200 ps), so the impulses at 0 and ±25 ps, run at every supply, give
  the line and its crossing of the limit. **Limit 20 ps**: what a user gets
  from a 5-bit register placed next to the block, one clock, each bit's
  driver sized for its pin's load: ~10 ps of local clock skew plus ~10 ps
  of clock-to-output mismatch. Skew from a distant source, or from equal
  drivers on unequal pins (a buf_1-class driver is ~100 ps slower into
  D4's ~100 fF than into D0's ~6 fF), is not covered: the datasheet gives
  the pin loads and the skew table. Measured ≥ 24.8 ps (fs 125 C, 1.62 V;
  49.6 at tt 27); the full sweep at 1.8 V gives 31 ps late / 34 ps early
  at the worst corner. The M1 driver gave 0 ps at fs 125 C (over the limit
  with aligned data).

### 13.5 SNDR that sees the DAC

The brief's row samples 1 ns before each update (19 ns = 9.5 τ after the
edge): a settled record equals the ideal rounded record (31.37 dB) to
0.01 dB, because the DAC's own error there (INL ~0.01 LSB, settling residue
0.002 LSB) is ~70 dB below the signal and the 5-bit rounding (0.296 LSB
rms) hides it. Two rows measure the DAC's own error instead:

**Mid-period SNDR loss (`sndr_mid_loss_db`).** The record sampled 10 ns
after each update (mid-period). The ideal is the rounded record through the
same fitted pole (so the linear settling residue, a filter on the signal,
is not counted as error); the measured spectrum is scaled to the ideal's by
the ratio of the signal bins (gain removed), and the DAC's error is the
bin-by-bin difference over the Nyquist band (DC and the signal bin out):

    loss = 10 log10(1 + P_err / P_q)     P_q: the ideal record's noise + distortion

Loss, not the SNDR difference: an error can correlate with the fixed
rounding pattern and *raise* SNDR (section 5), so SNDR(measured) −
SNDR(ideal) can pass a DAC with a real error; P_err cannot be negative.
**Limit 2.37 dB**: the brief's 29 dB against the ideal record's 31.37 dB,
i.e. the DAC may cost 2.37 dB (P_err = 0.063 LSB², 0.25 LSB rms; the unit
test plants ±0.25 LSB and reads 2.38 dB). This is the brief's SNDR budget
applied where the DAC can use it up: at mid-period a slow or late bit is
still on its way. Measured ≤ 0.0004 dB (schematic), ≤ 0.004 dB (interim
extracted view, 13.9).

**Continuous-time SNDR loss (`sndr_ct_loss_db`)**, and CT SNDR/SFDR beside
it in the datasheet. The held differential output itself, resampled at 32
points per period over the 64-period record (2048 points, one record
period: coherent, no window), bins 1..32 (0..25 MHz, the Nyquist band of
the 50 MS/s update). Glitches live here: a glitch G on an update adds an
in-band error sample of about G/T. Ideal: the rounded codes held for one
period and filtered by the fitted pole: CT SNDR 32.22–32.25 dB (above
31.37 because the hold's sinc and the pole attenuate the rounding noise
near Nyquist). **Limit 0.15 dB**: a glitch at the row's limit (40 pV·s) on
every update is 40 pV·s / 20 ns = 2 mV = 0.05 LSB (differential) rms in
band; 10 log10(1 + 0.05² / 0.072) = 0.15 dB (P_q of the CT ideal: 120 LSB²
/ 10^3.223). A DAC whose dynamic error, spread over the record, exceeds a
limit-size glitch on every update fails it. Measured ≤ 0.0053 dB
(schematic; CT SNDR 32.21–32.28 against an ideal 32.24–32.25 dB), ≤ 0.018 dB
(interim extracted view).

**A 1 % gain error in one unit's drain path cannot fail either loss row,
and must not.** One MSB unit 1 % low moves every code ≥ 16 by 0.01 LSB: a
step of 0.01 LSB at mid-scale, after the gain fit ~0.005 LSB rms, P_err ≈
2.5e-5 LSB²: loss 0.001 dB against 0.08 LSB² of rounding noise. It is
2 σ of the unit mismatch (σ_u = 0.52 %, 12.4), which the MC row holds
(DNL sigma 0.029 LSB at 15 → 16): a 1 % unit is a normal unit. No SNDR of a
5-bit record can resolve it; what would is the DC step current itself
(the DC bench resolves 1e-4 LSB: DNL at 15 → 16 moves by 0.01 LSB), held
against a limit a real defect breaks: the DNL row fails a unit error of
25 % (an open drain: the `drain_open` fault). The loss rows fail at
0.25 LSB rms (mid) and 0.05 LSB rms in band (CT) of the DAC's own error.

Planted faults (`flow/faults.tcl`), both with the MSB bus D4 reaching its 16
units through a two-inverter buffer drawn too weak, and with the old rows
(settling, settled SNDR) required to still pass (`-alsopass`); tt 27 C,
CI form. The fault table holds the first for the glitch rows and the CT
row, the second for the mid-period row (the 500 ps fault is a glitch
problem, invisible 10 ns later: 0.007 dB):

| fault | D4 late by | glitch rows | sndr_ct_loss_db | sndr_mid_loss_db | settle_ns | sndr_db |
|---|---|---|---|---|---|---|
| `msb_late500` (buffer L 0.3) | ~500 ps | −367 pV·s FAIL (glitch_skew_ps 0 FAIL) | 0.88 dB FAIL | 0.007 dB | 8.73 ns pass | 31.38 dB pass |
| `msb_driver_weak` (buffer L 2) | ~5 ns | −3850 pV·s FAIL | 14.0 dB FAIL | 8.44 dB FAIL | 12.3 ns pass | 31.41 dB pass |

### 13.6 Transients at all supplies

The transient bench runs at VDD 1.62, 1.8 and 1.98 V with the data levels at
0 / VDD (the PWL high level is a deck parameter, `alterparam` + `reset`).
1.8 V carries the whole sequence (settling, record, glitch at the row's
skews, the skew sweep in the full form); 1.62 and 1.98 V the same without
the sweep. New rows: settle_ns and sndr_db at 1.62 / 1.98 V (limits as at
1.8 V); the glitch and loss rows are the worst of the three supplies.

### 13.7 The extracted view: what the layout must change

*(Superseded by 13.8: the NS–NS experiment below was read as coupling; it
is the total capacitance of NS working through the on-switch's DIBL. The
table and the D-bus finding stand; the layout changes made are in 13.8.)*

The extraction of the current layout (generated before this change) was
re-simulated with the new MI1 sizes written into its device lines
(`tclsh docs/hand/ext_glitch.tcl`: the resized devices, old parasitics;
not a sign-off view). Everything passes except the glitch rows: 45–65
pV·s differential with aligned bits (tt 27: 52, fs 125: 65, sf −40: 46),
skew tolerance 0; the extraction with the M1 driver reads 50–70. The
worst steps are 7↔8 and 23↔24 (the D3 carry), with opposite signs, and in
the full-scale steps OUTN lags OUTP by 100 ps (fit td 147 vs 249 ps at
tt 27; schematic: equal). Removing classes of extracted elements one at a
time (tt 27, aligned bits):

| extracted netlist | worst \|G_diff\| | OUTP / OUTN td |
|---|---|---|
| as extracted (new MI1 sizes) | 52.3 (23→24) | 148 / 249 ps |
| resistances of IREF, D3/D4, OUTP/OUTN shorted | 52.2 / 51.9 / 52.2 | unchanged |
| all OUT coupling caps, or all IREF coupling caps, removed | 51.6 / 49.3 | unchanged |
| D bus → unit NS node caps removed (81 caps) | 40.3 | 198 / 201 ps |
| NS ↔ NS caps between units removed (69 caps) | 34.5 | unchanged |
| both | 22.6 | 198 / 200 ps |
| both, and D bus → DB caps | 23.2 (fs 125: 30.6, sf −40: 20.5) | 194 / 197 ps |
| schematic | 8.3 (fs 125: 20.4, sf −40: 22.4) | 201 / 201 ps |

Mechanism: the D buses cross the NS risers of the units (D0..D3 ~3 fF, D4
4.2 fF to NS nodes in all) and the NS risers run beside each other (160 fF
NS–NS in all). A data edge dumps C × 1.8 V into the NS nodes of units that
are not switching; that charge leaves through whichever switch is on, so
it lands on OUTP or OUTN according to the static bits: 3 fF × 1.8 V × 2 kΩ
≈ 11 pV·s per bus edge, with the sign set by D4's state (hence 7↔8 and
23↔24 opposite). At the full-scale step all five buses rise while every
unit still feeds OUTN: OUTN's 100 ps lag.

**Layout changes needed (layout/su.tcl, layout/array.tcl; another
helper's):**
1. MI1 of every unit: nfet W 0.5 → 1.5 (L 0.15), pfet W 1 → 0.7 (L 0.15);
   no new device, no new net (`netlist/ixsteer_unit.spice`).
2. Shield the unit NS nodes from the D buses: D bus to NS coupling below
   0.3 fF per bus in total (now 3–4.2 fF), e.g. a VSS or VDD track between
   the D tracks and the NS risers, or the risers on a layer that does not
   cross the buses; D bus to DB nodes likewise (now D4 4.6 fF, D3 2.3 fF).
3. NS risers of different units apart or shielded: NS–NS below ~10 fF in
   total (now 160 fF).
4. After 2 and 3 the interim view still reads 10 pV·s (fs 125: 30.6
   against the schematic's 20.4) above the schematic; the glitch-skew row
   needs the layout to add at most ~3 pV·s at the worst corner
   (22.4 + 0.62 × 20 = 34.8 of 40 leaves ~5). `make char-ext` with the new
   rows finds the rest; `build/ixsteer/layout/rc` per-net coupling lists
   (`flow/phys/coupling.tcl` checks only direct D → OUT coupling, which is
   0.3 fF and not the path).

### 13.8 The extracted glitch found: the on-switch's DIBL and the drain lane

**Probe** (`build/exp`-style probe decks, schematic with a capacitor added
on every unit's NS; tt 27): the worst steps are 7↔8 and 23↔24, opposite in
sign, 15↔16 small, and the fitted full-scale td drops from 202 to 120 ps
with 20 fF. Operating points at the end of each period: NS of a unit on
OUTN sits at 1.050 V with OUTN at 0.62 V, 1.034 V at 0.48 V, 0.999 V for a
unit on OUTP at 0.16 V. **The on-switch (L 0.15) moves NS by 0.11 V per volt
of its output** (drain-induced barrier lowering of the minimum-length
pfet; the switch is the source's cascode). A unit that changes sides
moves NS by 0.11 × (V(OUTP) − V(OUTN)), and the charge of NS's capacitance
goes to the outputs:

    per unit  Q = C_NS × 0.11 × ΔV_out      7→8 (outputs 0.14 / 0.48 V):
              20 fF × 0.11 × 0.34 V = 0.75 fC;  15 units × 0.75 fC × 2 kΩ ≈ 22 pV·s (diff)

— zero at 15↔16 (equal outputs), opposite at 7↔8 and 23↔24 (D4's state
sets which output is higher), and at the full-scale steps all 31 units
release ~50 mV × C_NS at once, so the steps the reference is fitted on
look early (the 80 ps). Shielding the lanes from each other turns their
coupling into capacitance to VSS and changes nothing (measured: 53.7 →
51.1 pV·s); only less C_NS × slope does.

**The slope against the switch's length** (`tclsh docs/hand/switch_length.tcl`;
unit fed through its replica, output 0.1 → 0.5 V):

| switch W/L | slope tt 27, 1.8 V | NS tt 27 | NS sf −40, 1.62 V | VDD − NS there |
|---|---|---|---|---|
| 1/0.15 (M1..M6) | 0.109 | 0.99 V | 1.16 V | 0.42 V |
| 1/0.18 | 0.062 | 1.10 | 1.24 | 0.35 |
| **1/0.2** | **0.036** | **1.15** | **1.29** | **0.32** |
| 2/0.25 | 0.020 | 1.17 | 1.29 | 0.33 |
| 2/0.3 | 0.014 | 1.22 | 1.33 | 0.29 |
| 3/0.5 | 0.007 | 1.28 | 1.37 | 0.25 |

|Vt| rises with L in this pfet (the minimum-length device's is the lowest),
so a longer switch raises NS and takes drain voltage from the source:
study 11 (section 12.3, rerun) gives the source 0.31 V against its Vdsat
0.24 V at sf −40, 1.62 V with L 0.2 (0.40 V with L 0.15), r_o,src 0.35 MΩ
there and the unit's output resistance still 9 MΩ (the switch's gain 26);
compliance ≥ 1.02 V (fs 125, 1.62 V). A wider switch (W 2) needs a second
pfet row in the cell; W 1 / L 0.3 put ngspice's operating point of the
reference loop on a breaking-down junction (IREF −537 V: the benches now
have a floor diode on the ideal sink, flow/common.tcl `ix::iref_sink`).
**The pair and the replica XMRS are 1/0.2**: slope ÷3, headroom kept.

**The junctions are in the schematic now.** The hand-written netlist gave
the devices no ad/as/pd/ps, so ngspice simulated NS, DB and DD without
their junction capacitance (~7 fF on NS from the source's 14 µm drain,
~1 fF on DB/DD). Each device line now carries its drawn diffusion
(contacted end 0.29 × W; the pair's shared NS diffusion half each), and
`flow/phys/diffusion.tcl` (run by `make pinorder`) fails when the layout
draws them otherwise. The schematic's glitch figures moved by up to 5
pV·s (fs 125, 1.62 V: −20.9 → −25.4).

**Layout** (docs/layout.md): drain lanes 0.14 wide at 0.69 pitch (were 0.3
at 0.6): NS–NS 10.6 → 7.4 fF per unit, total wiring on NS 19.7 → 16.6 fF;
the data tracks on metal4 over a metal3 VSS plane (the lanes crossing the
rows' data tracks are under it): D → NS 0.52 fF per unit → 0 (a data edge
put C × 1.8 V on the NS of units that do not switch).

**What each did** (extracted view, transient bench, worst |glitch_diff|
with aligned bits, pV·s; skew tolerance in brackets):

| view | tt 27 | fs 125 | sf −40 | ss 125 | ff −40 |
|---|---|---|---|---|---|
| extracted, before (L 0.15) | 53.7 (0) | 62.8 (0) | 46.3 (0) | 51.8 (0) | 61.2 (0) |
| new layout, L 0.15 | 39.6 (1) | 46.6 (0) | 34.7 (16) | – | – |
| new layout, L 0.2 (1.8 V) | 19.5 (34) | 29.9 (15) | 14.5 (49) | 23.7 (25) | 20.4 (39) |
| schematic with junctions, L 0.2, worst supply | – | 25.4 (22) | 22.9 (27) | – | – |

By parasitic class at fs 125 (`tclsh docs/hand/ext_glitch.tcl -corner {fs 125}`,
1.8 V): as extracted −29.9; NS capacitors removed −25.6; DB/DD capacitors
removed −23.4; D capacitors removed −29.1. At L 0.2 the DIBL part is
small; what is left is 13.3's timing difference δ of rising- and
falling-D units, which the layout's NS and DB/DD wiring increases by
~8 ps at fs corners (a unit study of δ: +39.8 ps schematic, +48.4 ps with
16 fF on NS and 1.4 fF on DB/DD, fs 125, 1.62 V; sf −40: −39.8 / −38.2).

**Full sign-off form, extracted view, 15 corners × 3 supplies** (transient
bench; `glitch_diff_pvs` / `glitch_skew_ps`): every corner within 40 pV·s
(worst −37.9, fs 125, 1.62 V). The skew tolerance is ≥ 24.6 ps at 12
corners and **fails at the three fs corners: 16.5 ps (fs −40), 7.9 ps
(fs 27), 3.0 ps (fs 125), each at 1.62 V.** The schematic's worst is
22.1 ps (fs 125, 1.62 V).

**Why sizing does not close it.** δ is the input inverter's trip point
turning the 300 ps data edge into time (13.3): at 1.62 V the fs/sf spread
of δ is 80–86 ps whatever the driver sizes (unit study over MI1 p 0.42..1
/ n 1..3, MI2 p 0.5..1 / n 0.5..1.5: 74..114 ps); re-centring moves the
whole range, so the best centring of both views leaves |δ| ≈ 40 ps at one
end and ~35 pV·s. The extracted view sits ~10 pV·s below the schematic at
fs corners, so a centring for one view fails the other (ext centred: the
schematic's sf −40 reads ~33 pV·s, 11 ps). What would close it, in order of
cost: a retiming latch per bit (a clock pin: the contract changes, which
is ixsteer6's architecture), or an input stage whose threshold does not
move with the n/p skew (a referenced comparator per bit: ~5 µA each at
this supply current budget is far too slow), or a contract that states
sharper data edges (the 300 ps edge is what a buf_4-class driver gives
into D4's ~100 fF, 13.2; not changed to pass). **Open**: the row and its
limit stay; `make signoff` reports these three corners as FAIL.

### 13.9 Summary of the M6 dynamic rows (schematic, 15 corners × 3 supplies; glitch rows also extracted)

| row | limit | why | measured worst (where) | planted fault |
|---|---|---|---|---|
| glitch_diff_pvs | ≤ 40 pV·s | 1 diff-LSB × 1 ns (0.05 LSB per update) | 25.4 (fs 125, 1.62 V); extracted 37.9 (same); M1 driver ~65 | msb_late500: −374 |
| glitch_skew_ps | ≥ 20 ps | a local register, drivers sized per pin | 22.1 (fs 125, 1.62 V); **extracted 3.0 (fs 125), 7.9 (fs 27), 16.5 (fs −40) FAIL**, ≥ 24.6 elsewhere (13.8) | msb_late500: 0 |
| sndr_mid_loss_db | ≤ 2.37 dB | the brief's 29 vs 31.37 dB, at mid-period | 0.0004 | msb_driver_weak: 8.44 |
| sndr_ct_loss_db | ≤ 0.15 dB | a limit-size glitch on every update | 0.0053 (sf −40) | msb_late500: 0.88 |
| settle_ns_1v62 / _1v98 | ≤ 15 ns | the settling row at the supply limits | 8.61 / 8.60 | - |
| sndr_db_1v62 / _1v98 | ≥ 29 dB | the SNDR row at the supply limits | 31.38 / 31.37 | - |

The old glitch row (`glitch_pvs`, area outside the monotonic path, single
ended) is gone: it answered "how far beyond the two codes does the output
swing", not the glitch impulse, and its 2–5 pV·s was partly the
simulator's error (13.1). The procedure survives as
`metrics::excursion_area` for the extractor comparison's lobe table.

Still open: the skew tolerance of the extracted view at the fs corners
(13.8: 3.0–16.5 ps at 1.62 V against 20 ps); the glitch row itself passes
on both views. The CI form's glitch figures carry up to 1 pV·s of timestep
error (13.1).
