# wellcheck.py -- KLayout (pya) side of flow/wellcheck.tcl: the n-well of the
# source array and its n-tap guard ring, nothing else (device sizes are
# LVS's job, flow/lvs.tcl).
# Run: klayout -b -rd gds=FILE -rd cell=ixsteer -r wellcheck.py
#  array well  the largest n-well (64/20) polygon: the one holding the
#              8x8 source array;
#  1. ring     an n-tap shape (tap 65/44 AND nsdm 93/44) touching the array
#              well must close a loop (a polygon with a hole); missing = no
#              n-tap in the array well at all, broken = n-tap there but no
#              closed loop;
#  2. encloses every p-diffusion (diff 65/20 AND psdm 94/20) in the array
#              well lies inside the ring's outer boundary;
#  3. nsdm     the n-well covers all of the ring's nsdm;
#  4. tap enclosure: the n-well encloses the ring's tap by >= 0.18 um
#              (difftap.10).
# Prints "WELL_OK ..." or one "WELL_FAIL <what is missing>" line per failure.
import pya
ly = pya.Layout(); ly.read(gds)
top = ly.cell(cell)
def L(l, d): return pya.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()
tap, nsdm, nwell = L(65, 44), L(93, 44), L(64, 20)
diff, psdm = L(65, 20), L(94, 20)
um = 1.0 / ly.dbu
def bb(r): return str(r.bbox().to_dtype(ly.dbu))
fails = []
wells = sorted(nwell.each(), key=lambda p: p.area(), reverse=True)
if not wells:
    print("WELL_FAIL no n-well in the layout"); raise SystemExit
awell = pya.Region(wells[0])
ntap = (tap & nsdm).interacting(awell)
pdiff = (diff & psdm).interacting(awell)
loops = [p for p in ntap.each() if p.holes() > 0]
if ntap.is_empty():
    fails.append("guard ring missing: no n-tap (tap AND nsdm) in the array n-well %s" % bb(awell))
elif not loops:
    fails.append("guard ring broken: the %d n-tap shape(s) in the array n-well close no loop (n-tap bbox %s)"
                 % (ntap.count(), bb(ntap)))
else:
    ring = max(loops, key=lambda p: p.bbox().area())
    ringr = pya.Region(ring)
    hull = pya.Region(pya.Polygon(list(ring.each_point_hull())))
    out = pdiff - hull
    if not out.is_empty():
        fails.append("guard ring does not enclose %d p-diffusion shape(s) of the array n-well (bbox %s)"
                     % (out.count(), bb(out)))
    uncov = nsdm.interacting(ringr) - nwell
    if not uncov.is_empty():
        fails.append("nsdm not covered: n-well leaves %.3f um^2 of the guard ring's nsdm uncovered (bbox %s)"
                     % (uncov.area() / um / um, bb(uncov)))
    enc = ringr.enclosed_check(nwell, int(round(0.18 * um)))
    outside = ringr - nwell
    if enc.count() > 0 or not outside.is_empty():
        fails.append("enclosure short: n-well encloses the guard-ring tap by < 0.18 um (difftap.10): "
                     "%d short edge pair(s)%s" % (enc.count(),
                     (", %.3f um^2 of tap outside the n-well" % (outside.area() / um / um))
                     if not outside.is_empty() else ""))
    print("WELL_INFO ring bbox %s, %d p-diffusion shapes inside" % (bb(ringr), pdiff.count()))
for f in fails: print("WELL_FAIL " + f)
if not fails:
    print("WELL_OK guard ring closed around all %d p-diffusions of the array n-well; "
          "n-well covers the ring's nsdm and encloses its tap by >= 0.18 um" % pdiff.count())
