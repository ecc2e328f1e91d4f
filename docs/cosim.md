# Mixed-signal co-simulation (issue M9): ixsteer6 in d_cosim + Verilator

The Verilog of the digital part of ixsteer6 (decoder and ten flip-flops,
`blocks/ixsteer6/verilog/ixsteer6_digital.v` with `ixsteer6_decoder.v`)
runs in ngspice's `d_cosim`, compiled by Verilator through ngspice's
`vlnggen`. It drives the transistor-level analog part `ixsteer6_core`:
the subcircuit of the block's own netlist (`ixsteer6.spice` includes
it). It is not a copy. The result is compared, code by code and at
tt 27 / ss 125 / ff −40, with the all-transistor block (`ixsteer6`, the
same netlist).

```
make cosim BLOCK=ixsteer6     # full: 3 corners, staircase + 16 steps, decoder alone
make cosim                    # every block whose descriptor has a co-simulation
tclsh flow/cosim/cosim.tcl -form short        # CI short form (tt 27), in make test
tclsh flow/cosim/decoder_cosim.tcl            # the decoder alone against Icarus
tclsh tests/test_cosim_fault.tcl              # planted faults
```

## Files

| file | job |
|---|---|
| `blocks/ixsteer6/block.tcl` | the block descriptor. It lists the stages the block has so far (`stages {cosim}`) and the co-simulation description (`cosim`): Verilog files and top, decoder, expected file, core and its pins, the lines with their unit counts, the steps, and the planted faults |
| `flow/cosim/cosim_env.tcl` | what vlnggen needs (`cosimenv::check`, one FAIL line), the build (`cosimenv::build`), and the planted-fault patches |
| `flow/cosim/vlnggen.tcl` | builds one model alone and prints its compile lines |
| `flow/cosim/bench.tcl` | the decks: all-transistor and co-simulated (a staircase deck and a step deck each), flip-flop edge; stimulus and time grid |
| `flow/cosim/wave.tcl` | the figures of one run: DC per code, line times, settling, glitch, line skew |
| `flow/cosim/compare.tcl` | the comparison and its limits |
| `flow/cosim/deckcheck.tcl` | one d_cosim instance per deck, `delay=1p` (run on every generated deck) |
| `flow/cosim/cosim.tcl` | the driver (scheduling, at most 3 ngspice, report) |
| `flow/cosim/decoder_cosim.tcl` | the decoder alone in d_cosim against Icarus and `tests/cases/ixsteer6_decoder_expected.txt` |
| `flow/stage.tcl` | does a block take a stage? Used by the Makefile's loop over blocks |
| `tests/test_cosim_fault.tcl`, `test_cosim_deckcheck.tcl` (+ `tests/cases/cosim_decks/`), `test_cosim_env.tcl` | the tests |

Results go to `build/ixsteer6/cosim/`:
* `model/<name>/` holds the Verilator builds, a copy of the compiled
  sources, and `vlnggen.log`;
* `full|short/<corner>/{edge,tran_dc,tran_step,cosim_dc_<model>,cosim_step_<model>}/`
  holds the runs;
* `full|short/report_<model>.txt` holds every code and every step.

## The Verilator model: how vlnggen is invoked

```
cd build/ixsteer6/cosim/model/design
env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u LDLIBS -u MAKEFLAGS -u MFLAGS \
    -u CXX -u CC -u OPT -u OPT_FAST -u OPT_SLOW -u OPT_GLOBAL -u VERILATOR_CXXFLAGS \
  ngspice -b <ngspice>/share/ngspice/scripts/vlnggen -- \
    --no-timing --top-module ixsteer6_digital src/ixsteer6_digital.v src/ixsteer6_decoder.v
# -> ixsteer6_digital.so; d_cosim's port order from ixsteer6_digital_obj_dir/{inputs,outputs}.h
```

