"""Fewer instances in an extracted leaf cell, for the benches that simulate it.

Magic's netlist of a drawn cell holds each finger and each capacitor unit as its own instance, and
the dummies. The whole-receiver benches pay per MOS instance (doc/design_notes.md, whole receiver 7
and 10), so this rewrites the netlist with the same circuit in fewer instances:

- MOS in parallel (the same drain/source pair, gate, bulk, model, W and L) become one instance with
  m = their number and their mean junction areas and perimeters, source and drain kept with their own
  (an instance with m = N is N devices in parallel in the kit's models);
- a MOS with all four terminals on one net (a dummy on its own supply) goes; a dummy whose bulk is
  another net is kept, for its junction capacitance;
- cap_cmim units in parallel (the same two plates and size) become one instance with m = their
  number; a unit with both plates on one net (a dummy) goes;
- resistor segments in series (rppd or rhigh of one width and body net, joined at a net that only
  other segments' ends and capacitors touch) become one resistor of their summed length; a chain with
  an end on a net that takes the carrier (the far plate of a cap_cmim on RFIN: the detector's gates)
  becomes PIECES (3) resistors in series instead, and one of PIECES segments or fewer stays as drawn.
  Each joint inside a piece has its capacitors moved to the nearer end of that piece. The detector's
  source-degeneration resistors carry no carrier and become one resistor each. A long poly resistor behind a
  small coupling capacitor is a distributed RC line at the carrier (omega R C about 20 for the first
  cut's 190-um rppd gate resistors): merged into one resistor with its capacitance lumped at its
  ends, it read RFIN's conductance 62% low against Magic's full extraction (Amble-wake design review
  R21). Three sections keep the line's loss; the detector's rhigh gate resistors are drawn as three
  10-um segments and stay as they are (RFIN's C and G at 868.3 MHz within 0.1% and 0.4% of the full
  extraction, rfin bench, tt). The kit's model gives each segment its two contact heads, so a merged
  piece loses the inner heads' share of R, and each piece is an r3_cmc device as costly to simulate
  as a MOS instance;
- parasitic capacitors between the same two nets are summed; one between a net and itself goes;
- a coupling capacitor under COUPLE_MIN (0.5 fF) between two nets that are not ground becomes one of
  its value from each net to ground (the cell's AVSS): each net keeps its total capacitance. With the
  detector's hundreds of such couplings kept, a 2-us run with a -50 dBm carrier took about twice
  the time steps of the schematic's; grounded, about as many (doc/design_notes.md, drawn amplifier 6).

Every other line is kept as it is. Nothing is merged that is not exactly in parallel.

    python3 -m wur.reduce IN.spice OUT.spice
"""
from __future__ import annotations

import re
import sys
from collections import OrderedDict

from . import MeasureError
from .netlist import logical_lines

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def _params(tokens):
    out = OrderedDict()
    for t in tokens:
        if "=" not in t:
            raise MeasureError(f"unparsed parameter {t!r}")
        k, v = t.split("=", 1)
        out[k.lower()] = v
    return out


