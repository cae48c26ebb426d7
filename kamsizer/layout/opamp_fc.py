from . import primitives
from .netlist import read_subcircuit
from .place import Floorplan, plan_and_draw, write_gds

CELL = "opamp_fc"

FLOORPLAN = Floorplan(
    supplies={"n": "VSS", "p": "VDD"},
    max_fingers=8,
    device_gap=420,
    row_oxide=primitives.TGO_ENC,
    ring_gap=300,               # TGO.b 270
    channel_margin=1000,
    track_width=300,
    track_pitch=550,
    track_min_length=1000,
    label_pin_length=600,
    unit_gap=2000,
    spine_gap=1000,
    spine_pitch=550,
    max_units=4,
)


def build(netlist_path: str, gds_path: str, units: int | None = None) -> dict:
    subckt = read_subcircuit(netlist_path, CELL)
    geometry, info = plan_and_draw(subckt, FLOORPLAN, units)
    write_gds(geometry, CELL, gds_path)
    info["gds"] = gds_path
    return info