* **Flags.** vlnggen passes only `--CFLAGS -fpic` to Verilator.
  Verilator's `verilated.mk` then compiles with `-Os` plus its warning
  switches. The link line is `g++ --shared ... -pthread -lpthread`. A
  compile line as built here:

  ```
  c++ -I. -MMD -I/opt/sim/share/verilator/include -I.../vltstd -DVERILATOR=1 ...
      -faligned-new -fcf-protection=none -Wno-... -I<scripts>/src -fpic -Os -c ...
  ```

  No `-march` appears anywhere, so no flag needed overriding. make,
  however, imports `CXXFLAGS`, `OPT_FAST` and the like from the
  environment, so a host exporting `CXXFLAGS=-march=native` would add it.
  (gcc 12.2 miscompiles under `-march=native` on some hosts.) The build
  therefore runs with those variables removed. Every compiler line of
  `vlnggen.log` is then checked, and one carrying `-march=native` is a
  FAIL. `tests/test_cosim_env.tcl` plants `--CFLAGS -march=native` and
  expects that FAIL.
* **`--no-timing`.** The Verilog has no delays, so the shim is built in
  its simple form: outputs are evaluated on every input change.
  d_cosim's own delay is set in the deck.
* **Rebuild rule.** A model is rebuilt only when its sources, the top,
  the Verilator or compiler version, or vlnggen change
  (`stamp.txt`). One build takes 11–14 s.
* **Set-up.** `flow/setup.tcl` (run by `make cosim` and `make test`)
  installs Debian's `g++`, `make` and `verilator` when missing. It then
  runs `cosimenv::check`, which fails with one line when any of these is
  missing or unusable:
  * c++ / g++;
  * make;
  * Verilator ≥ 5;
  * vlnggen, `src/verilator_shim.cpp`, `verilator_main.cpp`, or
    `src/ngspice/{cmtypes,cosim}.h`.

  Examples: `FAIL vlnggen: c++ not on PATH: ...` and
  `FAIL vlnggen: verilator not on PATH: ...`, both tested. The cosim
  scripts run the same check before any ngspice starts.

## The benches

* **One d_cosim instance per deck.** `ixsteer6_digital` is already the
  one top: it wraps the decoder and the flip-flops. The deck's model line
  is
  `.model ix_dig d_cosim simulation="...so" delay=1p`.
  * Without the delay setting, d_cosim delays its outputs by **1 ns**
    (measured here, as the lab note says). The Verilog flip-flops would
    then switch 1 ns after the transistor ones.
  * 1 ps is the smallest delay it takes.
  * `flow/cosim/deckcheck.tcl` counts d_cosim instances and reads the
    delay in every generated deck before it runs. Its unit test has six
    hand-made decks.
* **Bridges.**
  * The `adc_bridge` (CLK, D0..D5) switches at VDD/2 with
    `rise_delay=fall_delay=1p`. Its default is 1 ns as well (measured: a
    flop in d_cosim answered 1.03 ns after the clock with defaults,
    0.03 ns with both at 1 p).
  * The `dac_bridge` (the ten lines, 0 / 1.8 V) takes the edge of the
    transistor flip-flop at the same corner. The edge deck measures one
    `ixsteer6_dff` behind the block's clock buffer, driving a line's load
    (8 unit-driver pads), 10–90 %; the dac_bridge's linear 0–100 % ramp
    is 10–90 / 0.8.

  | corner | flop rise | flop fall |
  |---|---|---|
  | tt 27 | 132 ps | 85 ps |
  | ss 125 | 153 ps | 124 ps |
  | ff −40 | 122 ps | 67 ps |
* **Time grid.**
  * XSPICE bridges sample at the analog time points. A PWL source that
    drives only its own resistor forces a time point at every CLK edge's
    50 % point, so the Verilog clock edge falls there and not at the
    next step.
  * It also forces a point at every read time, and a 100 ps grid through
    every evaluated step.