def _num(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise MeasureError(f"unparsed number {v!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    unit = m.group(2).lower()
    if unit not in scale:
        raise MeasureError(f"unknown unit in {v!r}")
    return float(m.group(1)) * scale[unit]


RES = ("rppd", "rhigh", "rsil")
PIECES = 3                     # a long series chain at the carrier becomes this many resistors (module's note)
RF_PORT = "rfin"               # the cell's RF input, whose coupling caps' far plates take the carrier
COUPLE_MIN = 0.5e-15
GROUND = "avss"


def _merge_resistor_chains(body):
    """Body lines with series resistor segments merged (see the module's note) and a count."""
    segs = {}                      # index -> (name, a, b, bulk, model, l, other params)
    touch = {}                     # net -> list of (index, kind) of every instance terminal on it
    for i, ln in enumerate(body):
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        low = [t.lower() for t in tok]
        if tok[0][0] in "xX" and len(tok) >= 5 and low[4] in RES:
            p = _params(tok[5:])
            segs[i] = (tok[0], tok[1], tok[2], tok[3], low[4], _num(p["l"]), p)
            for n in tok[1:3]:
                touch.setdefault(n.lower(), []).append((i, "r"))
            touch.setdefault(tok[3].lower(), []).append((i, "bulk"))
        elif tok[0][0] in "cC" and len(tok) == 4:
            for n in tok[1:3]:
                touch.setdefault(n.lower(), []).append((i, "c"))
        else:
            nodes = tok[1:]
            for t in nodes:
                if "=" in t:
                    break
                touch.setdefault(t.lower(), []).append((i, "x"))
    def is_joint(net):
        t = touch.get(net, [])
        rs = [i for i, k in t if k == "r"]
        if len(rs) != 2 or any(k not in ("r", "c") for _, k in t):
            return False
        sa, sb = segs[rs[0]], segs[rs[1]]
        return sa[3].lower() == sb[3].lower() and sa[4] == sb[4] and sa[6].get("w") == sb[6].get("w")
    used, chains = set(), []
    for i in segs:
        if i in used:
            continue
        chain = [i]
        used.add(i)
        for side in (1, 2):                     # grow the chain through joints on each side
            cur, far = i, segs[i][side].lower()
            while is_joint(far):
                nxt = [j for j, k in touch[far] if k == "r" and j != cur][0]
                if nxt in used:
                    break
                used.add(nxt)
                chain = [nxt] + chain if side == 1 else chain + [nxt]
                far = segs[nxt][2].lower() if segs[nxt][1].lower() == far else segs[nxt][1].lower()
                cur = nxt
        chains.append(chain)
    # nets that take the carrier: the far plates of the cap_cmim units whose other plate is RFIN
    rf_nets = set()
    for ln in body:
        tok = ln.split()
        if len(tok) >= 4 and tok[0][0] in "xX" and tok[3].lower() == "cap_cmim":
            a, b = tok[1].lower(), tok[2].lower()
            if RF_PORT in (a, b):
                rf_nets.add(b if a == RF_PORT else a)
    drop, out_lines, moved = set(), {}, {}
    merged = 0
    for chain in chains:
        ends = {segs[chain[0]][1].lower(), segs[chain[0]][2].lower(),
                segs[chain[-1]][1].lower(), segs[chain[-1]][2].lower()}
        pieces = PIECES if ends & rf_nets else 1
        if len(chain) <= pieces:
            continue
        # order the chain's nets: ends and joints with their positions along it
        first = segs[chain[0]]
        second_nets = {segs[chain[1]][1].lower(), segs[chain[1]][2].lower()}
        a = first[1] if first[2].lower() in second_nets else first[2]
        nets, pos, x = [a], [0.0], 0.0
        cur = a
        for j in chain:
            sj = segs[j]
            nxt = sj[2] if sj[1].lower() == cur.lower() else sj[1]
            x += sj[5]
            nets.append(nxt); pos.append(x)
            cur = nxt
        n = len(chain)
        bounds = [int(round(k * n / pieces)) for k in range(pieces + 1)]   # segment index of each piece's start
        for k in range(pieces):
            lo, hi = bounds[k], bounds[k + 1]
            for m in range(lo + 1, hi):                                    # joints inside the piece
                mid = (pos[lo] + pos[hi]) / 2
                moved[nets[m].lower()] = nets[lo] if pos[m] < mid else nets[hi]
            name, _, _, bulk, model, _, p = segs[chain[lo]]
            p = OrderedDict(p)
            p["l"] = "%.6gu" % ((pos[hi] - pos[lo]) * 1e6)
            out_lines[chain[lo]] = " ".join([name, nets[lo], nets[hi], bulk, model] + ["%s=%s" % kv for kv in p.items()])
            drop.update(chain[lo + 1:hi])
            merged += hi - lo - 1
    out = []
    for i, ln in enumerate(body):
        if i in drop:
            continue
        if i in out_lines:
            out.append(out_lines[i])
            continue
        tok = ln.split()
        if tok and tok[0][0] in "cC" and len(tok) == 4 and moved:
            tok[1] = moved.get(tok[1].lower(), tok[1])
            tok[2] = moved.get(tok[2].lower(), tok[2])
            ln = " ".join(tok)
        out.append(ln)
    return out, {"res_in": len(segs), "res_out": len(segs) - merged}


def reduce_cell(text: str) -> tuple[list[str], dict[str, int]]:
    """The reduced netlist lines and a count of what was merged or dropped."""
    lines = logical_lines(text)
    head, body, tail = [], [], []
    state = "head"
    for ln in lines:
        low = ln.strip().lower()
        if state == "head":
            head.append(ln)
            if low.startswith(".subckt"):
                state = "body"
        elif state == "body":
            if low.startswith(".ends"):
                tail.append(ln)
                state = "tail"
            else:
                body.append(ln)
        else:
            tail.append(ln)
    if state != "tail":
        raise MeasureError("no .subckt ... .ends in the netlist")
    body, count_r = _merge_resistor_chains(body)
    mos: "OrderedDict[tuple, list]" = OrderedDict()
    caps: "OrderedDict[tuple, list]" = OrderedDict()
    cw: "OrderedDict[tuple, float]" = OrderedDict()
    other, order = [], []
    count = {"mos_in": 0, "mos_out": 0, "dummy_mos": 0, "cmim_in": 0, "cmim_out": 0, "dummy_cmim": 0,
             "c_in": 0, "c_out": 0, "c_grounded": 0}
    count.update(count_r)
    ports = head[-1].split()[2:]
    ground = next((p for p in ports if p.lower() == GROUND), None)
    if ground is None:
        raise MeasureError("the cell has no port %s to ground small couplings to" % GROUND.upper())
    for ln in body:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            other.append(ln)
            continue
        name = tok[0]
        low = [t.lower() for t in tok]
        if name[0] in "xX" and len(tok) >= 6 and low[5] in MOS:
            count["mos_in"] += 1
            d, g, s, b = tok[1:5]
            p = _params(tok[6:])
            if "m" in p and _num(p["m"]) != 1:
                raise MeasureError(f"{name}: m = {p['m']} is not expected in an extracted netlist")
            if d.lower() == g.lower() == s.lower() == b.lower():
                count["dummy_mos"] += 1
                continue
            if s.lower() < d.lower():                       # one orientation for parallel fingers
                d, s = s, d
                p = OrderedDict((SWAP.get(k, k), v) for k, v in p.items())
            key = ("mos", d.lower(), g.lower(), s.lower(), b.lower(), low[5], p.get("w"), p.get("l"),
                   p.get("pre_layout"))
            if key not in mos:
                order.append(key)
                mos[key] = [name, (d, g, s, b), low[5], []]
            mos[key][3].append(p)
        elif name[0] in "xX" and len(tok) >= 4 and low[3] == "cap_cmim":
            count["cmim_in"] += 1
            a, c = tok[1], tok[2]
            p = _params(tok[4:])
            if a.lower() == c.lower():
                count["dummy_cmim"] += 1
                continue
            key = ("cmim", a.lower(), c.lower(), p.get("l"), p.get("w"))
            if key not in caps:
                order.append(key)
                caps[key] = [name, (a, c), p, 0]
            caps[key][3] += int(round(_num(p.get("m", "1"))))
        elif name[0] in "cC" and len(tok) == 4:
            count["c_in"] += 1
            a, c = tok[1], tok[2]
            if a.lower() == c.lower():
                continue
            v = _num(tok[3])
            if v < COUPLE_MIN and GROUND not in (a.lower(), c.lower()):
                pairs = [(a, ground), (c, ground)]
                count["c_grounded"] += 1
            else:
                pairs = [(a, c)]
            for x, y in pairs:
                key = ("c",) + tuple(sorted((x, y), key=str.lower))
                if key not in cw:
                    order.append(key)
                    cw[key] = 0.0
                cw[key] += v
        else:
            other.append(ln)
    out = list(head)
    for key in order:
        if key[0] == "mos":
            name, (d, g, s, b), model, ps = mos[key]
            n = len(ps)
            merged = OrderedDict()
            for k in ps[0]:
                if k in ("ad", "as", "pd", "ps"):
                    merged[k] = "%.6g" % (sum(_num(p[k]) for p in ps) / n)
                else:
                    merged[k] = ps[0][k]
            if n > 1:
                merged["m"] = str(n)
            out.append(" ".join([name, d, g, s, b, model] + ["%s=%s" % kv for kv in merged.items()]))
            count["mos_out"] += 1
        elif key[0] == "cmim":
            name, (a, c), p, n = caps[key]
            p = OrderedDict((k, v) for k, v in p.items() if k != "m")
            if n > 1:
                p["m"] = str(n)
            out.append(" ".join([name, a, c, "cap_cmim"] + ["%s=%s" % kv for kv in p.items()]))
            count["cmim_out"] += 1
        else:
            out.append("C%d %s %s %.6g" % (count["c_out"], key[1], key[2], cw[key]))
            count["c_out"] += 1
    out += other + tail
    return out, count


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        text = open(argv[0]).read()
        out, count = reduce_cell(text)
    except (OSError, MeasureError) as e:
        print("reduce: error: %s" % e, file=sys.stderr)
        return 1
    with open(argv[1], "w") as f:
        f.write("* %s: the extracted netlist of %s with parallel instances merged and dummies dropped "
                "(generated by python3 -m wur.reduce)\n" % (argv[1], argv[0]))
        f.write("\n".join(out) + "\n")
    print("reduce: %s -> %s: MOS %d -> %d (%d dummies dropped), cap_cmim %d -> %d (%d dummies), "
          "resistors %d -> %d, capacitors %d -> %d (%d couplings under 0.5 fF grounded)" % (
              argv[0], argv[1], count["mos_in"], count["mos_out"], count["dummy_mos"], count["cmim_in"],
              count["cmim_out"], count["dummy_cmim"], count["res_in"], count["res_out"], count["c_in"],
              count["c_out"], count["c_grounded"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
