# Measure the cell template from the kit's own standard cells and write the note.
#   klayout -b -r scripts/measure_template.py -rd out=doc/template.md
# Every number in the note comes from here, so the note can never drift from the kit.
# check_template.py imports the measuring functions below (one definition of "a rail").
import os, re, sys, collections, statistics
import pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.ref/sg13g2_stdcell"
GDS = KIT + "/gds/sg13g2_stdcell.gds"
CELL_LEF = KIT + "/lef/sg13g2_stdcell.lef"
TECH_LEF = KIT + "/lef/sg13g2_tech.lef"
TRACKS = os.environ.get("FLOW_HOME", "/opt/orfs/flow") + "/platforms/ihp-sg13g2/make_tracks.tcl"
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2),
          "psd": (14, 0), "nwell": (31, 0), "bnd": (189, 4)}
BIG = 10 ** 8


def region(ly, cell, name):
    li = ly.find_layer(pya.LayerInfo(*LAYERS[name]))
    r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
    return r.merged()


def bands(r, x1, x2):
    # y-intervals where r covers every x of [x1, x2]: what "runs the full cell width" means.
    bb = r.bbox()
    if bb.empty():
        return []
    gaps = pya.Region(pya.Box(x1, bb.bottom, x2, bb.top)) - r
    out, y = [], bb.bottom
    for a, b in sorted((p.bbox().bottom, p.bbox().top) for p in gaps.each()):
        if a > y:
            out.append((y, a))
        y = max(y, b)
    if y < bb.top:
        out.append((y, bb.top))
    return out


def band_at(bs, y):
    return next(((a, b) for a, b in bs if a <= y <= b), None)


def measure(ly, cell):
    """Template quantities of one cell, in um: key -> list of samples (left/right give two)."""
    u = lambda v: round(v * ly.dbu, 4)
    m, R = {}, {n: region(ly, cell, n) for n in LAYERS}
    bb = R["bnd"].bbox()
    if bb.empty():
        return m
    W, H = bb.width(), bb.height()
    m.update(origin_x=[u(bb.left)], origin_y=[u(bb.bottom)], width=[u(W)], height=[u(H)])

    def put(key, band, r):
        # a band's y-extent, and how far its full-width piece sticks out left and right
        if band is None:
            return
        piece = (r & pya.Region(pya.Box(-BIG, band[0], BIG, band[1]))).bbox()
        m.setdefault(key + "_y1", []).append(u(band[0] - bb.bottom))
        m.setdefault(key + "_y2", []).append(u(band[1] - bb.bottom))
        m.setdefault(key + "_overhang", []).extend([u(bb.left - piece.left), u(piece.right - bb.right)])

    for lay, lo, hi in (("m1", "vss_rail", "vdd_rail"), ("activ", "ptap", "ntap")):
        bs = bands(R[lay], bb.left, bb.right)
        put(lo, band_at(bs, bb.bottom), R[lay])
        put(hi, band_at(bs, bb.top), R[lay])
    put("psd_low", band_at(bands(R["psd"], bb.left, bb.right), bb.bottom), R["psd"])
    # NWell and the upper pSD band are not straight inside big cells (notches round devices), so
    # their edges are taken where a neighbour meets them: in the first and last dbu column.
    for lay, key in (("nwell", "nwell"), ("psd", "psd_high")):
        for x1, x2 in ((bb.left, bb.left + 1), (bb.right - 1, bb.right)):
            bs = [b for b in bands(R[lay], x1, x2) if b[0] > bb.bottom]
            if bs:
                put(key, bs[-1] if lay == "nwell" else bs[0], R[lay])
        full = [b for b in bands(R[lay], bb.left, bb.right) if b[0] > bb.bottom]
        if full:  # the band must also run the whole width somewhere
            m[key + "_full_y1"] = [u(full[0][0] - bb.bottom)]
            y0 = bb.bottom + (round(m["psd_low_y2"][0] / ly.dbu) if lay == "psd" and "psd_low_y2" in m else 0)
            inner = (R[lay] & pya.Region(pya.Box(-BIG, y0 + 1, BIG, BIG))).bbox()
            m[key + "_lowest_y"] = [u(inner.bottom - bb.bottom)]
    for k in ("vss_rail", "vdd_rail"):
        if k + "_y1" in m:
            m[k + "_width"] = [round(m[k + "_y2"][0] - m[k + "_y1"][0], 4)]
    # tap contacts: Cont cuts whose centre lies inside a tap strip
    xs = set()
    for k in ("ptap", "ntap"):
        if k + "_y1" in m:
            y1, y2 = m[k + "_y1"][0] / ly.dbu + bb.bottom, m[k + "_y2"][0] / ly.dbu + bb.bottom
            c = [p.bbox().center() for p in R["cont"].each() if y1 <= p.bbox().center().y <= y2]
            m[k + "_conts"] = [len(c)]
            xs |= {u(p.x - bb.left) for p in c}
    xs = sorted(xs)
    m["tap_cont_x"] = xs
    if len(xs) > 1:
        m["tap_cont_pitch"] = [round(min(b - a for a, b in zip(xs, xs[1:])), 4)]
    # signal pins: Metal1.pin shapes that are not the rails
    rails = [(m[k + "_y1"][0], m[k + "_y2"][0]) for k in ("vss_rail", "vdd_rail") if k + "_y1" in m]
    for p in R["m1pin"].each():
        b = p.bbox()
        y1, y2 = u(b.bottom - bb.bottom), u(b.top - bb.bottom)
        if (y1, y2) in rails and b.width() >= W:
            continue
        for k, v in (("pin_w", u(b.width())), ("pin_h", u(b.height())), ("pin_y1", y1), ("pin_y2", y2)):
            m.setdefault(k, []).append(v)
    return m