* **Stimulus.** Each view runs two decks per corner, with the same
  stimulus in both views:
  * Code n sits on the data pins from nT (200 ps edges).
  * CLK rises at nT + T/2 (200 ps edges), half a period of set-up.
  * Code n is read 0.2 ns before the next CLK edge.
  * Two lead-in periods at code 0 give the flip-flops a defined state;
    they have none in an operating point.
  * **Staircase deck** (DC per code): codes 0..63, T = 15 ns. A code is
    read 14.7 ns after its edge. That is 7 τ of the load with the core's
    own output capacitance (τ ≈ 2.08 ns, from the full-scale step), so a
    1-LSB step has settled to about 9·10⁻⁴ LSB (≪ 0.01 LSB). The two
    views' residuals differ by less than (their switching-time
    difference / τ) of that: about 1.3·10⁻⁴ LSB.
  * **Step deck** (settling, glitch): T = 20 ns, the block's 50 MS/s,
    read 19.7 ns after the edge (9.5 τ). The full form covers full scale
    0↔63, every segment boundary 8k−1↔8k both ways, and the major carry
    31↔32; each step's first code is held for at least one period. The
    short form (CI) has the single step 31→32 (codes 0 0 31 32).
* **Integration** (measured at tt 27 on 0 5 6 7 8 7 8; the same settings
  in both views):
  * `method=gear`: the trapezoidal rule rang numerically on the
    flip-flop outputs (lines to −0.1 V and back). Between trap and gear
    the transistor view's 7→8 glitch moved by 1.8 pV·s, the co-simulated
    view's by 0.1 pV·s.
  * `reltol=1e-4` in the step decks: at 1e-3 that glitch moved by
    1.1 pV·s. The staircase decks keep ngspice's 1e-3, because they read
    settled levels (the DC comparison agreed to 1.2·10⁻⁴ LSB at either
    setting) and they run in half the iterations (34 000 → 17 000).
  * With reltol 1e-4, a 50 / 100 / 200 ps step limit (or grid) gave
    −7.999 / −7.995 / −8.030 pV·s. The step limit is otherwise 2 ns; the
    grid forces the points where they matter.

## Figures and limits

* **DC per code.**
  * Measured: I(OUTP) and I(OUTN) through the 0 V ammeters of the load
    returns, read at the end of each code's period.
  * Limit: |cosim − transistor| ≤ **0.01 LSB** (50 nA) on each output,
    at each code. This is the issue's figure; both views share the
    core, so any larger difference is a wrong line.
* **The known timing difference: clock-to-Q.** It is quantified from
  each run's own lines, at their 50 % crossing after the CLK edge:

  | corner | transistor lines tcq (min..max) | spread | Verilog lines (bridges) |
  |---|---|---|---|
  | tt 27 | 347..368 ps | 21 ps | 55..93 ps |
  | ss 125 | 428..450 ps | 22 ps | 80..106 ps |
  | ff −40 | 297..316 ps | 19 ps | 44..88 ps |

  The 20 ps spread is the flop's rise/fall clock-to-Q difference, the
  same as the hand analysis' section 6. The co-simulated lines spread
  too, because the bridges' rise and fall differ.
  * Settling measured from the CLK edge therefore differs by the
    transistor clock-to-Q minus the bridge's: 0.23–0.34 ns at full
    scale. This difference is reported, not checked.
  * A check that the Verilog lines switch within one bridge ramp + 25 ps
    of the CLK edge holds the premise. A d_cosim left at 1 ns fails it.
* **Glitch.**
  * Definition: G = ∫ (vd − vd_ideal) dt over the period, from the CLK
    edge to the read time, with vd = v(OUTP) − v(OUTN).
  * vd_ideal is the single-pole response (τ = R_L C_L = 2 ns) to the
    ideal step from vd at the CLK edge to vd at the read time.
  * The ideal step starts at each view's **own** mean line-switching time
    tsw, so the pure delay above is not counted as glitch.
  * The figure therefore includes the unit drivers' delay and the output
    capacitance beyond 1 pF. Both are the same in the two views. The
    hand analysis' figure (section 7: t_d and τ fitted on full scale)
    leaves them out, so the absolute numbers differ: at 31→32, tt, it
    reads −5.02 pV·s and this bench's transistor view −9.77. At full
    scale this term dominates (about −105 pV·s).
