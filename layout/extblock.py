# Adds EXTBlock (111/0) over the rppd resistors of a GDS that Magic wrote: the kit's Magic rules
# draw the resistor's GatPoly/PolyRes, pSD and SalBlock but not EXTBlock, which the kit's rules ask
# for 0.18 um around the resistor's GatPoly (Rppd.d; EXTB.a, EXTB.b 0.31 um width and space, so
# the blocks of neighbouring segments are merged).
#   klayout -zz -rd in=build/layout/magic/wur_det.gds -rd out=build/layout/wur_det.gds -r layout/extblock.py
import pya

ly = pya.Layout()
ly.read(globals()["in"])
top = ly.top_cell()


def region(layer, datatype):
    return pya.Region(top.begin_shapes_rec(ly.layer(layer, datatype)))


um = int(round(1 / ly.dbu))
polyres = region(128, 0)
heads = region(5, 0).interacting(polyres.sized(1))        # GatPoly ends that touch the body
block = (polyres + heads).merged().sized(int(0.18 * um))
block = block.sized(int(0.155 * um)).sized(-int(0.155 * um))   # close notches under 0.31 um
top.shapes(ly.layer(111, 0)).insert(block)
ly.write(globals()["out"])
print("extblock: %d EXTBlock shapes over %d rppd bodies" % (block.count(), polyres.count()))
