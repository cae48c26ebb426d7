from pathlib import Path

import klayout.db as kdb
import pytest

from kamsizer.layout import primitives as pr
from kamsizer.layout.netlist import NetlistError, read_subcircuit
from kamsizer.layout.opamp_fc import build
from kamsizer.layout.place import matched_pairs

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "opamp_fc_example.spice"
FRONTEND = ROOT / "tests" / "cases" / "frontend_like.spice"
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")   # the example's .subckt line

# (ng, W per finger, L) in nm of each device of the example, from its w, l and ng
EXAMPLE_SIZES = sorted([
    (4, 1000, 5000), (2, 1000, 5000), (2, 1000, 5000), (1, 4000, 2000), (1, 4000, 2000),      # XMNB to XMN6
    (1, 1000, 5000), (1, 1000, 5000), (1, 500, 10000), (1, 500, 10000),                        # XMNBP to XMNC2
    (1, 2000, 5000), (2, 2000, 5000), (1, 2000, 5000), (2, 5000, 2000), (2, 5000, 2000),      # XMPB to XMP2
    (1, 4000, 2000), (1, 4000, 2000), (1, 2000, 5000), (1, 2000, 5000),                        # XMP7 to XMP10
    (1, 500, 10000), (1, 500, 10000),                                                          # XMPC1, XMPC2
])
EXAMPLE_GATES = 28


# (ng, W per finger, L) in nm as the netlist gives them
def netlist_sizes(devices):
    return sorted((device.fingers, round(device.parameters["w"] / device.fingers * 1e9),
                   round(device.parameters["l"] * 1e9)) for device in devices)


def layer(layout, name):
    return layout.layer(*pr.LAYERS[name])


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layer(layout, name)))


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    gds = tmp_path_factory.mktemp("gds") / "opamp_fc.gds"
    info = build(str(EXAMPLE), str(gds))
    layout = kdb.Layout()
    layout.read(str(gds))
    return gds, layout, info


