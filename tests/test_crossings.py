import re

import pytest

from kamsizer import bias, crossings, limits, opamp, ptat, views
from kamsizer.errors import InputError

from conftest import ROOT

OPAMP_DESIGN = ROOT / "design" / "opamp_fc.toml"
IB_ROW = {"name": "ib_range", "figure": "ib.ib_na", "min": 90, "max": 330, "unit": "nA"}


# VERDICTS

@pytest.mark.parametrize("value, expected", [(89.99, "misses"), (90.0, "holds"), (330.0, "holds"),
                                             (330.01, "misses"), (None, "not measured")])
def test_verdict_just_past_each_limit(value, expected):
    assert crossings.verdict(IB_ROW, value) == expected


def test_rows_of_takes_only_the_bench_own_rows():
    rows = [IB_ROW, {"name": "ib_supply", "figure": "psr.ib_vdd_pct", "max": 1},
            {"name": "ib_prediction", "figure": "ib.ib_err_pct", "max": 5}]
    assert [row["name"] for row in crossings.rows_of(rows, "ib")] == ["ib_range", "ib_prediction"]
    assert [row["name"] for row in crossings.rows_of(rows, "psr")] == ["ib_supply"]


def report(figures_by_point):
    point = crossings.POINTS[0]
    stretch = {"name": "ib_stretch", "figure": "ib.ib_na", "min": 200, "stretch": True}
    results = [crossings.Result(point, "frontend", "ib", figures) for figures in figures_by_point]
    lines = crossings.table_rows(results, [IB_ROW, stretch])
    misses = [line for line in lines if line["verdict"] != "holds" and line["binding"]]
    return views.render("studies/crossings.md.j2", generator=crossings.GENERATOR, points=crossings.POINTS,
                        lines=lines, benches=crossings.BENCHES, slow=crossings.SLOW_RAMP,
                        slow_bench=crossings.SLOW_BENCH, misses=misses)


def test_report_lists_binding_misses_only():
    text = report([{"ib_na": 85.0}, {"ib_na": 150.0}])
    listed = re.findall(r"^- `(\w+)` at .*$", text, re.M)
    assert listed == ["ib_range"]
    assert "85 against at least 90 and at most 330 nA" in text
    assert "Every binding row holds" not in text


def test_report_says_when_everything_holds():
    text = report([{"ib_na": 250.0}])
    assert "Every binding row holds at every crossing." in text
    assert "ib_stretch (stretch)" in text


def test_unmeasured_figure_is_a_miss():
    text = report([{"idd_ua": 3.0}])
    assert re.search(r"^- `ib_range` at .*none against", text, re.M)


# PREDICTION ERRORS

def test_errors_from_prediction():
    figures = crossings.errors({"ib_na": 200.0, "ib_pred_na": 210.0, "gain_db": 90.0, "gain_pred_db": 88.5})
    assert figures["ib_err_pct"] == pytest.approx(5.0)
    assert figures["gain_err_db"] == pytest.approx(1.5)
    figures = crossings.errors({"ib_na": 210.0, "ib_pred_na": 200.0, "gain_db": 88.5, "gain_pred_db": 90.0})
    assert figures["ib_err_pct"] == pytest.approx(100 * 10 / 210)
    assert figures["gain_err_db"] == pytest.approx(1.5)


def test_errors_refuse_zero_current():
    with pytest.raises(InputError, match="no current"):
        crossings.errors({"ib_na": 0.0, "ib_pred_na": 160.0})


# CONFIGURATION

def test_configuration_reads_locked_and_project_rows():
    benches, rows, _ = crossings.configuration(ROOT / "signoff" / "frontend.toml")
    assert {"opamp_dc", "ib"} <= set(benches)
    names = {row["name"] for row in rows}
    assert {"ib_range", "opamp_gain", "opamp_output_level"} <= names


@pytest.mark.parametrize("text, named", [(None, "signoff configuration missing"), ("include = [", "does not parse"),
                                         ("[library]\n", "includes no limits file")])
def test_configuration_refusals(tmp_path, text, named):
    path = tmp_path / "frontend.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(InputError, match=named):
        crossings.configuration(path)


def test_command_refuses_missing_netlist(run_kamsizer, tmp_path, room_tables):
    result = run_kamsizer("crossings", "--config", ROOT / "signoff" / "frontend.toml", "--tables", room_tables,
                          "--netlists", tmp_path / "none", "--opamp", OPAMP_DESIGN,
                          "--frontend", ROOT / "design" / "frontend.toml", "--out", tmp_path / "out", cwd=ROOT)
    lines = result.stderr.splitlines()
    assert result.returncode == 2 and len(lines) == 1 and "no netlist" in lines[0], result.stderr
    assert not (tmp_path / "out").exists()


