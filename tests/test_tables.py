import math
import os
import re
import subprocess

import numpy as np
import pytest

from kamsizer import gmid, kit, tables
from kamsizer.devices import mos
from kamsizer.errors import InputError

from conftest import thermal_voltage

# grid points on every axis of the table, in magnitudes from the source
OP_POINTS = {
    "sg13_hv_nmos": {"length": 1.0, "vgs": 0.7, "vds": 1.0, "vsb": 0.5},
    "sg13_hv_pmos": {"length": 1.0, "vgs": 0.9, "vds": 1.0, "vsb": 0.5},
}


def direct_op(folder, device_name, width_um, point, corner="tt", temp=27.0):
    """gm, ids, gds and the model's gate capacitances of one device from an ngspice .op at the given bias."""
    sign = 1 if kit.DEVICES[device_name].polarity == "n" else -1
    instance = f"@n.xm1.n{device_name}"
    quantities = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
    deck = "\n".join([
        f"* {device_name} operating point",
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {temp:g}",
        f"vg g 0 {sign * point['vgs']:g}",
        f"vd d 0 {sign * point['vds']:g}",
        f"vb b 0 {-sign * point['vsb']:g}",
        f"Xm1 d g 0 b {device_name} w={width_um:g}u l={point['length']:g}u ng=1 m=1",
        ".control",
        "op",
        "print " + " ".join(f"{instance}[{quantity}]" for quantity in quantities),
        ".endc",
        ".end",
        ""])
    kit_spice = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice"
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT, OMP_NUM_THREADS="1")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text((kit_spice / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "op.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for quantity in quantities:
        match = re.search(rf"^{re.escape(instance)}\[{quantity}\]\s*=\s*(\S+)", result.stdout, flags=re.M)
        assert match, f"no {quantity} in the ngspice output"
        values[quantity] = abs(float(match.group(1)))
    return values


# TABLE AGAINST A DIRECT OPERATING POINT

@pytest.mark.parametrize("device_name", sorted(OP_POINTS))
def test_table_matches_direct_op(room_tables, tmp_path, device_name):
    table = tables.load(room_tables, device_name, "tt", 27.0)
    point = OP_POINTS[device_name]
    for axis, value in ((table.vgs, point["vgs"]), (table.vds, point["vds"]), (table.vsb, point["vsb"])):
        assert min(abs(np.array(axis) - value)) < 1e-9
    simulated = direct_op(tmp_path / "op", device_name, table.width * 1e6, point)

    # fT now takes the whole gate capacitance, which an .op does not report; the AC test below holds it
    expected = {"gm_id": simulated["gm"] / simulated["ids"],
                "gm_ro": simulated["gm"] / simulated["gds"],
                **{quantity: simulated[quantity] for quantity in tables.MODEL_GATE}}
    for quantity, value in expected.items():
        tabled = table.lookup(quantity, point["length"], point["vgs"], point["vds"], point["vsb"])
        assert tabled == pytest.approx(value, rel=0.01, abs=0), quantity


# TRANSIT FREQUENCY AGAINST AN AC RUN

def ac_transit(folder, device_name, width_um, point, frequency=1e6):
    """gm from the operating point and the whole gate capacitance from the AC gate current of one device."""
    sign = 1 if kit.DEVICES[device_name].polarity == "n" else -1
    instance = f"@n.xm1.n{device_name}"
    deck = "\n".join([
        f"* {device_name} gate current",
        ".lib cornerMOShv.lib mos_tt",
        ".temp 27",
        f"vg g 0 dc {sign * point['vgs']:g} ac 1",
        f"vd d 0 {sign * point['vds']:g}",
        f"vb b 0 {-sign * point['vsb']:g}",
        f"Xm1 d g 0 b {device_name} w={width_um:g}u l={point['length']:g}u ng=1 m=1",
        ".control",
        "op",
        f"print {instance}[gm]",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "print imag(i(vg))",
        ".endc",
        ".end",
        ""])
    folder.mkdir(parents=True)
    kit_spice = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text((kit_spice / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "ac.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    gm = re.search(rf"^{re.escape(instance)}\[gm\]\s*=\s*(\S+)", result.stdout, flags=re.M)
    current = re.search(r"^imag\(i\(vg\)\)\s*=\s*(\S+)", result.stdout, flags=re.M)
    assert gm and current, result.stdout
    capacitance = abs(float(current.group(1))) / (2 * math.pi * frequency)
    return abs(float(gm.group(1))), capacitance


@pytest.mark.parametrize("device_name, point", [
    ("sg13_hv_nmos", {"length": 1.0, "vgs": 0.7, "vds": 1.0, "vsb": 0.0}),
    ("sg13_hv_pmos", OP_POINTS["sg13_hv_pmos"]),
])
def test_transit_frequency_matches_ac_gate_current(room_tables, tmp_path, device_name, point):
    # nmos at this point: the model's cgg is 3.41 fF, the overlaps bring 4.58 fF and the AC gate current 4.86 fF
    table = tables.load(room_tables, device_name, "tt", 27.0)
    gm, capacitance = ac_transit(tmp_path / "ac", device_name, table.width * 1e6, point)
    tabled = table.lookup("ft", point["length"], point["vgs"], point["vds"], point["vsb"])
    assert tabled == pytest.approx(gm / (2 * math.pi * capacitance), rel=0.10)
    assert table.lookup("cgate", point["length"], point["vgs"], point["vds"], point["vsb"]) == pytest.approx(
        capacitance, rel=0.02, abs=0)


@pytest.mark.parametrize("device_name", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_weak_inversion_gm_id_matches_slope_factor(room_tables, device_name):
    table = tables.load(room_tables, device_name, "tt", 27.0)
    length, vds, low, high, middle = 1.0, 1.0, 0.16, 0.32, 0.24
    thermal = thermal_voltage(table.meta["temp"])

    # n from the slope of ln(ID) over VGS in the table
    rise = math.log(table.lookup("ids", length, high, vds)) - math.log(table.lookup("ids", length, low, vds))
    factor = (high - low) / rise / thermal
    assert 1.0 < factor < 2.0

    tabled = table.lookup("gm_id", length, middle, vds)
    assert tabled == pytest.approx(1 / (factor * thermal), rel=0.15)


# AVALANCHE CONDUCTANCE

def test_avalanche_conductance_matches_exponential_derivative():
    vds = np.array(tables.VDS)
    scale = np.array([0.3, 0.5]).reshape(-1, 1)      # V, one row per gate bias
    iavl = 1e-12 * np.exp((vds - vds[-1]) / scale)
    hand = iavl / scale

    conductance = tables.avalanche_conductance(iavl)
    assert conductance.shape == iavl.shape
    np.testing.assert_allclose(conductance, hand, rtol=0.05)


def test_avalanche_conductance_is_zero_without_current():
    conductance = tables.avalanche_conductance(np.zeros((2, len(tables.VDS))))
    assert np.all(np.isfinite(conductance)) and not conductance.any()


# TEMPERATURE LISTS

@pytest.mark.parametrize("text, expected", [
    ("200", [200.0]),
    ("-55", [-55.0]),
    ("180,-40,27,27", [-40.0, 27.0, 180.0]),
])
def test_parse_temps_accepts_range_ends(text, expected):
    assert tables.parse_temps(text) == expected


@pytest.mark.parametrize("text, message", [
    ("200.1", "--temps 200.1: 200.1 C lies outside -55 to 200 C"),
    ("-55.1", "--temps -55.1: -55.1 C lies outside -55 to 200 C"),
    ("27,200.1", "--temps 27,200.1: 200.1 C lies outside -55 to 200 C"),
    ("27,hot", "--temps 27,hot: not a comma-separated list of numbers"),
    ("27,", "--temps 27,: not a comma-separated list of numbers"),
], ids=["200.1", "-55.1", "27,200.1", "27,hot", "27,"])
def test_parse_temps_refuses_past_range_or_garbled(text, message):
    with pytest.raises(InputError, match=rf"^{re.escape(message)}$"):
        tables.parse_temps(text)


def test_temps_from_limits_are_at_list_temperatures(limits_path):
    assert tables.temps_from_limits(limits_path) == [-40.0, 27.0, 125.0, 180.0]


def test_temps_from_limits_refuses_past_range(tmp_path):
    path = tmp_path / "hot.limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n\n'
                    '[[spec]]\nname = "opamp_gain"\nat = {temp = [-40, 200.1]}\n')
    with pytest.raises(InputError, match=rf"^{re.escape(str(path))}: 200\.1 C lies outside -55 to 200 C$"):
        tables.temps_from_limits(path)


# BUILD REFUSALS

@pytest.mark.parametrize("pdk, device_name, named", [
    ("nokit", "sg13_hv_nmos", "--pdk nokit"),
    (kit.KIT, "sg13_lv_nmos", "--dev sg13_lv_nmos"),
])
def test_build_refuses_before_any_output(tmp_path, pdk, device_name, named):
    out = tmp_path / "build" / "tables"
    with pytest.raises(InputError, match=re.escape(named)):
        tables.build(pdk, [device_name], [27.0], out=out, runs=tmp_path / "build" / "runs", corners=("tt",), workers=1)
    assert not (tmp_path / "build").exists()


# LOOK-UP LIMITS

def test_lookup_refuses_point_past_drain_axis(room_tables):
    table = tables.load(room_tables, "sg13_hv_nmos", "tt", 27.0)
    assert table.lookup("ids", 1.0, 0.7, table.vds[-1]) > 0
    with pytest.raises(InputError, match="off the table's axis"):
        table.lookup("ids", 1.0, 0.7, table.vds[-1] + 0.01)


def test_lookup_refuses_length_off_grid(room_tables):
    table = tables.load(room_tables, "sg13_hv_nmos", "tt", 27.0)
    with pytest.raises(InputError, match="L=2.5 um"):
        table.lookup("ids", 2.5, 0.7, 1.0)


# OPERATING POINTS OFF THE TABLE

@pytest.mark.parametrize("vds, vsb, refused", [
    (0.01, 0.0, False),
    (0.0099, 0.0, True),
    (-0.015, 0.0, True),
    (0.5, -0.001, True),
])
def test_operating_point_off_the_table_stops_the_sizer(room_tables, vds, vsb, refused):
    point = gmid.Point(room_tables, "tt", 27.0)
    device = mos("MP9", "sg13_hv_pmos", "LA", "X", "VDD", "VDD", 1.5, 10.0, 1)
    if not refused:
        assert point.current(device, 0.7, vds, vsb) > 0
        assert point.vgs_for(device, 1e-8, vds, vsb) > 0
        return
    with pytest.raises(InputError, match=rf"MP9 at V_GS 0.7 V, V_DS {vds:.4g} V, V_SB {vsb:.4g} V: .*off the table"):
        point.current(device, 0.7, vds, vsb)
    with pytest.raises(InputError, match=rf"MP9 at 1e-08 A, V_DS {vds:.4g} V, V_SB {vsb:.4g} V: .*off the table"):
        point.vgs_for(device, 1e-8, vds, vsb)


def peak_gm_id(table, length, vds=0.5):
    return max(table.lookup("gm", length, vgs, vds) / table.lookup("ids", length, vgs, vds) for vgs in table.vgs[1:])


@pytest.mark.parametrize("device_name", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_density_for_refuses_gm_id_past_table_peak(room_tables, device_name):
    table = tables.load(room_tables, device_name, "tt", 27.0)
    with pytest.raises(InputError, match="weak-inversion limit"):
        gmid.density_for(table, 3.0, peak_gm_id(table, 3.0) + 0.05)


@pytest.mark.parametrize("device_name", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_density_for_meets_gm_id_well_below_limit(room_tables, device_name):
    table = tables.load(room_tables, device_name, "tt", 27.0)
    wanted = 15.0
    density = gmid.density_for(table, 3.0, wanted)
    gate = table.vgs_for(density, 3.0, 0.5)
    assert table.lookup("gm", 3.0, gate, 0.5) / table.lookup("ids", 3.0, gate, 0.5) == pytest.approx(wanted, rel=0.02)


def strong_side_density(table, length, wanted, vds=0.5):
    """Current per metre of width where gm/ID falls to the value wanted above the peak, by bisection in V_GS."""
    def ratio(vgs):
        return table.lookup("gm", length, vgs, vds) / table.lookup("ids", length, vgs, vds)

    low = max(table.vgs[1:], key=ratio)
    high = table.vgs[-1]
    for _ in range(50):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if ratio(middle) > wanted else (low, middle)
    return table.lookup("ids", length, low, vds) / table.width


@pytest.mark.parametrize("device_name", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_density_for_meets_gm_id_just_below_table_peak(room_tables, device_name):
    table = tables.load(room_tables, device_name, "tt", 27.0)
    wanted = peak_gm_id(table, 3.0) - 0.05
    density = gmid.density_for(table, 3.0, wanted)
    gate = table.vgs_for(density, 3.0, 0.5)
    assert table.lookup("gm", 3.0, gate, 0.5) / table.lookup("ids", 3.0, gate, 0.5) == pytest.approx(wanted, rel=0.02)

    # Check the density itself too, because gm/ID is flat this close to the peak: twice the density moves it by
    # only 0.7 %.
    assert density == pytest.approx(strong_side_density(table, 3.0, wanted), rel=0.02, abs=0)


# WIDTH GRID

@pytest.mark.parametrize("width_um", [0.3, 0.75, 6.0])
def test_width_slice_matches_direct_op(room_tables, tmp_path, width_um):
    table = tables.load(room_tables, "sg13_hv_nmos", "tt", 27.0)
    point = OP_POINTS["sg13_hv_nmos"]
    simulated = direct_op(tmp_path / "op", "sg13_hv_nmos", width_um, point)
    for quantity in ("ids", "gm", "gds"):
        tabled = table.lookup(quantity, point["length"], point["vgs"], point["vds"], point["vsb"], width_um)
        assert tabled == pytest.approx(simulated[quantity], rel=0.01), quantity


@pytest.mark.parametrize("width_um", [0.305, 1.0, 6.005])
def test_width_off_grid_is_refused(room_tables, width_um):
    table = tables.load(room_tables, "sg13_hv_nmos", "tt", 27.0)
    with pytest.raises(InputError, match="per finger is not on the table's grid"):
        table.lookup("ids", 1.0, 0.7, 1.0, 0.0, width_um)


def test_source_bulk_interpolation_follows_body_effect(room_tables, tmp_path):
    table = tables.load(room_tables, "sg13_hv_pmos", "tt", 27.0)
    point = {"length": 3.0, "vgs": 1.16, "vds": 1.56, "vsb": 1.18}
    simulated = direct_op(tmp_path / "op", "sg13_hv_pmos", 6.0, point)
    for quantity in ("ids", "gm"):
        tabled = table.lookup(quantity, point["length"], point["vgs"], point["vds"], point["vsb"], 6.0)
        assert tabled == pytest.approx(simulated[quantity], rel=0.05), quantity
