import re
from pathlib import Path

import pytest

from kamsizer.errors import InputError
from kamsizer.layout.netlist import NetlistError, read_netlist, read_subcircuit
from kamsizer.units import spice_number

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "opamp_fc_example.spice"
FRONTEND = ROOT / "tests" / "cases" / "frontend_like.spice"
MOS = ("drain", "gate", "source", "bulk")

# name, model, drain, gate, source, bulk, w, l, ng as the example writes them
EXAMPLE_DEVICES = [
    ("XMNB", "sg13_hv_nmos", "IBIAS", "IBIAS", "VSS", "VSS", 4e-6, 5e-6, 4),
    ("XMN3", "sg13_hv_nmos", "FA", "IBIAS", "VSS", "VSS", 2e-6, 5e-6, 2),
    ("XMN4", "sg13_hv_nmos", "FB", "IBIAS", "VSS", "VSS", 2e-6, 5e-6, 2),
    ("XMN5", "sg13_hv_nmos", "X", "VCN", "FA", "VSS", 4e-6, 2e-6, 1),
    ("XMN6", "sg13_hv_nmos", "OUT", "VCN", "FB", "VSS", 4e-6, 2e-6, 1),
    ("XMNBP", "sg13_hv_nmos", "VBP", "IBIAS", "VSS", "VSS", 1e-6, 5e-6, 1),
    ("XMNBC", "sg13_hv_nmos", "VCP", "IBIAS", "VSS", "VSS", 1e-6, 5e-6, 1),
    ("XMNC1", "sg13_hv_nmos", "VCN", "VCN", "NC1", "VSS", 0.5e-6, 10e-6, 1),
    ("XMNC2", "sg13_hv_nmos", "NC1", "VCN", "VSS", "VSS", 0.5e-6, 10e-6, 1),
    ("XMPB", "sg13_hv_pmos", "VBP", "VBP", "VDD", "VDD", 2e-6, 5e-6, 1),
    ("XMP0", "sg13_hv_pmos", "TAIL", "VBP", "VDD", "VDD", 4e-6, 5e-6, 2),
    ("XMPBC", "sg13_hv_pmos", "VCN", "VBP", "VDD", "VDD", 2e-6, 5e-6, 1),
    ("XMP1", "sg13_hv_pmos", "FA", "INP", "TAIL", "VDD", 10e-6, 2e-6, 2),
    ("XMP2", "sg13_hv_pmos", "FB", "INN", "TAIL", "VDD", 10e-6, 2e-6, 2),
    ("XMP7", "sg13_hv_pmos", "X", "VCP", "LA", "VDD", 4e-6, 2e-6, 1),
    ("XMP8", "sg13_hv_pmos", "OUT", "VCP", "LB", "VDD", 4e-6, 2e-6, 1),
    ("XMP9", "sg13_hv_pmos", "LA", "X", "VDD", "VDD", 2e-6, 5e-6, 1),
    ("XMP10", "sg13_hv_pmos", "LB", "X", "VDD", "VDD", 2e-6, 5e-6, 1),
    ("XMPC1", "sg13_hv_pmos", "VCP", "VCP", "PC1", "VDD", 0.5e-6, 10e-6, 1),
    ("XMPC2", "sg13_hv_pmos", "PC1", "VCP", "VDD", "VDD", 0.5e-6, 10e-6, 1),
]


def written(device):
    return (device.name, device.model, *(device.nets[terminal] for terminal in MOS),
            device.parameters["w"], device.parameters["l"], device.fingers)


# THE EXAMPLE
def test_example_gives_every_device_as_written():
    cell = read_subcircuit(EXAMPLE, "opamp_fc")
    assert cell.name == "opamp_fc"
    assert cell.ports == ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
    assert [written(device) for device in cell.devices] == EXAMPLE_DEVICES
    assert all(list(device.parameters) == ["w", "l", "ng", "m"] and device.parameters["m"] == 1
               for device in cell.devices)


def test_example_bias_diode():
    device = read_subcircuit(EXAMPLE, "opamp_fc").device("XMNB")
    assert device.nets == {"drain": "IBIAS", "gate": "IBIAS", "source": "VSS", "bulk": "VSS"}
    assert device.parameters == {"w": 4e-6, "l": 5e-6, "ng": 4, "m": 1}
    assert device.width_total == 4e-6
    assert device.fingers == 4
    assert (device.width_um, device.length_um) == (1.0, 5.0)
    assert device.drain == "IBIAS" and device.polarity == "n"