def test_top_cell_and_port_labels(example):
    _, layout, _ = example
    tops = [c.name for c in layout.top_cells()]
    assert tops == ["opamp_fc"]
    top = layout.top_cell()
    metal3 = region(layout, top, "Metal3")
    labels = {}
    for shape in top.shapes(layer(layout, "Metal3.text")).each():
        t = shape.text
        labels[t.string] = t
        # each label sits on its own metal
        assert metal3.interacting(kdb.Region(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).count() == 1
    assert read_subcircuit(EXAMPLE, "opamp_fc").ports == PORTS
    assert sorted(labels) == sorted(PORTS)
    pins = region(layout, top, "Metal3.pin")
    assert pins.count() == len(PORTS) and (pins - metal3).is_empty()


# (ng, W per finger, L) in nm of each diffusion that is not a ring
def drawn_devices(layout):
    top = layout.top_cell()
    activ = region(layout, top, "Activ").merged()
    gates = (region(layout, top, "GatPoly") & activ).merged()
    assert (gates - region(layout, top, "ThickGateOx")).is_empty(), "a gate outside ThickGateOx"
    drawn = []
    for act in activ.each():
        if act.holes():
            continue  # a guard ring
        boxes = [p.bbox() for p in (gates & kdb.Region(act)).each()]
        assert len({(b.width(), b.height()) for b in boxes}) == 1
        drawn.append((len(boxes), boxes[0].height(), boxes[0].width()))
    return gates.count(), sorted(drawn)


def test_devices_and_fingers_match_netlist(example):
    _, layout, _ = example
    ckt = read_subcircuit(EXAMPLE, "opamp_fc")
    gates, drawn = drawn_devices(layout)
    assert gates == sum(d.fingers for d in ckt.devices) == EXAMPLE_GATES
    assert drawn == netlist_sizes(ckt.devices) == EXAMPLE_SIZES


@pytest.mark.parametrize("units", [1, 3])
def test_any_number_of_units_draws_every_device(tmp_path, units):
    gds = tmp_path / "u.gds"
    info = build(str(EXAMPLE), str(gds), units=units)
    assert info["units"] == units
    layout = kdb.Layout()
    layout.read(str(gds))
    ckt = read_subcircuit(EXAMPLE, "opamp_fc")
    assert drawn_devices(layout)[1] == netlist_sizes(ckt.devices) == EXAMPLE_SIZES
    texts = [s.text.string for s in layout.top_cell().shapes(layer(layout, "Metal3.text")).each()]
    assert sorted(texts) == sorted(PORTS)


def test_guard_rings_are_found(example):
    gds, layout, _ = example
    rings = pr.find_guard_rings(layout, layout.top_cell())
    assert rings and all(r["closed_m1"] and r["contacts"] > 50 for r in rings)
    assert {(r["kind"], r["in_nwell"]) for r in rings} == {("ptap", False), ("ntap", True)}
    # every transistor sits inside a ring of its own kind
    activ = region(layout, layout.top_cell(), "Activ").merged()
    nwell = region(layout, layout.top_cell(), "NWell")
    for act in activ.each():
        if act.holes():
            continue
        kind = "ntap" if not (kdb.Region(act) & nwell).is_empty() else "ptap"
        box = act.bbox().to_dtype(layout.dbu)
        assert any(r["kind"] == kind and box.inside(r["inner"]) for r in rings)


def test_output_is_deterministic(example, tmp_path):
    gds, _, _ = example
    again = tmp_path / "again.gds"
    build(str(EXAMPLE), str(again))
    assert again.read_bytes() == Path(gds).read_bytes()


# MATCHED PLACEMENT
# The committed design with other device names, so that pairs can only be found from
# nets and sizes. RESIZED is the same circuit after another sizing run.
RENAMED = """* folded cascode with other device names
.subckt opamp_fc VDD VSS INP INN OUT IBIAS
XBIASP VBP VBP VDD VDD sg13_hv_pmos w=1.635u l=10u ng=1 m=1
XTAIL TAIL VBP VDD VDD sg13_hv_pmos w=6.54u l=10u ng=4 m=1
XBIASC VCN VBP VDD VDD sg13_hv_pmos w=1.635u l=10u ng=1 m=1
XINA FA INP TAIL VDD sg13_hv_pmos w=12.08u l=3u ng=2 m=1
XINB FB INN TAIL VDD sg13_hv_pmos w=12.08u l=3u ng=2 m=1
XCPA X VCP LA VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XCPB OUT VCP LB VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XLDA LA X VDD VDD sg13_hv_pmos w=1.635u l=10u ng=1 m=1
XLDB LB X VDD VDD sg13_hv_pmos w=1.635u l=10u ng=1 m=1
XREFP VCP VCP VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XREF IBIAS IBIAS VSS VSS sg13_hv_nmos w=3u l=10u ng=4 m=1
XSKA FA IBIAS VSS VSS sg13_hv_nmos w=2.25u l=10u ng=3 m=1
XSKB FB IBIAS VSS VSS sg13_hv_nmos w=2.25u l=10u ng=3 m=1
XBP VBP IBIAS VSS VSS sg13_hv_nmos w=0.75u l=10u ng=1 m=1
XBC VCP IBIAS VSS VSS sg13_hv_nmos w=0.75u l=10u ng=1 m=1
XCNA X VCN FA VSS sg13_hv_nmos w=1.38u l=3u ng=1 m=1
XCNB OUT VCN FB VSS sg13_hv_nmos w=1.38u l=3u ng=1 m=1
XST1 VCN VCN N1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XST2 N1 VCN N2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XST3 N2 VCN VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
.ends
"""
RESIZED = (RENAMED.replace("l=10u", "l=6u").replace("w=12.08u", "w=16u")
           .replace("w=2.25u", "w=3u").replace("w=3u l=6u ng=4", "w=4u l=6u ng=4")
           .replace("w=1.38u l=3u", "w=2u l=2u"))
PAIRS = {("XSKA", "XSKB"): "XREF", ("XBP", "XBC"): None, ("XCNA", "XCNB"): None,
         ("XINA", "XINB"): None, ("XCPA", "XCPB"): None, ("XLDA", "XLDB"): None}


def placed(info):
    return {d["name"]: kdb.DBox(*d["activ_um"]) for d in info["devices"]}


def ring_of(rings, box):
    inside = [r for r in rings if box.inside(r["inner"])]
    assert len(inside) == 1
    return inside[0]


def mirror_image(layout, left, right):
    top = layout.top_cell()
    dbu = layout.dbu
    axis2 = round((left.left + right.right) / dbu)
    assert axis2 == round((left.right + right.left) / dbu)
    flip = kdb.Trans(kdb.Trans.M90, axis2, 0)
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1"):
        shapes = region(layout, top, name)
        # each device with its gate bar and stubs
        seen = [shapes & kdb.Region(box.to_itype(dbu).enlarged(0, 800)) for box in (left, right)]
        assert not seen[0].is_empty()
        assert (seen[0].transformed(flip) ^ seen[1]).is_empty(), name
    return axis2 * dbu / 2


def check_pairs(layout, info):
    boxes = placed(info)
    rings = pr.find_guard_rings(layout, layout.top_cell())
    for entry in info["pairs"]:
        left, right = (boxes[name] for name in entry["pair"])
        ring = ring_of(rings, left)
        assert ring is ring_of(rings, right)
        assert (left.bottom, left.top) == (right.bottom, right.top)
        axis = mirror_image(layout, left, right)
        between = [name for name, box in boxes.items() if box.inside(ring["inner"])
                   and left.right < box.center().x < right.left]
        reference = entry["reference"]
        assert between == ([reference] if entry["reference_at"] == "between" else [])
        if reference is None:
            continue
        assert abs(boxes[reference].center().x - axis) <= 0.005
        if entry["reference_at"] == "facing row":
            other = ring_of(rings, boxes[reference])
            assert other is not ring and other["kind"] == ring["kind"]
            low, high = sorted((ring, other), key=lambda r: r["inner"].bottom)
            assert not any(low["outer"].top < r["inner"].bottom < high["outer"].bottom
                           for r in rings)


def test_example_pairs_are_mirrored_in_their_rows(example):
    _, layout, info = example
    assert [entry["pair"] for entry in info["pairs"]] == [
        ["XMN3", "XMN4"], ["XMN5", "XMN6"], ["XMNBP", "XMNBC"],
        ["XMP1", "XMP2"], ["XMP7", "XMP8"], ["XMP9", "XMP10"]]
    assert info["pairs"][0]["reference"] == "XMNB"
    check_pairs(layout, info)


def metal_nets(layout):
    top = layout.top_cell()
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    stack = [extractor.make_layer(layer(layout, name), name)
             for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")]
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(stack[-1])
    extractor.extract_netlist()
    return lambda x, y: extractor.probe_net(stack[0], kdb.DPoint(x, y)).cluster_id


# The strips next to the axis are the sources of both input devices, which share
# only the tail net. With an odd number of fingers this needs the left one flipped.
@pytest.mark.parametrize("fingers", [2, 3])
def test_input_pair_has_its_tail_at_the_axis(tmp_path, fingers):
    path = tmp_path / "n.spice"
    path.write_text(RENAMED.replace("w=12.08u l=3u ng=2", f"w=12u l=3u ng={fingers}"))
    gds = tmp_path / "n.gds"
    info = build(str(path), str(gds))
    layout = kdb.Layout()
    layout.read(str(gds))
    devices = {d["name"]: d for d in info["devices"]}
    assert next(entry["pair"] for entry in info["pairs"] if "XINA" in entry["pair"]) == [
        "XINA", "XINB"]
    assert devices["XINA"]["mirrored"] and not devices["XINB"]["mirrored"]
    net = metal_nets(layout)
    left, right = (kdb.DBox(*devices[name]["activ_um"]) for name in ("XINA", "XINB"))
    y = left.center().y
    source = pr.Mos("p", 12000 // fingers, 3000, fingers).strip_cx(0) * layout.dbu
    drain = pr.Mos("p", 12000 // fingers, 3000, fingers).strip_cx(1) * layout.dbu
    tail = net(left.right - source, y)
    assert tail == net(right.left + source, y)
    drains = {net(left.right - drain, y), net(right.left + drain, y)}
    assert len(drains) == 2 and tail not in drains


@pytest.mark.parametrize("text", [RENAMED, RESIZED], ids=["renamed", "resized"])
@pytest.mark.parametrize("units", [None, 2, 3])
def test_pairs_found_by_structure(tmp_path, text, units):
    path = tmp_path / "n.spice"
    path.write_text(text)
    gds = tmp_path / "n.gds"
    info = build(str(path), str(gds), units=units)
    assert {tuple(entry["pair"]): entry["reference"] for entry in info["pairs"]} == PAIRS
    layout = kdb.Layout()
    layout.read(str(gds))
    check_pairs(layout, info)


# A reference between the sinks would need a row of ten 10 um fingers, so it goes
# to the facing row, which keeps the cell as small as before the pairs.
def test_committed_design_stays_compact(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(RENAMED)
    info = build(str(path), str(tmp_path / "n.gds"))
    width, height = info["size_um"]
    assert width < 75 and height < 58
    assert info["pairs"][0]["reference_at"] == "facing row"


def test_pairs_skip_diodes_and_stacks():
    devices = read_subcircuit(EXAMPLE, "opamp_fc").devices
    pairs = {(a.name, b.name) for a, b in matched_pairs(devices)}
    assert pairs == {("XMN3", "XMN4"), ("XMN5", "XMN6"), ("XMNBP", "XMNBC"), ("XMP1", "XMP2"), ("XMP7", "XMP8"),
                     ("XMP9", "XMP10")}
    assert ("XMNC1", "XMNC2") not in pairs and ("XMPC1", "XMPC2") not in pairs
    assert not any("XMNB" in pair or "XMPB" in pair for pair in pairs)


# DIFFUSION LENGTHS
@pytest.mark.parametrize("l, outer, inner", [
    (460, 340, 380), (1000, 340, 380), (10000, 340, 380),   # the model's z1 and z2
    (450, 345, 390), (400, 370, 440),                        # widened for Mn.b
])
def test_diffusion_lengths(l, outer, inner):
    mos = pr.Mos("n", 1000, l, 3)
    channels = mos.geometry.region("GatPoly") & mos.geometry.region("Activ")
    gates = sorted((p.bbox().left, p.bbox().right) for p in channels.each())
    assert gates[0][0] == outer and mos.width - gates[-1][1] == outer
    assert {b[0] - a[1] for a, b in zip(gates, gates[1:])} == {inner}
    xs = sorted(t.x for t in mos.terminals)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= pr.MN_W + pr.MN_SPACE


def test_drawn_strips_match_the_model(example):
    _, layout, _ = example
    top = layout.top_cell()
    activ = region(layout, top, "Activ").merged()
    poly = region(layout, top, "GatPoly")
    for diffusion in activ.each():
        if diffusion.holes():
            continue
        channels = poly & kdb.Region(diffusion)
        gates = sorted((p.bbox().left, p.bbox().right) for p in channels.each())
        box = diffusion.bbox()
        assert gates[0][0] - box.left == 340 and box.right - gates[-1][1] == 340
        assert all(b[0] - a[1] == 380 for a, b in zip(gates, gates[1:]))


# WHAT THE GENERATOR REFUSES
HEAD = "* test\n.subckt opamp_fc VDD VSS INP INN OUT IBIAS\n"
TAIL = "XP1 OUT INN VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1\n.ends\n.end\n"


def one(tmp_path, line, head=HEAD, tail=TAIL):
    path = tmp_path / "n.spice"
    path.write_text(head + line + "\n" + tail)
    return str(path)


def fails(path, tmp_path, *words):
    with pytest.raises(NetlistError) as err:
        build(path, str(tmp_path / "x.gds"))
    msg = str(err.value)
    assert "\n" not in msg
    for w in words:
        assert w in msg, msg
    assert not (tmp_path / "x.gds").exists()
    return msg


def works(path, tmp_path):
    info = build(path, str(tmp_path / "ok.gds"))
    assert (tmp_path / "ok.gds").stat().st_size > 0
    return info


def test_m2_is_refused(tmp_path):
    fails(one(tmp_path, "XN1 OUT INP VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=2"), tmp_path,
          "XN1", "m=2")


def test_unknown_model_is_refused(tmp_path):
    fails(one(tmp_path, "XN1 OUT INP VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1"), tmp_path,
          "XN1", "unknown model sg13_lv_nmos")


def test_missing_subckt_is_refused(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(".subckt other A B\n.ends\n")
    fails(str(path), tmp_path, "no subcircuit named opamp_fc")


@pytest.mark.parametrize("w, reason", [
    ("4uu", "XN1: parameter 'w=4uu' is not a number"),
    ("abc", "XN1: parameter 'w=abc' is not a number"),
    ("4u*2", "XN1: parameter 'w=4u*2' is not a number"),
    ("", "XN1: a parameter without a value"),
    ("-1u", "XN1: w=-1u is not a positive whole number of nm"),
], ids=["4uu", "abc", "4u*2", "empty", "-1u"])
def test_garbled_w_is_refused(tmp_path, w, reason):
    fails(one(tmp_path, f"XN1 OUT INP VSS VSS sg13_hv_nmos w={w} l=1u ng=1 m=1"), tmp_path,
          reason)


def test_wrong_bulk_is_refused(tmp_path):
    fails(one(tmp_path, "XN1 OUT INP VSS OUT sg13_hv_nmos w=1u l=1u ng=1 m=1"), tmp_path,
          "XN1", "bulk")


# W per finger, fingers, L at the model's limits, then sizes off the grid; None where the device is drawn
NMOS_LIMITS = [
    ("w=0.29u l=1u ng=1", "XN1: W per finger 0.29u outside 0.3u..10u"), ("w=0.3u l=1u ng=1", None),
    ("w=2.32u l=1u ng=8", "XN1: W per finger 0.29u outside 0.3u..10u"), ("w=2.4u l=1u ng=8", None),
    ("w=10u l=1u ng=1", None), ("w=10.005u l=1u ng=1", "XN1: W per finger 10.005u outside 0.3u..10u"),
    ("w=80u l=1u ng=8", None), ("w=9u l=1u ng=9", "XN1: ng=9 outside 1..8"),
    ("w=1u l=0.445u ng=1", "XN1: l=0.445u outside 0.45u..10u for sg13_hv_nmos"), ("w=1u l=0.45u ng=1", None),
    ("w=1u l=10u ng=1", None), ("w=1u l=10.005u ng=1", "XN1: l=10.005u outside 0.45u..10u for sg13_hv_nmos"),
    ("w=1u l=0.4501u ng=1", "XN1: l=0.4501u is not a positive whole number of nm"),
    ("w=1u l=1u ng=3", "XN1: w=1u over ng=3 fingers is not a whole multiple of 5 nm per finger"),
]


@pytest.mark.parametrize("params, reason", NMOS_LIMITS, ids=[params for params, _ in NMOS_LIMITS])
def test_nmos_limits(tmp_path, params, reason):
    path = one(tmp_path, f"XN1 OUT INP VSS VSS sg13_hv_nmos {params} m=1")
    if reason is None:
        works(path, tmp_path)
    else:
        fails(path, tmp_path, reason)


@pytest.mark.parametrize("l, ok", [("0.395u", False), ("0.4u", True)])
def test_pmos_minimum_length(tmp_path, l, ok):
    path = one(tmp_path, f"XP2 OUT INP VDD VDD sg13_hv_pmos w=1u l={l} ng=1 m=1")
    if ok:
        works(path, tmp_path)
    else:
        fails(path, tmp_path, "XP2: l=0.395u outside 0.4u..10u for sg13_hv_pmos")


def test_xschem_forms(tmp_path):
    # continuation lines, comment lines, the M form, units and upper case
    text = (HEAD + "** a comment\n"
            "XN1 OUT INP VSS VSS sg13_hv_nmos w=2u\n+ l=500n ng=2\n"
            "+ m=1\n"
            "MN2 OUT INP VSS VSS sg13_hv_nmos W=1E-6 L=0.45U NG=1 M=1\n" + TAIL)
    path = tmp_path / "n.spice"
    path.write_text(text)
    ckt = read_subcircuit(path, "opamp_fc")
    assert [(d.name, d.parameters["w"], d.parameters["l"], d.fingers) for d in ckt.devices] == [
        ("XN1", 2e-6, 500e-9, 2), ("MN2", 1e-6, 0.45e-6, 1), ("XP1", 1e-6, 1e-6, 1)]
    works(str(path), tmp_path)


# A comment would hide the parameters of a continuation line, since KLayout joins the lines first.
def test_inline_comment_is_refused(tmp_path):
    fails(one(tmp_path, "XN1 OUT INP VSS VSS sg13_hv_nmos w=2u $ first\n+ l=1u ng=2 m=2"), tmp_path,
          "XN1", "inline comment")


def test_cell_is_read_from_a_front_end_netlist(example, tmp_path):
    gds, _, _ = example
    info = build(str(FRONTEND), str(tmp_path / "frontend.gds"))
    assert (tmp_path / "frontend.gds").read_bytes() == Path(gds).read_bytes()
    assert len(info["devices"]) == 20
