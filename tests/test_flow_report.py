"""Tests of the sequencer flow's report reader."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
from flow_report import ReportError, figures, main, read_figures  # noqa: E402

GOOD_FIGURES = """setup_slack_slow_ns 1751.2364178919552
hold_slack_slow_ns 0.6873150021443958
setup_slack_fast_ns 1752.5513198942313
hold_slack_fast_ns 0.20290932008940848
unrouted_nets 0
"""


def write_run(directory, drc=0, antenna=0, text=GOOD_FIGURES):
    # Write the three files of a finished flow run
    route = {
        "detailedroute__route__drc_errors__iter:0": 4,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    }
    final = {"finish__design__core__area": 2432.33, "finish__design__instance__area__stdcell": 561.789}
    (directory / "5_2_route.json").write_text(json.dumps(route))
    (directory / "6_report.json").write_text(json.dumps(final))
    (directory / "figures.txt").write_text(text)
    return directory


def test_good_run_gives_every_figure(tmp_path):
    result = dict(figures(*[write_run(tmp_path)] * 2))
    assert result["violations"] == "0"
    assert result["setup_slack_slow_ns"] == "1751.2364"
    assert result["hold_slack_fast_ns"] == "0.2029"
    assert result["area_um2"] == "2432.3"
    assert result["cell_area_um2"] == "561.8"


def test_violations_sum_the_final_counts_not_an_iteration(tmp_path):
    text = GOOD_FIGURES.replace("unrouted_nets 0", "unrouted_nets 1")
    result = dict(figures(*[write_run(tmp_path, drc=2, antenna=3, text=text)] * 2))
    assert result["drc_violations"] == "2"
    assert result["antenna_violations"] == "3"
    assert result["unrouted_nets"] == "1"
    assert result["violations"] == "6"


def test_order_of_lines_does_not_matter(tmp_path):
    lines = GOOD_FIGURES.splitlines()
    write_run(tmp_path, text="\n".join(reversed(lines)) + "\n")
    assert dict(figures(tmp_path, tmp_path))["hold_slack_slow_ns"] == "0.6873"


@pytest.mark.parametrize("missing", ["5_2_route.json", "6_report.json", "figures.txt"])
def test_missing_report_is_an_error(tmp_path, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(ReportError, match="missing"):
        figures(tmp_path, tmp_path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("hold_slack_fast_ns 0.20290932008940848", "hold_slack_fast_ns 0.2.03", "not a number"),
        ("hold_slack_fast_ns 0.20290932008940848", "hold_slack_fast_ns nan", "not finite"),
        ("hold_slack_fast_ns 0.20290932008940848", "", "no hold_slack_fast_ns"),
        ("hold_slack_fast_ns 0.20290932008940848", "hold_slack_fast_ns 1e+30", "no constrained path"),
        ("unrouted_nets 0", "unrouted_nets 0.5", "not a count"),
        ("unrouted_nets 0", "unrouted_nets", "not 'name value'"),
    ],
)
def test_garbled_figure_is_an_error(tmp_path, old, new, message):
    write_run(tmp_path, text=GOOD_FIGURES.replace(old, new))
    with pytest.raises(ReportError, match=message):
        figures(tmp_path, tmp_path)


def test_name_given_twice_is_an_error_in_either_order(tmp_path):
    for extra in ["hold_slack_fast_ns -0.1\n", "hold_slack_fast_ns 5.0\n"]:
        path = tmp_path / "figures.txt"
        path.write_text(GOOD_FIGURES + extra)
        with pytest.raises(ReportError, match="second time"):
            read_figures(path)
        path.write_text(extra + GOOD_FIGURES)
        with pytest.raises(ReportError, match="second time"):
            read_figures(path)


def test_garbled_metrics_are_an_error(tmp_path):
    write_run(tmp_path)
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": "N/A"}')
    with pytest.raises(ReportError, match="not a number"):
        figures(tmp_path, tmp_path)
    write_run(tmp_path)
    (tmp_path / "6_report.json").write_text("{")
    with pytest.raises(ReportError, match="not JSON"):
        figures(tmp_path, tmp_path)


def test_failed_read_prints_no_figure_and_exits_non_zero(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "figures.txt").unlink()
    assert main([str(tmp_path), str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "missing" in captured.err