def lef_blocks(path, kind):
    # "kind name ... END name" blocks of a LEF file, as {name: text}
    txt = open(path).read()
    return {n: b for n, b in re.findall(r"^%s\s+(\S+)[ \t]*\n(.*?)^END\s+\1[ \t]*$" % kind, txt, re.M | re.S)}


def lef_layer(block, key):
    f = re.search(r"^\s*%s\s+([^;]+);" % key, block, re.M)
    return f.group(1).strip() if f else None


def fmt(v):
    return ("%.4f" % v).rstrip("0").rstrip(".") if isinstance(v, float) else str(v)


def main(out):
    ly = pya.Layout()
    ly.read(GDS)
    macros = lef_blocks(CELL_LEF, "MACRO")
    cells = sorted(c.name for c in ly.each_cell() if c.name in macros)
    per = {c: measure(ly, ly.cell(c)) for c in cells}
    # site: the tech LEF should hold it; the kit puts it in the cell LEF, so say where it came from
    site_src, sites = TECH_LEF, lef_blocks(TECH_LEF, "SITE")
    if not sites:
        site_src, sites = CELL_LEF, lef_blocks(CELL_LEF, "SITE")
    site_name = lef_layer(macros[cells[0]], "SITE")
    sw, sh = [float(x) for x in lef_layer(sites[site_name], "SIZE").split("BY")]

    stats = collections.OrderedDict()
    keys = ["height", "origin_x", "origin_y", "vss_rail_y1", "vss_rail_y2", "vdd_rail_y1", "vdd_rail_y2",
            "vss_rail_width", "vdd_rail_width", "vss_rail_overhang", "vdd_rail_overhang",
            "ptap_y1", "ptap_y2", "ntap_y1", "ntap_y2", "ptap_overhang", "ntap_overhang",
            "nwell_y1", "nwell_y2", "nwell_overhang", "nwell_full_y1", "nwell_lowest_y", "psd_low_y1", "psd_low_y2", "psd_low_overhang",
            "psd_high_y1", "psd_high_y2", "psd_high_overhang", "psd_high_full_y1", "psd_high_lowest_y", "tap_cont_pitch",
            "pin_w", "pin_h", "pin_y1", "pin_y2"]
    for k in keys:
        vals = collections.Counter()
        where = collections.defaultdict(list)
        for c in cells:
            for v in set(per[c].get(k, [])):
                vals[v] += 1
                where[v].append(c)
        lst = [v for c in cells for v in per[c].get(k, [])]
        stats[k] = dict(typ=vals.most_common(1)[0][0], med=statistics.median(lst), min=min(lst), max=max(lst),
                        n=sum(1 for c in cells if k in per[c]), vals=vals, where=where)
    pitch = stats["tap_cont_pitch"]["typ"]
    offs = collections.Counter(round(x % pitch, 4) for c in cells for x in per[c]["tap_cont_x"])
    off_typ = offs.most_common(1)[0][0]
    widths_ok = sum(1 for c in cells if abs(per[c]["width"][0] / sw - round(per[c]["width"][0] / sw)) < 1e-6)

    tech = lef_blocks(TECH_LEF, "LAYER")
    tr = {}
    for line in open(TRACKS):
        f = line.split()
        if f[:1] == ["make_tracks"]:
            tr[f[1]] = dict(zip([a.lstrip("-") for a in f[2::2]], f[3::2]))

    def spread(k):
        s = stats[k]
        if len(s["vals"]) == 1:
            return "all %d agree" % s["n"]
        odd = [(v, n) for v, n in s["vals"].most_common()[1:]]
        return "; ".join("%s in %d (%s)" % (fmt(v), n, ", ".join(x.replace("sg13g2_", "") for x in s["where"][v][:3])
                                           + (", ..." if n > 3 else "")) for v, n in odd)

    L = ["# SARF cell template, measured from sg13g2_stdcell", "",
         "Generated by `klayout -b -r scripts/measure_template.py -rd out=doc/template.md`;",
         "do not edit by hand. Measured over the %d cells of `%s`" % (len(cells), GDS.replace(os.environ.get("PDK_ROOT", "/opt/pdk"), "$PDK_ROOT")),
         "(boundary = layer 189/4). Units um, y from the cell's lower edge. \"Typical\" is the most",
         "common value; \"kit range\" is min..max over all cells and is what `scripts/check_template.py` accepts.",
         "", "## Frame", "", "| quantity | typical | kit range | cells that differ |", "|---|---|---|---|"]
    desc = {"height": "cell height", "vss_rail_y1": "VSS rail (Metal1) lower y", "vss_rail_y2": "VSS rail upper y",
            "vdd_rail_y1": "VDD rail (Metal1) lower y", "vdd_rail_y2": "VDD rail upper y",
            "vss_rail_width": "VSS rail width", "vdd_rail_width": "VDD rail width",
            "vss_rail_overhang": "VSS rail past left/right edge", "vdd_rail_overhang": "VDD rail past left/right edge",
            "ptap_y1": "substrate tap strip (Activ) lower y", "ptap_y2": "substrate tap strip upper y",
            "ntap_y1": "well tap strip (Activ) lower y", "ntap_y2": "well tap strip upper y",
            "ptap_overhang": "substrate tap past edges", "ntap_overhang": "well tap past edges",
            "nwell_y1": "NWell lower edge at the cell sides", "nwell_y2": "NWell upper edge",
            "nwell_overhang": "NWell past edges", "nwell_full_y1": "NWell runs the full width from y",
            "nwell_lowest_y": "NWell lowest y anywhere (notches)",
            "psd_low_y1": "pSD band under VSS, lower", "psd_low_y2": "pSD band under VSS, upper",
            "psd_low_overhang": "that pSD band past edges", "psd_high_y1": "pSD band of the p-devices, lower edge at the sides",
            "psd_high_full_y1": "that pSD band runs the full width from y",
            "psd_high_lowest_y": "that pSD band's lowest y anywhere",
            "psd_high_y2": "pSD band of the p-devices, upper", "psd_high_overhang": "that pSD band past edges"}
    for k, d in desc.items():
        s = stats[k]
        L.append("| %s | %s | %s..%s | %s |" % (d, fmt(s["typ"]), fmt(s["min"]), fmt(s["max"]), spread(k)))
    L += ["", "Site: `%s` %s x %s (from `%s`; the tech LEF has no SITE). %d of %d cell widths are a multiple of it."
          % (site_name, fmt(sw), fmt(sh), os.path.basename(site_src), widths_ok, len(cells)),
          "Origin of the boundary: x %s, y %s (%s)." % (fmt(stats["origin_x"]["typ"]), fmt(stats["origin_y"]["typ"]), spread("origin_y")),
          "", "## Tap contacts (Cont 6/0 in the tap strips)", "",
          "| quantity | value | notes |", "|---|---|---|",
          "| pitch (closest neighbours) | %s | %s; range %s..%s |" % (fmt(pitch), spread("tap_cont_pitch"), fmt(stats["tap_cont_pitch"]["min"]), fmt(stats["tap_cont_pitch"]["max"])),
          "| x-offset of centres (x mod pitch) | %s | %s |" % (fmt(off_typ), "; ".join("%s: %d cuts" % (fmt(o), n) for o, n in offs.most_common())),
          "", "## Routing tracks", "",
          "| layer | tech LEF direction | tech LEF pitch / offset | make_tracks x pitch / offset | make_tracks y pitch / offset |",
          "|---|---|---|---|---|"]
    for ln in ("Metal1", "Metal2"):
        t, mt = tech[ln], tr.get(ln, {})
        L.append("| %s | %s | %s / %s | %s / %s | %s / %s |" % (ln, lef_layer(t, "DIRECTION"), lef_layer(t, "PITCH"), lef_layer(t, "OFFSET"),
                 mt.get("x_pitch"), mt.get("x_offset"), mt.get("y_pitch"), mt.get("y_offset")))
    L += ["", "The flow builds its tracks from `$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl`, not from the LEF pitches.",
          "", "## Signal pins (Metal1.pin 8/2, rails excluded; %d shapes in %d cells)" % (len([v for c in cells for v in per[c].get("pin_w", [])]), stats["pin_w"]["n"]), "",
          "| quantity | min | median | max |", "|---|---|---|---|"]
    for k, d in (("pin_w", "width"), ("pin_h", "height"), ("pin_y1", "lower y"), ("pin_y2", "upper y")):
        s = stats[k]
        L.append("| %s | %s | %s | %s |" % (d, fmt(s["min"]), fmt(s["med"]), fmt(s["max"])))
    # the block check_template.py reads: key = typical min max
    L += ["", "## Machine-readable (read by scripts/check_template.py)", "", "```template",
          "site_name = %s" % site_name, "site = %s" % fmt(sw)]
    for k in list(desc) + ["origin_x", "origin_y"]:
        s = stats[k]
        L.append("%s = %s %s %s" % (k, fmt(s["typ"]), fmt(s["min"]), fmt(s["max"])))
    L += ["tap_cont_pitch = %s" % fmt(pitch), "tap_cont_offset = %s" % fmt(off_typ), "```", ""]
    open(out, "w").write("\n".join(L))
    print("wrote %s from %d cells" % (out, len(cells)))


if __name__ == "__main__" and "out" in globals():
    main(out)
