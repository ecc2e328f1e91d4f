# wellcheck.py -- KLayout (pya) side of flow/wellcheck.tcl.
# Run: klayout -b -rd gds=FILE -rd cell=ixsteer -r wellcheck.py
# 1. the n-tap guard ring (tap 65/44 AND nsdm 93/44) must be one closed
#    ring whose hole holds all 64 source gates (poly AND diff, W14 x L5);
# 2. the n-well (64/20) must cover the ring's whole nsdm, and enclose the
#    ring's tap by >= 0.18 um (difftap.10).
# Prints "WELL_OK ..." or "WELL_FAIL <reason>" lines.
import pya
ly = pya.Layout(); ly.read(gds)
top = ly.cell(cell)
def L(l, d): return pya.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()
tap, nsdm, nwell = L(65, 44), L(93, 44), L(64, 20)
diff, poly = L(65, 20), L(66, 20)
um = 1.0 / ly.dbu
gates = (diff & poly).with_area(int(69 * um * um), int(71 * um * um), False)
fails = []
ntap = tap & nsdm
ring = None
for p in ntap.each():
    # the ring (with the centre n-tap strip) may have several holes; all 64
    # source gates must sit inside its holes
    n = 0
    for h in range(p.holes()):
        hole = pya.Region(pya.Polygon(list(p.each_point_hole(h))))
        n += gates.inside(hole).count()
    if n == 64: ring = p
if len(gates) != 64:
    fails.append("expected 64 W14/L5 source gates, found %d" % len(gates))
if ring is None:
    fails.append("n-tap guard ring missing or broken (no closed tap ring around the 64 sources)")
else:
    ringr = pya.Region(ring)
    ring_nsdm = nsdm.interacting(ringr)
    uncov = ring_nsdm - nwell
    if not uncov.is_empty():
        fails.append("n-well does not cover the guard ring's nsdm (%.3f um^2 uncovered)"
                     % (uncov.area() / um / um))
    enc = ringr.enclosed_check(nwell, int(round(0.18 * um)))
    outside = not (ringr - nwell).is_empty()
    if enc.count() > 0 or outside:
        fails.append("n-well encloses the guard-ring tap by < 0.18 um (difftap.10): %d short edge pairs%s"
                     % (enc.count(), ", tap partly outside the n-well" if outside else ""))
    print("WELL_INFO ring bbox %s" % ring.bbox().to_dtype(ly.dbu))
for f in fails: print("WELL_FAIL " + f)
if not fails: print("WELL_OK ring closed around 64 sources; nwell covers ring nsdm, tap enclosure >= 0.18 um")