# SECOND CALCULATION
# The ib bench at a crossing that the corner table lacks, against the front end's model there. The low sheet
# alone moves I_b by about 10 %, so a corner line that fell back to typ would show.

def test_ib_bench_at_crossing_matches_model(tmp_path):
    design = ptat.load_design(ROOT / "design" / "frontend.toml")
    opamp_design = opamp.load_design(OPAMP_DESIGN)
    netlist = tmp_path / "frontend.spice"
    netlist.write_text(ptat.netlist(design, opamp_design))
    corner = limits.Corner("tt_res_bcs", "tt", "bcs", "bcs", "bcs", 3.3, 27.0)
    text = ptat.bench_deck((ROOT / "benches" / "frontend_ib.sp").read_text(), corner, f".include {netlist}")
    assert ".lib" in text.splitlines()[1] and "res_bcs" in text and ".temp 27" in text
    figures = crossings.run((tmp_path / "run", text))
    ib = bias.bias_current(27.0, "bcs", "bcs", design.resistor)
    typical = bias.bias_current(27.0, "typ", "typ", design.resistor)
    assert figures["ib_na"] == pytest.approx(ib * 1e9, rel=0.01)
    assert abs(figures["ib_na"] - typical * 1e9) > 0.05 * typical * 1e9


# SLOW RAMP

def test_slow_ramp_crossing_is_not_a_table_corner():
    table = limits.corners(limits.read(ROOT / "signoff" / "frontend.limits.toml"))
    corner = crossings.SLOW_RAMP.corner
    pairings = {(entry.process, entry.res, entry.cap, entry.hbt) for entry in table.values()}
    assert (corner.process, corner.res, corner.cap, corner.hbt) not in pairings
    assert (corner.process, corner.temp, corner.vdd) == ("ss", 180.0, 3.0)


@pytest.mark.parametrize("value, expected", [(49.9, "holds"), (50.1, "misses"), (150.0, "misses")])
def test_slow_ramp_row_is_judged_from_its_bench(value, expected):
    _, rows, _ = crossings.configuration(ROOT / "signoff" / "frontend.toml")
    assert [row["name"] for row in crossings.rows_of(rows, "slowramp")] == ["slow_t99"]
    result = crossings.Result(crossings.SLOW_RAMP, "frontend", "slowramp", {"slow_t99_us": value})
    line, = crossings.table_rows([result], rows)
    assert (line["row"], line["verdict"], line["limit"]) == ("slow_t99", expected, "at most 50 us")


# A stand-in deck that writes what the slowramp deck writes: I_b of 15 nA from a current source, with the
# bench's own times.
HELD_DECK = """* held loop
Ib 0 IBR dc 15n
Vramp_out IBR 0 0
R1 IBR 0 1k
.param ramp=1000u period=20u final=40u stop=1150u
.csparam ramp={ramp}
.csparam period={period}
.csparam final={final}
.csparam stop={stop}
.tran 1u {stop} 960u
.control
run
set wr_singlescale
set wr_vecnames
wrdata slowramp.txt i(vramp_out)
echo "ramp_end = $&ramp" > slowramp_times.txt
echo "period = $&period" >> slowramp_times.txt
echo "final = $&final" >> slowramp_times.txt
echo "stop = $&stop" >> slowramp_times.txt
.endc
.end
"""


def test_run_slowramp_reads_the_figure_in_microseconds(tmp_path):
    figures = crossings.run_slowramp((tmp_path / "run", HELD_DECK, 90e-9))
    assert figures == {"slow_t99_us": pytest.approx(150.0, abs=1e-6)}
    # against a floor of 10 nA the same 15 nA is a running loop, in the band from the first whole period at 980 us
    figures = crossings.run_slowramp((tmp_path / "run", HELD_DECK, 10e-9))
    assert figures == {"slow_t99_us": pytest.approx(0.0, abs=1e-6)}


def test_run_slowramp_refuses_a_run_without_its_files(tmp_path):
    deck = HELD_DECK.replace("wrdata slowramp.txt i(vramp_out)\n", "")
    with pytest.raises(InputError, match="slowramp.txt: no waveform file"):
        crossings.run_slowramp((tmp_path / "run", deck, 90e-9))
