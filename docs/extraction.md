# Extraction and post-layout view

## Flow (`make extract`, `flow/extract.tcl` + `flow/magic_rc.tcl`)
The cell is read back from the written GDS, flattened (extresist is wrong on
hierarchy), and extracted with

```
extract do resistance ; extract all
ext2sim labels on ; ext2sim
extresist tolerance 10 ; extresist ignore VDD ; extresist ignore VSS ; extresist
ext2spice lvs ; ext2spice cthresh 0.1 ; ext2spice extresist on   (lvs resets cthresh)
ext2spice -o ixsteer_rc.spice
```

Magic adds no substrate port: the extracted `.subckt ixsteer` has exactly the
ten contract pins, and `flow/pinorder.tcl` stops the flow before any bench
runs if their order differs from `netlist/ixsteer.spice` (first differing
position named). The p-substrate is the VSS net through the drivers' p-tap
rings.

## Why the VDD/VSS meshes carry no resistance in the sign-off view
A full extraction gives 36 087 resistors, 28 000 of them on VDD (the n-well
tap ring and strip, the source rails) and 5 900 on VSS. With them an
operating point takes about 40 s with ngspice's SPARSE solver and 3 s with
KLU, and the 1.48 µs transient would take hours per corner. The meshes
carry only the DC supply current (0.32 mA), so their effect is a small,
nearly code-independent drop. Instead of assuming that, `make rcfull`
(`flow/rcfull_compare.tcl`) extracts the full-R netlist as well and compares
both at codes 0, 15, 16, 31 (tt, 27 °C, 2 kΩ loads). Measured:

| code | I(OUTP) | full-R − reduced, OUTP | full-R − reduced, OUTN |
|---|---|---|---|
| 0 | 0.1 nA | −0.001 nA | +88.7 nA |
| 15 | 149.17 µA | −61.7 nA | +151.7 nA |
| 16 | 159.13 µA | +151.7 nA | −61.7 nA |
| 31 | 308.17 µA | +88.7 nA | −0.001 nA |

The 15→16 step changes by 0.021 LSB of DNL; currents by at most 0.015 LSB.
The check fails above 0.05 LSB (a fifth of the 0.25 LSB DNL/INL limit), so
the reduced view cannot hide a DNL/INL failure; every other net (IREF, the
drain lanes, OUTP/OUTN, the data and switch-drive nets) keeps its extracted
resistance. The comparison runs in `make test` and `make signoff`.

## Planted fault with shorted ports
For the gates-of-bits-3-and-4 fault, Magic 8.3 segfaults in `extract do
resistance` on the shorted ports; that fault netlist is extracted with
capacitance only (`flow/extract.tcl --nores`) and its merged D3/D4 port is
driven by the two bench drivers through 100 Ω each (flow/faults.tcl).

## Second extractor: klayout-pex (`make kpex`, M10)
`flow/kpex_flow.tcl` extracts the same GDS with klayout-pex (KPEX/2.5D,
capacitance only) and writes `docs/extraction_compare.md`: device lists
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

Both are explained with numbers in the comparison; neither changes a
verdict. klayout-pex also halves same-layer sidewall coupling against Magic
8.3.629 (a convention change, see there; Magic's value is the credible one
at these spacings).
