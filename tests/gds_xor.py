# tests/gds_xor.py -- layer-by-layer XOR of two GDS files (KLayout pya).
# Run: klayout -b -rd a=OLD.gds -rd b=NEW.gds -rd cell=ixsteer -r tests/gds_xor.py
# Compares every layer/datatype of either file (flattened, merged) and the
# text labels; prints one "XOR_DIFF layer count area" line per differing
# layer and "XOR_TOTAL n" (n = differing polygons + label differences).
import pya
def load(path):
    ly = pya.Layout(); ly.read(path); return ly
la, lb = load(a), load(b)
if abs(la.dbu - lb.dbu) > 1e-12: raise SystemExit("XOR_ERROR dbu differs")
ca, cb = la.cell(cell), lb.cell(cell)
if ca is None or cb is None: raise SystemExit("XOR_ERROR no cell %s" % cell)
layers = set()
for ly in (la, lb):
    for li in ly.layer_indexes():
        info = ly.get_info(li); layers.add((info.layer, info.datatype))
total = 0
def region(ly, c, l, d):
    li = ly.find_layer(l, d)
    if li is None: return pya.Region(), set()
    texts = set()
    it = c.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            texts.add((t.string, t.x, t.y))
        it.next()
    return pya.Region(c.begin_shapes_rec(li)).merged(), texts
for (l, d) in sorted(layers):
    ra, ta = region(la, ca, l, d)
    rb, tb = region(lb, cb, l, d)
    x = ra ^ rb
    nt = len(ta ^ tb)
    if not x.is_empty() or nt:
        print("XOR_DIFF %d/%d polygons %d area %.4f um2 labels %d" % (l, d, x.count(), x.area() * la.dbu * la.dbu, nt))
        total += x.count() + nt
print("XOR_LAYERS %d" % len(layers))
print("XOR_TOTAL %d" % total)
