# blocks/ixsteer6/pex_explain.tcl -- why Magic and klayout-pex differ on
# ixsteer6, written by hand after looking at the layout (layout/*.tcl,
# blocks/ixsteer6/layout.tcl, docs/layout.md) and Magic's .ext files. Read
# by flow/kpex/pexcompare.tcl (entry format and the four mechanisms A-D:
# blocks/ixsteer/pex_explain.tcl, the same extractors on the same library
# cells). A stale entry or an unexplained difference fails `make kpex`.

# ---- devices -----------------------------------------------------------------
explain device {sky130_fd_pr__pfet_01v8_lvt W=7.5 L=5 g=VDD sd=VDD,VDD b=VDD} {
the 40 dummies of the array ring (as in ixsteer). Magic's ext2spice assigns
the area and perimeter of a diffusion node once, to one device terminal:
all dummy sources and drains are one VDD node with the n-tap ring next to
them, so the dummies share 497.8 µm² (one device carries it) while kpex
gives every dummy its own 4.35 µm² (174.0 µm² in all; the unit devices
agree in both). Gate, drain, source and bulk of a dummy are all VDD: the
junction never sees a voltage change, so its area affects nothing.
}
