# Adds what the kit's Magic rules leave out of the poly resistors in a GDS that Magic wrote: they draw
# the resistor's GatPoly/PolyRes, pSD and SalBlock but not EXTBlock (111/0), which the kit's rules ask
# for 0.18 um around the resistor's GatPoly (Rppd.d, Rhi.d; EXTB.a, EXTB.b 0.31 um width and space,
# so the blocks of neighbouring segments are merged), nor, for rhigh, nSD (7/0), which the kit's LVS
# deck needs with pSD over an rhigh body (it is drawn over the same region as the EXTBlock).  A body is
# an rhigh where it lies in a cell the generator named rhigh_*; every other body is an rppd.
#   klayout -zz -rd in=build/layout/magic/wur_det.gds -rd out=build/layout/wur_det.gds -r layout/extblock.py
import pya

ly = pya.Layout()
ly.read(globals()["in"])
top = ly.top_cell()


def region(layer, datatype, only=None):
    """The shapes of one layer in the whole hierarchy; only: a prefix of the cells to take them from."""
    reg = pya.Region()
    it = top.begin_shapes_rec(ly.layer(layer, datatype))
    while not it.at_end():
        if only is None or it.cell().name.startswith(only):
            reg.insert(it.shape().polygon.transformed(it.trans()))
        it.next()
    return reg


def block_over(bodies):
    """PolyRes bodies and their GatPoly heads, 0.18 um larger, notches under 0.31 um closed."""
    heads = region(5, 0).interacting(bodies.sized(1))        # GatPoly ends that touch the body
    blk = (bodies + heads).merged().sized(int(0.18 * um))
    return blk.sized(int(0.155 * um)).sized(-int(0.155 * um))


um = int(round(1 / ly.dbu))
polyres = region(128, 0)
rhigh = region(128, 0, only="rhigh_")
block = block_over(polyres)
top.shapes(ly.layer(111, 0)).insert(block)
nsd = block_over(rhigh) if not rhigh.is_empty() else pya.Region()
top.shapes(ly.layer(7, 0)).insert(nsd)
ly.write(globals()["out"])
print("extblock: %d EXTBlock shapes over %d poly resistor bodies (%d of them rhigh, under %d nSD shapes)"
      % (block.count(), polyres.count(), rhigh.count(), nsd.count()))
