# Adds the implant layers that Magic's GDS leaves out of the kit's poly resistors
# Run as: klayout -zz -r layout/resistor_layers.py -rd source=IN.gds -rd target=OUT.gds
import pya

POLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(source)
index = {name: layout.layer(*pair) for name, pair in
         (("poly", POLY), ("psd", PSD), ("nsd", NSD), ("polyres", POLYRES), ("extblock", EXTBLOCK))}

# Each generated resistor is a cell of its own, rppd_* or rhigh_*.
# EXTBlock and the implant cover the resistor's poly, heads included, with 0.18 um to spare,
# as the kit's own PCells draw them.
patched = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    # Magic draws the body on PolyRes alone and only the heads on GatPoly
    polyres = pya.Region(cell.shapes(index["polyres"]))
    if polyres.is_empty():
        raise SystemExit(f"{cell.name}: no PolyRes")
    body = pya.Region(cell.shapes(index["poly"])).interacting(polyres) + polyres
    cover = body.sized(180).merged()
    cell.shapes(index["extblock"]).insert(cover)
    implants = ["psd", "nsd"] if kind == "rhigh" else ["psd"]
    for implant in implants:
        have = pya.Region(cell.shapes(index[implant]))
        cell.shapes(index[implant]).insert(cover - have)
    patched += 1

if patched == 0:
    raise SystemExit(f"{source}: no rppd or rhigh cell found")
layout.write(target)
print(f"{target}: {patched} resistor cells patched")
