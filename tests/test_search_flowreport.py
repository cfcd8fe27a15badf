# ==============================================================================
# test_search_flowreport.py   slack and violations of the routed search
# ==============================================================================

from pathlib import Path

import pytest

from miktune import flowreport
from miktune.waveform import MeasureError


def sta_log(corner="slow", setup="2.8312", hold="0.0817", antennas=0, extra=""):
    return "\n".join([
        "OpenROAD v2.0",
        f"corner {corner}",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        "Startpoint: q_lo[3]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)",
        "                                  2.83   slack (MET)",
        "unrouted nets",
        "[INFO ANT-0001] Found 0 pin violations.",
        f"[INFO ANT-0002] Found {antennas} net violations.",
        extra,
    ])


FIXTURES = Path(__file__).parent / "fixtures"


def lyrdb(rules=()):
    items = "".join(f"  <item>\n   <category>'{rule}'</category>\n   <multiplicity>1</multiplicity>\n"
                    f"   <values><value>polygon: (0,0;0,1;1,1;1,0)</value></values>\n  </item>\n"
                    for rule in rules)
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n"
            "  <category><name>M1.a</name></category>\n </categories>\n <items>\n"
            f"{items} </items>\n</report-database>\n")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def reports(tmp_path, slow=None, fast=None, route="", drc=None):
    return ([write(tmp_path, "sta_slow.log", slow or sta_log()),
             write(tmp_path, "sta_fast.log", fast or sta_log("fast", "6.1", "0.21"))],
            write(tmp_path, "5_route_drc.rpt", route),
            write(tmp_path, "drc.lyrdb", lyrdb() if drc is None else drc))


ROUTE_TWO = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.5, 20.4 ) on Layer Metal2
violation type: Metal2.a
\tsrcs: net7
\tbbox = ( 11.0, 2.0 ) - ( 11.2, 2.1 ) on Layer Metal2
"""


# known answers
def test_one_log():
    assert flowreport.parse_sta(sta_log(antennas=3)) == ("slow", 2.8312, 0.0817, 3)


def test_worst_of_both_corners_either_order(tmp_path):
    slow_first = reports(tmp_path, slow=sta_log("slow", "1.5", "0.30"),
                         fast=sta_log("fast", "4.0", "0.05"))
    result = flowreport.summarise(*slow_first)
    assert result["setup"] == pytest.approx(1.5)
    assert result["hold"] == pytest.approx(0.05)
    swapped = reports(tmp_path, slow=sta_log("slow", "4.0", "0.05"),
                      fast=sta_log("fast", "1.5", "0.30"))
    result = flowreport.summarise(*swapped)
    assert result["setup"] == pytest.approx(1.5)
    assert result["hold"] == pytest.approx(0.05)


def test_negative_slack_is_kept(tmp_path):
    result = flowreport.summarise(*reports(tmp_path, slow=sta_log("slow", "-0.412", "0.1")))
    assert result["setup"] == pytest.approx(-0.412)


def test_violations_add_up(tmp_path):
    result = flowreport.summarise(*reports(tmp_path, slow=sta_log(antennas=1),
                                           route=ROUTE_TWO, drc=lyrdb(["M1.b", "V1.a", "M1.b"])))
    assert (result["route"], result["drc"], result["antennas"]) == (2, 3, 1)
    assert result["violations"] == 6


def test_kit_report_with_density_rules():
    text = (FIXTURES / "drc_density_on.lyrdb").read_text()
    rules = flowreport.count_lyrdb(text)
    assert sum(rules.values()) == 15
    assert rules["M1.j/k"] == 1
    assert "Act.a" not in rules


def test_clean_route_report_is_empty(tmp_path):
    assert flowreport.summarise(*reports(tmp_path))["violations"] == 0


def test_figures_printed(tmp_path, capsys):
    sta, route, drc = reports(tmp_path)
    assert flowreport.main(["--sta", str(sta[0]), str(sta[1]), "--route", str(route),
                            "--drc", str(drc)]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 2.8312" in out
    assert "hold_slack_ns = 0.0817" in out
    assert "violations = 0" in out


# missing or garbled input
def test_missing_hold_fails():
    text = sta_log().replace("worst slack min 0.0817", "")
    with pytest.raises(MeasureError, match="no worst slack min"):
        flowreport.parse_sta(text)


def test_infinite_slack_fails():
    with pytest.raises(MeasureError, match="worst slack max"):
        flowreport.parse_sta(sta_log(setup="INF"))


def test_missing_antenna_summary_fails():
    text = sta_log().replace("[INFO ANT-0002] Found 0 net violations.", "")
    with pytest.raises(MeasureError, match="antenna"):
        flowreport.parse_sta(text)


def test_two_slow_corners_fail(tmp_path):
    with pytest.raises(MeasureError, match="corners"):
        flowreport.summarise(*reports(tmp_path, fast=sta_log("slow")))


def test_missing_route_report_fails(tmp_path):
    sta, route, drc = reports(tmp_path)
    route.unlink()
    with pytest.raises(MeasureError, match="no such report"):
        flowreport.summarise(sta, route, drc)


def test_truncated_drc_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a complete"):
        flowreport.summarise(*reports(tmp_path, drc=lyrdb(["M1.b"])[:120]))


def test_failed_flow_exits_non_zero(tmp_path, capsys):
    sta, route, drc = reports(tmp_path, drc="")
    assert flowreport.main(["--sta", str(sta[0]), str(sta[1]), "--route", str(route),
                            "--drc", str(drc)]) == 1
    assert "violations =" not in capsys.readouterr().out


def test_openroad_log():
    text = (FIXTURES / "sta_fast.log").read_text()
    assert flowreport.parse_sta(text) == ("fast", 11.3441, 0.0511, 0)