* **Glitch limit:** |G_cosim − G_tran| ≤ |S_cosim − S_tran| + Σ_k u_k · 2 LSB·R_L · 0.1 · t10-90,k + 0.3 pV·s. The three terms:
  * **Line skew.** S = −Σ_k ΔVd_k (t_k − tsw) is the impulse that a
    view's lines make by not switching together. Line k steers u_k
    units, ΔVd_k = ±2 u_k LSB R_L. Each view's S comes from its own
    measured line times. The skew is the real difference between ideal
    and transistor retiming, so the difference of the two is allowed in
    full.
  * **Edge shape.** A bridge line is a linear ramp with the flop's
    50 % point and 10–90 % time, not its shape. A unit's driver trips
    at its own threshold, not at VDD/2. Between a linear ramp and the
    flop's edge, the crossing of a level away from 50 % moves by up to
    about 10 % of the 10–90 % time. Hence 0.1 × t10-90 of each switching
    line, per unit. Measured at full scale: the views differ by
    2.3 / 5.0 / 6.9 ps (tt / ss / ff), which is 1.7 / 3.3 / 5.7 % of the
    rise time.
  * **Numerics.** 0.3 pV·s is the spread over the time-step settings.
* **Settling limit.**
  * Settling is to ±0.5 LSB on both outputs, checked from tsw.
  * Limit: the tcq spread of both views, plus the glitch limit divided
    by the step's differential height. An impulse difference dG shifts
    an RC tail by dG / ΔVd.
  * For a 1-LSB carry that is about 250 ps. At that step the ±0.5 LSB
    band is crossed at the middle of the tail, and 1 mV of difference
    is 0.5 ns there.
  * At full scale the limit is 9–15 ps.
* **Structure.** A step whose switching lines differ between the views
  is a disagreement in itself.

## Measured agreement (full form, `make cosim BLOCK=ixsteer6`)

**DC**, worst |cosim − transistor| over 64 codes × 2 outputs:

| corner | worst | at code |
|---|---|---|
| tt 27 | 3.8·10⁻⁵ LSB | 63 |
| ss 125 | 3.9·10⁻⁴ LSB | 60 |
| ff −40 | 4.3·10⁻⁵ LSB | 1 |

The limit is 0.01 LSB, so the worst margin is 25×.

**Steps.** Each step's figures are in the report. Worst |difference|
against its limit:

| corner | glitch, boundaries/carry | glitch, full scale | settling from tsw, boundaries | settling, full scale |
|---|---|---|---|---|
| tt 27 | 1.88 / 5.02 pV·s | 2.92 / 16.8 pV·s | 117 / 295 ps | 5.3 / 13.4 ps |
| ss 125 | 0.40 / 4.93 pV·s | 6.36 / 19.3 pV·s | 28 / 286 ps | 8.1 / 15.4 ps |
| ff −40 | 2.75 / 5.47 pV·s | 8.77 / 15.6 pV·s | 179 / 326 ps | 9.1 / 12.5 ps |

Values at the major carry 31→32:

| corner | settling from CLK, transistor / cosim | glitch, transistor / cosim | line-skew part, transistor / cosim |
|---|---|---|---|
| tt | 2.195 / 1.989 ns | −9.77 / −11.64 pV·s | −3.15 / −4.61 |
| ss | 2.379 / 2.049 ns | −12.14 / −12.44 pV·s | −3.35 / −2.78 |
| ff | 2.061 / 1.933 ns | −7.88 / −10.58 pV·s | −2.88 / −5.32 |

What is left after the line skew (ΔG − ΔS) at the carries is −0.41 /
−0.88 / −0.27 pV·s.

Full scale, from the CLK edge, the transistor view settles later by
0.28 / 0.35 / 0.23 ns (tt / ss / ff): its clock-to-Q minus the bridge's.