# A FRONT END WITH BIPOLARS, RESISTORS AND AN OP-AMP INSTANCE
def test_frontend_gives_every_device_with_nets_and_parameters():
    cells = read_netlist(FRONTEND)
    assert list(cells) == ["frontend", "opamp_fc"]
    frontend = cells["frontend"]
    assert frontend.ports == ("VDD", "VSS", "IBIAS", "VREF")
    devices = [(device.name, device.model, device.nets, device.parameters) for device in frontend.devices]
    assert devices == [
        ("XQ1", "npn13g2", {"collector": "VDD", "base": "VB", "emitter": "E1", "substrate": "VSS"}, {"nx": 1}),
        ("XQ2", "npn13g2", {"collector": "VDD", "base": "VB", "emitter": "E2", "substrate": "VSS"}, {"nx": 8}),
        ("XR1", "rppd", {"plus": "E2", "minus": "NR", "bulk": "VSS"},
         {"w": 0.5e-6, "l": 12e-6, "m": 1, "b": 0}),
        ("XR2", "rppd", {"plus": "VREF", "minus": "VB", "bulk": "VSS"},
         {"w": 1e-6, "l": 24.5e-6, "m": 2, "b": 1}),
        ("X1", "opamp_fc", {"VDD": "VDD", "VSS": "VSS", "INP": "E1", "INN": "NR", "OUT": "VB", "IBIAS": "IBIAS"},
         {}),
        ("XMB", "sg13_hv_nmos", {"drain": "VREF", "gate": "IBIAS", "source": "VSS", "bulk": "VSS"},
         {"w": 2e-6, "l": 5e-6, "ng": 2, "m": 1}),
    ]


def test_frontend_holds_the_example_op_amp():
    inner = read_subcircuit(FRONTEND, "OPAMP_FC")
    assert inner.ports == ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
    assert [written(device) for device in inner.devices] == EXAMPLE_DEVICES


