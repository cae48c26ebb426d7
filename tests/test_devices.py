import pytest

from kamsizer.devices import Device, mos


@pytest.mark.parametrize("width_um, fingers", [(0.3, 3), (0.75, 7), (1.5, 1), (6.0, 8)])
def test_finger_width_reads_back_as_written(width_um, fingers):
    device = mos("MN1", "sg13_hv_nmos", "D", "G", "S", "VSS", width_um, 10.0, fingers)
    assert device.width_um == width_um and device.length_um == 10.0 and device.fingers == fingers
    assert device.width_total == pytest.approx(width_um * fingers * 1e-6, rel=1e-12)


def test_netlist_widths_are_totals_over_fingers():
    device = Device("XMNB", "sg13_hv_nmos", {"drain": "IBIAS", "gate": "IBIAS", "source": "VSS", "bulk": "VSS"},
                    {"w": 4e-6, "l": 5e-6, "ng": 4.0, "m": 1.0})
    assert device.width_um == 1.0 and device.fingers == 4 and device.length_um == 5.0
    assert (device.drain, device.gate, device.source, device.bulk) == ("IBIAS", "IBIAS", "VSS", "VSS")


def test_polarity_from_model():
    assert mos("MP1", "sg13_hv_pmos", "D", "G", "S", "VDD", 1.0, 1.0).polarity == "p"
    assert mos("MN1", "sg13_hv_nmos", "D", "G", "S", "VSS", 1.0, 1.0).polarity == "n"


def test_missing_terminal_fails():
    device = Device("XQ1", "npn13G2", {"collector": "C", "base": "B", "emitter": "E", "substrate": "VSS"}, {})
    assert device.net("base") == "B"
    with pytest.raises(KeyError, match=r"^'drain'$"):
        device.drain