**After the glitch changes of `docs/ixsteer6_hand_analysis.md` 7.2**
(x8 flip-flop output; the binary lines behind two inverters; 2026-12-17,
`make cosim BLOCK=ixsteer6`: PASS, 5.6 min at load ~8). The Verilog
model has no delay for the binary lines' buffers (it is the function of
`ixsteer6_digital`, not its timing), so the transistor view's lines now
spread by 50–80 ps (tt: 378..440 ps after the edge) while the bridges'
do not. Both limits allow that by their definition (the line-skew
impulse of each view is measured and its difference allowed; settling
allows the tcq spread): at full scale the glitch differs by −18.3 /
+18.6 pV·s against limits of 23.0 (tt), settling by +17 ps against
80–91 ps; at the major carry the glitch differs by −10.5 pV·s (limit
12.4), of which the line-skew part is 10.4. The first run with the x8
output alone (before the buffers) failed the full-scale settling by
0.1–2.5 ps: the edge-shape term of the limit scales with the flip-flop's
edge (now 39–83 ps), the difference there (6–7.6 ps) did not. That part
of the full-scale settling difference is not explained.

**Decoder alone.** In d_cosim, all 64 codes × 10 lines match Icarus and
the one expected file.

## Planted faults (`tests/test_cosim_fault.tcl`)

* **T5 inverted at code 37.** This is a patched copy of
  `ixsteer6_decoder.v` in `build/`.
  * Decoder alone: `code 37: line T5 = 1 in d_cosim, expected 0` and
    `... 0 in Icarus`.
  * Block comparison: `tt_27 code 37: DC differs by −8.016 LSB`. That is
    the 8 units of T5, and no other code differs.
* **T4 taken out of its flip-flop** (combinational in a patched copy of
  `ixsteer6_digital.v`).
  * `tt_27 step 31->32 (code 32): the lines that switch differ
    (transistor: B0 B1 B2 T4; cosim: B0 B1 B2)`.
  * The DC comparison also names code 31, because the line already
    shows the next code when code 31 is read.

## Run times (measured here, 8 cores shared with other sessions, load 5–13)

| what | wall time |
|---|---|
| `make cosim BLOCK=ixsteer6`: full, 3 corners, 12 long decks + 3 edge decks, 3 at once, plus the decoder alone | 16.5 min of flow/cosim/cosim.tcl (993 s at load 12). Per deck: transistor staircase 171–189 s, transistor steps 369–378 s, cosim staircase 93–97 s, cosim steps 215–246 s. Plus 13 s for the decoder. |
| The same on a fresh clone (`make cosim BLOCK=ixsteer6`, PASS) | 16.6 min, including set-up with the klayout-pex venv install. Then `tests/run.tcl -block ixsteer6 'cosim_*'`: decoder 1 s, short form 157 s, planted faults 192 s (not pinned, load ~10) |
| Short form: tt 27, staircase + the 31→32 step, 5 decks, pinned to 2 cores with `taskset` | 206–214 s (transistor staircase 205 s, cosim staircase 138 s, transistor step 99 s, cosim step 62 s, edge 22 s, sharing the 2 cores) |
| `tests/test_cosim_fault.tcl`: 3 runs (decoder, block DC, block timing), reusing the transistor runs | 100–220 s |
| Decoder alone | 13 s, 11 s of it the Verilator build |

A transistor deck costs about 40 s before its first time step; the sky130
subcircuit expansion of the ~1000 devices takes 22 s of that. The short
form's floor is that, plus 66 clocked periods of the whole block, plus
the co-simulated view of the same. **The brief's ~2 min on 2 cores is not
met: the short form measured 3.5 min** on 2 cores that other sessions
were also using. Measures tried:

| measure | result |
|---|---|
| step limit 2 ns with a forced grid only where it matters | kept |
| staircase at reltol 1e-3 (half the iterations) | kept |
| staircase period 15 ns | kept |
| changing reltol mid-run with `stop`/`resume` | does not take effect in ngspice 45 |

Each kept measure helped, but the machine's load made the gain hard to
see. Left to try:
* fewer staircase codes in CI: a planted decoder fault at an untested
  code would then pass, so this was not done;
* a quiet CI machine.