def test_instance_nets_follow_the_subckt_ports(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text("* instances\n.subckt top A B C\nXA1 C B A inner\nXM1 A B C C sg13_hv_nmos w=1u l=1u\n"
                    "XA2 A A B inner\n.ends\n.subckt inner P Q R\nXR1 P Q R rhigh w=1u l=2u\n.ends\n")
    top = read_subcircuit(path, "top")
    assert [device.name for device in top.devices] == ["XA1", "XM1", "XA2"]
    assert top.devices[0].nets == {"P": "C", "Q": "B", "R": "A"}
    assert top.devices[2].nets == {"P": "A", "Q": "A", "R": "B"}


# NUMBERS AND FORMS
@pytest.mark.parametrize("text, value", [
    ("2.25u", 2.25e-6), ("1.635U", 1.635e-6), ("0.5e-6", 0.5e-6), ("500n", 500e-9), ("1meg", 1e6),
    ("1M", 1e-3), ("10f", 10e-15), ("3", 3.0), ("-1u", -1e-6), (".5k", 500.0),
])
def test_spice_numbers(text, value):
    assert spice_number(text) == value


@pytest.mark.parametrize("text", ["4uu", "abc", "4u*2", "", "{1u}", "1uF", "u"])
def test_spice_numbers_refused(text):
    with pytest.raises(ValueError, match=rf"^not a number: {re.escape(repr(text))}$"):
        spice_number(text)


def test_continuation_m_form_and_case(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text("* forms\n.SUBCKT Amp vdd vss\n** a comment\n"
                    "XN1 vss vdd vss vss SG13_HV_NMOS w=2u\n+ l=500n ng=2\n+ m=1\n"
                    "MN2 vss vdd vss vss sg13_hv_nmos W = 1E-6 L=0.45U NG=1 M=1\n.ENDS\n")
    amp = read_subcircuit(path, "amp")
    assert amp.ports == ("VDD", "VSS")
    assert [(device.name, device.model, device.parameters) for device in amp.devices] == [
        ("XN1", "sg13_hv_nmos", {"w": 2e-6, "l": 500e-9, "ng": 2, "m": 1}),
        ("MN2", "sg13_hv_nmos", {"w": 1e-6, "l": 0.45e-6, "ng": 1, "m": 1})]


# WHAT THE READER REFUSES
HEAD = "* refused\n.subckt cell A B\n"
TAIL = ".ends\n"


def refused(tmp_path, text, *words, name="cell"):
    path = tmp_path / "n.spice"
    path.write_text(text)
    with pytest.raises(NetlistError) as error:
        read_subcircuit(path, name)
    message = str(error.value)
    assert isinstance(error.value, InputError)
    assert "\n" not in message and str(path) in message
    for word in words:
        assert word in message, message
    return message


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        read_netlist(tmp_path / "absent.spice")


@pytest.mark.parametrize("line, words", [
    ("XM1 A B A B sg13_hv_nmos w= l=1u", ["n.spice:3:", "without a value"]),
    ("XM1 A B A B sg13_hv_nmos l=1u w=", ["n.spice:3:", "without a value"]),
    ("XM1 A B A sg13_hv_nmos w=1u l=1u", ["n.spice:3:", "XM1", "takes 4 nets", "found 3"]),
    ("XQ1 A B A npn13G2 Nx=1", ["XQ1", "npn13g2 takes 4 nets"]),
    ("XR1 A B rppd w=1u l=1u", ["XR1", "rppd takes 3 nets"]),
    ("XM1 A B A B sg13_hv_nmos w=4uu l=1u", ["n.spice:3:", "'w=4uu' is not a number"]),
    ("XM1 A B A B sg13_hv_nmos w=4u*2 l=1u", ["'w=4u*2' is not a number"]),
    ("XM1 A B A B sg13_hv_nmos w=1u l=1u w=2u", ["w given twice"]),
    ("XM1 A B A B sg13_hv_nmos w=1u B", ["'B' after the parameters"]),
    ("XM1 A B A B sg13_hv_nmos w=1u $ drain first", ["inline comment"]),
    ("XM1 A B A B sg13_hv_nmos w=1u ; drain first", ["inline comment"]),
    ("R1 A B 10k", ["R1", "an R line"]),
    ("MN1 A B A B npn13G2", ["MN1", "not a MOS"]),
    ("XM1 A B A B sg13_hv_nmos w=1u\nXM1 A A A A sg13_hv_nmos w=1u", ["XM1", "named twice"]),
    ("1M1 A B A B sg13_hv_nmos w=1u", ["n.spice:3:", "neither an element nor a control statement"]),
    ("w=1u", ["n.spice:3:", "neither an element nor a control statement"]),
    (".control", ["n.spice:3:", ".control: a control statement the reader does not take"]),
])
def test_garbled_lines_are_refused(tmp_path, line, words):
    refused(tmp_path, HEAD + line + "\n" + TAIL, *words)


def test_continued_comment_is_refused(tmp_path):
    refused(tmp_path, HEAD + "XM1 A B A B sg13_hv_nmos w=1u $ size\n+ l=1u\n" + TAIL, "XM1: inline comment")


@pytest.mark.parametrize("gap", ["* size\n", "\n"], ids=["comment", "blank"])
def test_continuation_after_a_gap_is_refused(tmp_path, gap):
    refused(tmp_path, HEAD + "XM1 A B A B sg13_hv_nmos w=1u\n" + gap + "+ l=1u\n" + TAIL,
            "n.spice:5:", "continuation line after a comment or blank line")


def test_missing_subcircuit_is_refused(tmp_path):
    refused(tmp_path, HEAD + TAIL, "no subcircuit named other", name="other")


def test_undefined_subcircuit_is_refused(tmp_path):
    refused(tmp_path, HEAD + "x1 A B missing\n" + TAIL, "X1 in cell", "no subcircuit named missing")


def test_instance_with_parameters_is_refused(tmp_path):
    refused(tmp_path, HEAD + "x1 A B inner m=2\n" + TAIL + ".subckt inner P Q\n.ends\n",
            "inner", "takes no parameters")


def test_instance_with_wrong_net_count_is_refused(tmp_path):
    refused(tmp_path, HEAD + "x1 A inner\n" + TAIL + ".subckt inner P Q\n.ends\n",
            "n.spice:3:", "2 expected, got 1")


def test_instance_of_an_unknown_model_is_refused(tmp_path):
    refused(tmp_path, HEAD + "XC1 A B cap_cmim\n" + TAIL, "no subcircuit named cap_cmim")
